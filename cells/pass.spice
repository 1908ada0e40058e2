* pass device with sense replica

.subckt pass PG VIN VOUT ISENSE

* pass, 800 um gives 10 mA at 1.3 V source-gate, ss, -40 C, VIN 3.0 V
xpass VOUT PG VIN VIN sg13_hv_pmos w=800u l=0.45u ng=80

* 1:800 replica, one narrow finger at the pass device's length
xsense ISENSE PG VIN VIN sg13_hv_pmos w=1u l=0.45u ng=1

.ends pass
