* output level over supply and load from operating points

.param vdd=3.3 vlogic=1.2 vref=0.6
.include fixture.inc
.include ../cells/torrid_rail.spice

vreference VR 0 {vref}
vsupply VSUP 0 {vdd}
vtest TESTSOURCE 0 0
vclock CLOCKSOURCE 0 0

* load, 12 kOhm for 0.1 mA plus a current that the sweep sets to 0 or 9.9 mA
rload VOUT 0 12k
iextra VOUT 0 0

.control
set num_threads=1
save v(VOUT)

* sweep the supply over its whole range at both load ends in one analysis
* The sequencer's co-simulation can run only once, so the deck holds a single sweep.
dc vsupply 3.0 3.6 0.3 iextra 0 9.9m 9.9m
let error = abs(v(VOUT) - 1.2)
let light_err = 1000*vecmax(error[0,2])
let heavy_err = 1000*vecmax(error[3,5])
let vout_err_mv = max(light_err, heavy_err)
let line_mv = 1000*(v(VOUT)[5] - v(VOUT)[3])
print light_err heavy_err line_mv vout_err_mv
.endc
.end
