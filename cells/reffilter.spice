* reference input filter

.subckt reffilter VREF YF VSS

* 50 kOhm and 20 pF, 1 us
* The conveyor's Y input draws no current, so the filter adds no DC error. It slows a
* reference that arrives after start-up, so VOUT does not overshoot, and it keeps the
* noise of the reference source off the loop above 160 kHz.
xrf VREF YF VSS rppd w=1u l=195u ; 50 kOhm, the conveyor's degeneration unit
xcf YF VSS cap_cmim w=115.5u l=115.5u ; 20 pF

* wire-load estimate
cwyf YF VSS 10f

.ends reffilter
