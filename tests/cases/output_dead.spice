* output that never rises

.subckt torrid_rail VIN VSS VOUT VREF VDD12 TEST CLK PASS DONE
vout VOUT VSS 0
rpass PASS VSS 1meg
rdone DONE VSS 1meg
.ends torrid_rail
