ring oscillator at its top code, with its clock loads
.include $ROOT/cells/antslicer.spice
.options method=gear reltol=1e-4
.include $ROOT/benches/ring_fixture.inc

.control
save ring_clk latch_clk clk_div vddd vdda
alterparam code = 31
reset
tran 2p 16n 0 5p
wrdata ring_top.txt v(ring_clk) v(latch_clk) v(clk_div) v(vddd) v(vdda)
.endc
.end
