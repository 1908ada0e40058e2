* output 10 mV high at 0.1 mA and 25 mV low at 10 mA

.subckt torrid_rail VIN VSS VOUT VREF VDD12 TEST CLK PASS DONE
vout VOUT VSS pwl(0 0 10u 1.21 40u 1.21 41u 1.175)
rpass PASS VSS 1meg
rdone DONE VSS 1meg
.ends torrid_rail
