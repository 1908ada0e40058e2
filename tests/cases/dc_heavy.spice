* output with line and load error, worst at 10 mA

.subckt torrid_rail VIN VSS VOUT VREF VDD12 TEST CLK PASS DONE
vsense INNER VOUT 0
bout INNER VSS v = 1.2 + 0.01*(v(VIN, VSS) - 3.0) - 2*i(vsense)
rpass PASS VSS 1meg
rdone DONE VSS 1meg
.ends torrid_rail
