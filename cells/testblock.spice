* self-test block

.subckt testblock VIN VSS VOUT VREF VDD12 TEST CLK PASS DONE IBWC BGOOD

* ladder and window comparator
xladder VOUT T114 T126 VSS EN ladder
xwcomp T114 T126 VREF CLKCN HILR LOLR VIN VSS IBWC VLR ENLR ENLRN wcomp

* load sink
xsink VOUT CODE0 CODE1 CODE2 VREF VSS EN VIN VDD12 sink

* level shifters and local rail
xshift VIN VSS VDD12 VLR CLKC EN CLKCN ENLR ENLRN HILR LOLR BGOOD HI12 LO12 BGOOD12
+ levelshift

* sequencer inputs
* One threshold for both edges, because a bridge input between two thresholds reads as
* unknown and Icarus takes 0 to X and X to 1 as two rising clock edges.
abridgein [CLK TEST BGOOD12 HI12 LO12] [DCLK DTEST DBGOOD DHI DLO] bridgein
.model bridgein adc_bridge in_low={0.5*vlogic} in_high={0.5*vlogic}
+ rise_delay=100p fall_delay=100p

* sequencer in Icarus
asequencer [DCLK DTEST DBGOOD DHI DLO] [DCODE2 DCODE1 DCODE0 DCLKC DEN DPASS DDONE]
+ sequencermodel
.model sequencermodel d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"]
+ delay=100p

* sequencer outputs
abridgeout [DCODE2 DCODE1 DCODE0 DCLKC DEN DPASS DDONE] [ACODE2 ACODE1 ACODE0 ACLKC AEN
+ APASS ADONE] bridgeout
.model bridgeout dac_bridge out_low=0 out_high={vlogic} out_undef=0 input_load=1f
+ t_rise=200p t_fall=200p

* output buffers on VDD12
xbcode0 CODE0 ACODE0 VDD12 VSS sg13g2_buf_1
xbcode1 CODE1 ACODE1 VDD12 VSS sg13g2_buf_1
xbcode2 CODE2 ACODE2 VDD12 VSS sg13g2_buf_1
xbclkc CLKC ACLKC VDD12 VSS sg13g2_buf_1
xben EN AEN VDD12 VSS sg13g2_buf_2
xbpass PASS APASS VDD12 VSS sg13g2_buf_2
xbdone DONE ADONE VDD12 VSS sg13g2_buf_2

* wire-load estimates
cwen EN VSS 20f
cwcode0 CODE0 VSS 10f
cwcode1 CODE1 VSS 10f
cwcode2 CODE2 VSS 10f

.ends testblock
