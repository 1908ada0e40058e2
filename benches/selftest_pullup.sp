* self-test with a 10 kOhm rhigh pull-up from VIN

.param vdd=3.3 vlogic=1.2 vref=0.6
.param iload=0
.include fixture.inc
.include ../cells/torrid_rail.spice

vreference VR 0 {vref}
vsupply VSUP 0 pwl(0 0 10u {vdd})
vtest TESTSOURCE 0 {vlogic}
vclock CLOCKSOURCE 0 pulse(0 {vlogic} 0 5n 5n 245n 500n)
rload VOUT 0 {1.2/max(iload, 1n)}

* fault: 10 kOhm rhigh from VIN to VOUT
xpullup VIN VOUT 0 rhigh w=1u l=6.66u

.control
set num_threads=1
save v(VOUT) v(PASS) v(DONE)

* run with no external load and with 0.1 mA
set cases = ( noload light )
set loads = ( 0 0.1m )
set worst = 1
foreach k 1 2
  alterparam iload = $loads[$k]
  reset
  tran 20n 110u
  meas tran done_end find v(DONE) at=110u
  meas tran pass_end find v(PASS) at=110u
  meas tran done_at when v(DONE)=0.6 rise=1
  let flag = (done_end gt 0.6) * (pass_end lt 0.6)
  echo "fail_$cases[$k] = $&flag"
  let both = min($worst, flag)
  set worst = "$&both"
end
echo "fail_flag = $worst"
.endc
.end
