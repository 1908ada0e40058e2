* regulation loop stability, Tian injection at the pass drain

.param iload=10m rbottom=1m rshunt=1e12 sinkon=0
.param vdd=3.3 vlogic=1.2 vref=0.6

* supplies and reference
vsupply VSUP 0 {vdd}
rsupply VSUP VIN 1
vreference VR 0 {vref}
rreference VR VREF 10k

* regulator core, wired as in torrid_core, with the pass drain apart from VOUT
* One copy takes both injections in two AC runs. Two copies on one reference or supply
* couple the current-injected copy's output swing into the other through Y.
xbias VIN 0 IBCC IBSF IBWC BGOOD bias
xreffilter VREF YF 0 reffilter
xccii YF FB FB Z VIN 0 IBCC BGOOD ccii
xdivider VOUT FB R2BOTTOM divider
xsfbuf Z PG VOUT VIN 0 ISENSE IBSF BGOOD sfbuf
xpass PG VIN PD ISENSE pass

* release boost, off at every regulated level, wired as in torrid_core
xrelease VOUT YF Z VIN 0 IBSF releaseboost

* R2 moved for the level test: a series part raises it, a shunt lowers it
rbottom R2BOTTOM 0 {rbottom}
rshunt FB 0 {rshunt}

* break between pass drain and output node
vinject VOUT PD dc 0 ac 1
iinject 0 PD dc 0 ac 0

* output capacitor and a current-sink load
* A digital block draws a current, so the load adds no conductance at VOUT. The sink
* current is steered through a second diode from VSS while VOUT is low, so the load
* cannot pull VOUT below ground during the power-up.
xload VOUT 0 cap_cmim w=258u l=258u
dload VOUT LOAD steer
dground 0 LOAD steer
iload LOAD 0 {iload}
.model steer d

* self-test sink, at code 7 for its top-code case
vlogic VDD12 0 {vlogic}
vsinkcode SINKCODE 0 {sinkon*vlogic}
xsink VOUT SINKCODE SINKCODE SINKCODE VREF 0 SINKCODE VIN VDD12 sink

* take every operating point from a power-up
* Newton, gmin and source stepping can settle in a wrong state of the start-up and
* clamp circuits (VOUT near 0.55 V at slow_cold, 10 mA), so each operating point is
* the end of a 30 us transient with a 10 us supply ramp, 10 us past the
* 20 us start-up bound.
.option noopiter gminsteps=0 srcsteps=0

.control
set num_threads=1
save v(VOUT) v(PD) i(vinject)

* set up the cases: load, self-test sink, series R2 part, shunt across R2
* The top-code case draws 0.1 mA beside the sink at code 7.
set names = ( light heavy min mid topcode r2high r2low )
set loads = ( 100e-6 10e-3 20e-6 1e-3 100e-6 10e-3 10e-3 )
set sinks = ( 0 0 0 0 1 0 0 )
set bottoms = ( 1e-3 1e-3 1e-3 1e-3 1e-3 12e3 1e-3 )
set shunts = ( 1e12 1e12 1e12 1e12 1e12 1e12 240e3 )

* power-up operating point, 10 us ramp and 30 us in all
optran 0 0 0 100n 30u 10u

foreach k 1 2 3 4 5 6 7
  echo "case $names[$k]: $loads[$k] A"
  alterparam iload = $loads[$k]
  alterparam sinkon = $sinks[$k]
  alterparam rbottom = $bottoms[$k]
  alterparam rshunt = $shunts[$k]
  reset
  op
  let level = v(VOUT)
  echo "vout_$names[$k]_v = $&level"

  * print no margin for a case that is not regulated
  set regulated = 1
  if abs(level - 1.2) gt 0.25
    set regulated = 0
  end

  * voltage injection
  alter @vinject[acmag] = 1
  alter @iinject[acmag] = 0
  ac dec 40 1k 1g
  let tv = -v(PD)/v(VOUT)
  set voltage_plot = $curplot

  * current injection
  alter @vinject[acmag] = 0
  alter @iinject[acmag] = 1
  ac dec 40 1k 1g
  let load_side = -i(vinject)
  let ti = (1 - load_side)/load_side
  let tv_run = {$voltage_plot}.tv
  let t = (tv_run*ti - 1)/(tv_run + ti + 2)
  let tdb = db(t)

  * phase of -T, which is the phase margin at the crossover
  * ph() wraps into -180 to 180 degrees, so a phase that has turned by more than a
  * full circle below the crossover still reads as its margin. The wrap sits where
  * T is positive real, far from the crossover.
  let margin_phase = 180/pi*ph(-t)
  let ugf = -1
  let margin = -1000
  meas ac ugf when tdb=0 fall=1
  if ugf > 0
    meas ac margin find margin_phase at=ugf
  end
  let crossover = ugf/1e6
  if ugf < 0 or $regulated eq 0
    echo "pm_$names[$k]_deg = failed"
  else
    echo "pm_$names[$k]_deg = $&margin"
  end
  echo "ugf_$names[$k]_mhz = $&crossover"

  * gain margin at every crossing of the negative real axis above the crossover
  * T is negative real where margin_phase passes zero between two points that both lie
  * within 90 degrees of it, which skips the wrap. The largest loop gain at such a
  * crossing sets the margin. No crossing prints no_crossing_db, a figure that no row
  * can miss. A loop already past inversion at the crossover fails.
  let points = length(t)
  let last = points - 1
  let before = last - 1
  let p0 = margin_phase[0,$&before]
  let p1 = margin_phase[1,$&last]
  let g0 = tdb[0,$&before]
  let g1 = tdb[1,$&last]
  let f0 = real(frequency[0,$&before])
  let near0 = abs(p0) lt 90
  let near1 = abs(p1) lt 90
  let crossing = (p0*p1 le 0)*near0*near1*(f0 gt ugf)*(abs(p0 - p1) gt 0)
  let step = p0 - p1 + (1 - crossing)
  let gain_at = g0 + (g1 - g0)*p0/step
  let candidates = crossing*gain_at - 1000*(1 - crossing)
  let no_crossing_db = 999
  let gain_margin = -vecmax(candidates)
  if ugf < 0 or margin <= 0 or $regulated eq 0
    echo "gm_$names[$k]_db = failed"
  else
    if vecmax(crossing) < 0.5
      echo "gm_$names[$k]_db = $&no_crossing_db"
    else
      echo "gm_$names[$k]_db = $&gain_margin"
    end
  end
end
.endc
.end
