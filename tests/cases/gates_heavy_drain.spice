* core stand-in whose largest gate voltage is gate-drain at 10 mA

* output from VIN through 2 kOhm
.subckt torrid_core VIN VSS VOUT VREF IBWC BGOOD
rdrive VIN VOUT 2k
rbgood BGOOD VSS 1meg
ribwc IBWC VSS 1meg

* gate on VOUT, drain on VIN
xprobe VIN VOUT VSS VSS sg13_hv_nmos w=0.5u l=20u

* decoy with every terminal at ground, listed after the probe
xdecoy VSS VSS VSS VSS sg13_hv_nmos w=1u l=1u
.ends torrid_core
