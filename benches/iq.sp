* ground current at 0.1 mA, test off

.param vdd=3.3 vlogic=1.2 vref=0.6
.include fixture.inc
.include ../cells/torrid_rail.spice

vreference VR 0 {vref}
vsupply VSUP 0 pwl(0 0 10u {vdd})
vtest TESTSOURCE 0 0
vclock CLOCKSOURCE 0 pulse(0 {vlogic} 0 5n 5n 245n 500n)
rload VOUT 0 12k

.control
set num_threads=1
save i(vsupply) v(VOUT)

* average supply current once settled, less the load
tran 10n 50u
meas tran isupply avg i(vsupply) from=40u to=50u
meas tran voutput avg v(VOUT) from=40u to=50u
let ignd_ua = (-isupply - voutput/12k)*1e6
print ignd_ua
.endc
.end
