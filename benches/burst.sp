burst gate on the running ring, arm falls swept over a ring period
.options method=gear reltol=1e-4

* supplies
vlogic vddd 0 {vdd_logic}
vanalog vdda 0 {vdd}

* ring code: the lowest, then the fastest at or below 3.3 GHz, from the ring bench
* Codes 21 (3.06 GHz) at 1.32 V and 23 (3.21 GHz) at 1.2 V; at 1.08 V the last
* code, 31, runs at 2.87 GHz. The codes follow VDDA, which the ring runs on. On
* fast silicon at 1.08 V code 31 runs at 4.5 GHz, so those crossings set top_code.
.param top_code = {vdd > 1.3 ? 21 : (vdd > 1.15 ? 23 : 31)}
.param use_top = 0
.param code = {use_top * top_code}
.include $ROOT/benches/ring_code.inc

* the code in volts, read back for the record
vcode code_mon 0 {code}
rcode code_mon 0 1k

* test mode from 1 ns, CLK held low
vtest test_src 0 pulse(0 {vdd_logic} 1n 100p 100p 1 2)
rtest test_src test_en 50
vclk clk_src 0 0
rclk clk_src clk 50

* arm falls every 10 1/9 ring periods, so ten falls step 1/9 of a period and leave
* no gap over 1/8 of it while the period is known to 0.15 %
* The control block measures the settled period first and then sets the pulse.
* Arm stays low for 6.5 periods, against 8 in the self-test, because the burst
* ends up to 5.7 periods after the fall at the top code on slow silicon.
varm arm_src 0 pulse({vdd_logic} 0 1u 50p 50p 1n 2n)
rarm arm_src arm 50

* the ring, the burst gate, the clock mux into the latch, and the divider
xring test_en coarse1 coarse0 fine2 fine1 fine0 ring_clk vdda 0 ring
xburst ring_clk arm burst_clk vdda 0 burst
xmux clk burst_clk test_en latch_clk vdda vddd 0 clock_mux
xdiv ring_clk clk_div vdda vddd 0 divider
xcdiv clk_div 0 cparasitic c=10f

* the latch sees a 10 mV split on the preamplifier's common mode
vinp inp 0 0.855
vinn inn 0 0.845
xlatch inp inn latch_clk setb resetb vdda 0 strongarm
xcs setb 0 cparasitic c=2f
xcr resetb 0 cparasitic c=2f

.control
save arm latch_clk ring_clk vddd vdda code_mon

* Steps of at most 20 ps moved each phase at tt by less than 0.02 % of the period
* against steps of at most 10 ps. The lowest code, whose period is 1.8 to 4.8 ns,
* takes steps of at most 50 ps: against 20 ps its phases moved by at most 0.12 %
* of the period and its frequency by 0.36 % at ff_cold, and the run took a quarter
* less time at ss_hot.

* lowest code, period of the settled ring with arm still high
* The lowest code slows by 4 % over its first 50 ns at ss_hot, so it is timed from
* 56 ns. The run pauses at 76 ns, arm's pulse is set from the period, and the run
* goes on.
alterparam use_top = 0
reset
stop when time = 76n
tran 10p 1u 0 50p
meas tran supply find v(vdda) at=2n
meas tran logic find v(vddd) at=2n
let half = supply / 2
let first = 0
let final = 0
meas tran first when v(ring_clk)=$&half rise=1 td=56n
meas tran final when v(ring_clk)=$&half rise=4 td=56n
let period = (final - first) / 3
if period > 0
  let start = 76e-9 + period
  let stop = start + 10 * (10 + 1 / 9) * period
  let low = 6.5 * period
  let every = (10 + 1 / 9) * period
  set arm = "$&logic 0 $&start 50p 50p $&low $&every"
  alter @varm[pulse] = [ $arm ]
  stop when time = $&stop
  resume
  wrdata burst_low.txt v(arm) v(latch_clk) v(ring_clk) v(vddd) v(vdda)
else
  echo "error: the ring does not run at the lowest code"
end
destroy all

* top code, paused at 14 ns in the same way
alterparam use_top = 1
reset
stop when time = 14n
tran 10p 1u 0 20p
meas tran supply find v(vdda) at=2n
meas tran logic find v(vddd) at=2n
let half = supply / 2
let first = 0
let final = 0
meas tran first when v(ring_clk)=$&half rise=1 td=8n
meas tran final when v(ring_clk)=$&half rise=13 td=8n
let period = (final - first) / 12
if period > 0
  let start = 14e-9 + period
  let stop = start + 10 * (10 + 1 / 9) * period
  let low = 6.5 * period
  let every = (10 + 1 / 9) * period
  set arm = "$&logic 0 $&start 50p 50p $&low $&every"
  alter @varm[pulse] = [ $arm ]
  stop when time = $&stop
  resume
  meas tran code find v(code_mon) at=2n
  echo "top_code = $&code"
  wrdata burst_top.txt v(arm) v(latch_clk) v(ring_clk) v(vddd) v(vdda)
else
  echo "error: the ring does not run at the top code"
end
.endc
.end
