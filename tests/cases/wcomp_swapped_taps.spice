* test-block stand-in with the ladder taps swapped

* ladder 189 : 20 : 190 kOhm with T114 and T126 exchanged
.subckt ladder VOUT T114 T126 VSS EN
rtop VOUT T126 189k
rmid T126 T114 20k
rbottom T114 VSS 190k
ren EN VSS 1meg
.ends ladder

* comparators without a clock, HI above 1.26 V and LO below 1.14 V
* The gate nodes give 0.8 V on the mirror, 0.2 V on the cascode, half of ENLR on the switch,
* and 2.7 V on the LO pair while the test is off, the largest of all.
.subckt wcomp T114 T126 VREF CLKCN HI LO VIN VSS IBWC VLR ENLR ENLRN
bhi HI VSS v = v(VLR, VSS)*(0.5 + 0.5*tanh((v(T126) - v(VREF))/1m))
blo LO VSS v = v(VLR, VSS)*(0.5 + 0.5*tanh((v(VREF) - v(T114))/1m))
bpbias PBIAS VSS v = v(VIN, VSS) - 0.8
bbsw BSW VSS v = 0.5*v(ENLR, VSS)
bhtail HTAIL VSS v = 0.9
bltail LTAIL VSS v = 0.6 + 2.7*v(ENLRN, VSS)/v(VLR, VSS)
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
