* the ring has a supply of its own here, so its stopped current can be read
vring_supply vdda_ring 0 {vdd}
vlogic vddd 0 {vdd_logic}
vanalog vdda 0 {vdd}

* codes, static in a run, through 50 ohm
.param code = 0
.include $ROOT/benches/ring_code.inc

* TEST_EN rises at 2 ns, CLK held low in test mode
vtest test_src 0 pulse(0 {vdd_logic} 2n 100p 100p 1 2)
rtest test_src test_en 50
vclk clk_src 0 0
rclk clk_src clk 50

* the ring with the clock mux into the StrongARM
* In the top cell the burst gate sits between the ring and the mux, and its input
* loads RING_CLK with 13 um of gates against the mux's 18 um. The mux is driven
* from RING_CLK here, so that the latch clock shows every ring cycle; the burst
* testbench runs the real path at the lowest and the top code.
xring test_en coarse1 coarse0 fine2 fine1 fine0 ring_clk vdda_ring 0 ring
xmux clk ring_clk test_en latch_clk vdda vddd 0 clock_mux

* the latch sees a 10 mV split on the preamplifier's common mode, so it keeps deciding
vinp inp 0 0.855
vinn inn 0 0.845
xlatch inp inn latch_clk setb resetb vdda 0 strongarm
xcs setb 0 cparasitic c=2f
xcr resetb 0 cparasitic c=2f
