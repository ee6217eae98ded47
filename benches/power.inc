.include $ROOT/cells/antslicer.spice
.include $ROOT/benches/logic_reset.inc
.include $ROOT/tests/cases/channel_prbs7.sp
.options method=gear reltol=1e-4

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd_logic}

* line: 50 ohm sources, ac-coupled, 20 mV of emf
elinep emfp 0 pattern 0 0.01
elinen emfn 0 pattern 0 -0.01
rlinep emfp linep 50
rlinen emfn linen 50
ccp linep inp 10n
ccn linen inn 10n

* clock through 50 ohm
vclk clks 0 pulse(0 {vdd} 2.375n 50p 50p 350p 800p)
rclk clks clk 50

* test mode off
vtest test_en 0 0
vreset bist_rst_n 0 0
.include $ROOT/benches/ring_code.inc

xdut inp inn clk dout dout_b test_en coarse1 coarse0 fine2 fine1 fine0 bist_rst_n bist_done bist_pass ring_mon vdda vddd 0 antslicer

* output buffers, counted with the channel
xbuf1 dout_y dout vdda 0 sg13g2_buf_2
xbuf2 dout_b_y dout_b vdda 0 sg13g2_buf_2

.control
save v(dout) i(vdda) i(vddd)
* steps of at most 20 ps, set by the truncation error at the edges
tran 2p 24n 0 20p

* twenty clock cycles after the line has settled
meas tran ia avg i(vdda) from=8n to=24n
meas tran id avg i(vddd) from=8n to=24n
let idd = -1e3 * (ia + id)
let idda = -1e3 * ia
let iddd = -1e3 * id
echo "idd_ma = $&idd"
echo "idda_ma = $&idda"
echo "iddd_ma = $&iddd"
.endc
.end
