* every block of the core on the output, two with known resistors from quiet sources

.subckt torrid_core VIN VSS VOUT VREF IBWC BGOOD
xbias VOUT VSS bias
xreffilter VOUT VSS reffilter
xccii VOUT VSS ccii
xdivider VOUT VSS divider
xsfbuf VOUT VSS sfbuf
xpass VOUT VSS pass
.ends torrid_core

* 2 kOhm elsewhere, 3 kOhm on a net of the bank reference chain
.subckt ccii OUT VSS
vquiet QUIET VSS 10.43
rnoise QUIET OUT 2k
vbank SND VSS 10.43
rbank SND OUT 3k
.ends ccii

.subckt divider OUT VSS
vquiet QUIET VSS 10.43
rnoise QUIET OUT 4k
.ends divider

* nearly silent blocks
.subckt bias OUT VSS
rleak OUT VSS 1e12
.ends bias

.subckt reffilter OUT VSS
rleak OUT VSS 1e12
.ends reffilter

.subckt sfbuf OUT VSS
rleak OUT VSS 1e12
.ends sfbuf

.subckt pass OUT VSS
rleak OUT VSS 1e12
.ends pass
