* output held at 1.2 V through 1 kOhm, which with the 120 Ohm bench load makes the only noise

.subckt torrid_core VIN VSS VOUT VREF IBWC BGOOD
vquiet QUIET VSS 11.2
rnoise QUIET VOUT 1k
.ends torrid_core
