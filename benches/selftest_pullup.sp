* self-test with a 10 kOhm rhigh pull-up from VIN

.param vdd=3.3 vlogic=1.2 vref=0.6 iload=0
.include fixture.inc
.include ../cells/torrid_rail.spice
.include selftest.inc

* fault: 10 kOhm rhigh from VIN to VOUT
xpullup VIN VOUT 0 rhigh w=1u l=6.66u

.control
set num_threads=1
save v(VOUT) v(PASS) v(DONE)
echo "running the 64 us self-test transient"
tran 20n 64u

* result at the end
meas tran done_v find v(DONE) at=63.5u
meas tran pass_v find v(PASS) at=63.5u
let fail_flag = (done_v gt 0.6) * (pass_v lt 0.6)
print fail_flag
.endc
.end
