* output with line and load error, worst at 10 mA

.subckt torrid_core VIN VSS VOUT VREF IBWC BGOOD
vsense INNER VOUT 0
bout INNER VSS v = 1.2 + 0.01*(v(VIN, VSS) - 3.0) - 2*i(vsense)
.ends torrid_core
