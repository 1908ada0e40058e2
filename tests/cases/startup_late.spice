* start-up waveforms, the late-reference case is the slowest and highest

.subckt torrid_rail VIN VSS VOUT VREF VDD12 TEST CLK PASS DONE
vlight LIGHT VSS pwl(0 0 11u 1.25 12u 1.2)
vheavy HEAVY VSS pwl(0 0 14u 1.22 15u 1.2)
vlate LATE VSS pwl(0 0 19u 1.28 20u 1.2)
bout VOUT VSS v = vrefdelay > 1u ? v(LATE) : (iload > 1m ? v(HEAVY) : v(LIGHT))
rpass PASS VSS 1meg
rdone DONE VSS 1meg
.ends torrid_rail
