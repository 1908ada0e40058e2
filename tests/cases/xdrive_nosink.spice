* conveyor without the fixed-sink node that the bench reads

.subckt ccii Y X XS Z VIN VSS IBCC BGOOD
bx X VSS i = max(-25u, min(45u, 1m*(v(X) - v(Y))))
rz Z VSS 30meg
rbias IBCC VSS 1meg
.ends ccii
