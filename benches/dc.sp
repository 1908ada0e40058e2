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

* take the operating point of each load from a power-up
* The first point of each load is the end of a 30 us transient with a 10 us supply ramp,
* 10 us past the 20 us start-up bound, and Newton follows the sweep from there. ngspice's
* own fallback after failed gmin and source stepping took twice the time and, at slow_cold,
* landed in a state whose line step read 11.3 mV against 0.45 mV from a power-up.
.option noopiter gminsteps=0 srcsteps=0

.control
set num_threads=1
save v(VOUT)

* sweep the supply over its whole range at both load ends
optran 0 0 0 100n 30u 10u
dc vsupply 3.0 3.6 0.3 vheavy 0 1 1
let error = abs(v(VOUT) - 1.2)
let light_err = 1000*vecmax(error[0,2])
let heavy_err = 1000*vecmax(error[3,5])
let vout_err_mv = max(light_err, heavy_err)
let line_mv = 1000*(v(VOUT)[5] - v(VOUT)[3])
print light_err heavy_err line_mv vout_err_mv
.endc
.end
