antslicer input offset by bisection, one mismatch sample a run
.include $ROOT/cells/antslicer.spice
.include $ROOT/benches/logic_reset.inc
.options method=gear reltol=1e-4

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd_logic}

* line, dc-coupled through 50 ohm at the centre-tap voltage
vcm cm 0 {0.625 * vdd}
vtrialp emfp cm dc 0
vtrialn emfn cm dc 0
rlinep emfp inp 50
rlinen emfn inn 50

* clock through 50 ohm
vclk clks 0 pulse(0 {vdd} 375p 50p 50p 350p 800p)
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
xbuf1 dout_y dout vdda 0 sg13g2_buf_2
xbuf2 dout_b_y dout_b vdda 0 sg13g2_buf_2

.control
save v(dout) v(dout_b) v(inp) v(inn)

* each trial starts from the operating point, decides twice and keeps the second
* decision, which follows one of the same input as in a run of equal bits; scalars live in shell variables because every tran opens a new plot
set low = -0.02
set high = 0.02
set pins = 0

* bisection to 0.31 mV of emf (about 0.15 mV at the pins, 0.09 mV rms against a
* sigma near 2.5 mV), keeping each trial's difference at the pins, so the
* termination's spread does not enter the offset
repeat 7
  let trial = ($low + $high) / 2
  alter vtrialp dc = $&trial
  let opposite = -trial
  alter vtrialn dc = $&opposite
  tran 5p 1.7n
  let last = length(v(dout)) - 1
  let decide = v(dout)[last] - v(dout_b)[last]
  let seen = 1e3 * (v(inp)[last] - v(inn)[last])
  set pins = "$&seen"
  let trial = ($low + $high) / 2
  if decide > 0
    set high = $&trial
  else
    set low = $&trial
  end
end

* a search that never turned has its offset outside the range, and fails
let vos = $pins
let lowest = $low
let highest = $high
if lowest < -0.0199
  let vos = 1000
end
if highest > 0.0199
  let vos = 1000
end
echo "vos_mv = $&vos"
.endc
.end
