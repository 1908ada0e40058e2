* regulation loop stability, Tian injection at the pass drain

.param iload=10m rbottom=1m rshunt=1e12
.param vdd=3.3 vref=0.6

* supplies and reference
vsupply VSUP 0 {vdd}
rsupply VSUP VIN 1
vreference VR 0 {vref}
rreference VR Y 10k

* two copies of the regulator core, one for each injection
xbias_v VIN 0 IBCC_V IBSF_V IBWC_V BGOOD_V bias
xccii_v Y FB_V FB_V Z_V VIN 0 IBCC_V BGOOD_V ccii
xdivider_v VOUT_V FB_V R2BOTTOM_V divider
xsfbuf_v Z_V PG_V VOUT_V VIN 0 ISENSE_V IBSF_V BGOOD_V sfbuf
xpass_v PG_V VIN PD_V ISENSE_V pass
xbias_i VIN 0 IBCC_I IBSF_I IBWC_I BGOOD_I bias
xccii_i Y FB_I FB_I Z_I VIN 0 IBCC_I BGOOD_I ccii
xdivider_i VOUT_I FB_I R2BOTTOM_I divider
xsfbuf_i Z_I PG_I VOUT_I VIN 0 ISENSE_I IBSF_I BGOOD_I sfbuf
xpass_i PG_I VIN PD_I ISENSE_I pass

* release boosts, each on a reference source of its own
* On the shared Y the boost's input pair coupled one copy's VOUT into the other and moved
* the 20 uA margin by 16 degrees, although the boost is off in every case that a row reads.
vboostref_v YB_V 0 {vref}
xrelease_v VOUT_V YB_V Z_V VIN 0 IBSF_V releaseboost
vboostref_i YB_I 0 {vref}
xrelease_i VOUT_I YB_I Z_I VIN 0 IBSF_I releaseboost

* R2 moved for the level test: a series part raises it, a shunt lowers it
rbottom_v R2BOTTOM_V 0 {rbottom}
rshunt_v FB_V 0 {rshunt}
rbottom_i R2BOTTOM_I 0 {rbottom}
rshunt_i FB_I 0 {rshunt}

* breaks between pass drain and output node
vinject_v VOUT_V PD_V dc 0 ac 1
vinject_i VOUT_I PD_I dc 0 ac 0
iinject_i 0 PD_I dc 0 ac 1

* resistive loads, 1.2 V over the load current
xload_v VOUT_V 0 cap_cmim w=258u l=258u
rload_v VOUT_V 0 {1.2/iload}
xload_i VOUT_I 0 cap_cmim w=258u l=258u
rload_i VOUT_I 0 {1.2/iload}

* take every operating point from a power-up
* Newton, gmin and source stepping can settle in a wrong state of the start-up and
* clamp circuits (VOUT near 0.55 V at slow_cold, 10 mA), so each operating point is
* the end of a 30 us transient with a 10 us supply ramp, 10 us past the
* 20 us start-up bound.
.option noopiter gminsteps=0 srcsteps=0

.control
set num_threads=1
save v(VOUT_V) v(PD_V) i(vinject_i)

* set up the cases: load, series R2 part, shunt across R2
set names = ( light heavy min mid topcode r2high r2low )
set loads = ( 100e-6 10e-3 20e-6 1e-3 10.1e-3 10e-3 10e-3 )
set bottoms = ( 1e-3 1e-3 1e-3 1e-3 1e-3 12e3 1e-3 )
set shunts = ( 1e12 1e12 1e12 1e12 1e12 1e12 240e3 )

* power-up operating point, 10 us ramp and 30 us in all
optran 0 0 0 100n 30u 10u

* run each case, both injections at once
foreach k 1 2 3 4 5 6 7
  alterparam iload = $loads[$k]
  alterparam rbottom = $bottoms[$k]
  alterparam rshunt = $shunts[$k]
  reset
  op
  let level = v(VOUT_V)
  echo "vout_$names[$k]_v = $&level"
  * print no margin for a case that is not regulated
  set regulated = 1
  if abs(level - 1.2) gt 0.25
    set regulated = 0
  end
  ac dec 40 1k 1g
  let tv = -v(PD_V)/v(VOUT_V)
  let load_side = -i(vinject_i)
  let ti = (1 - load_side)/load_side
  let t = (tv*ti - 1)/(tv + ti + 2)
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
