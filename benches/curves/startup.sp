* start-up waveforms for the datasheet

.param vdd=3.3 vlogic=1.2 vref=0.6
.include ../fixture.inc
.include ../../cells/torrid_rail.spice

* three power-ups in one run, 60 us apart
* The sequencer's co-simulation can run only once, so the cases follow each other in time.
vsupply VSUP 0 pwl(0 0 10u {vdd} 45u {vdd} 46u 0 60u 0 70u {vdd} 105u {vdd} 106u 0
+ 120u 0 130u {vdd} 165u {vdd})
vtest TESTSOURCE 0 0
vclock CLOCKSOURCE 0 0

* reference present for the first two, 12 us late for the third
vreference VR 0 pwl(0 {vref} 105u {vref} 106u 0 132u 0 133u {vref})

* loads: 12 kOhm always, and 121 Ohm more during the second power-up for 10 mA
* The heavy load is a conductance, so it draws nothing before the output rises.
rload VOUT 0 12k
vheavy HEAVY 0 pwl(0 0 59u 0 59.1u 1 119u 1 119.1u 0)
bheavy VOUT 0 i = v(VOUT)*v(HEAVY)/121.2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(VIN) v(VOUT) v(VREF) v(xdut.bgood)
echo "running the three power-ups, 165 us"
tran 10n 165u

* write supply, output, reference and BGOOD
echo "writing startup.dat"
wrdata startup.dat v(VIN) v(VOUT) v(VREF) v(xdut.bgood)
.endc
.end
