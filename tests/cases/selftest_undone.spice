* PASS high but DONE never rises

.subckt torrid_rail VIN VSS VOUT VREF VDD12 TEST CLK PASS DONE
vout VOUT VSS 1.2
vpass PASS VSS 1.2
vdone DONE VSS 0
.ends torrid_rail
