antslicer whole channel, prbs7 at 2.5 Gb/s, 10 mV at the pins
.include $ROOT/cells/antslicer.spice
.include $ROOT/benches/logic_reset.inc
.include $ROOT/tests/cases/channel_fast_prbs7.sp
.options method=gear reltol=1e-4

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd_logic}

* line: 50 ohm sources, ac-coupled, at zero differential through the operating point
elinep emfp 0 pattern 0 0.5
elinen emfn 0 pattern 0 -0.5
rlinep emfp linep 50
rlinen emfn linen 50
ccp linep inp 10n
ccn linen inn 10n

* clock through 50 ohm, rising in mid bit
vclk clks 0 pulse(0 {vdd} 2.175n 50p 50p 150p 400p)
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
save v(clk) v(inp) v(inn) v(dout) v(dout_b) v(vdda)
* steps of at most 20 ps, set by the truncation error at the edges; at ss_hot, where
* this rate errs, the wrong decisions went from 99 to 109 against steps of at most 5 ps
tran 1p 86.5n 0 20p
wrdata channel_fast.txt v(clk) v(inp) v(inn) v(dout) v(dout_b) v(vdda)
.endc
.end
