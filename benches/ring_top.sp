ring oscillator at its top code, with its clock loads
.include $ROOT/cells/antslicer.spice
.options method=gear reltol=1e-4
.include $ROOT/benches/ring_fixture.inc

.control
save ring_clk latch_clk clk_div vddd vdda
alterparam code1 = 1
alterparam code0 = 1
alterparam code_f2 = 1
alterparam code_f1 = 1
alterparam code_f0 = 1
reset
tran 2p 16n 0 5p
wrdata ring_top.txt v(ring_clk) v(latch_clk) v(clk_div) v(vddd) v(vdda)
.endc
.end
