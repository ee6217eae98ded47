divider at the ring's top code, loaded as in the channel
.include $ROOT/cells/antslicer.spice
.include $ROOT/benches/logic_reset.inc
.options method=gear reltol=1e-4

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd_logic}

* test mode from 2 ns at the top code; the line sits at its terminated common mode
vtest test_src 0 pulse(0 {vdd_logic} 2n 100p 100p 1 2)
rtest test_src test_en 50
vc1 coarse1 0 {vdd_logic}
vc0 coarse0 0 {vdd_logic}
vf2 fine2 0 {vdd_logic}
vf1 fine1 0 {vdd_logic}
vf0 fine0 0 {vdd_logic}
vreset bist_rst_n 0 0
vclk clk_src 0 0
rclk clk_src clk 50

xdut inp inn clk dout dout_b test_en coarse1 coarse0 fine2 fine1 fine0 bist_rst_n bist_done bist_pass ring_mon vdda vddd 0 antslicer

* line open beyond the pads, as in test mode
cinp inp 0 0.5p
cinn inn 0 0.5p

xbuf1 dout_y dout vdda 0 sg13g2_buf_2
xbuf2 dout_b_y dout_b vdda 0 sg13g2_buf_2

.control
save xdut.ring_clk xdut.clk_div vddd vdda
* steps of at most 5 ps; without a TMAX ngspice would hold every step to TSTEP
tran 1p 24n 0 5p
wrdata divider.txt v(xdut.ring_clk) v(xdut.clk_div) v(vddd) v(vdda)
.endc
.end
