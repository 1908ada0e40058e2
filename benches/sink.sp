* load sink code sweep

* supplies
vsup supply 0 {vdd}
rsup supply vin 1
vlogic vdd12 0 {vlogic}

* VOUT held by the bench
vforce force 0 1.2
rforce force vout 1
xcload vout 0 cap_cmim w=258u l=258u

* reference
vref refsrc 0 0.6
rref refsrc vref 10k

* EN high from 5 to 85 us, code steps up every 10 us from 20 us
ven ensrc 0 pwl(0 0 5u 0 5.05u {vlogic} 85u {vlogic} 85.05u 0)
vcode0 code0src 0 pulse(0 {vlogic} 20u 50n 50n 9.95u 20u)
vcode1 code1src 0 pulse(0 {vlogic} 30u 50n 50n 19.95u 40u)
vcode2 code2src 0 pulse(0 {vlogic} 50u 50n 50n 39.95u 80u)

* kit buffers from the 1.2 V domain
xbufen en ensrc vdd12 0 sg13g2_buf_1
xbuf0 code0 code0src vdd12 0 sg13g2_buf_1
xbuf1 code1 code1src vdd12 0 sg13g2_buf_1
xbuf2 code2 code2src vdd12 0 sg13g2_buf_1

xsink vout code0 code1 code2 vref 0 en vin vdd12 sink

.control
set num_threads=1
save i(vforce) i(vsup)
echo "running the code sweep, 100 us"
tran 20n 100u

let isink = -i(vforce)
let ivin = -i(vsup)

* code currents, read late in each code
meas tran ic0 find isink at=19.5u
meas tran ic1 find isink at=29.5u
meas tran ic2 find isink at=39.5u
meas tran ic3 find isink at=49.5u
meas tran ic4 find isink at=59.5u
meas tran ic5 find isink at=69.5u
meas tran ic6 find isink at=79.5u
meas tran ic7 find isink at=84.5u

* EN low, before and after the sweep
meas tran ivin_before find ivin at=4.5u
meas tran ivin_after find ivin at=99.5u
meas tran ivout_after find isink at=99.5u

* glitch at the 3 to 4 change
meas tran i34_min min isink from=50u to=55u

echo "figures"
let lsb = ic7 / 7
let i7_ma = ic7 * 1e3
let i1_ma = ic1 * 1e3
let i0_ua = abs(ic0) * 1e6
let ivin_off_ua = ivin_after * 1e6
let ivin_start_ua = ivin_before * 1e6
let ivout_off_ua = abs(ivout_after) * 1e6
compose steps values $&ic1 $&ic2 $&ic3 $&ic4 $&ic5 $&ic6 $&ic7
compose lower values $&ic0 $&ic1 $&ic2 $&ic3 $&ic4 $&ic5 $&ic6
let step_min_lsb = vecmin(steps - lower) / lsb
let step_max_lsb = vecmax(steps - lower) / lsb
let dip34_ma = i34_min * 1e3
print i7_ma
print i1_ma
print i0_ua
print ivin_off_ua
print ivin_start_ua
print ivout_off_ua
* A sink that hardly conducts at code 7 has no LSB to measure steps in.
if ic7 > 1m
  print step_min_lsb
  print step_max_lsb
else
  echo "step_min_lsb = failed"
  echo "step_max_lsb = failed"
end
print dip34_ma
.endc

.end
