* result pins: PASS falls again before the end of the run while DONE stays high

.subckt torrid_rail VIN VSS VOUT VREF VDD12 TEST CLK PASS DONE
vout VOUT VSS 1.2
vpass PASS VSS pwl(0 0 40u 0 40.1u 1.2 60u 1.2 60.1u 0)
vdone DONE VSS pwl(0 0 40.2u 0 40.3u 1.2)
.ends torrid_rail
