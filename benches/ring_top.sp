ring oscillator at its top code, with its clock loads
.include $ROOT/cells/antslicer.spice
.options method=gear reltol=1e-4
.include $ROOT/benches/ring_fixture.inc

* the divider, and the self-test logic's clock input, boundary flip-flops and clock tree
xdiv ring_clk clk_div vdda vddd 0 divider
xcdiv clk_div 0 cparasitic c=10f

.control
save ring_clk latch_clk clk_div vddd vdda
alterparam code = 31
reset
tran 2p 16n 0 5p
wrdata ring_top.txt v(ring_clk) v(latch_clk) v(clk_div) v(vddd) v(vdda)
.endc
.end
