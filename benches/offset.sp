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

* One transient, paused twice a trial. Each trial decision follows a decision of
* INP below INN by 20 mV of emf, because the latch remembers its last decision
* and the operating point can leave the SR latch balanced. The line moves once
* that decision has regenerated, 550 ps (seven preamp time constants) before the
* trial edge, and the trial is read from the SR latch after its clock falls.
set low = -0.02
set high = 0.02
let preset = -0.02
let minus = -preset
alter vtrialp dc = $&preset
alter vtrialn dc = $&minus

* Five trials leave a bracket 1.25 mV wide, whose middle is taken (0.36 mV rms,
* which adds 1.2 % to a sigma near 2.3 mV). The first two trials give the line's
* gain and offset, which carry it to the pins, so the termination's spread stays
* out. Steps of at most 20 ps left a sample at ss_cold 1 uV from its value with 5 ps.
let n = 0
repeat 5
  let trial = ($low + $high) / 2
  let opposite = -trial
  let settle = 625e-12 + 1.6e-9 * n
  let read = 1.7e-9 + 1.6e-9 * n
  stop when time = $&settle
  stop when time = $&read
  if n eq 0
    tran 5p 8.2n 0 20p
  else
    resume
  end
  alter vtrialp dc = $&trial
  alter vtrialn dc = $&opposite
  resume
  let last = length(v(dout)) - 1
  let decide = v(dout)[last] - v(dout_b)[last]
  let seen = 1e3 * (v(inp)[last] - v(inn)[last])
  if n eq 0
    let zero = seen
  end
  if n eq 1
    let gain = (seen - zero) / trial
  end
  if decide > 0
    set high = $&trial
  else
    set low = $&trial
  end
  alter vtrialp dc = $&preset
  alter vtrialn dc = $&minus
  let n = n + 1
end

* a search that never turned has its offset outside the range, and fails
let middle = ($low + $high) / 2
let vos = zero + gain * middle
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
