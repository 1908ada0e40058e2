* supply rejection at 10 mA

.param vdd=3.3 vlogic=1.2 vref=0.6
.include fixture.inc
.include ../cells/torrid_rail.spice

* supply with a 1 V AC ripple, test off
vreference VR 0 {vref}
vsupply VSUP 0 dc {vdd} ac 1
vtest TESTSOURCE 0 0
vclock CLOCKSOURCE 0 0
rload VOUT 0 120

.control
set num_threads=1
save v(VOUT)
ac dec 20 1k 10meg
let rejection = -db(v(VOUT))
meas ac psrr_100k_db find rejection at=100k
meas ac psrr_1m_db find rejection at=1meg
meas ac psrr_10k_db find rejection at=10k
.endc
.end
