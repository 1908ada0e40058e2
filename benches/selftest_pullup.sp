* self-test with a 10 kOhm rhigh pull-up from VIN

.param vdd=3.3 vlogic=1.2 vref=0.6 iload=0
.include fixture.inc
.include ../cells/torrid_rail.spice
.include selftest.inc

* fault: 10 kOhm rhigh from VIN to VOUT
xpullup VIN VOUT 0 rhigh w=1u l=6.66u

.control
set num_threads=1
set xtrtol=7
save v(PASS) v(DONE)
echo "running the 36 us pull-up transient"

* End 6 us after the code-0 sample, because the sequence stops at the first sample
* outside the window. A fault missed at code 0 leaves DONE low here and fails the row.
tran 20n 36u

* result at the end
meas tran done_v find v(DONE) at=35.5u
meas tran pass_v find v(PASS) at=35.5u
let fail_flag = (done_v gt 0.6) * (pass_v lt 0.6)
print fail_flag
.endc
.end
