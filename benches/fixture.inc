* bench fixture around the top level

* supply, reference and logic rail
rsupply VSUP VIN 1
rreference VR VREF 10k
vlogic VDD12 0 {vlogic}

* test and clock pins through the kit's buffers
rtestsource TESTSOURCE TESTIN 50
xtestbuffer TEST TESTIN VDD12 0 sg13g2_buf_1
rclocksource CLOCKSOURCE CLOCKIN 50
xclockbuffer CLK CLOCKIN VDD12 0 sg13g2_buf_1

* regulator and its output capacitor, 100 pF
xdut VIN 0 VOUT VREF VDD12 TEST CLK PASS DONE torrid_rail
xoutputcap VOUT 0 cap_cmim w=258u l=258u

* result pins into the tester's buffers
xpassbuffer PASSOUT PASS VDD12 0 sg13g2_buf_1
xdonebuffer DONEOUT DONE VDD12 0 sg13g2_buf_1
