* conveyor whose X never leaves Y

.subckt ccii Y X XS Z VIN VSS IBCC BGOOD
bx X VSS i = 1*(v(X) - v(Y))
isx VIN SSX 10u
xrsx1 SSX VSS VSS rppd w=1u l=156u
xrsx2 SSX VSS VSS rppd w=1u l=156u
xrsx3 SSX VSS VSS rppd w=1u l=156u
rz Z VSS 30meg
rbias IBCC VSS 1meg
.ends ccii
