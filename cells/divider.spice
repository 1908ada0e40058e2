* feedback divider

.subckt divider VOUT FB VSS

* upper leg R1, six 10 kOhm units
* 2 um wide for matching, 77.1 um long gives 10.0 kOhm with the heads, 60 kOhm sets the 10 uA divider
xr1a VOUT n1 VSS rppd w=2u l=77.1u
xr1b n1 n2 VSS rppd w=2u l=77.1u
xr1c n2 n3 VSS rppd w=2u l=77.1u
xr1d n3 n4 VSS rppd w=2u l=77.1u
xr1e n4 n5 VSS rppd w=2u l=77.1u
xr1f n5 FB VSS rppd w=2u l=77.1u

* lower leg R2, same units so the ratio tracks
xr2a FB m1 VSS rppd w=2u l=77.1u
xr2b m1 m2 VSS rppd w=2u l=77.1u
xr2c m2 m3 VSS rppd w=2u l=77.1u
xr2d m3 m4 VSS rppd w=2u l=77.1u
xr2e m4 m5 VSS rppd w=2u l=77.1u
xr2f m5 VSS VSS rppd w=2u l=77.1u

* feed-forward C_c across R1
* Its zero carries the phase margin at 20 uA, and it raises the 10 mA crossover as well.
* 2.0 pF left 37.8 degrees at 20 uA at fast_hot. Near 2.4 pF the self-test transients stopped
* with "timestep too small" close to the rise of BGOOD, so rerun them after any change.
xcc VOUT FB cap_cmim w=40.8u l=40.8u ; 2.5 pF, the 10 mA gain margin still 10.9 dB at fast_hot

* wire-load estimate, tap routing
cwfb FB VSS 10f

.ends divider
