.include $ROOT/cells/bist.spice

.subckt antslicer inp inn clk dout dout_b test_en coarse1 coarse0 fine2 fine1 fine0 bist_rst_n bist_done bist_pass ring_mon vdda vddd vss

* line
xterm inp inn vdda vss termination
xinj inp inn test_en sign vdda vss injector

* comparator path
xbias nbias vdda vss bias
xpre inp inn outp outn nbias vdda vss preamp
xsa outp outn latch_clk setb resetb vdda vss strongarm
xsr setb resetb dout dout_b vdda vss sr_latch

* clocks
xmux clk burst_clk test_en latch_clk vdda vddd vss clock_mux
xring test_en coarse1 coarse0 fine2 fine1 fine0 ring_clk vdda vss ring
xburst ring_clk arm burst_clk vdda vss burst
xdiv ring_clk clk_div vdda vddd vss divider

* self-test logic
xbist clk_div bist_rst_n dout arm sign bist_done bist_pass ring_mon vddd vss bist

* routes between the drawn cells, estimated
* they stay here, in the cell that is not drawn, so extracting one block does not drop them
xcw1 outp vss cparasitic c=3f     ; preamp to latch
xcw2 outn vss cparasitic c=3f
xcw3 setb vss cparasitic c=1.5f   ; latch to sr latch
xcw4 resetb vss cparasitic c=1.5f
xcw5 dout vss cparasitic c=2f     ; dout to its buffers and the sampling flip-flop
xcw6 dout_b vss cparasitic c=2f
.ends antslicer

