* output at 1.2 V that follows 5% of the supply ripple through a 300 kHz pole

.subckt torrid_core VIN VSS VOUT VREF IBWC BGOOD
bscale SCALED VSS v = 1.2 + 0.05*(v(VIN) - 3.3)
rpole SCALED FILTERED 1k
cpole FILTERED VSS 530.5165p
ebuffer VOUT VSS FILTERED VSS 1
.ends torrid_core
