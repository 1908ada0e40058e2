* result pins: PASS high at the end of both tests

.subckt torrid_rail VIN VSS VOUT VREF VDD12 TEST CLK PASS DONE
vout VOUT VSS 1.2
vpass PASS VSS pwl(0 0 95u 0 95.1u 1.2 104u 1.2 104.1u 0 185u 0 185.1u 1.2)
vdone DONE VSS pwl(0 0 100u 0 100.1u 1.2 104u 1.2 104.1u 0 190u 0 190.1u 1.2)
.ends torrid_rail
