injector offset in test mode
* the operating point fails at ss_cold with a singular matrix in the open injector legs, so
* every node gets a 1 Tohm shunt (1 pA at the line)
.options method=gear reltol=1e-4 rshunt=1e12

vdda vdda 0 {vdd}

* line sources at zero differential
vsp line_p 0 0
vsn line_n 0 0
rsp line_p source_p 50
rsn line_n source_n 50
ccp source_p inp 10n
ccn source_n inn 10n

xterm inp inn vdda 0 termination
xinj inp inn test_en sign vdda 0 injector

* line load
xbias nbias vdda 0 bias
xpre inp inn outp outn nbias vdda 0 preamp
xlatch outp outn clock setb resetb vdda 0 strongarm
vclock clock_source 0 0
rclock clock_source clock 50

* sign and test_en at vddd levels
* the coupling capacitors settle with a 1 us time constant, so each phase runs 12 us
vsign sign_source 0 pwl(0 {vdd_logic} 100n {vdd_logic} 100.1n 0)
rsign sign_source sign 50
vtest test_source 0 pwl(0 {vdd_logic} 12.1u {vdd_logic} 12.1001u 0)
rtest test_source test_en 50

.control
save v(inp) v(inn) v(vdda)
tran 2n 24u 0 20n
let diff = v(inp) - v(inn)
let common = (v(inp) + v(inn)) / 2

let pos = -1
let cm = -1
let neg = -1
let off = 1
meas tran pos avg diff from=50n to=90n
meas tran cm avg common from=50n to=90n
meas tran neg avg diff from=11.9u to=12u
meas tran off avg diff from=23.9u to=24u

let supply = -1
let cm_off = -1
meas tran supply avg v(vdda) from=50n to=90n
meas tran cm_off avg common from=23.9u to=24u

let pos_mv = 1000 * pos
let neg_mv = -1000 * neg
let off_uv = 1e6 * abs(off)
let cm_mv = 1000 * cm
echo "pos_mv = $&pos_mv"
echo "neg_mv = $&neg_mv"
echo "off_uv = $&off_uv"
echo "cm_mv = $&cm_mv"

* the offset follows 10 mV x VDDA / 1.2 V, because the tester knows VDDA well
let law_mv = 10 * supply / 1.2
let pos_law_pct = 100 * abs(pos_mv - law_mv) / law_mv
let neg_law_pct = 100 * abs(neg_mv - law_mv) / law_mv
let law_pct = max(pos_law_pct, neg_law_pct)
let cm_shift_mv = 1000 * (cm - cm_off)
echo "law_mv = $&law_mv"
echo "pos_law_pct = $&pos_law_pct"
echo "neg_law_pct = $&neg_law_pct"
echo "law_pct = $&law_pct"
echo "cm_shift_mv = $&cm_shift_mv"
.endc
.end
