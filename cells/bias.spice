* beta-multiplier reference

.subckt bias VIN VSS IBCC IBSF IBWC BGOOD

* pmos mirror
* 16/8 um keeps VSG near 1 V at 2.6 uA, so the core starts below 2 V of VIN
xp2 vp vp VIN VIN sg13_hv_pmos w=16u l=8u ng=2
xp1 vn vp VIN VIN sg13_hv_pmos w=16u l=8u ng=2

* core, K = 4
* 40/2 um units run in weak inversion, which makes the current PTAT over R
xm1 b1 vn VSS VSS sg13_hv_nmos w=40u l=2u ng=4
xm2a b2 vn r2 VSS sg13_hv_nmos w=40u l=2u ng=4
xm2b b2 vn r2 VSS sg13_hv_nmos w=40u l=2u ng=4
xm2c b2 vn r2 VSS sg13_hv_nmos w=40u l=2u ng=4
xm2d b2 vn r2 VSS sg13_hv_nmos w=40u l=2u ng=4

* core cascodes
* long M2 cascode holds b2 against VIN, which sets most of the line sensitivity
xm1k vn vnc b1 VSS sg13_hv_nmos w=20u l=2u ng=2
xm2k vp vnc b2 VSS sg13_hv_nmos w=40u l=4u ng=4

* reference resistor
* 2 x 8.8 kOhm rppd, 2 um wide for matching, sets 2.6 uA at 27 C
xr2a r2 r2m VSS rppd w=2u l=67.7u
xr2b r2m VSS VSS rppd w=2u l=67.7u

* cascode bias
* quarter-size copy into a 1/6 um diode puts vnc about 0.25 V above vn
xp3 vnc vp VIN VIN sg13_hv_pmos w=4u l=8u
xmb vnc vnc VSS VSS sg13_hv_nmos w=1u l=6u

* output IBCC
* two core units each give 2x the core current, 5.2 uA at 27 C
xo1a o1 vn VSS VSS sg13_hv_nmos w=40u l=2u ng=4
xo1b o1 vn VSS VSS sg13_hv_nmos w=40u l=2u ng=4
xo1k IBCC vnc o1 VSS sg13_hv_nmos w=40u l=2u ng=4

* output IBSF
xo2a o2 vn VSS VSS sg13_hv_nmos w=40u l=2u ng=4
xo2b o2 vn VSS VSS sg13_hv_nmos w=40u l=2u ng=4
xo2k IBSF vnc o2 VSS sg13_hv_nmos w=40u l=2u ng=4

* output IBWC
xo3a o3 vn VSS VSS sg13_hv_nmos w=40u l=2u ng=4
xo3b o3 vn VSS VSS sg13_hv_nmos w=40u l=2u ng=4
xo3k IBWC vnc o3 VSS sg13_hv_nmos w=40u l=2u ng=4

* start-up injectors
* Both vn and vnc are kicked, because the core cascodes block vn alone.
* They turn off once kick falls below about vn + VT, before BGOOD is released.
xms1 vp kick vn VSS sg13_hv_nmos w=1u l=1u
xms2 vp kick vnc VSS sg13_hv_nmos w=1u l=1u

* half-scale replica of the M2 branch
xmra br vn rr VSS sg13_hv_nmos w=40u l=2u ng=4
xmrb br vn rr VSS sg13_hv_nmos w=40u l=2u ng=4
xmrk sense vnc br VSS sg13_hv_nmos w=20u l=1u ng=2
xrra rr rr1 VSS rppd w=2u l=67.7u
xrrb rr1 rr2 VSS rppd w=2u l=67.7u
xrrc rr2 rr3 VSS rppd w=2u l=67.7u
xrrd rr3 VSS VSS rppd w=2u l=67.7u

* current comparator
* 9.2 um is 1.15 times the replica current, so sense rises near 90% of the final current
xpd sense vp VIN VIN sg13_hv_pmos w=9.2u l=8u
xcd sense VSS cap_cmim w=6u l=6u

* hysteresis
* about 10% more replica load while kick is high
* The cascode on kx takes up sense's swing, so xmh never sees VIN from gate to drain.
xmhk sense kx hk VSS sg13_hv_nmos w=1u l=1u
xmh hk kick hyst VSS sg13_hv_nmos w=1u l=1u
xmhn hyst vn VSS VSS sg13_hv_nmos w=2u l=2u

* kick node and release delay
* kick follows VIN while sense is low, then about 1 uA discharges 1.2 pF
* The PMOS cascode on vn stops kx near vn + VSG once kick is low, which keeps xmx's gate
* within 3.3 V of its drain. vn is near 0 while the core is off, so kick still reaches VIN.
* The keeper's gate is on vnc, not vp, so it sources 0.2 to 0.4 uA whatever the core does.
* With the core off, that lifts kx and kick and the start-up runs. On vp it was as dead as
* the core, and the cell had a stable state at zero current with kick at 0 V. Its 48 um2
* of gate couples VIN into the gate line, so it sits on the cascode line vnc: on vn the
* ripple reached every output current and cost 6 dB of rejection at 100 kHz.
* xme sinks about 5 times the keeper's current once the core runs.
xmx kx sense VIN VIN sg13_hv_pmos w=1u l=1u
xmxk kick vn kx VIN sg13_hv_pmos w=1u l=1u
xmxb kx vnc VIN VIN sg13_hv_pmos w=0.5u l=96u
xme kick vn VSS VSS sg13_hv_nmos w=16u l=2u ng=2
xce kick VSS cap_cmim w=28u l=28u

* flag driver
* The pull-up is a current source, so no gate sees VIN steadily.
* The cascode's gate is kx, which sits at VIN while kick is high and near 1.7 to 2 V once
* the start-up is off. A gate on vp would let BGOOD rise early, because vp is low at small VIN.
xmdk BGOOD kx dn VSS sg13_hv_nmos w=1u l=1u
xmdn dn kick VSS VSS sg13_hv_nmos w=1u l=1u
xpb BGOOD vp VIN VIN sg13_hv_pmos w=8u l=8u

* decoupling
xcvp VIN vp cap_cmim w=18u l=18u
xcvn vn VSS cap_cmim w=18u l=18u

.ends bias
