* ccii follower loop margin

* supplies
vsupply vsupply 0 {vdd}
rsupply vsupply vin 1
vref vrefsrc 0 0.6
rref vrefsrc y 10k

* output end of the divider held at 1.2 V
vout voutsrc 0 1.2
rout voutsrc vout 100
xcload vout 0 cap_cmim w=258.2u l=258.2u
xdivider vout fb 0 divider

* gain node held at 1.2 V
vz zsrc 0 1.2
rz zsrc z 100

* 5 uA bias sink through an NMOS mirror
iref vin nref 5u
xmref nref nref 0 0 sg13_hv_nmos w=4u l=4u
xmsink ibcc nref 0 0 sg13_hv_nmos w=4u l=4u

* Tian probe between the tap and the sense gate
vprobe xs fb dc 0 ac 1
iprobe 0 xs dc 0 ac 0

xccii y fb xs z vin 0 ibcc vin ccii

.control
set num_threads=1
save v(fb) v(xs) i(vprobe)

* voltage injection
ac dec 40 10k 2g
let tv = -v(fb)/v(xs)

* current injection
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 10k 2g
let ti = -i(vprobe)/(1 - i(vprobe))
let tv2 = ac1.tv
let loop = (tv2*ti - 1)/(tv2 + ti + 2)
let loop_db = db(loop)

* crossover and margin
* The margin is the phase of -T at the crossover, which wraps into -180 to 180 degrees,
* so a phase that turned by a full circle below the crossover still reads right.
let margin_phase = 180/pi*ph(-loop)
meas ac ugf_hz when loop_db=0 fall=1
meas ac pm_deg find margin_phase at=ugf_hz
let ugf_mhz = ugf_hz/1e6
print ugf_mhz
print pm_deg
.endc

.end
