* load release 10 to 0.1 mA with 1 us edges

.param vdd=3.3 vlogic=1.2 vref=0.6
.include fixture.inc
.include ../cells/torrid_rail.spice

* supply ramp, 0.1 to 10 mA at 30 us, back to 0.1 mA at 40 us
vreference VR 0 {vref}
vsupply VSUP 0 pwl(0 0 10u {vdd})
vtest TESTSOURCE 0 0
vclock CLOCKSOURCE 0 0
rload VOUT 0 12k
istep VOUT 0 pwl(0 0 30u 0 31u 9.9m 40u 9.9m 41u 0)

.control
set num_threads=1
save v(VOUT)
tran 5n 60u

* highest output after the release edge starts
meas tran vpeak max v(VOUT) from=40u to=60u

* settling from 3 us after the release edge ends
meas tran vfinal avg v(VOUT) from=58u to=60u
meas tran vhigh max v(VOUT) from=44u to=60u
meas tran vlow min v(VOUT) from=44u to=60u
let error = 1000*max(vhigh - vfinal, vfinal - vlow)

* A dead or runaway output must not pass as a low peak, so both figures need a
* regulated final level.
if (vfinal gt 1.1) and (vfinal lt 1.3)
  echo "vout_peak_v = $&vpeak"
  echo "settle_err_mv = $&error"
else
  echo "vout_peak_v = failed"
  echo "settle_err_mv = failed"
end
.endc
.end
