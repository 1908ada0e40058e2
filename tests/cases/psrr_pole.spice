* output follows 5% of the supply through a 300 kHz pole

.subckt torrid_rail VIN VSS VOUT VREF VDD12 TEST CLK PASS DONE
escale SCALED VSS VIN VSS 0.05
rpole SCALED FILTERED 1k
cpole FILTERED VSS 530.5165p
ebuffer VOUT VSS FILTERED VSS 1
rpass PASS VSS 1meg
rdone DONE VSS 1meg
.ends torrid_rail
