* linear loop with a known loop gain and a full extra turn of phase below its crossover

* reference currents only
.subckt bias VIN VSS IBCC IBSF IBWC BGOOD
ibcc IBCC VSS 5u
ibsf IBSF VSS 5u
ibwc IBWC VSS 5u
rbgood BGOOD VIN 1k
.ends bias

* reference filter, its resistor alone
.subckt reffilter VREF YF VSS
rfilter VREF YF 50k
.ends reffilter

* ideal conveyor: X follows Y, Z sources the current that enters X
.subckt ccii Y X XS Z VIN VSS IBCC BGOOD
efollow XF VSS Y VSS 1
vsense XF X 0
fcopy VSS Z vsense 1
rz Z ZREF 100k
vzref ZREF VSS 1.5
cz Z VSS 0.1p
rxs XS VSS 1g
.ends ccii

* ideal 60 kOhm divider
.subckt divider VOUT FB VSS
r1 VOUT FB 60k
r2 FB VSS 60k
.ends divider

* two all-pass sections at 10 kHz, then a unity buffer with a pole at 10 MHz
* Each section is 2 v(lowpass) - v(in), unit gain with a phase from 0 to -180 degrees,
* behind a buffer that leaves Z unloaded.
.subckt sfbuf Z PG VOUT VIN VSS ISENSE IBSF BGOOD
einput A0 VSS Z VSS 1
rlow1 A0 L1 1k
clow1 L1 VSS 15.915494n
bpass1 A1 VSS v = 2*v(L1) - v(A0)
rlow2 A1 L2 1k
clow2 L2 VSS 15.915494n
bpass2 A2 VSS v = 2*v(L2) - v(A1)
ebuffer PGI VSS A2 VSS 1
rpole PGI PG 1k
cpole PG VSS 15.915494p
.ends sfbuf

* transconductor of 0.1 S with 10 nF on its output
.subckt pass PG VIN VOUT ISENSE
gpass VIN VOUT PG PGREF 0.1
vpgref PGREF 0 1.5
cout VOUT 0 10n
risense ISENSE 0 1k
.ends pass

* release boost, never on here
.subckt releaseboost VOUT YF Z VIN VSS IBSF
rquiet Z VSS 1e15
.ends releaseboost

* self-test sink, 10 mA with no conductance while EN is high
.subckt sink VOUT CODE0 CODE1 CODE2 VREF VSS EN VIN VDD12
gsink VOUT VSS EN VSS 8.333333m
.ends sink
