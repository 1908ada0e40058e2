* window comparator

.subckt wcomp T114 T126 VREF CLKCN HI LO VIN VSS IBWC VLR ENLR ENLRN

* bias input
* The switch opens the IBWC path while the test is off, so the mirror gate floats up
* towards VIN and both tails carry leakage only. The cascode on VLR keeps that floating
* gate from putting VIN across the switch gate.
xpbias PBIAS PBIAS VIN VIN sg13_hv_pmos w=2u l=2u
xnbcas PBIAS VLR BSW VSS sg13_hv_nmos w=2u l=0.45u
xnbsw BSW ENLR IBWC VSS sg13_hv_nmos w=2u l=0.45u

* preamp for HI, T126 against VREF
* Tail copies the 5 uA bias 1:1. The 40 um2 pair and the 32 um2 long-channel load hold
* the offset near 1 mV (1 sigma), because 1.13 and 1.27 V lie only 5 mV from a threshold
* at the taps. The pair sits in its own n-well tied to the tail.
xphtail HTAIL PBIAS VIN VIN sg13_hv_pmos w=2u l=2u
xphin HREF T126 HTAIL HTAIL sg13_hv_pmos w=20u l=2u
xphref HOUT VREF HTAIL HTAIL sg13_hv_pmos w=20u l=2u
xnhdio HREF HREF VSS VSS sg13_hv_nmos w=4u l=8u
xnhmir HOUT HREF VSS VSS sg13_hv_nmos w=4u l=8u

* preamp for LO, VREF against T114
xpltail LTAIL PBIAS VIN VIN sg13_hv_pmos w=2u l=2u
xplref LREF VREF LTAIL LTAIL sg13_hv_pmos w=20u l=2u
xplin LOUT T114 LTAIL LTAIL sg13_hv_pmos w=20u l=2u
xnldio LREF LREF VSS VSS sg13_hv_nmos w=4u l=8u
xnlmir LOUT LREF VSS VSS sg13_hv_nmos w=4u l=8u

* latch for HI on the local rail
* PMOS inputs because the preamp nodes sit near 0.85 V, below an NMOS threshold at cold
xphltail HT CLKCN VLR VLR sg13_hv_pmos w=4u l=0.5u
xphlp HP HOUT HT VLR sg13_hv_pmos w=4u l=1u
xphlq HQ HREF HT VLR sg13_hv_pmos w=4u l=1u
xphlx HP HSET HRES VLR sg13_hv_pmos w=2u l=0.5u
xphly HQ HRES HSET VLR sg13_hv_pmos w=2u l=0.5u
xnhlx HRES HSET VSS VSS sg13_hv_nmos w=1u l=0.5u
xnhly HSET HRES VSS VSS sg13_hv_nmos w=1u l=0.5u
xnhr1 HRES CLKCN VSS VSS sg13_hv_nmos w=0.5u l=0.5u
xnhr2 HSET CLKCN VSS VSS sg13_hv_nmos w=0.5u l=0.5u
xnhr3 HP CLKCN VSS VSS sg13_hv_nmos w=0.5u l=0.5u
xnhr4 HQ CLKCN VSS VSS sg13_hv_nmos w=0.5u l=0.5u

* latch for LO on the local rail
xplltail LT CLKCN VLR VLR sg13_hv_pmos w=4u l=0.5u
xpllp LP LOUT LT VLR sg13_hv_pmos w=4u l=1u
xpllq LQ LREF LT VLR sg13_hv_pmos w=4u l=1u
xpllx LP LSET LRES VLR sg13_hv_pmos w=2u l=0.5u
xplly LQ LRES LSET VLR sg13_hv_pmos w=2u l=0.5u
xnllx LRES LSET VSS VSS sg13_hv_nmos w=1u l=0.5u
xnlly LSET LRES VSS VSS sg13_hv_nmos w=1u l=0.5u
xnlr1 LRES CLKCN VSS VSS sg13_hv_nmos w=0.5u l=0.5u
xnlr2 LSET CLKCN VSS VSS sg13_hv_nmos w=0.5u l=0.5u
xnlr3 LP CLKCN VSS VSS sg13_hv_nmos w=0.5u l=0.5u
xnlr4 LQ CLKCN VSS VSS sg13_hv_nmos w=0.5u l=0.5u

* hold HI between strobes
* Set and reset pull down a cross-coupled inverter pair with 2 um long PMOS, which leaves
* no floating stack node to be pumped above VLR.
xnhs HIN HSET VSS VSS sg13_hv_nmos w=1u l=0.45u
xnhr HI HRES VSS VSS sg13_hv_nmos w=1u l=0.45u
xphk1 HI HIN VLR VLR sg13_hv_pmos w=0.5u l=2u
xnhk1 HI HIN VSS VSS sg13_hv_nmos w=0.5u l=2u
xphk2 HIN HI VLR VLR sg13_hv_pmos w=0.5u l=2u
xnhk2 HIN HI VSS VSS sg13_hv_nmos w=0.5u l=2u
* clear while the test is off, so the pair never rests at its balance point
xnhclr HI ENLRN VSS VSS sg13_hv_nmos w=1u l=0.45u

* hold LO between strobes
xnls LON LSET VSS VSS sg13_hv_nmos w=1u l=0.45u
xnlr LO LRES VSS VSS sg13_hv_nmos w=1u l=0.45u
xplk1 LO LON VLR VLR sg13_hv_pmos w=0.5u l=2u
xnlk1 LO LON VSS VSS sg13_hv_nmos w=0.5u l=2u
xplk2 LON LO VLR VLR sg13_hv_pmos w=0.5u l=2u
xnlk2 LON LO VSS VSS sg13_hv_nmos w=0.5u l=2u
xnlclr LO ENLRN VSS VSS sg13_hv_nmos w=1u l=0.45u

* wire-load estimates
cwvref VREF VSS 10f
cwhout HOUT VSS 5f
cwlout LOUT VSS 5f
cwclk CLKCN VSS 15f
cwhp HP VSS 2f
cwhq HQ VSS 2f
cwht HT VSS 2f
cwlp LP VSS 2f
cwlq LQ VSS 2f
cwlt LT VSS 2f

.ends wcomp
