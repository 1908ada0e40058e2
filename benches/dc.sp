* output level over supply and load from operating points

.param vdd=3.3 vref=0.6
.include ../cells/torrid_core.spice

* supply and reference
* The core is simulated without the test block, whose ladder and sink are off while TEST is low.
vsupply VSUP 0 {vdd}
rsupply VSUP VIN 1
vreference VR 0 {vref}
rreference VR VREF 10k

* regulator core and its output capacitor
xdut VIN 0 VOUT VREF IBWC BGOOD torrid_core
xoutputcap VOUT 0 cap_cmim w=258u l=258u

* load, 12 kOhm for 0.1 mA plus 121 Ohm that the sweep switches in for 10 mA
* The heavy load is a conductance, so ngspice's transient operating point never pulls VOUT below ground.
rload VOUT 0 12k
vheavy HEAVY 0 0
bheavy VOUT 0 i = v(VOUT)*v(HEAVY)/121.2

* start from the light-load state at VIN = 3.0 V, the first point of the sweep
* Without these, the operating point of some mismatch samples at slow_cold is not found at
* all (sample 5 stops with "timestep too small" in the bias core). They sit on block ports only.
.nodeset v(VOUT)=1.2 v(xdut.FB)=0.6 v(xdut.Z)=1.5 v(xdut.PG)=2.25 v(xdut.ISENSE)=0.65
.nodeset v(xdut.IBCC)=1.7 v(xdut.IBSF)=1.9 v(BGOOD)=3.0

.control
set num_threads=1
save v(VOUT)

* sweep the supply over its whole range at both load ends
dc vsupply 3.0 3.6 0.3 vheavy 0 1 1
let error = abs(v(VOUT) - 1.2)
let light_err = 1000*vecmax(error[0,2])
let heavy_err = 1000*vecmax(error[3,5])
let vout_err_mv = max(light_err, heavy_err)
let line_mv = 1000*(v(VOUT)[5] - v(VOUT)[3])
print light_err heavy_err line_mv vout_err_mv
.endc
.end
