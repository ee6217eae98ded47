ring oscillator started from the stopped state at every code
.include $ROOT/cells/antslicer.spice
.options method=gear reltol=1e-4
.include $ROOT/benches/ring_fixture.inc

* the divider's first stage, about 4 um of gate on RING_CLK; the ring_top and divider
* benches run the divider itself
xcdiv ring_clk 0 cparasitic c=5f

.control
save ring_clk latch_clk i(vring_supply) vdda_ring vdda
let k = 0
while k < 32
  alterparam code = $&k
  reset

* Each code runs until RING_CLK has risen six times after the 6 ns at which the
* count starts: the transient pauses at 9, 12 and 20 ns and goes on to 36 ns only
* for codes that have not, the slowest at 0.2 GHz.
  delete all
  stop when time = 9n
  stop when time = 12n
  stop when time = 20n
  tran 2p 36n 0 10p
  let lap = 0
  while lap < 3
    let last = length(time) - 1
    let prev = last - 1
    let above = v(ring_clk) gt (v(vdda)[0] / 2)
    let late = time gt 6n
    let rising = ((above[1,last] - above[0,prev]) gt 0.5) * late[1,last]
    let rises = mean(rising) * last
    if rises >= 6
      break
    end
    resume
    let lap = lap + 1
  end

  set code = "$&k"
  wrdata ring_{$code}.txt v(ring_clk) v(latch_clk) i(vring_supply) v(vdda_ring) v(vdda)
  destroy all
  let k = k + 1
end
.endc
.end
