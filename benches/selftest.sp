* self-test on a correct regulator, TEST high from power-up

.param vdd=3.3 vlogic=1.2 vref=0.6
.include fixture.inc
.include ../cells/torrid_rail.spice

vreference VR 0 {vref}
vsupply VSUP 0 pwl(0 0 10u {vdd})
vclock CLOCKSOURCE 0 pulse(0 {vlogic} 0 5n 5n 245n 500n)

* two self-tests in one run, the second after a short reset
* The sequencer's co-simulation can run only once, so the cases follow each other in time.
vtest TESTSOURCE 0 pwl(0 {vlogic} 104u {vlogic} 104.01u 0 106u 0 106.01u {vlogic})

* no external load in the first test, 0.1 mA as a conductance in the second
vlight LIGHT 0 pwl(0 0 104u 0 104.1u 1)
blight VOUT 0 i = v(VOUT)*v(LIGHT)/12k

.control
set num_threads=1
save v(VOUT) v(PASS) v(DONE)
tran 20n 200u

* output before code 0, with TEST high since power-up
meas tran vtesthigh find v(VOUT) at=25u
let vout_err_testhigh_mv = 1000*abs(vtesthigh - 1.2)

* results at the end of each test
meas tran done_noload_v find v(DONE) at=103.5u
meas tran pass_noload_v find v(PASS) at=103.5u
meas tran done_light_v find v(DONE) at=199.5u
meas tran pass_light_v find v(PASS) at=199.5u
let pass_noload = (done_noload_v gt 0.6) * (pass_noload_v gt 0.6)
let pass_light = (done_light_v gt 0.6) * (pass_light_v gt 0.6)
let pass_flag = min(pass_noload, pass_light)
print vout_err_testhigh_mv pass_noload pass_light pass_flag
.endc
.end
