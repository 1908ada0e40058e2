* conveyor with a 45 uA sink limit, a 25 uA source limit, 10 uA fixed sink, Z at 50 then 30 MOhm

.subckt ccii Y X XS Z VIN VSS IBCC BGOOD
bx X VSS i = max(-25u, min(45u, 1m*(v(X) - v(Y))))
isx VIN SSX 10u
xrsx1 SSX VSS VSS rppd w=1u l=156u
xrsx2 SSX VSS VSS rppd w=1u l=156u
xrsx3 SSX VSS VSS rppd w=1u l=156u
bz Z VSS i = v(Z) < 1.5 ? v(Z)/50meg : 1.5/50meg + (v(Z) - 1.5)/30meg
rbias IBCC VSS 1meg
.ends ccii
