* torrid-rail top level

.include testblock.spice

.subckt torrid_rail VIN VSS VOUT VREF VDD12 TEST CLK PASS DONE

* reference and start-up
xbias VIN VSS IBCC IBSF IBWC BGOOD bias

* error amplifier, X on the divider tap
xccii VREF FB FB Z VIN VSS IBCC BGOOD ccii
xdivider VOUT FB VSS divider

* gate buffer and pass device
xsfbuf Z PG VOUT VIN VSS ISENSE IBSF BGOOD sfbuf
xpass PG VIN VOUT ISENSE pass

* self-test
xtest VIN VSS VOUT VREF VDD12 TEST CLK PASS DONE IBWC BGOOD testblock

.ends torrid_rail
