burst gate on the running ring, arm falls swept over a ring period
.options method=gear reltol=1e-4

* supplies
vlogic vddd 0 {vdd_logic}
vanalog vdda 0 {vdd}

* codes: the lowest, or the top code of the self-test range
* The top code is the highest one at or below 3.3 GHz: 3.1 at 1.32 V and 3.3 at 1.2 V
* from the ring bench, and 3.7, the last code, at 1.08 V, where it runs at 2.6 GHz
* here. It follows VDDD, which the ring runs on.
.param top_code = {vdd_logic > 1.3 ? 25 : (vdd_logic > 1.15 ? 27 : 31)}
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

* arm falls every 9 1/9 ring periods, so ten falls step 1/9 of a period and leave
* no gap over 1/8 of it while the period is known to 0.15 %
* The control block measures the settled period first and sets ring_period from it.
.param ring_period = 1n
.param arm_start = 100n
varm arm_src 0 pulse({vdd_logic} 0 {arm_start} 50p 50p {5.5 * ring_period} {(9 + 1 / 9) * ring_period})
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
set codes = ( 0 1 )
foreach top $codes
  alterparam use_top = $top
  alterparam arm_start = 100n
  reset

* period of the settled ring, arm still high
* The lowest code slows by 4 % over its first 50 ns at ss_hot, so it is timed from 56 ns.
  if $top = 0
    tran 10p 76n 0 10p
    let cycles = 3
    let from = 56n
  else
    tran 10p 14n 0 10p
    let cycles = 12
    let from = 8n
  end
  meas tran supply find v(vddd) at=2n
  let half = supply / 2
  let last = cycles + 1
  meas tran first when v(ring_clk)=$&half rise=1 td=$&from
  meas tran final when v(ring_clk)=$&half rise=$&last td=$&from
  let period = (final - first) / cycles
  let start = final + period
  let stop = start + 10 * (9 + 1 / 9) * period
  set period = "$&period"
  set start = "$&start"
  set stop = "$&stop"
  meas tran code find v(code_mon) at=2n
  if $top = 1
    echo "top_code = $&code"
  end

  alterparam ring_period = $period
  alterparam arm_start = $start
  reset
  tran 10p $stop 0 10p
  if $top = 0
    wrdata burst_low.txt v(arm) v(latch_clk) v(ring_clk) v(vddd) v(vdda)
  else
    wrdata burst_top.txt v(arm) v(latch_clk) v(ring_clk) v(vddd) v(vdda)
  end
  destroy all
end
.endc
.end
