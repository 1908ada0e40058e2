* start-up from a 10 us supply ramp

.param vdd=3.3 vlogic=1.2 vref=0.6
.param iload=0.1m vrefdelay=1n
.include fixture.inc
.include ../cells/torrid_rail.spice

* supply ramp, reference present from the start or arriving late
vsupply VSUP 0 pwl(0 0 10u {vdd})
vtest TESTSOURCE 0 0
vclock CLOCKSOURCE 0 0
rload VOUT 0 {1.2/iload}
vreference VR 0 pwl(0 0 {vrefdelay} 0 {vrefdelay+1u} {vref})

.control
set num_threads=1
save v(VOUT)

* cases: 0.1 mA, 10 mA, reference 12 us late at 0.1 mA
set cases = ( light heavy lateref )
set loads = ( 0.1m 10m 0.1m )
set delays = ( 1n 1n 12u )
set worst_settle = 0
set worst_peak = 0
foreach k 1 2 3
  alterparam iload = $loads[$k]
  alterparam vrefdelay = $delays[$k]
  reset
  tran 10n 40u
  meas tran vfinal find v(VOUT) at=40u
  meas tran peak max v(VOUT) from=0 to=40u
  let band = abs(v(VOUT) - vfinal) - 24m
  meas tran settled when band=0 fall=last
  let settled_us = settled*1e6
  echo "settle_$cases[$k]_us = $&settled_us"
  echo "peak_$cases[$k]_v = $&peak"
  let worst = max($worst_settle, settled_us)
  set worst_settle = "$&worst"
  let worst = max($worst_peak, peak)
  set worst_peak = "$&worst"
end

* worst case over the three
echo "settle_us = $worst_settle"
echo "vout_peak_v = $worst_peak"
.endc
.end
