* load step and release waveforms for the datasheet

.param vdd=3.3 vlogic=1.2 vref=0.6
.include ../fixture.inc
.include ../../cells/torrid_rail.spice

* supply ramp, 0.1 to 10 mA at 30 us, back to 0.1 mA at 40 us
vreference VR 0 {vref}
vsupply VSUP 0 pwl(0 0 10u {vdd})
vtest TESTSOURCE 0 0
vclock CLOCKSOURCE 0 0
rload VOUT 0 12k
istep VOUT 0 pwl(0 0 30u 0 31u 9.9m 40u 9.9m 41u 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(VOUT)
echo "running the 60 us load step and release"
tran 5n 60u

* write the output
echo "writing load.dat"
wrdata load.dat v(VOUT)
.endc
.end
