* result pins set per case: PASS is high only with no external load

.subckt torrid_rail VIN VSS VOUT VREF VDD12 TEST CLK PASS DONE
vout VOUT VSS 1.2
bpass PASS VSS v = iload < 50u ? 1.2 : 0
vdone DONE VSS pwl(0 0 100u 0 100.1u 1.2)
.ends torrid_rail
