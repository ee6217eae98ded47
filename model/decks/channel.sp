model channel clock-to-output delay against the difference at the pins
.include <header>
.include <netlist>
.include <root>/cells/antslicer.spice
.include <root>/benches/logic_reset.inc
.options method=gear reltol=1e-4

vdda vdda 0 {vdd}
vddd vddd 0 {vdd_logic}

* line, dc-coupled through 50 ohm
* the pattern is in volts at the pins once the ac step below scales it
vcm cm 0 0.75
<pattern>
elinep emfp cm pattern 0 0.5
elinen emfn cm pattern 0 -0.5
rlinep emfp inp 50
rlinen emfn inn 50

* clock through 50 ohm, rising in mid bit
vclk clock_source 0 pulse(0 {vdd} <clock_delay> 50p 50p 350p 800p)
rclk clock_source clk 50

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
save v(clk) v(xdut.latch_clk) v(dout) v(vdda) v(inp) v(inn) v(xdut.outp) v(xdut.outn)
ac lin 1 50meg 50meg
let pins = mag(v(inp) - v(inn))
let half = 0.5 / pins
let other = -half
set plus = "$&half"
set minus = "$&other"
alter @elinep[gain] = $plus
alter @elinen[gain] = $minus
echo "pins_scale = $&half"

* steps of at most 20 ps, set by the truncation error at the edges
tran 1p <stop> 0 20p
wrdata <record> v(clk) v(xdut.latch_clk) v(dout) v(vdda) v(inp) v(inn) v(xdut.outp) v(xdut.outn)
.endc
.end
