* output with a 1.35 V start-up peak, a dip, a 1.30 V release peak and a 15 mV late bump

.subckt torrid_rail VIN VSS VOUT VREF VDD12 TEST CLK PASS DONE
vout VOUT VSS pwl(0 0 10u 1.35 20u 1.2 30u 1.2 30.5u 1.1 32u 1.2 40u 1.2 40.8u 1.30 43u 1.2
+ 50u 1.2 50.5u 1.215 51u 1.2)
rpass PASS VSS 1meg
rdone DONE VSS 1meg
.ends torrid_rail
