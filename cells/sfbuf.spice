* pass-gate source follower

.subckt sfbuf Z PG VOUT VIN VSS ISENSE IBSF BGOOD

* bias diode, 5 uA from the reference
xpbias IBSF IBSF VIN VIN sg13_hv_pmos w=4u l=2u ng=1
xcpb IBSF VIN cap_cmim w=12u l=12u

* follower, own n-well on its source
* wide and short for gm at the pass gate, VSG near 0.8 V at 25 uA
xfollow VSS Z PG PG sg13_hv_pmos w=40u l=0.45u ng=4

* standing follower current, 25 uA
xsource PG IBSF VIN VIN sg13_hv_pmos w=20u l=2u ng=5

* load-tracking follower current, 8 x the 1:800 replica (100 uA at 10 mA)
xsensed ISENSE ISENSE VSS VSS sg13_hv_nmos w=4u l=2u ng=1
xsensem PS ISENSE VSS VSS sg13_hv_nmos w=4u l=2u ng=1
xpsense PS PS VIN VIN sg13_hv_pmos w=4u l=1u ng=1
xsourcel PG PS VIN VIN sg13_hv_pmos w=32u l=1u ng=8

* boost bias, 1 uA into a stack of two diodes
xpstack VB IBSF VIN VIN sg13_hv_pmos w=0.8u l=2u ng=1
xnstack2 VB VB N1 VSS sg13_hv_nmos w=2u l=1u ng=1
xnstack1 N1 N1 VSS VSS sg13_hv_nmos w=2u l=1u ng=1

* boost sense, common gate on a capacitor from VOUT
* the 2 uA threshold source beats the 1 uA in the sense device, so D rests at VIN in small signal
* 2 pF trips the boost once VOUT falls faster than about 0.5 V/us
xcb VOUT S cap_cmim w=36.5u l=36.5u
xmb1 D VB S VSS sg13_hv_nmos w=2u l=1u ng=1
xsink1 S N1 VSS VSS sg13_hv_nmos w=2u l=1u ng=1
xthresh D IBSF VIN VIN sg13_hv_pmos w=1.6u l=2u ng=1

* boost drive, class B: only the sense current above threshold reaches Z, times 20
* Pulling Z rather than the pass gate lets the follower discharge the gate at its full
* strength, so the boost needs no current to overcome the follower's own source.
xexcess D D VIN VIN sg13_hv_pmos w=2u l=0.5u ng=1
xexcessm E D VIN VIN sg13_hv_pmos w=8u l=0.5u ng=2
xboostd E E VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1
xboostm Z E VSS VSS sg13_hv_nmos w=10u l=0.5u ng=5

* start-up clamp, holds the pass device off while BGOOD is low
xclamp PG BGOOD VIN VIN sg13_hv_pmos w=4u l=0.45u ng=1

* wire-load estimates
cwpg PG VSS 20f
cwz Z VSS 5f

.ends sfbuf
