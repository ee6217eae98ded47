.subckt antslicer inp inn clk dout dout_b test_en coarse1 coarse0 fine2 fine1 fine0 sign clk_div vdda vddd vss

* line
xterm inp inn vdda vss termination
xinj inp inn test_en sign vdda vss injector

* comparator path
xbias nbias vdda vss bias
xpre inp inn outp outn nbias vdda vss preamp
xsa outp outn latch_clk setb resetb vdda vss strongarm
xsr setb resetb dout dout_b vdda vss sr_latch

* clocks
xmux clk ring_clk test_en latch_clk vdda vddd vss clock_mux
xring test_en coarse1 coarse0 fine2 fine1 fine0 ring_clk vddd vss ring
xdiv ring_clk clk_div vddd vss divider

.ends antslicer
