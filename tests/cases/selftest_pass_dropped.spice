* result pins: PASS falls again before the end of the run while DONE stays high

.subckt torrid_rail VIN VSS VOUT VREF VDD12 TEST CLK PASS DONE
vout VOUT VSS 1.2
vpass PASS VSS pwl(0 0 20u 0 20.1u 1.2 30u 1.2 30.1u 0)
vdone DONE VSS pwl(0 0 20.2u 0 20.3u 1.2)
.ends torrid_rail
