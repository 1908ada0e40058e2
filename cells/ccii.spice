* CCII error amplifier

.subckt ccii Y X XS Z VIN VSS IBCC BGOOD

* take bias from IBCC
* Every PMOS current source is a 20/4 um unit over a 50 kOhm rppd unit, so the copies of
* IBCC are exact ratios and drop 0.25 V across their resistors. Keep the gate area on IBCC
* small. The bias cell pulls IBCC near VSS during its start-up kick, and if IBCC recovers
* too slowly VOUT overshoots at release (1.31 V at fast and hot with 24/6 um units).
xmbd IBCC IBCC SBD VIN sg13_hv_pmos w=20u l=4u ; one unit, 5 uA
xrbd VIN SBD VSS rppd w=1u l=195u ; 50 kOhm unit, 0.25 V
xcpb IBCC VIN cap_cmim w=14.1u l=14.1u ; 0.3 pF keeps the bias gate on VIN for PSRR

* compare Y with XS
* The pair wells go to VIN. The body effect raises the tail so xm2 keeps 0.3 V or more
* across it at slow and cold, where DRIVE sits highest.
xmtail TAIL IBCC STAIL VIN sg13_hv_pmos w=20u l=4u ; one unit, 5 uA
xrtail VIN STAIL VSS rppd w=1u l=195u ; as xrbd
xm1 A1 Y TAIL VIN sg13_hv_pmos w=60u l=1u ; 60 um2 keeps the pair near 0.8 mV (1 sigma)
xm2 DRIVE XS TAIL VIN sg13_hv_pmos w=60u l=1u ; matches xm1

* load the pair
xmn1 A1 A1 SN1 VSS sg13_hv_nmos w=2u l=2u ; small, adds little to the A1 mirror pole
xrn1 SN1 VSS VSS rppd w=1u l=468u ; 120 kOhm, 0.3 V, keeps the load near 0.5 mV at the input (1 sigma)
xmn2 DRIVE A1 SN2 VSS sg13_hv_nmos w=2u l=2u ; as xmn1
xrn2 SN2 VSS VSS rppd w=1u l=468u ; as xrn1

* set the follower loop bandwidth
* 0.36 pF puts the follower loop near 10 MHz. A smaller value lifts the margin at
* 0.1 mA but costs margin at 1 and 10 mA.
xcd DRIVE VSS cap_cmim w=15.5u l=15.5u ; 0.36 pF

* convey the X current to Z
* Z is the drain of the common-gate device, so current into X leaves Z with no mirror
* in between. Its 0.47 mS keeps X low-impedance above the follower loop crossover.
* Z must stay above about X + 0.05 V, so the Z floor is near 0.65 V.
xmcg Z DRIVE X VSS sg13_hv_nmos w=80u l=0.5u ng=8 ; weak inversion at 20 uA for the highest gm

* set the X sink reference
* The diode cascode is driven from DRIVE, so ND sits at X at every corner and the
* diode sees the same VDS as xmsx. While VREF is absent, DRIVE is too low for xmndc and
* xmndl carries the reference current instead. Without it NG rises to VIN, xmsx pulls
* Z down when VREF arrives, and VOUT overshoots.
xmpn NG IBCC SPN VIN sg13_hv_pmos w=80u l=4u ; four units, 20 uA
xrpn1 VIN SPN VSS rppd w=1u l=195u ; unit
xrpn2 VIN SPN VSS rppd w=1u l=195u ; unit
xrpn3 VIN SPN VSS rppd w=1u l=195u ; unit
xrpn4 VIN SPN VSS rppd w=1u l=195u ; unit
xmndc NG DRIVE ND VSS sg13_hv_nmos w=80u l=0.5u ng=8 ; copy of xmcg at the same current
xmndl NG NG ND VSS sg13_hv_nmos w=4u l=1u ; off in operation, VGS near 0.43 V
xmnd ND NG SND VSS sg13_hv_nmos w=60u l=5u ng=4 ; 300 um2 for copy matching
xrnd1 SND VSS VSS rppd w=1u l=156u ; 40 kOhm unit
xrnd2 SND VSS VSS rppd w=1u l=156u ; unit
xrnd3 SND VSS VSS rppd w=1u l=156u ; unit
xrnd4 SND VSS VSS rppd w=1u l=156u ; unit, 0.2 V at 20 uA

* sink at X
* Keep the drop at 0.2 V. xmsx has only 0.6 V below X and must stay saturated at fast
* and hot, where the PTAT bias lifts the drop by a third.
xmsx X NG SSX VSS sg13_hv_nmos w=60u l=5u ng=4 ; matches xmnd
xrsx1 SSX VSS VSS rppd w=1u l=156u ; as xrnd1
xrsx2 SSX VSS VSS rppd w=1u l=156u ; as xrnd1
xrsx3 SSX VSS VSS rppd w=1u l=156u ; as xrnd1
xrsx4 SSX VSS VSS rppd w=1u l=156u ; as xrnd1

* source into Z
xmpz Z IBCC SPZ VIN sg13_hv_pmos w=80u l=4u ; four units, matches xmpn
xrpz1 VIN SPZ VSS rppd w=1u l=195u ; unit
xrpz2 VIN SPZ VSS rppd w=1u l=195u ; unit
xrpz3 VIN SPZ VSS rppd w=1u l=195u ; unit
xrpz4 VIN SPZ VSS rppd w=1u l=195u ; unit

* hold Z on VIN
xcz Z VIN cap_cmim w=40u l=40u ; 2.4 pF, below 2.6 pF for margin at 20 uA, fast and hot

* clamp Z until BGOOD
* xcm makes the clamp a Miller integrator once BGOOD rises. Z then falls at about
* VSG/(xrg * xcm) of the clamp, near 1 V/us. The same path limits any later Z fall deeper than
* about 1 V to that rate. Below 200 kHz xcm adds 0.4 pF to the Z capacitance.
xmcl Z CLG VIN VIN sg13_hv_pmos w=2u l=0.5u ; holds Z within 0.1 V of VIN against 40 uA
xrg BGOOD CLG VSS rhigh w=0.5u l=620u ; 2 MOhm
xcm Z CLG cap_cmim w=16.3u l=16.3u ; 0.4 pF, sets the release rate with xrg

* wire-load estimates
cwx X VSS 10f
cwz Z VSS 10f
cwd DRIVE VSS 5f
cwa1 A1 VSS 5f
cwng NG VSS 5f

.ends ccii
