* core stand-in without a MOS device

.subckt torrid_core VIN VSS VOUT VREF IBWC BGOOD
rdrive VIN VOUT 1k
rbgood BGOOD VSS 1meg
ribwc IBWC VSS 1meg
.ends torrid_core
