* core stand-in whose largest gate voltage is gate-source at 0.1 mA

* output from VIN through 1 kOhm, so VOUT is near VIN at 0.1 mA and near ground at 10 mA
.subckt torrid_core VIN VSS VOUT VREF IBWC BGOOD
rdrive VIN VOUT 1k
rbgood BGOOD VSS 1meg
ribwc IBWC VSS 1meg

* decoy with every terminal at ground
xdecoy VSS VSS VSS VSS sg13_hv_nmos w=1u l=1u

* gate on VOUT, drain on VIN, long and narrow so the supply drop stays small
xprobe VIN VOUT VSS VSS sg13_hv_nmos w=0.5u l=20u
.ends torrid_core
