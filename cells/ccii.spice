* CCII error amplifier

.subckt ccii Y X XS Z VIN VSS IBCC BGOOD

* take bias from IBCC
* Every PMOS current source is a 20/4 um unit over a 50 kOhm rppd unit, so the copies of
* IBCC are exact ratios and drop 0.25 V across their resistors. Keep the gate area on IBCC
* small. The bias cell pulls IBCC near VSS during its start-up kick, and if IBCC recovers
* too slowly VOUT overshoots at release (1.31 V at fast and hot with 24/6 um units).
xmbd IBCC IBCC SBD VIN sg13_hv_pmos w=20u l=4u ; one unit, 5 uA
xrbd VIN SBD VSS rppd w=1u l=195u ; 50 kOhm unit, 0.25 V
* 2.4 pF holds the bias gate on VIN. With 0.3 pF the bias line took part in a 300 kHz
* resonance of the open main loop, and the margin at 20 uA fell by 3 degrees.
xcpb IBCC VIN cap_cmim w=40u l=40u ; 2.4 pF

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
* 0.54 pF puts the follower loop near 9 MHz. With 0.36 pF the main loop kept 15 degrees
* less at 10 mA.
xcd DRIVE VSS cap_cmim w=19u l=19u ; 0.54 pF

* NMOS bank reference
* Every NMOS current source is a 30/5 um unit over a 40 kOhm rppd unit at 5 uA, 0.2 V.
* The wide unit keeps its saturation voltage near 0.1 V below the Z sink cascode.
* Both cascodes hold the reference units at the VDS of the fold source and the Z sink.
* NG drives all eight sink units at once, so the noise of this chain reaches Z eight
* times over, while that of IBCC cancels between the fold source and the sinks. Four
* units quarter its noise power against one. Do not filter NG instead. A 20 pF filter
* leaves kT/C (14 uVrms) on NG against the 17 uVrms of a one-unit chain, and the sinks
* would no longer follow the 160 uVrms that IBCC puts on NG, so that noise would reach Z.
xmpn PNC IBCC SPN VIN sg13_hv_pmos w=80u l=4u ng=8 ; four units, 20 uA
xrpn1 VIN SPN VSS rppd w=1u l=195u ; unit
xrpn2 VIN SPN VSS rppd w=1u l=195u ; unit
xrpn3 VIN SPN VSS rppd w=1u l=195u ; unit
xrpn4 VIN SPN VSS rppd w=1u l=195u ; unit
xmpnc NG VCP PNC VIN sg13_hv_pmos w=32u l=1u ng=4 ; density and body effect of xmpc
xmndc NG VCN NDC VSS sg13_hv_nmos w=80u l=4u ng=8 ; density of xmzc
xmnd NDC NG SND VSS sg13_hv_nmos w=120u l=5u ng=8 ; four NMOS units
xrnd1 SND VSS VSS rppd w=1u l=156u ; 40 kOhm unit
xrnd2 SND VSS VSS rppd w=1u l=156u ; unit
xrnd3 SND VSS VSS rppd w=1u l=156u ; unit
xrnd4 SND VSS VSS rppd w=1u l=156u ; unit

* push X, common gate into the fold node
* Its 0.5 mS keeps X low-impedance above the follower loop crossover.
xmcg F DRIVE X VSS sg13_hv_nmos w=70u l=0.5u ng=7 ; weak inversion at 15 uA for the highest gm

* fixed sink at X, 15 uA
* Keep the drop at 0.2 V. xmsx has only 0.6 V below X and must stay saturated at fast
* and hot, where the PTAT bias lifts the drop by a third.
xmsx X NG SSX VSS sg13_hv_nmos w=90u l=5u ng=6 ; three NMOS units
xrsx1 SSX VSS VSS rppd w=1u l=156u ; unit
xrsx2 SSX VSS VSS rppd w=1u l=156u ; unit
xrsx3 SSX VSS VSS rppd w=1u l=156u ; unit

* class-AB control
* xmpr and xmcr replicate xmp and xmcg, so the loop M-xmp-DRIVE-xmcg-X matches M-xmpr-R-xmcr-X.
* In weak inversion the product of the xmp and xmcg currents is then fixed, and the driven
* sink rises steeply once xmcg runs out of current. xmp and the stack share the 1 uA into M,
* which bounds the driven sink at 50 uA.
xmpm M IBCC SPM VIN sg13_hv_pmos w=4u l=4u ; fifth of a unit, 1 uA
xrpm1 VIN SPM1 VSS rppd w=1u l=195u ; five units in series
xrpm2 SPM1 SPM2 VSS rppd w=1u l=195u ; unit
xrpm3 SPM2 SPM3 VSS rppd w=1u l=195u ; unit
xrpm4 SPM3 SPM4 VSS rppd w=1u l=195u ; unit
xrpm5 SPM4 SPM VSS rppd w=1u l=195u ; unit
xmpr R R M M sg13_hv_pmos w=18u l=1u ng=18 ; own well, 18 fingers of xmp set 25 nA in xmp at idle
xmcr R R X VSS sg13_hv_nmos w=10u l=0.5u ng=1 ; one finger of xmcg
xmp G DRIVE M M sg13_hv_pmos w=1u l=1u ; own well, as xmpr
xmd G G VSS VSS sg13_hv_nmos w=2u l=1u ; driven sink reference
xmdr X G VSS VSS sg13_hv_nmos w=100u l=1u ng=50 ; 50 fingers of xmd, idles near 1 uA

* return the driven sink current into the fold node
* xmrc copies xmdr and xmd together, so xmrc's current less the 1 uA into M is what the
* class-AB stage adds at X. xmrk holds its drain at the X level through the stack node.
xmrc RC G VSS VSS sg13_hv_nmos w=102u l=1u ng=51 ; 51 fingers of xmd
xmrk RD R RC VSS sg13_hv_nmos w=10u l=0.5u ng=1 ; as xmcr, so RC sits at X
xmrd RD RD VIN VIN sg13_hv_pmos w=20u l=1u ng=2 ; its VSD matches xmro at the fold node
xmro F RD VIN VIN sg13_hv_pmos w=20u l=1u ng=2 ; 1:1
xmsub F NG SSUB VSS sg13_hv_nmos w=6u l=5u ; fifth of an NMOS unit, matches the 1 uA into M
xrsub1 SSUB SSUB1 VSS rppd w=1u l=156u ; five units in series
xrsub2 SSUB1 SSUB2 VSS rppd w=1u l=156u ; unit
xrsub3 SSUB2 SSUB3 VSS rppd w=1u l=156u ; unit
xrsub4 SSUB3 SSUB4 VSS rppd w=1u l=156u ; unit
xrsub5 SSUB4 VSS VSS rppd w=1u l=156u ; unit

* fold source, 40 uA
xmpf F IBCC SPF VIN sg13_hv_pmos w=160u l=4u ng=8 ; eight units, fixed sink plus Z sink
xrpf1 VIN SPF VSS rppd w=1u l=195u ; unit
xrpf2 VIN SPF VSS rppd w=1u l=195u ; unit
xrpf3 VIN SPF VSS rppd w=1u l=195u ; unit
xrpf4 VIN SPF VSS rppd w=1u l=195u ; unit
xrpf5 VIN SPF VSS rppd w=1u l=195u ; unit
xrpf6 VIN SPF VSS rppd w=1u l=195u ; unit
xrpf7 VIN SPF VSS rppd w=1u l=195u ; unit
xrpf8 VIN SPF VSS rppd w=1u l=195u ; unit

* cascode bias lines, 1 uA each
* F sits near VIN - 0.6 V. At fast and hot the fold source and xmpc then keep about 0.3 V
* each with Z at 2.6 V. A VCP line that tracked the degeneration drop starved the fold
* source at the bench's 5 uA.
xmcp1 CP1 CP1 VIN VIN sg13_hv_pmos w=6u l=2u ; sets F about one VSG below VIN
xmcp2 VCP VCP CP1 VIN sg13_hv_pmos w=6u l=2u ; cancels the VSG of xmpc
* The VCP sink copies the VCN line, not NG, because NG itself depends on VCP.
xmcps VCP VCN SCP VSS sg13_hv_nmos w=4u l=4u ; as xmcn, 1 uA
xrcps SCP VSS VSS rppd w=0.5u l=770u ; 400 kOhm, as xrcn1 and xrcn2
* The rppd under the VCN diode tracks the 0.2 V of the sink degeneration over
* temperature, so the Z sink keeps about that drop across its lower device.
xmcns VCN IBCC SCN VIN sg13_hv_pmos w=4u l=4u ; fifth of a unit
xrcns VIN SCN VSS rppd w=1u l=975u ; 250 kOhm
xmcn VCN VCN CN1 VSS sg13_hv_nmos w=4u l=4u ; density of xmzc
xrcn1 CN1 CN2 VSS rppd w=0.5u l=385u ; 200 kOhm, the sink drop at 1 uA
xrcn2 CN2 VSS VSS rppd w=0.5u l=385u ; 200 kOhm, VDS of the lower device

* hold the cascode gates at HF
* Both lines are diodes at 1 uA. Without these the cascode gates follow their sources
* through Cgs above 10 MHz and the X-to-Z path lags.
xccp VCP VIN cap_cmim w=18u l=18u ; 0.5 pF
xccn VCN VSS cap_cmim w=18u l=18u ; 0.5 pF

* fold into Z
* The fold node pole sits inside the X-to-Z path, so xmpc is kept small and its well
* goes to VIN. An own well on F cost the X loop 14 degrees.
xmpc Z VCP F VIN sg13_hv_pmos w=40u l=1u ng=4 ; 25 uA in weak inversion

* Z sink, 25 uA, cascoded
xmzs NZ NG SZS VSS sg13_hv_nmos w=150u l=5u ng=10 ; five NMOS units
xrzs1 SZS VSS VSS rppd w=1u l=156u ; unit
xrzs2 SZS VSS VSS rppd w=1u l=156u ; unit
xrzs3 SZS VSS VSS rppd w=1u l=156u ; unit
xrzs4 SZS VSS VSS rppd w=1u l=156u ; unit
xrzs5 SZS VSS VSS rppd w=1u l=156u ; unit
xmzc Z VCN NZ VSS sg13_hv_nmos w=100u l=4u ng=10 ; L = 4 um for output resistance at 125 C

* clamp Z until BGOOD
* xcm makes the clamp a Miller integrator once BGOOD rises. Z then falls at about
* VSG/(xrg * xcm) of the clamp, near 0.6 V/us. The same path limits any later Z fall deeper
* than about 1 V to that rate. Below 100 kHz xcm adds 0.8 pF to the Z capacitance.
* With 0.4 pF the folded Z fell at 1.2 V/us and VOUT reached 1.43 V at fast and hot.
xmcl Z CLG VIN VIN sg13_hv_pmos w=2u l=0.5u ; holds Z within 0.1 V of VIN against 40 uA
xrg BGOOD CLG VSS rhigh w=0.5u l=620u ; 2 MOhm
xcm Z CLG cap_cmim w=23u l=23u ; 0.8 pF, sets the release rate with xrg

.ends ccii
