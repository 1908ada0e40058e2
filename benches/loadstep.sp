* load step 0.1 to 10 mA with 1 us edges

.param vdd=3.3 vlogic=1.2 vref=0.6
.include fixture.inc
.include ../cells/torrid_rail.spice

* supply ramp, then 0.1 to 10 mA at 30 us
vreference VR 0 {vref}
vsupply VSUP 0 pwl(0 0 10u {vdd})
vtest TESTSOURCE 0 0
vclock CLOCKSOURCE 0 0
rload VOUT 0 12k
istep VOUT 0 pwl(0 0 30u 0 31u 9.9m)

.control
set num_threads=1
save v(VOUT)
tran 5n 50u

* dip below the light-load level
meas tran vbefore avg v(VOUT) from=28u to=30u
meas tran vlowest min v(VOUT) from=30u to=40u
let undershoot_mv = 1000*(vbefore - vlowest)

* settling from 3 us after the edge ends
meas tran vfinal avg v(VOUT) from=48u to=50u
meas tran vhigh max v(VOUT) from=34u to=50u
meas tran vlow min v(VOUT) from=34u to=50u
let settle_err_mv = 1000*max(vhigh - vfinal, vfinal - vlow)
print undershoot_mv settle_err_mv
.endc
.end
