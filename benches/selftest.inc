* self-test stimulus, TEST high from power-up

vreference VR 0 {vref}
vsupply VSUP 0 pwl(0 0 10u {vdd})
vtest TESTSOURCE 0 {vlogic}
vclock CLOCKSOURCE 0 pulse(0 {vlogic} 0 5n 5n 245n 500n)

* external load, none or 0.1 mA
* A conductance draws nothing before VOUT rises, as a real load would.
bload VOUT 0 i = v(VOUT)*{iload}/1.2
