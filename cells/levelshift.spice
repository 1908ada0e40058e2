* level shifters and local rail

.subckt levelshift VIN VSS VDD12 VLR CLKC EN CLKCN ENLR ENLRN HI LO BGOOD HI12 LO12 BGOOD12

* local rail one VGS below VIN
* 1 um long so the rail stays at least 0.3 V below VIN on the bleed current at fast and hot
xpgen VLR VLR VIN VIN sg13_hv_pmos w=4u l=1u
* decoupling, 2 pF
* Each strobe edge moves about 0.2 pC on the CLKCN net, which pulled 0.5 pF down by 0.36 V.
xcdec VLR VSS cap_cmim w=36.5u l=36.5u

* permanent bleed
* Keep this path on at all times, because without it leakage lifts VLR to about 3.4 V at
* 3.6 V and 125 C. The 10 um long diodes hold it between a few and a few hundred nA.
xpbl BLEEDP BLEEDP VLR VLR sg13_hv_pmos w=0.5u l=10u
xnbl1 BLEEDP BLEEDP BLEEDN VSS sg13_hv_nmos w=0.5u l=10u
xnbl2 BLEEDN BLEEDN VSS VSS sg13_hv_nmos w=0.5u l=10u

* strobe up-shifter
* The inverse input from VDD12 gives the fast reset edge. The ratioed inverter on the local
* rail adds a weak reset of its own, so CLKCN defaults to high (comparators in reset) when
* VDD12 is absent.
xpcinv CN CLKC VDD12 VDD12 sg13_hv_pmos w=2u l=0.4u
xncinv CN CLKC VSS VSS sg13_hv_nmos w=1u l=0.45u
* Two 10 um long pull-ups with the gate on VSS, because a source biased from the bleed
* carries only picoamperes at -40 C and then cannot flip the latch.
xpcsrc1 CXS VSS VLR VLR sg13_hv_pmos w=0.5u l=10u
xpcsrc2 CX VSS CXS VLR sg13_hv_pmos w=0.5u l=10u
xncx CX CLKC VSS VSS sg13_hv_nmos w=1u l=0.45u
xncset CB CLKC VSS VSS sg13_hv_nmos w=2u l=0.45u
xncres CA CN VSS VSS sg13_hv_nmos w=2u l=0.45u
xncdef CA CX VSS VSS sg13_hv_nmos w=1u l=0.45u
* 2 um long loads so the 1.08 V input wins against them at slow and cold
xpcla CA CB VLR VLR sg13_hv_pmos w=0.5u l=2u
xpclb CB CA VLR VLR sg13_hv_pmos w=0.5u l=2u
xpcbuf CLKCN CA VLR VLR sg13_hv_pmos w=2u l=0.4u
xncbuf CLKCN CA VSS VSS sg13_hv_nmos w=1u l=0.45u

* enable up-shifter, same circuit, defaults to low
xpeinv ENN EN VDD12 VDD12 sg13_hv_pmos w=2u l=0.4u
xneinv ENN EN VSS VSS sg13_hv_nmos w=1u l=0.45u
xpesrc1 EXS VSS VLR VLR sg13_hv_pmos w=0.5u l=10u
xpesrc2 EX VSS EXS VLR sg13_hv_pmos w=0.5u l=10u
xnex EX EN VSS VSS sg13_hv_nmos w=1u l=0.45u
xneset EB EN VSS VSS sg13_hv_nmos w=2u l=0.45u
xneres EA ENN VSS VSS sg13_hv_nmos w=2u l=0.45u
xnedef EA EX VSS VSS sg13_hv_nmos w=1u l=0.45u
xpela EA EB VLR VLR sg13_hv_pmos w=0.5u l=2u
xpelb EB EA VLR VLR sg13_hv_pmos w=0.5u l=2u
xpebuf ENLR EB VLR VLR sg13_hv_pmos w=1u l=0.4u
xnebuf ENLR EB VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xpenbuf ENLRN EA VLR VLR sg13_hv_pmos w=1u l=0.4u
xnenbuf ENLRN EA VSS VSS sg13_hv_nmos w=0.5u l=0.45u

* HI down-shifter, two inverters on VDD12
xphd1 HIB HI VDD12 VDD12 sg13_hv_pmos w=2u l=0.4u
xnhd1 HIB HI VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xphd2 HI12 HIB VDD12 VDD12 sg13_hv_pmos w=2u l=0.4u
xnhd2 HI12 HIB VSS VSS sg13_hv_nmos w=0.5u l=0.45u

* LO down-shifter
xpld1 LOB LO VDD12 VDD12 sg13_hv_pmos w=2u l=0.4u
xnld1 LOB LO VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xpld2 LO12 LOB VDD12 VDD12 sg13_hv_pmos w=2u l=0.4u
xnld2 LO12 LOB VSS VSS sg13_hv_nmos w=0.5u l=0.45u

* BGOOD copy limited to the local rail
* The pass gate on VLR keeps BGLR below VLR, so no gate downstream sees VIN. The keeper
* then lifts BGLR to the full local rail, which leaves no static current and no node
* held by leakage alone.
xnbgp BGOOD VLR BGLR VSS sg13_hv_nmos w=1u l=0.45u
xpbgi BGN BGLR VLR VLR sg13_hv_pmos w=1u l=0.4u
xnbgi BGN BGLR VSS VSS sg13_hv_nmos w=1u l=0.45u
* 4 um long so the pass device overrides it when BGOOD falls
xpbgk BGLR BGN VLR VLR sg13_hv_pmos w=0.5u l=4u

* BGOOD down-shifter
xpbd1 BGB BGLR VDD12 VDD12 sg13_hv_pmos w=1u l=0.4u
xnbd1 BGB BGLR VSS VSS sg13_hv_nmos w=1u l=0.45u
xpbd2 BGOOD12 BGB VDD12 VDD12 sg13_hv_pmos w=2u l=0.4u
xnbd2 BGOOD12 BGB VSS VSS sg13_hv_nmos w=0.5u l=0.45u

* wire-load estimates
cwclkcn CLKCN VSS 10f
cwenlr ENLR VSS 10f
cwvlr VLR VSS 20f
cwca CA VSS 2f
cwcb CB VSS 2f
cwea EA VSS 2f
cweb EB VSS 2f
* BGOOD copy, with its keeper's flip near the rise of BGOOD. Left bare, that flip stopped
* the self-test transient with "timestep too small" at slow_cold.
cwbglr BGLR VSS 5f
cwbgn BGN VSS 5f

.ends levelshift
