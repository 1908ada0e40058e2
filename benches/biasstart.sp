* bias start-up from a 10 us VIN ramp

* supply ramp
vsup supply 0 pwl(0 0 10u {vdd})
rsup supply vin 1

xbias vin 0 ibcc ibsf ibwc bgood bias

* consumer stand-ins, each a diode-connected pmos from VIN
vsensecc vin topcc 0
xloadcc ibcc ibcc topcc vin sg13_hv_pmos w=4u l=1u
vsensesf vin topsf 0
xloadsf ibsf ibsf topsf vin sg13_hv_pmos w=4u l=1u
vsensewc vin topwc 0
xloadwc ibwc ibwc topwc vin sg13_hv_pmos w=4u l=1u

* clamp gates and level shifter on BGOOD
cgood bgood 0 50f

.control
set num_threads=1
save v(vin) v(bgood) i(vsup) i(vsensecc) i(vsensesf) i(vsensewc)
echo "running the 40 us start-up transient"
tran 20n 40u

* final values
let iref = i(vsensecc)
let ibias = -i(vsup) - i(vsensecc) - i(vsensesf) - i(vsensewc)
meas tran iref_end find iref at=39.9u
meas tran ibias_end find ibias at=39.9u
meas tran vin_end find v(vin) at=39.9u

* crossing times
* A reference that never starts leaves only leakage, which still rises with VIN and crosses
* 90% of its own final value. Below 1 uA, a fifth of the design current, no start time is
* read.
let threshold = 0.9 * iref_end
let half = 0.5 * vin_end
let t_start = -1
if iref_end > 1u
  meas tran t_start when iref=threshold rise=1
end
meas tran t_good when v(bgood)=half rise=1

echo "figures"
let start_us = t_start * 1e6
let bgood_us = t_good * 1e6
let iref_ua = iref_end * 1e6
let ibias_ua = ibias_end * 1e6
if t_start < 0
  echo "start_us = failed"
else
  print start_us
end
print bgood_us
print iref_ua
print ibias_ua
.endc

.end
