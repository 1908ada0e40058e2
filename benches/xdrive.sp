* ccii X drive and Z resistance

* supplies
vsupply vsupply 0 {vdd}
rsupply vsupply vin 1
vref vrefsrc 0 0.6
rref vrefsrc y 10k

* X fed through 10 kOhm from a swept source
vx xsrc 0 0.6
rx xsrc x 10k

* gain node held through 1 kOhm
* The X sweep holds Z at 1 V, inside the span of the gain node at every corner.
vz zsrc 0 dc {vdd - 1.0} ac 1
rz zsrc z 1k

* 5 uA bias sink through an NMOS mirror
iref vin nref 5u
xmref nref nref 0 0 sg13_hv_nmos w=4u l=4u
xmsink ibcc nref 0 0 sg13_hv_nmos w=4u l=4u

* replica of the three fixed-sink degeneration units, carrying 15 uA
* This source only measures the corner's rppd. It feeds nothing in the conveyor.
irep vin rep 15u
xrrep1 rep 0 0 rppd w=1u l=156u
xrrep2 rep 0 0 rppd w=1u l=156u
xrrep3 rep 0 0 rppd w=1u l=156u

xccii y x x z vin 0 ibcc vin ccii

.control
set num_threads=1
save v(x) v(y) v(xsrc) v(z) i(vz) v(rep) v(xccii.ssx)

* Z resistance at the top of the gain node span
ac lin 1 1 1
let rz_high = real(-v(z)/i(vz))/1e6

* quiescent current of the X stage, read from the fixed sink's degeneration
* The driven sink's idle less the class-AB stack current into X adds up to 10% to it in
* the common-gate device, so the ratio below reads up to 10% high.
alter vz dc = 1.0
op
let iq_ua = 15*v(xccii.ssx)/v(rep)

* sweep the X current from 60 uA out to 120 uA in
dc vx 0 1.8 2m
let deviation = v(x) - v(y)
meas dc sinkedge when deviation=0.05 rise=1
meas dc sourceedge when deviation=-0.05 rise=1
let xsink_ua = (sinkedge - 0.6 - 0.05)/10k*1e6
let xsource_ua = (0.6 - 0.05 - sourceedge)/10k*1e6
let xsink_ratio = xsink_ua/op1.iq_ua

* Z resistance at the bottom of the span
alter vz dc = 0.7
ac lin 1 1 1
let rz_low = real(-v(z)/i(vz))/1e6
let rz_mohm = min(rz_low, ac1.rz_high)
let iq_ua = op1.iq_ua
let xsink_ua = dc1.xsink_ua
let xsource_ua = dc1.xsource_ua
let xsink_ratio = dc1.xsink_ratio
let rz_high = ac1.rz_high
print iq_ua xsink_ua xsource_ua xsink_ratio rz_low rz_high rz_mohm
.endc

.end
