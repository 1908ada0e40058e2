* output with a 100 mV dip and a 20 mV late dip

.subckt torrid_rail VIN VSS VOUT VREF VDD12 TEST CLK PASS DONE
vout VOUT VSS pwl(0 1.2 30u 1.2 30.5u 1.1 32u 1.19 40u 1.19 40.5u 1.17 41u 1.19)
rpass PASS VSS 1meg
rdone DONE VSS 1meg
.ends torrid_rail
