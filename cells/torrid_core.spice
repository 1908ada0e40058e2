* torrid-rail regulator core

.subckt torrid_core VIN VSS VOUT VREF IBWC BGOOD

* reference and start-up
xbias VIN VSS IBCC IBSF IBWC BGOOD bias

* reference filter, then the error amplifier, X and its sense on the divider tap
xreffilter VREF YF VSS reffilter
xccii YF FB FB Z VIN VSS IBCC BGOOD ccii
xdivider VOUT FB VSS divider

* gate buffer and pass device
xsfbuf Z PG VOUT VIN VSS ISENSE IBSF BGOOD sfbuf
xpass PG VIN VOUT ISENSE pass

* boost of Z on a load release
xrelease VOUT YF Z VIN VSS IBSF releaseboost

.ends torrid_core
