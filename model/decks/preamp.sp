model preamp gain and bandwidth, loaded by the latch in reset
.include <header>
.include <netlist>
.options method=gear reltol=1e-4

vdda vdda 0 {vdd}

* line at its common mode through 50 ohm
vsp line_p 0 dc {0.625*vdd} ac 0.5
vsn line_n 0 dc {0.625*vdd} ac -0.5
rsp line_p inp 50
rsn line_n inn 50

xbias nbias vdda 0 bias
xpre inp inn outp outn nbias vdda 0 preamp

* latch in reset as the load, over the estimated route
xlatch outp outn clock setb resetb vdda 0 strongarm
xcwp outp 0 cparasitic c=3f
xcwn outn 0 cparasitic c=3f
vclock clock_source 0 0
rclock clock_source clock 50

.control
save v(inp) v(inn) v(outp) v(outn)
op
let vcm_mv = 500 * (v(outp) + v(outn))
echo "vcm_mv = $&vcm_mv"

ac dec 40 1meg 20g
let response = mag(v(outp) - v(outn)) / mag(v(inp) - v(inn))
let gain = -1
let corner = -1
meas ac gain find response at=10meg
let edge = gain / sqrt(2)
meas ac corner when response=edge fall=1
let bw_ghz = corner / 1e9
echo "gain = $&gain"
echo "bw_ghz = $&bw_ghz"
.endc
.end
