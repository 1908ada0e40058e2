* start-up from a 10 us supply ramp

.param vdd=3.3 vlogic=1.2 vref=0.6
.include fixture.inc
.include ../cells/torrid_rail.spice

* three power-ups in one run, 60 us apart
* The sequencer's co-simulation can run only once, so the cases follow each other in time.
vsupply VSUP 0 pwl(0 0 10u {vdd} 45u {vdd} 46u 0 60u 0 70u {vdd} 105u {vdd} 106u 0
+ 120u 0 130u {vdd} 165u {vdd})
vtest TESTSOURCE 0 0
vclock CLOCKSOURCE 0 0

* reference present for the first two, 12 us late for the third
vreference VR 0 pwl(0 {vref} 105u {vref} 106u 0 132u 0 133u {vref})

* loads: 12 kOhm always, and 121 Ohm more during the second power-up for 10 mA
* The heavy load is a conductance, so it draws nothing before the output rises.
rload VOUT 0 12k
vheavy HEAVY 0 pwl(0 0 59u 0 59.1u 1 119u 1 119.1u 0)
bheavy VOUT 0 i = v(VOUT)*v(HEAVY)/121.2

.control
set num_threads=1
save v(VOUT)
tran 10n 165u

* 0.1 mA
meas tran final_light find v(VOUT) at=40u
meas tran peak_light_v max v(VOUT) from=0 to=40u
let band_light = abs(v(VOUT) - final_light) - 24m
meas tran settled_light when band_light=0 fall=last from=0 to=40u

* 10 mA
meas tran final_heavy find v(VOUT) at=100u
meas tran peak_heavy_v max v(VOUT) from=60u to=100u
let band_heavy = abs(v(VOUT) - final_heavy) - 24m
meas tran settled_heavy when band_heavy=0 fall=last from=60u to=100u

* 0.1 mA, reference 12 us late
meas tran final_lateref find v(VOUT) at=160u
meas tran peak_lateref_v max v(VOUT) from=120u to=160u
let band_lateref = abs(v(VOUT) - final_lateref) - 24m
meas tran settled_lateref when band_lateref=0 fall=last from=120u to=160u

* times from the start of each ramp, and the worst of the three
let settle_light_us = settled_light*1e6
let settle_heavy_us = (settled_heavy - 60u)*1e6
let settle_lateref_us = (settled_lateref - 120u)*1e6
let settle_us = max(max(settle_light_us, settle_heavy_us), settle_lateref_us)
let vout_peak_v = max(max(peak_light_v, peak_heavy_v), peak_lateref_v)
print settle_light_us settle_heavy_us settle_lateref_us settle_us vout_peak_v
.endc
.end
