* result pins: PASS then DONE rise at the end of the test

.subckt torrid_rail VIN VSS VOUT VREF VDD12 TEST CLK PASS DONE
vout VOUT VSS 1.2
vpass PASS VSS pwl(0 0 55u 0 55.1u 1.2)
vdone DONE VSS pwl(0 0 55.2u 0 55.3u 1.2)
.ends torrid_rail
