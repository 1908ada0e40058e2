* bench fixture around the top level

* supply, reference and logic rail
rsupply VSUP VIN 1
rreference VR VREF 10k
vlogic VDD12 0 {vlogic}

* test pin through the kit's buffer, clock pin from the tester's 50 Ohm source
* The clock's 5 ns edges reach the pin through the source's 50 Ohm and the pin's wire
* and input load. Through a kit buffer, each 150 ps edge took about 50 time points, and
* the whole regulator ran three times slower with the clock running, for no change at any
* analog node: the pin feeds only the sequencer.
rtestsource TESTSOURCE TESTIN 50
xtestbuffer TEST TESTIN VDD12 0 sg13g2_buf_1
rclocksource CLOCKSOURCE CLK 50
cclockpin CLK 0 20f

* regulator and its output capacitor, 100 pF
xdut VIN 0 VOUT VREF VDD12 TEST CLK PASS DONE torrid_rail
xoutputcap VOUT 0 cap_cmim w=258u l=258u

* result pins into the tester's buffers
xpassbuffer PASSOUT PASS VDD12 0 sg13g2_buf_1
xdonebuffer DONEOUT DONE VDD12 0 sg13g2_buf_1
