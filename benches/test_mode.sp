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
* The board is 40 LC sections a side, 3.4 ps each at 2 cm. The lossless line
* element set a breakpoint on every ripple of the latch's kickback, which doubled
* the run's steps; against it the sections moved the margin at tt by 0.7 ps and
* the injected difference by 0.003 mV.
lpackp inp_pad inp 1n
lpackn inn_pad inn 1n
cpadp inp_pad 0 0.3p
cpadn inn_pad 0 0.3p
ccoupp inp_pad linep 10n
ccoupn inn_pad linen 10n
xboardp linep 0 board td={stub_cm*67p/40}
xboardn linen 0 board td={stub_cm*67p/40}

.subckt board_section near far vss td=1p
lsection near far {50*td}
csection far vss {td/50}
.ends board_section

.subckt board_eighth near far vss td=1p
x1 near s1 vss board_section td={td}
x2 s1 s2 vss board_section td={td}
x3 s2 s3 vss board_section td={td}
x4 s3 s4 vss board_section td={td}
x5 s4 far vss board_section td={td}
.ends board_eighth

.subckt board near vss td=1p
x1 near e1 vss board_eighth td={td}
x2 e1 e2 vss board_eighth td={td}
x3 e2 e3 vss board_eighth td={td}
x4 e3 e4 vss board_eighth td={td}
x5 e4 e5 vss board_eighth td={td}
x6 e5 e6 vss board_eighth td={td}
x7 e6 e7 vss board_eighth td={td}
x8 e7 open vss board_eighth td={td}
.ends board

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
