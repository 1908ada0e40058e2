* output with line and load error, worst at 0.1 mA

.subckt torrid_rail VIN VSS VOUT VREF VDD12 TEST CLK PASS DONE
vsense INNER VOUT 0
bout INNER VSS v = 1.2 + 0.01*(v(VIN, VSS) - 3.0) + 3*(0.0101 - i(vsense))
rpass PASS VSS 1meg
rdone DONE VSS 1meg
.ends torrid_rail
