* output held at 0.13 V through 1 kOhm, as from a regulator that never started

.subckt torrid_core VIN VSS VOUT VREF IBWC BGOOD
vquiet QUIET VSS 1.2
rnoise QUIET VOUT 1k
.ends torrid_core
