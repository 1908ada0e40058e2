* output held through 1 kOhm, which with the 120 Ohm bench load makes the only noise

.subckt torrid_rail VIN VSS VOUT VREF VDD12 TEST CLK PASS DONE
vquiet QUIET VSS 1.2
rnoise QUIET VOUT 1k
rpass PASS VSS 1meg
rdone DONE VSS 1meg
.ends torrid_rail
