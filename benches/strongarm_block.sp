strongarm decision time, 30 mV alternating from the preamplifier
.include $ROOT/cells/bias.spice
.include $ROOT/cells/preamp.spice
.include $ROOT/cells/sr_latch.spice
.options method=gear reltol=1e-4

vdda vdda 0 {vdd}

* line at its common mode through 50 ohm, the sign changing in each reset phase
* the pattern is scaled below for exactly 30 mV at the latch inputs
vcm cm 0 {0.625*vdd}
vpattern pattern 0 dc 0 ac 1 pwl(0 0 0.2n 0 0.3n 1 0.9n 1 1.0n -1 1.7n -1 1.8n 1 2.5n 1 2.6n -1 3.3n -1 3.4n 1 4.1n 1 4.2n -1 4.9n -1)
elinep emfp cm pattern 0 0.5
elinen emfn cm pattern 0 -0.5
rlinep emfp inp 50
rlinen emfn inn 50

* the preamplifier drives the latch, so its level, source resistance and kickback are real
xbias nbias vdda 0 bias
xpre inp inn outp outn nbias vdda 0 preamp
xcwp outp 0 cparasitic c=3f
xcwn outn 0 cparasitic c=3f

* clock through 50 ohm at 1.25 GHz
vclk clks 0 pulse(0 {vdd} 375p 50p 50p 350p 800p)
rclk clks clk 50

xdut outp outn clk setb resetb vdda 0 strongarm

* SR latch and its output buffers as the load, over the estimated routes
xcws setb 0 cparasitic c=1.5f
xcwr resetb 0 cparasitic c=1.5f
xsr setb resetb dout dout_b vdda 0 sr_latch
xcwd dout 0 cparasitic c=2f
xcwdb dout_b 0 cparasitic c=2f
xbuf1 dout_y dout vdda 0 sg13g2_buf_2
xbuf2 dout_b_y dout_b vdda 0 sg13g2_buf_2

.control
save v(clk) v(setb) v(resetb) v(vdda) v(outp) v(outn)

ac lin 1 50meg 50meg
let latch_input = mag(v(outp) - v(outn))
let side = 0.015 / latch_input
let other = -side
set plus = "$&side"
set minus = "$&other"
alter @elinep[gain] = $plus
alter @elinen[gain] = $minus

tran 1p 4.9n
let half = v(vdda)[0] / 2

* the first two decisions start from the operating point and are not counted
let set_worst = 0
let reset_worst = 0
foreach edge 3 4 5 6
  let odd = $edge % 2
  let clock_time = -1
  meas tran clock_time when v(clk)=$&half rise=$edge
  let fall_time = -1
  if odd > 0
    meas tran fall_time when v(setb)=$&half fall=1 td=$&clock_time
  else
    meas tran fall_time when v(resetb)=$&half fall=1 td=$&clock_time
  end
  let decision = 1e3
  if clock_time > 0
    if fall_time > 0
      let decision = 1e12 * (fall_time - clock_time)
    end
  end
  if odd > 0
    if decision > set_worst
      let set_worst = decision
    end
  else
    if decision > reset_worst
      let reset_worst = decision
    end
  end
end

* the latch input at the rising edges, as a check on the scaling
let input_time = -1
meas tran input_time when v(clk)=$&half rise=5
let input_high = -1
meas tran input_high find v(outp) at=$&input_time
let input_low = -1
meas tran input_low find v(outn) at=$&input_time
let input_mv = 1e3 * (input_high - input_low)

let decision_ps = set_worst
if reset_worst > set_worst
  let decision_ps = reset_worst
end
echo "set_ps = $&set_worst"
echo "reset_ps = $&reset_worst"
echo "input_mv = $&input_mv"
echo "decision_ps = $&decision_ps"
.endc
.end
