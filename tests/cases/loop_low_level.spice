* linear loop with a known loop gain, regulating at 0.6 V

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
efollow XF VSS Y VSS 0.5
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

* unity buffer with a pole at 10 MHz
.subckt sfbuf Z PG VOUT VIN VSS ISENSE IBSF BGOOD
ebuffer PGI VSS Z VSS 1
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
