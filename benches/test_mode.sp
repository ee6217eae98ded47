antslicer self-test run, 2 cm open line behind the coupling capacitors
.include $ROOT/cells/antslicer.spice
.include $ROOT/benches/logic_cosim.inc
.options method=gear reltol=1e-4

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd_logic}

* tester: test mode on and the code static from the operating point
.param stub_cm=2
vtest test_src 0 {vdd_logic}
rtest test_src test_en 50
.include $ROOT/benches/ring_code.inc
vclk clk_src 0 0
rclk clk_src clk 50

* reset released once the ring and the divider run
* The line starts settled at the operating point, as it is 10 us after TEST_EN.
vreset reset_src 0 pwl(0 0 4n 0 4.1n {vdd_logic})
rreset reset_src bist_rst_n 50

* line: package, coupling capacitors, then 2 cm of 50 ohm board each side, open
lpackp inp_pad inp 1n
lpackn inn_pad inn 1n
cpadp inp_pad 0 0.3p
cpadn inn_pad 0 0.3p
ccoupp inp_pad linep 10n
ccoupn inn_pad linen 10n
tlinep linep 0 openp 0 z0=50 td={stub_cm*67p}
tlinen linen 0 openn 0 z0=50 td={stub_cm*67p}

xdut inp inn clk dout dout_b test_en coarse1 coarse0 fine2 fine1 fine0 bist_rst_n bist_done bist_pass ring_mon vdda vddd 0 antslicer

* loads: dout buffers, flag pads
xbuf1 dout_y dout vdda 0 sg13g2_buf_2
xbuf2 dout_b_y dout_b vdda 0 sg13g2_buf_2
cdone bist_done 0 1p
cpass bist_pass 0 1p
cmon ring_mon 0 1p

* the ring starts from its stopped levels, held only through the operating point,
* because with TEST_EN high its operating point is the unstable balance of every stage
.ic v(xdut.xring.n1)={vdd} v(xdut.xring.n2)=0 v(xdut.xring.n3)={vdd} v(xdut.xring.n4)=0 v(xdut.xring.n5)={vdd}

.control
save xdut.ring_clk xdut.latch_clk xdut.clk_div xdut.arm xdut.sign dout inp inn bist_done bist_pass ring_mon vddd vdda
* XSPICE would tighten the truncation error for the whole circuit to trtol = 1
set xtrtol=7
stop when v(bist_done) > 0.5
* steps of at most 5 ps: with the default of 10 ps the run at code 26 at ss_hot
* fell into femtosecond steps from 0.4 ns and stopped at 1.2 ns
tran 10p 700n 0 5p
wrdata test_mode.txt v(xdut.ring_clk) v(xdut.latch_clk) v(xdut.clk_div) v(xdut.arm) v(xdut.sign) v(dout) v(inp) v(inn) v(bist_done) v(bist_pass) v(ring_mon) v(vddd) v(vdda)
.endc
.end
