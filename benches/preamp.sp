preamp gain, bandwidth and bias
* the operating point fails at ss_cold with a singular matrix in the open injector legs, so
* every node gets a 1 Tohm shunt (1 pA at the line)
.options method=gear reltol=1e-4 rshunt=1e12
.param test_mode=0

vdda vdda 0 {vdd}
vddp vdda_preamp 0 {vdd}

* line through the coupling capacitors
vsp line_p 0 dc 0 ac 1
vsn line_n 0 dc 0 ac -1
rsp line_p source_p 50
rsn line_n source_n 50
ccp source_p inp 10n
ccn source_n inn 10n

xterm inp inn vdda 0 termination
xinj inp inn test_en sign vdda 0 injector
vtest test_source 0 {test_mode*vdd_logic}
rtest test_source test_en 50
vsign sign_source 0 {vdd_logic}
rsign sign_source sign 50

* preamp on its own supply, so that supply carries the tail current alone
xbias nbias vdda 0 bias
xpre inp inn outp outn nbias vdda_preamp 0 preamp

* replica of the tail at the tail's drain voltage, for its saturation voltage
* the drawn tail is renumbered in extraction and has no device name to probe
erep replica_drain 0 xpre.tail 0 1
xrep replica_drain nbias 0 0 sg13_lv_nmos w=300u l=1u ng=60

* latch in reset as the load, over the estimated route
xlatch outp outn clock setb resetb vdda 0 strongarm
xcwp outp 0 cparasitic c=3f
xcwn outn 0 cparasitic c=3f
vclock clock_source 0 0
rclock clock_source clock 50

.control
save v(inp) v(inn) v(outp) v(outn) i(vddp)

* normal mode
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

tran 10p 20n
let common = (v(outp) + v(outn)) / 2
let supply_current = -i(vddp)
let vcm = -1
let idd = -1
meas tran vcm avg common from=10n to=20n
meas tran idd avg supply_current from=10n to=20n
let vcm_mv = 1000 * vcm
let tail_ua = 1e6 * idd
echo "vcm_mv = $&vcm_mv"
echo "tail_ua = $&tail_ua"

* test mode, sign high
* the margin is vds less the saturation voltage that psp reports as vdss
alterparam test_mode=1
reset
save @n.xrep.nsg13_lv_nmos[vds] @n.xrep.nsg13_lv_nmos[vdss]
tran 10p 20n
let margin = @n.xrep.nsg13_lv_nmos[vds] - @n.xrep.nsg13_lv_nmos[vdss]
let headroom = -1
meas tran headroom min margin from=10n to=20n
let tail_headroom_mv = 1000 * headroom
echo "tail_headroom_mv = $&tail_headroom_mv"
.endc
.end
