* switched load sink

.subckt sink VOUT CODE0 CODE1 CODE2 VREF VSS EN VIN VDD12

* amplifier bias from EN
* EN itself feeds the bias, so nothing draws from VIN while EN is low
xren EN nbias VSS rhigh w=0.5u l=40u
xnb nbias nbias VSS VSS sg13_hv_nmos w=4u l=2u
xnt pbias nbias VSS VSS sg13_hv_nmos w=4u l=2u
xpt pbias pbias VIN VIN sg13_hv_pmos w=4u l=2u
xptl tail pbias VIN VIN sg13_hv_pmos w=4u l=2u

* amplifier
* pmos pair, since both inputs sit at 0.6 V
xina mirror VREF tail VIN sg13_hv_pmos w=4u l=2u
xinb drive vset tail VIN sg13_hv_pmos w=4u l=2u
xla mirror mirror VSS VSS sg13_hv_nmos w=4u l=4u
xlb drive mirror VSS VSS sg13_hv_nmos w=4u l=4u
xcc drive VSS cap_cmim w=20u l=20u

* v-to-i, 28.6 uA
* 2 x 10.5 kOhm rppd, 2 um wide, sets the LSB to 50 x 0.6 V / 21 kOhm
xmf pgate drive vset VSS sg13_hv_nmos w=40u l=1u ng=4
xrs1 vset vset1 VSS rppd w=2u l=81u
xrs2 vset1 VSS VSS rppd w=2u l=81u

* pmos mirror input, wide-swing cascode
* 40/2 um units keep VSG low enough for VIN = 3.0 V at -40 C
xpa pmid pgate VIN VIN sg13_hv_pmos w=40u l=2u ng=4
xpac pgate pcasc pmid VIN sg13_hv_pmos w=40u l=2u ng=4

* cascode bias
* 2/8 um diode puts pcasc about 0.3 V below pgate
xnc pcasc nbias VSS VSS sg13_hv_nmos w=4u l=2u
xpcb pcasc pcasc VIN VIN sg13_hv_pmos w=2u l=8u

* bit 0 feed
xp0 mid0 pgate VIN VIN sg13_hv_pmos w=40u l=2u ng=4
xp0c diode0 pcasc mid0 VIN sg13_hv_pmos w=40u l=2u ng=4

* bit 1 feed
xp1a mid1 pgate VIN VIN sg13_hv_pmos w=40u l=2u ng=4
xp1b mid1 pgate VIN VIN sg13_hv_pmos w=40u l=2u ng=4
xp1ca diode1 pcasc mid1 VIN sg13_hv_pmos w=40u l=2u ng=4
xp1cb diode1 pcasc mid1 VIN sg13_hv_pmos w=40u l=2u ng=4

* bit 2 feed
xp2a mid2 pgate VIN VIN sg13_hv_pmos w=40u l=2u ng=4
xp2b mid2 pgate VIN VIN sg13_hv_pmos w=40u l=2u ng=4
xp2c mid2 pgate VIN VIN sg13_hv_pmos w=40u l=2u ng=4
xp2d mid2 pgate VIN VIN sg13_hv_pmos w=40u l=2u ng=4
xp2ca diode2 pcasc mid2 VIN sg13_hv_pmos w=40u l=2u ng=4
xp2cb diode2 pcasc mid2 VIN sg13_hv_pmos w=40u l=2u ng=4
xp2cc diode2 pcasc mid2 VIN sg13_hv_pmos w=40u l=2u ng=4
xp2cd diode2 pcasc mid2 VIN sg13_hv_pmos w=40u l=2u ng=4

* mirror diodes
* 2/1 um matches the sink finger, and its VGS near 1.1 V matches VDS = VOUT
xd0 diode0 diode0 VSS VSS sg13_hv_nmos w=2u l=1u
xd1a diode1 diode1 VSS VSS sg13_hv_nmos w=2u l=1u
xd1b diode1 diode1 VSS VSS sg13_hv_nmos w=2u l=1u
xd2a diode2 diode2 VSS VSS sg13_hv_nmos w=2u l=1u
xd2b diode2 diode2 VSS VSS sg13_hv_nmos w=2u l=1u
xd2c diode2 diode2 VSS VSS sg13_hv_nmos w=2u l=1u
xd2d diode2 diode2 VSS VSS sg13_hv_nmos w=2u l=1u

* gate filters
* 100 kOhm rhigh units scaled inversely with the bit weight give every bit
* the same RC of about 100 ns, so all sink edges take 200 to 550 ns
xrg0a diode0 gate0a VSS rhigh w=0.5u l=31u
xrg0b gate0a gate0b VSS rhigh w=0.5u l=31u
xrg0c gate0b gate0c VSS rhigh w=0.5u l=31u
xrg0d gate0c gate0 VSS rhigh w=0.5u l=31u
xrg1a diode1 gate1a VSS rhigh w=0.5u l=31u
xrg1b gate1a gate1 VSS rhigh w=0.5u l=31u
xrg2a diode2 gate2 VSS rhigh w=0.5u l=31u

* sinks, 1.43 mA per unit
* 100/1 um in 2 um fingers, 50 times the diode
xm0 VOUT gate0 VSS VSS sg13_hv_nmos w=100u l=1u ng=50
xm1a VOUT gate1 VSS VSS sg13_hv_nmos w=100u l=1u ng=50
xm1b VOUT gate1 VSS VSS sg13_hv_nmos w=100u l=1u ng=50
xm2a VOUT gate2 VSS VSS sg13_hv_nmos w=100u l=1u ng=50
xm2b VOUT gate2 VSS VSS sg13_hv_nmos w=100u l=1u ng=50
xm2c VOUT gate2 VSS VSS sg13_hv_nmos w=100u l=1u ng=50
xm2d VOUT gate2 VSS VSS sg13_hv_nmos w=100u l=1u ng=50

* code inverters
* Run the code inverters from VDD12, because EN can rise while VOUT is still low at
* power-up, and inverters on VOUT then cannot turn the bits off. The hold inverter stays
* on VOUT, so the sink is held off with EN low even when VDD12 is absent.
xic0p off0 CODE0 VDD12 VDD12 sg13_hv_pmos w=2u l=0.5u
xic0n off0 CODE0 VSS VSS sg13_hv_nmos w=2u l=0.5u
xic1p off1 CODE1 VDD12 VDD12 sg13_hv_pmos w=2u l=0.5u
xic1n off1 CODE1 VSS VSS sg13_hv_nmos w=2u l=0.5u
xic2p off2 CODE2 VDD12 VDD12 sg13_hv_pmos w=2u l=0.5u
xic2n off2 CODE2 VSS VSS sg13_hv_nmos w=2u l=0.5u
xiep hold EN VOUT VOUT sg13_hv_pmos w=2u l=0.5u
xien hold EN VSS VSS sg13_hv_nmos w=2u l=0.5u

* bit off
* pull the diode down and take its feed current, scaled with the weight
xo0 diode0 off0 VSS VSS sg13_hv_nmos w=4u l=0.5u
xo1 diode1 off1 VSS VSS sg13_hv_nmos w=8u l=0.5u
xo2 diode2 off2 VSS VSS sg13_hv_nmos w=16u l=0.5u

* hold off while EN is low
xe0 diode0 hold VSS VSS sg13_hv_nmos w=1u l=0.5u
xe1 diode1 hold VSS VSS sg13_hv_nmos w=1u l=0.5u
xe2 diode2 hold VSS VSS sg13_hv_nmos w=1u l=0.5u
xea drive hold VSS VSS sg13_hv_nmos w=1u l=0.5u

* wire-load estimates
cwg0 gate0 VSS 20f
cwg1 gate1 VSS 20f
cwg2 gate2 VSS 20f
cwset vset VSS 5f
cwdrive drive VSS 5f
cwpgate pgate VSS 10f

.ends sink
