wcomp: window comparator readings at five output levels

* supplies
vvin vin_src 0 {vdd}
rvin vin_src vin 1
vvdd12 vdd12_src 0 {vlogic}
rvdd12 vdd12_src vdd12 1
vref vref_src 0 0.6
rref vref_src vref 10k

* bias-good flag from the bias cell, high for the whole run
rbgood vin bgood 10k

* IBWC sink, 5 uA NMOS mirror as in the bias cell
ibias vin ibdio 5u
xnbdio ibdio ibdio 0 0 sg13_hv_nmos w=2u l=2u
xnbmir ibwc ibdio 0 0 sg13_hv_nmos w=2u l=2u

* output levels 1.13, 1.164, 1.20, 1.236 and 1.27 V, 2 us each
vvout vout_src 0 pwl(0 1.13 3u 1.13 3.1u 1.164 5u 1.164 5.1u 1.20 7u 1.20
+ 7.1u 1.236 9u 1.236 9.1u 1.27 12u 1.27)
rvout vout_src vout 1

* enable and strobe in the 1.2 V domain
* Each strobe ends 0.5 us before its reading is taken, as the sequencer samples two
* clocks after the strobe rises at 2 MHz.
ven en_src 0 pulse(0 {vlogic} 1u 5n 5n 20u 40u)
xben en en_src vdd12 0 sg13g2_buf_1
vclk clk_src 0 pulse(0 {vlogic} 2u 5n 5n 0.5u 2u)
xbclk clkc clk_src vdd12 0 sg13g2_buf_1

* device under test
xladder vout t114 t126 0 en ladder
xwcomp t114 t126 vref clkcn hi_lr lo_lr vin 0 ibwc vlr enlr enlrn wcomp
xshift vin 0 vdd12 vlr clkc en clkcn enlr enlrn hi_lr lo_lr bgood hi lo bgood12 levelshift

.control
set num_threads=1
save vin vdd12 vlr bgood hi lo enlr xwcomp.pbias xwcomp.bsw xwcomp.htail xwcomp.ltail
tran 5n 11.1u 0 0.5n

* resample on a 5 ns grid, so readings come from indexing without meas output
linearize
let step = 5n
let half_logic = 0.5 * v(vdd12)
let hi_bit = v(hi) gt half_logic
let lo_bit = v(lo) gt half_logic

* read HI and LO at the end of each level
compose level_tag values 113 116 120 124 127
compose expect_hi values 0 0 0 0 1
compose expect_lo values 1 0 0 0 0
let errors = 0
let index = 0
repeat 5
  let sample = floor((2.95e-6 + 2e-6 * index) / step)
  let hi_read = hi_bit[sample]
  let lo_read = lo_bit[sample]
  let tag = level_tag[index]
  echo "hi_$&tag = $&hi_read"
  echo "lo_$&tag = $&lo_read"
  let errors = errors + (hi_read ne expect_hi[index]) + (lo_read ne expect_lo[index])
  let index = index + 1
end
echo "wcomp_errors = $&errors"

* largest steady gate voltage, test off at 0.9 us and on at 11 us
let off = floor(0.9e-6 / step)
let on = floor(11e-6 / step)
let gate_rail = v(vlr)
let gate_vin_mirror = v(vin) - v(xwcomp.pbias)
let gate_cascode = v(xwcomp.pbias) - v(vlr)
let gate_switch = v(xwcomp.bsw) - v(enlr)
let gate_bgood = v(bgood) - v(vlr)
let gate_pair_hi = v(xwcomp.htail) - 0.6
let gate_pair_lo = v(xwcomp.ltail) - 0.6
let vgs_max = 0
foreach name gate_rail gate_vin_mirror gate_cascode gate_switch gate_bgood gate_pair_hi gate_pair_lo
  let wave = abs($name)
  let vgs_max = vgs_max + (wave[off] gt vgs_max) * (wave[off] - vgs_max)
  let vgs_max = vgs_max + (wave[on] gt vgs_max) * (wave[on] - vgs_max)
end
let vlr_off = gate_rail[off]
let vlr_on = gate_rail[on]
echo "vgs_max_v = $&vgs_max"
echo "vlr_off_v = $&vlr_off"
echo "vlr_on_v = $&vlr_on"
.endc

.end
