* result pins: DONE rises after both tests with PASS low

.subckt torrid_rail VIN VSS VOUT VREF VDD12 TEST CLK PASS DONE
vout VOUT VSS 1.2
vpass PASS VSS 0
vdone DONE VSS pwl(0 0 100u 0 100.1u 1.2 104u 1.2 104.1u 0 190u 0 190.1u 1.2)
.ends torrid_rail
