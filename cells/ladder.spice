* self-test ladder

.subckt ladder VOUT T114 T126 VSS EN

* Every segment is one 2 x 76 um rppd unit (about 9.5 kOhm), so the ladder draws about
* 3.2 uA. A lighter ladder leaves more of the pull-up fault current to lift VOUT out of
* the window at -40 C, but above about 10 kOhm a unit the comparator kickback upsets the
* taps. Ratio 189 : 20 : 190 is built as 18 units plus one unit shunted by nine (9/10 of
* a unit), then 2, then 19.

* upper segment, 189
xru1 VOUT a1 VSS rppd w=2u l=76u
xru2 a1 a2 VSS rppd w=2u l=76u
xru3 a2 a3 VSS rppd w=2u l=76u
xru4 a3 a4 VSS rppd w=2u l=76u
xru5 a4 a5 VSS rppd w=2u l=76u
xru6 a5 a6 VSS rppd w=2u l=76u
xru7 a6 a7 VSS rppd w=2u l=76u
xru8 a7 a8 VSS rppd w=2u l=76u
xru9 a8 a9 VSS rppd w=2u l=76u
xru10 a9 a10 VSS rppd w=2u l=76u
xru11 a10 a11 VSS rppd w=2u l=76u
xru12 a11 a12 VSS rppd w=2u l=76u
xru13 a12 a13 VSS rppd w=2u l=76u
xru14 a13 a14 VSS rppd w=2u l=76u
xru15 a14 a15 VSS rppd w=2u l=76u
xru16 a15 a16 VSS rppd w=2u l=76u
xru17 a16 a17 VSS rppd w=2u l=76u
xru18 a17 b0 VSS rppd w=2u l=76u
xrs0 b0 T114 VSS rppd w=2u l=76u
xrs1 b0 s1 VSS rppd w=2u l=76u
xrs2 s1 s2 VSS rppd w=2u l=76u
xrs3 s2 s3 VSS rppd w=2u l=76u
xrs4 s3 s4 VSS rppd w=2u l=76u
xrs5 s4 s5 VSS rppd w=2u l=76u
xrs6 s5 s6 VSS rppd w=2u l=76u
xrs7 s6 s7 VSS rppd w=2u l=76u
xrs8 s7 s8 VSS rppd w=2u l=76u
xrs9 s8 T114 VSS rppd w=2u l=76u

* middle segment, 20
xrm1 T114 m1 VSS rppd w=2u l=76u
xrm2 m1 T126 VSS rppd w=2u l=76u

* lower segment, 190
xrl1 T126 c1 VSS rppd w=2u l=76u
xrl2 c1 c2 VSS rppd w=2u l=76u
xrl3 c2 c3 VSS rppd w=2u l=76u
xrl4 c3 c4 VSS rppd w=2u l=76u
xrl5 c4 c5 VSS rppd w=2u l=76u
xrl6 c5 c6 VSS rppd w=2u l=76u
xrl7 c6 c7 VSS rppd w=2u l=76u
xrl8 c7 c8 VSS rppd w=2u l=76u
xrl9 c8 c9 VSS rppd w=2u l=76u
xrl10 c9 c10 VSS rppd w=2u l=76u
xrl11 c10 c11 VSS rppd w=2u l=76u
xrl12 c11 c12 VSS rppd w=2u l=76u
xrl13 c12 c13 VSS rppd w=2u l=76u
xrl14 c13 c14 VSS rppd w=2u l=76u
xrl15 c14 c15 VSS rppd w=2u l=76u
xrl16 c15 c16 VSS rppd w=2u l=76u
xrl17 c16 c17 VSS rppd w=2u l=76u
xrl18 c17 c18 VSS rppd w=2u l=76u
xrl19 c18 FOOT VSS rppd w=2u l=76u

* enable switch at the foot
* 40 um wide so its on-resistance (about 150 Ohm at 1.08 V gate drive) moves the taps by under 1 mV
xnen FOOT EN VSS VSS sg13_hv_nmos w=40u l=0.45u ng=8

* wire-load estimates, tap routing to the comparators
cwt114 T114 VSS 10f
cwt126 T126 VSS 10f

.ends ladder
