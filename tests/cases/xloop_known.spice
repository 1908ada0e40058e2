* conveyor follower loop with two known poles

* X driven by two transconductors in cascade, poles at the inner node and at X
.subckt ccii Y X XS Z VIN VSS IBCC BGOOD
ginner VSS N Y XS 1m
rinner N VSS 1k
cinner N VSS 15.915494p
gouter VSS X N VSS 0.2m
cx X VSS 1p
* sense gate capacitance, so the current injection sees a finite impedance
cxs XS VSS 10f
rbias VIN IBCC 100k
rz Z VSS 1meg
.ends ccii

* ideal 60 kOhm divider
.subckt divider VOUT FB VSS
r1 VOUT FB 60k
r2 FB VSS 60k
.ends divider
