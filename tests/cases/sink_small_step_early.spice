* sink stand-in whose smallest step is from code 0 to 1

* code bits weighted 1.0, 2.4 and 4.4 mA, and 2 uA more whenever EN is high
.subckt sink VOUT CODE0 CODE1 CODE2 VREF VSS EN VIN VDD12
bsink VOUT VSS i = (0.5 + 0.5*tanh((v(EN, VSS) - 0.6)/0.02))*(2u
+ + 1.0m*(0.5 + 0.5*tanh((v(CODE0, VSS) - 0.6)/0.02))
+ + 2.4m*(0.5 + 0.5*tanh((v(CODE1, VSS) - 0.6)/0.02))
+ + 4.4m*(0.5 + 0.5*tanh((v(CODE2, VSS) - 0.6)/0.02)))

* 10 MOhm from VIN, 0.33 uA at 3.3 V
rleak VIN VSS 10meg
rref VREF VSS 1meg
.ends sink
