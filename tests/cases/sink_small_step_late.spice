* sink stand-in whose smallest step is from code 3 to 4

* code bits weighted 1.5, 2.6 and 5.0 mA, and 2 uA more whenever EN is high
.subckt sink VOUT CODE0 CODE1 CODE2 VREF VSS EN VIN VDD12
bsink VOUT VSS i = (0.5 + 0.5*tanh((v(EN, VSS) - 0.6)/0.02))*(2u
+ + 1.5m*(0.5 + 0.5*tanh((v(CODE0, VSS) - 0.6)/0.02))
+ + 2.6m*(0.5 + 0.5*tanh((v(CODE1, VSS) - 0.6)/0.02))
+ + 5.0m*(0.5 + 0.5*tanh((v(CODE2, VSS) - 0.6)/0.02)))

* 10 MOhm from VIN, 0.33 uA at 3.3 V
rleak VIN VSS 10meg
rref VREF VSS 1meg
.ends sink
