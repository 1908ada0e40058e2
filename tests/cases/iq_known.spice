* output held at 1.2 V from VIN, 50 uA to ground

.subckt torrid_rail VIN VSS VOUT VREF VDD12 TEST CLK PASS DONE
bregulate VIN VOUT v = v(VIN, VSS) - 1.2
iquiescent VIN VSS 50u
rpass PASS VSS 1meg
rdone DONE VSS 1meg
.ends torrid_rail
