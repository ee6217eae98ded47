model latch decision time against the difference at the latch inputs
.include <header>
.include <netlist>
.options method=gear reltol=1e-4

vdda vdda 0 {vdd}
vddd vddd 0 {vdd_logic}

* line at its common mode through 50 ohm
* the pattern is in volts at the latch inputs once the ac step below scales it
vcm cm 0 {0.625*vdd}
<pattern>
elinep emfp cm pattern 0 0.5
elinen emfn cm pattern 0 -0.5
rlinep emfp inp 50
rlinen emfn inn 50

* the preamplifier drives the latch, so its level, source resistance and kickback are real
xbias nbias vdda 0 bias
xpre inp inn outp outn nbias vdda 0 preamp
xcwp outp 0 cparasitic c=3f
xcwn outn 0 cparasitic c=3f

* clock through 50 ohm and the clock mux in normal mode
vclk clock_source 0 pulse(0 {vdd} <clock_delay> 50p 50p 350p 800p)
rclk clock_source clk 50
vtest test_source 0 0
rtest test_source test_en 50
vring ring_source 0 0
rring ring_source ring_clk 50
xmux clk ring_clk test_en latch_clk vdda vddd 0 clock_mux

xsa outp outn latch_clk setb resetb vdda 0 strongarm

* SR latch and its output buffers as the load, over the estimated routes
xcws setb 0 cparasitic c=1.5f
xcwr resetb 0 cparasitic c=1.5f
xsr setb resetb dout dout_b vdda 0 sr_latch
xcwd dout 0 cparasitic c=2f
xcwdb dout_b 0 cparasitic c=2f
xbuf1 dout_y dout vdda 0 sg13g2_buf_2
xbuf2 dout_b_y dout_b vdda 0 sg13g2_buf_2

.control
save v(clk) v(latch_clk) v(dout) v(vdda) v(outp) v(outn)
ac lin 1 50meg 50meg
let latch_input = mag(v(outp) - v(outn))
let side = 0.5 / latch_input
let other = -side
set plus = "$&side"
set minus = "$&other"
alter @elinep[gain] = $plus
alter @elinen[gain] = $minus
echo "latch_scale = $&side"

* steps of at most 20 ps, set by the truncation error at the edges
tran 1p <stop> 0 20p
wrdata <record> v(clk) v(latch_clk) v(dout) v(vdda) v(outp) v(outn)
.endc
.end
