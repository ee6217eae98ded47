ring oscillator over all codes

* supplies
vring_supply vddd_ring 0 {vdd_logic}
vlogic vddd 0 {vdd_logic}
vanalog vdda 0 {vdd}

* codes, static in a run
.param code1=0 code0=0 code_f2=0 code_f1=0 code_f0=0
vcoarse1 coarse1_src 0 {code1*vdd_logic}
vcoarse0 coarse0_src 0 {code0*vdd_logic}
vfine2 fine2_src 0 {code_f2*vdd_logic}
vfine1 fine1_src 0 {code_f1*vdd_logic}
vfine0 fine0_src 0 {code_f0*vdd_logic}
rcoarse1 coarse1_src coarse1 50
rcoarse0 coarse0_src coarse0 50
rfine2 fine2_src fine2 50
rfine1 fine1_src fine1 50
rfine0 fine0_src fine0 50

* test_en rises at 2 ns, clk held low in test mode
vtest test_src 0 pulse(0 {vdd_logic} 2n 100p 100p 1 2)
rtest test_src test_en 50
vclk clk_src 0 0
rclk clk_src clk 50

xring test_en coarse1 coarse0 fine2 fine1 fine0 ring_clk vddd_ring 0 ring
xmux clk ring_clk test_en latch_clk vdda vddd 0 clock_mux
xdiv ring_clk clk_div vddd 0 divider

* latch as the clock load; a 10 mV split keeps it deciding
vinp inp 0 0.855
vinn inn 0 0.845
xlatch inp inn latch_clk setb resetb vdda 0 strongarm
xcs setb 0 cparasitic c=2f
xcr resetb 0 cparasitic c=2f

* bist clock tree, not designed yet
xcdiv clk_div 0 cparasitic c=10f

.control
save ring_clk latch_clk vddd_ring i(vring_supply) xring.vring
let freq = vector(32)
let dead = 0
let unsettled = 0
let k = 0
while k < 32
  let coarse = floor(k/8)
  let b1 = floor(k/16)
  let b0 = coarse - 2*b1
  let fine = k - 8*coarse
  let bf2 = floor(fine/4)
  let bf1 = floor(fine/2) - 2*bf2
  let bf0 = fine - 2*floor(fine/2)
  alterparam code1 = $&b1
  alterparam code0 = $&b0
  alterparam code_f2 = $&bf2
  alterparam code_f1 = $&bf1
  alterparam code_f0 = $&bf0
  reset

* the slow codes settle later, so they run longer
  let tstop = 22n + 30n*(3-coarse)/3
  let window = tstop - 8n
  tran 2p $&tstop

  meas tran vsupply avg v(vddd_ring) from=0 to=1n
  let vth = vsupply/2
  let ta = -1
  let tb = -1
  let tc = -1
  meas tran ta when v(ring_clk)=$&vth rise=1 from=$&window
  meas tran tb when v(ring_clk)=$&vth rise=3 from=$&window
  meas tran tc when v(ring_clk)=$&vth rise=5 from=$&window
  if (ta > 0) & (tb > ta) & (tc > tb)
    let fa = 2/(tb-ta)
    let fb = 2/(tc-tb)
    let freq[k] = (fa+fb)/2e9
    if abs(fa-fb) > 0.01*fb
      let unsettled = unsettled + 1
    end
  else
    let freq[k] = 0
    let dead = dead + 1
  end
  echo "code $&coarse $&fine: $&freq[k] GHz"

* top code: duty at the latch and the stopped current
  if k eq 31
    meas tran vanalog avg v(vdda) from=0 to=1n
    let vtha = vanalog/2
    let high = 0
    let period = 0
    let t1 = -1
    let t2 = -1
    let t3 = -1
    meas tran t1 when v(latch_clk)=$&vtha rise=1 from=$&window
    meas tran t2 when v(latch_clk)=$&vtha fall=1 from=$&t1
    meas tran t3 when v(latch_clk)=$&vtha rise=1 from=$&t2
    if (t1 > 0) & (t2 > t1) & (t3 > t2)
      let duty = 100*(t2-t1)/(t3-t1)
    else
      let duty = -1
    end
    meas tran istop avg i(vring_supply) from=1n to=1.9n
    let stopped = -1e6*istop
  end
  destroy all
  let k = k + 1
end
.endc
.end
