* test-block stand-in whose comparator outputs stay low

* ladder 189 : 20 : 190 kOhm, always on
.subckt ladder VOUT T114 T126 VSS EN
rtop VOUT T114 189k
rmid T114 T126 20k
rbottom T126 VSS 190k
ren EN VSS 1meg
.ends ladder

* comparators that never answer
* The gate nodes give 0.8 V on the mirror, 0.2 V on the cascode, half of ENLR on the switch,
* and 2.6 V on the HI pair while the test is on, the largest of all.
.subckt wcomp T114 T126 VREF CLKCN HI LO VIN VSS IBWC VLR ENLR ENLRN
rhi HI VSS 1meg
rlo LO VSS 1meg
bpbias PBIAS VSS v = v(VIN, VSS) - 0.8
bbsw BSW VSS v = 0.5*v(ENLR, VSS)
bhtail HTAIL VSS v = 0.6 + 2.6*v(ENLR, VSS)/v(VLR, VSS)
bltail LTAIL VSS v = 0.9
ribwc VIN IBWC 100k
.ends wcomp

* local rail 1 V below VIN, ideal shifters
.subckt levelshift VIN VSS VDD12 VLR CLKC EN CLKCN ENLR ENLRN HI LO BGOOD HI12 LO12 BGOOD12
bvlr VLR VSS v = v(VIN, VSS) - 1.0
bclkcn CLKCN VSS v = v(VLR, VSS)*(0.5 - 0.5*tanh((v(CLKC, VSS) - 0.6)/0.02))
benlr ENLR VSS v = v(VLR, VSS)*(0.5 + 0.5*tanh((v(EN, VSS) - 0.6)/0.02))
benlrn ENLRN VSS v = v(VLR, VSS) - v(ENLR, VSS)
bhi HI12 VSS v = v(VDD12, VSS)*(0.5 + 0.5*tanh((v(HI, VSS) - 0.5*v(VLR, VSS))/0.02))
blo LO12 VSS v = v(VDD12, VSS)*(0.5 + 0.5*tanh((v(LO, VSS) - 0.5*v(VLR, VSS))/0.02))
bgood BGOOD12 VSS v = v(VDD12, VSS)
.ends levelshift
