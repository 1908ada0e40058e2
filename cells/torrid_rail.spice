* torrid-rail top level

.include torrid_core.spice
.include testblock.spice

.subckt torrid_rail VIN VSS VOUT VREF VDD12 TEST CLK PASS DONE

* regulator
xcore VIN VSS VOUT VREF IBWC BGOOD torrid_core

* self-test
xtest VIN VSS VOUT VREF VDD12 TEST CLK PASS DONE IBWC BGOOD testblock

.ends torrid_rail
