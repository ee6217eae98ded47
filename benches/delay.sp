antslicer clock-to-output delay, 10 mV at 0.75 V common mode
.include $ROOT/cells/antslicer.spice
.include $ROOT/benches/logic_reset.inc
.include $ROOT/tests/cases/delay_pattern.sp
.options method=gear reltol=1e-4

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd_logic}

* line, dc-coupled through 50 ohm
vcm cm 0 0.75
elinep emfp cm pattern 0 0.5
elinen emfn cm pattern 0 -0.5
rlinep emfp inp 50
rlinen emfn inn 50

* clock through 50 ohm, rising in mid bit
vclk clks 0 pulse(0 {vdd} 2.375n 50p 50p 350p 800p)
rclk clks clk 50

* test mode off
vtest test_en 0 0
vreset bist_rst_n 0 0
vc1 coarse1 0 0
vc0 coarse0 0 0
vf2 fine2 0 0
vf1 fine1 0 0
vf0 fine0 0 0

xdut inp inn clk dout dout_b test_en coarse1 coarse0 fine2 fine1 fine0 bist_rst_n bist_done bist_pass ring_mon vdda vddd 0 antslicer

* output buffers as loads
xbuf1 dout_y dout vdda 0 sg13g2_buf_2
xbuf2 dout_b_y dout_b vdda 0 sg13g2_buf_2

* held cycles: the second to the sixth of each run of one sign
vhold hold 0 pwl(0 0 9.6n 0 9.61n 1 13.5n 1 13.51n 0 14.4n 0 14.41n 1 18.3n 1)

.control
* the termination differs by corner, so the pattern is scaled for exactly 10 mV at the pins
ac lin 1 50meg 50meg
let pins = mag(v(inp) - v(inn))
let half = 0.005 / pins
let other = -half
let emf_mv = 2000 * half
set plus = "$&half"
set minus = "$&other"
alter @elinep[gain] = $plus
alter @elinen[gain] = $minus
echo "emf_mv = $&emf_mv"
* steps of at most 20 ps, set by the truncation error at the edges; at tt the delay
* moved 1.2 ps against steps of at most 5 ps
tran 1p 18.3n 0 20p
wrdata delay.txt v(clk) v(xdut.latch_clk) v(xdut.setb) v(xdut.resetb) v(dout) v(dout_b) v(vdda) v(hold) v(inp) v(inn)
.endc
.end
