* loop whose gain never reaches one

.subckt bias VIN VSS IBCC IBSF IBWC BGOOD
ibcc IBCC VSS 5u
ibsf IBSF VSS 5u
ibwc IBWC VSS 5u
rbgood BGOOD VIN 1k
.ends bias

.subckt reffilter VREF YF VSS
rfilter VREF YF 50k
.ends reffilter

.subckt ccii Y X XS Z VIN VSS IBCC BGOOD
efollow XF VSS Y VSS 1
vsense XF X 0
fcopy VSS Z vsense 1
rz Z ZREF 100k
vzref ZREF VSS 1.5
rxs XS VSS 1g
.ends ccii

.subckt divider VOUT FB VSS
r1 VOUT FB 60k
r2 FB VSS 60k
.ends divider

.subckt sfbuf Z PG VOUT VIN VSS ISENSE IBSF BGOOD
ebuffer PG VSS Z VSS 1
.ends sfbuf

* 1 uS gives a loop gain of 0.1
.subckt pass PG VIN VOUT ISENSE
gpass VIN VOUT PG PGREF 1u
vpgref PGREF 0 1.5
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
