* result pins: DONE rises with PASS low, VOUT 15 mV high

.subckt torrid_rail VIN VSS VOUT VREF VDD12 TEST CLK PASS DONE
vout VOUT VSS 1.215
vpass PASS VSS 0
vdone DONE VSS pwl(0 0 30u 0 30.1u 1.2)
.ends torrid_rail
