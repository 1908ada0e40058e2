* output at 0.165 V, 5% of the supply, as from a regulator that never started

.subckt torrid_core VIN VSS VOUT VREF IBWC BGOOD
escale SCALED VSS VIN VSS 0.05
rpole SCALED FILTERED 1k
cpole FILTERED VSS 530.5165p
ebuffer VOUT VSS FILTERED VSS 1
.ends torrid_core
