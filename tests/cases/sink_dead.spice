* sink stand-in that sinks nothing

.subckt sink VOUT CODE0 CODE1 CODE2 VREF VSS EN VIN VDD12
rleak VIN VSS 10meg
rref VREF VSS 1meg
.ends sink
