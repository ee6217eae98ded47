ring oscillator started from the stopped state at every code
.include $ROOT/cells/antslicer.spice
.options method=gear reltol=1e-4
.include $ROOT/benches/ring_fixture.inc

.control
save ring_clk latch_clk i(vring_supply) vdda_ring vdda
let k = 0
while k < 32
  let coarse = floor(k/8)
  alterparam code = $&k
  reset
* the lowest coarse code runs slowest, so it runs longer
  if coarse eq 0
    tran 2p 34n 0 10p
  else
    tran 2p 24n 0 10p
  end
  set code = "$&k"
  wrdata ring_{$code}.txt v(ring_clk) v(latch_clk) i(vring_supply) v(vdda_ring) v(vdda)
  destroy all
  let k = k + 1
end
.endc
.end
