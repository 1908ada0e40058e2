* whole regulator, start-up then 0.1 and 10 mA

.param vdd=3.3 vlogic=1.2 vref=0.6
.include fixture.inc
.include ../cells/torrid_rail.spice

* 10 us supply ramp, test off, 2 MHz tester clock
vreference VR 0 {vref}
vsupply VSUP 0 pwl(0 0 10u {vdd})
vtest TESTSOURCE 0 0
vclock CLOCKSOURCE 0 pulse(0 {vlogic} 0 5n 5n 245n 500n)

* load, 12 kOhm for 0.1 mA, then 9.9 mA more from 40 us with a 1 us edge
* A resistor stands for the light load so that no current is drawn before the output rises.
rload VOUT 0 12k
istep VOUT 0 pwl(0 0 40u 0 41u 9.9m)

.control
set num_threads=1
save v(VOUT)
tran 10n 60u
meas tran vlight find v(VOUT) at=39u
meas tran vheavy find v(VOUT) at=59.5u
let vout_err_mv = 1000*max(abs(vlight - 1.2), abs(vheavy - 1.2))
print vout_err_mv
.endc
.end
