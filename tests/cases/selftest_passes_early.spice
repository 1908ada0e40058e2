* result pins: PASS then DONE rise before the end of the pull-up run

.subckt torrid_rail VIN VSS VOUT VREF VDD12 TEST CLK PASS DONE
vout VOUT VSS 1.2
vpass PASS VSS pwl(0 0 28u 0 28.1u 1.2)
vdone DONE VSS pwl(0 0 28.2u 0 28.3u 1.2)
.ends torrid_rail
