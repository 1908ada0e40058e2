* self-test on a correct regulator, TEST high from power-up

.param vdd=3.3 vlogic=1.2 vref=0.6 iload=0
.include fixture.inc
.include ../cells/torrid_rail.spice
.include selftest.inc

.control
set num_threads=1
* Keep the default truncation tolerance. ngspice cuts trtol to 1 for the co-simulated
* sequencer, which takes a third more time and moves VOUT at 22 us by less than 0.1 mV.
set xtrtol=7
save v(VOUT) v(PASS) v(DONE)
echo "running the 64 us self-test transient"
tran 20n 64u

* output during the wait, TEST high since power-up and the sink off
meas tran vtesthigh find v(VOUT) at=22u
let vout_err_testhigh_mv = 1000*abs(vtesthigh - 1.2)

* result at the end
meas tran done_v find v(DONE) at=63.5u
meas tran pass_v find v(PASS) at=63.5u
let pass_flag = (done_v gt 0.6) * (pass_v gt 0.6)
print vout_err_testhigh_mv pass_flag
.endc
.end
