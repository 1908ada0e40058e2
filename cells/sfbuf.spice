* pass-gate source follower

.subckt sfbuf Z PG VOUT VIN VSS ISENSE IBSF BGOOD

* bias diode, 5 uA from the reference
xpbias IBSF IBSF VIN VIN sg13_hv_pmos w=4u l=2u ng=1 ; long L so the mirrors track
xcpb IBSF VIN cap_cmim w=12u l=12u ; 0.2 pF holds the bias gate on VIN for PSRR

* follower, own n-well on its source
* wide and short for gm at the pass gate, VSG near 0.8 V at 25 uA
xfollow VSS Z PG PG sg13_hv_pmos w=40u l=0.45u ng=4

* standing follower current, 25 uA
xsource PG IBSF VIN VIN sg13_hv_pmos w=20u l=2u ng=5 ; 5 x the bias diode

* load-tracking follower current, 8 x the 1:800 replica (100 uA at 10 mA)
xsensed ISENSE ISENSE VSS VSS sg13_hv_nmos w=4u l=2u ng=1 ; takes the replica current
xsensem PS ISENSE VSS VSS sg13_hv_nmos w=4u l=2u ng=1 ; 1:1 copy
xpsense PS PS VIN VIN sg13_hv_pmos w=4u l=1u ng=1 ; short L keeps this pole above the loop
xsourcel PG PS VIN VIN sg13_hv_pmos w=32u l=1u ng=8 ; 8 x xpsense

* boost bias, 1 uA into a stack of two diodes
xpstack VB IBSF VIN VIN sg13_hv_pmos w=0.8u l=2u ng=1 ; a fifth of the bias diode, 1 uA
xnstack2 VB VB N1 VSS sg13_hv_nmos w=2u l=1u ng=1 ; same size as xmb1, so S sits one VGS up
xnstack1 N1 N1 VSS VSS sg13_hv_nmos w=2u l=1u ng=1 ; reference for the 1 uA sinks

* boost sense, common gate on a capacitor from VOUT
* the 2 uA threshold source beats the 1 uA in the sense device, so D rests at VIN in small signal
* 10 pF trips the boost once VOUT falls faster than about 0.1 V/us. With fast devices and
* wcs rppd and cap_cmim, a 0.1 to 10 mA edge of 1 us pulls VOUT down by about 0.24 V over
* the edge, and a boost that tripped only above 0.33 V/us let the dip reach 240 mV.
xcb VOUT S cap_cmim w=81.6u l=81.6u ; 10 pF
xmb1 D VB S VSS sg13_hv_nmos w=2u l=1u ng=1 ; matches the diode stack
xsink1 S N1 VSS VSS sg13_hv_nmos w=2u l=1u ng=1 ; 1 uA standing current
xthresh D IBSF VIN VIN sg13_hv_pmos w=1.6u l=2u ng=1 ; 2 uA threshold

* boost drive, class B: only the sense current above threshold reaches Z, times 20
* Pulling Z rather than the pass gate lets the follower discharge the gate at its full
* strength, so the boost needs no current to overcome the follower's own source.
xexcess D D VIN VIN sg13_hv_pmos w=2u l=0.5u ng=1 ; small and short for speed
xexcessm E D VIN VIN sg13_hv_pmos w=8u l=0.5u ng=2 ; gain 4
xboostd E E VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 ; small and short for speed
xboostm Z E VSS VSS sg13_hv_nmos w=10u l=0.5u ng=5 ; gain 5

* C_Z, and the high-pass feed-forward from VOUT to Z
* Below about 4 MHz K sits on VIN, so xcz holds Z on VIN and Z has no capacitance to a
* quiet node, which would cost rejection at 100 kHz. Above it K floats, and xcz and xcf
* carry VOUT into Z past the conveyor's X input, whose 1/gm in series with C_c makes a
* pole near 26 MHz.
xcz Z K cap_cmim w=40u l=40u ; 2.4 pF
xcf K VOUT cap_cmim w=48.3u l=48.3u ; 3.5 pF
xrk K VIN VSS rppd w=2u l=54.6u ; 7 kOhm

* start-up clamp, holds the pass device off while BGOOD is low
xclamp PG BGOOD VIN VIN sg13_hv_pmos w=4u l=0.45u ng=1 ; beats the follower current by far

* wire-load estimates
cwpg PG VSS 20f
cwz Z VSS 5f
cwk K VSS 10f
cws S VSS 5f

.ends sfbuf
