* bias stand-in whose reference never starts

* tanh keeps the sink from pulling its node below ground before the load diode conducts.
.subckt bias VIN VSS IBCC IBSF IBWC BGOOD
vramp RAMP VSS 0
bcc IBCC VSS i = 5u*v(RAMP)*tanh(v(IBCC, VSS)/0.05)
bsf IBSF VSS i = 2u*v(RAMP)*tanh(v(IBSF, VSS)/0.05)
bwc IBWC VSS i = 3u*v(RAMP)*tanh(v(IBWC, VSS)/0.05)

* 500 kOhm of own current, 6.6 uA at 3.3 V
rown VIN VSS 500k

* flag rises from 12 to 13 us, through half the supply at 12.5 us
vgood GOODSOURCE VSS pwl(0 0 12u 0 13u 3.3)
rgood GOODSOURCE BGOOD 10
.ends bias
