* load-release boost

.subckt releaseboost VOUT YF Z VIN VSS IBSF

* sense tap on VOUT
* The tap crosses the reference at VOUT = 1.24 V, above every regulated level. The boost
* only acts above that level, so start-up, dip recoveries and small signal never see it.
xrtop VOUT SENSE VSS rhigh w=0.5u l=198.4u ; 640 kOhm, 1 uA divider
xrbot SENSE VSS VSS rhigh w=0.5u l=186u ; 600 kOhm, same width so the ratio tracks

* compare the tap with the filtered reference
xtail TAIL IBSF VIN VIN sg13_hv_pmos w=1.6u l=2u ; 2 uA from the 5 uA bias diode
xina A SENSE TAIL VIN sg13_hv_pmos w=10u l=1u ; weak inversion for the steepest step
xinb O YF TAIL VIN sg13_hv_pmos w=10u l=1u ; matches xina
xloada A A VSS VSS sg13_hv_nmos w=2u l=2u ; long L for matching
xloado O A VSS VSS sg13_hv_nmos w=2u l=2u ; matches xloada

* rectify, then mirror into Z
* Only the pair current above balance reaches the rectifier. Z then gets at most 18 uA,
* enough to hold a release near 1.3 V. Twice that gain doubled the spikes of the sink's
* code changes in the self-test.
xrect O O VSS VSS sg13_hv_nmos w=2u l=1u ; rectifier diode
xrectm P O VSS VSS sg13_hv_nmos w=6u l=1u ng=3 ; gain 3
xpdio P P VIN VIN sg13_hv_pmos w=2u l=1u ; short L for speed
xpout Z P VIN VIN sg13_hv_pmos w=6u l=1u ng=3 ; gain 3

* fall detector, as the dip boost's sense
* With the boost active the loop has no margin at 1 mA, and a boost that pushed Z up
* on a code change of the sink tripped the dip boost, which pulled Z down and
* restarted the boost in a 10 MHz oscillation. A fall faster than 1 V/us therefore
* holds the boost off for about 1.5 us.
xpstack VB IBSF VIN VIN sg13_hv_pmos w=0.8u l=2u ; 1 uA into the stack
xstack2 VB VB N1 VSS sg13_hv_nmos w=2u l=1u ; same size as xfall, so S sits one VGS up
xstack1 N1 N1 VSS VSS sg13_hv_nmos w=2u l=1u ; reference for the 1 uA sink
xcf VOUT S cap_cmim w=26u l=26u ; 1 pF, trips at 1 V/us
xfall D VB S VSS sg13_hv_nmos w=2u l=1u ; common gate on the capacitor
xsink S N1 VSS VSS sg13_hv_nmos w=2u l=1u ; 1 uA standing current
xthresh D IBSF VIN VIN sg13_hv_pmos w=1.6u l=2u ; 2 uA threshold

* blanking hold
* The cascode keeps VIN off the gate-drain of xhold while the hold rests at VSS, and
* the NMOS stops the hold near 2 V, so no gate of the hold path sees more than 3.3 V.
xhold HP D VIN VIN sg13_hv_pmos w=2u l=0.5u ; charges the hold at once
xholdc HN VB HP VIN sg13_hv_pmos w=2u l=0.5u ; cascode on the stack voltage
xholdl HN IBSF H VSS sg13_hv_nmos w=2u l=0.5u ; limits the hold one VGS below IBSF
xch H VSS cap_cmim w=18u l=18u ; 0.5 pF
xleak H N1 VSS VSS sg13_hv_nmos w=1u l=1u ; 0.5 uA, releases the hold in about 1.5 us
xblank O H VSS VSS sg13_hv_nmos w=2u l=0.5u ; shorts the rectifier while held

.ends releaseboost
