* output noise at 10 mA, 10 Hz to 100 kHz

.param vdd=3.3 vlogic=1.2 vref=0.6
.include fixture.inc
.include ../cells/torrid_rail.spice

vreference VR 0 {vref}
vsupply VSUP 0 dc {vdd} ac 1
vtest TESTSOURCE 0 0
vclock CLOCKSOURCE 0 0
rload VOUT 0 120

.control
set num_threads=1
noise v(VOUT) vsupply dec 20 10 100k
setplot noise2
let vn_rms_uv = onoise_total*1e6
print vn_rms_uv
.endc
.end
