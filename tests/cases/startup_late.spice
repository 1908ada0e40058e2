* start-up waveforms, the late-reference case is the slowest and highest

.subckt torrid_rail VIN VSS VOUT VREF VDD12 TEST CLK PASS DONE
vout VOUT VSS pwl(0 0 11u 1.25 12u 1.2 46u 1.2 47u 0 60u 0 74u 1.22 75u 1.2 106u 1.2 107u 0
+ 120u 0 139u 1.28 140u 1.2)
rpass PASS VSS 1meg
rdone DONE VSS 1meg
.ends torrid_rail
