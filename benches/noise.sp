* output noise at 10 mA, 10 Hz to 100 kHz

.param vdd=3.3 vref=0.6
.include ../cells/torrid_core.spice

* supply and reference
* The core is simulated without the test block, which is off while TEST is low, because
* the co-simulated sequencer cannot follow a transient operating point.
vsupply VSUP 0 dc {vdd} ac 1
rsupply VSUP VIN 1
vreference VR 0 {vref}
rreference VR VREF 10k

* regulator core, its output capacitor and 10 mA
xdut VIN 0 VOUT VREF IBWC BGOOD torrid_core
xoutputcap VOUT 0 cap_cmim w=258u l=258u
rload VOUT 0 120

* take the operating point from a power-up
* Gmin stepping can settle the bias cell in its zero-current state, so the operating
* point is the end of a 30 us transient with a 10 us supply ramp, 10 us past the
* 20 us start-up bound.
.option noopiter gminsteps=0 srcsteps=0

.control
set num_threads=1
optran 0 0 0 100n 30u 10u
op
let level = v(VOUT)
echo "vout_v = $&level"

* no figure for an output that is not regulated
set regulated = 1
if abs(level - 1.2) gt 0.1
  set regulated = 0
end

* noise, and the integrated noise of every generator for the block shares
noise v(VOUT) vsupply dec 20 10 100k 1
setplot noise2
let vn_rms_uv = onoise_total*1e6
if $regulated eq 1
  print vn_rms_uv
  print all > noise_table.txt
else
  echo "vn_rms_uv = failed"
end
.endc
.end
