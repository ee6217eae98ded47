model input-referred noise, preamplifier loaded by the latch in reset
.include <header>
.include <netlist>
.include <root>/cells/antslicer.spice
.include <root>/benches/logic_reset.inc

vdda vdda 0 {vdd}
vddd vddd 0 {vdd_logic}

* one floating source drives the pair through 50 ohm each side
vline emfp emfn dc 0 ac 1
vref emfn 0 0
rlinep emfp linep 50
rlinen emfn linen 50
ccp linep inp 10n
ccn linen inn 10n

* clock held low, so the latch stays in reset
vclk clk 0 0

* test mode off
vtest test_en 0 0
vreset bist_rst_n 0 0
vc1 coarse1 0 0
vc0 coarse0 0 0
vf2 fine2 0 0
vf1 fine1 0 0
vf0 fine0 0 0

xdut inp inn clk dout dout_b test_en coarse1 coarse0 fine2 fine1 fine0 bist_rst_n bist_done bist_pass ring_mon vdda vddd 0 antslicer

.control
ac lin 2 10meg 20meg
let gain = mag(v(xdut.outp) - v(xdut.outn)) / mag(v(inp) - v(inn))
let gain0 = mean(gain)
echo "noise_gain = $&gain0"
set pins_gain = $&gain0

noise v(xdut.outp, xdut.outn) vline dec 20 1meg 100g
setplot noise2
let vn = 1e3 * onoise_total / $pins_gain
echo "noise_mv = $&vn"
.endc
.end
