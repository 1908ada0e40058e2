* output level over supply and load from operating points

.param vdd=3.3 vlogic=1.2 vref=0.6
.param iload=0.1m
.include fixture.inc
.include ../cells/torrid_rail.spice

vreference VR 0 {vref}
vsupply VSUP 0 {vdd}
vtest TESTSOURCE 0 0
vclock CLOCKSOURCE 0 0
rload VOUT 0 {1.2/iload}

.control
set num_threads=1
save v(VOUT)

* sweep the supply over its whole range at each load end
dc vsupply 3.0 3.6 0.3
let light_err = 1000*vecmax(abs(v(VOUT) - 1.2))
print v(VOUT)
alterparam iload=10m
reset
dc vsupply 3.0 3.6 0.3
let heavy_err = 1000*vecmax(abs(v(VOUT) - 1.2))
let light_err = dc1.light_err
let vout_err_mv = max(light_err, heavy_err)
let line_mv = 1000*(v(VOUT)[2] - v(VOUT)[0])
print v(VOUT)
print light_err heavy_err line_mv vout_err_mv
.endc
.end
