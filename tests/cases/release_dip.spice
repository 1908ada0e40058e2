* output with a 1.26 V release peak and a 20 mV late dip below its final value

.subckt torrid_rail VIN VSS VOUT VREF VDD12 TEST CLK PASS DONE
vout VOUT VSS pwl(0 0 10u 1.2 40u 1.2 40.6u 1.26 42u 1.2 50u 1.2 50.5u 1.18 51u 1.2)
rpass PASS VSS 1meg
rdone DONE VSS 1meg
.ends torrid_rail
