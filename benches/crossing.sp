crossings between VDDA and VDDD: CLK_DIV, ARM, DOUT and SIGN
.include $ROOT/cells/bist.spice
.options method=gear reltol=1e-4

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd_logic}

* ring clocks on vdda
* The top rate is above the ring's top code at the corner's VDDA (6.8 GHz at 1.32 V,
* 4.5 GHz at 1.2 V, 2.9 GHz at 1.08 V), with the ring's own edges. That ring clock
* stops low at 12 ns, so that the shifter's static current can be read after it.
.param ring_ghz = 3.3
.param top_ghz = {vdd > 1.26 ? 8 : (vdd > 1.14 ? 5.5 : 3.6)}
.param top_edge = 30p
vring ring_src 0 pulse(0 {vdd} 0.5n 50p 50p {0.5e-9 / ring_ghz - 50p} {1e-9 / ring_ghz})
rring ring_src ring_clk 50
vtop top_src 0 pulse(0 {vdd} 0.5n {top_edge} {top_edge} {0.5e-9 / top_ghz - top_edge} {1e-9 / top_ghz} {floor(11.5 * top_ghz)})
rtop top_src ring_top 50

* logic out of reset once the dividers run
vreset reset_src 0 pwl(0 0 1n 0 1.1n {vdd_logic})
rreset reset_src bist_rst_n 50

* the logic's core as toggles
* ARM flips every CLK_DIV cycle and SIGN every second one. ring_mon and bist_pass
* carry ARM's toggle and its complement out, so that the bench launches DOUT from them.
* The toggle's clock pin loads CLK_DIV a little beyond the top cell's three.
.subckt bist_core clk_div rst_n dout_q arm_d sign_d bist_done bist_pass ring_mon vddd vss
xfirst arm_d bist_pass clk_div bist_pass rst_n vddd vss sg13g2_dfrbp_1
xsecond sign_d second_b arm_d second_b rst_n vddd vss sg13g2_dfrbp_1
vmon ring_mon arm_d 0
xdone bist_done vddd vss sg13g2_tielo
.ends bist_core

* at the self-test's top rate: the divider into the logic, as in the top cell
xdiv ring_clk clk_div vdda vddd 0 divider
xbist clk_div bist_rst_n dout arm sign bist_done toggle_b toggle vddd 0 bist

* dout from the sr latch on vdda, launched on one CLK_DIV edge and sampled on the next
esetb setb 0 toggle_b 0 {vdd / vdd_logic}
eresetb resetb 0 toggle 0 {vdd / vdd_logic}
xsr setb resetb dout dout_b vdda 0 sr_latch
xcw1 dout 0 cparasitic c=2f
xcw2 dout_b 0 cparasitic c=2f
xbuf1 dout_y dout vdda 0 sg13g2_buf_2
xbuf2 dout_b_y dout_b vdda 0 sg13g2_buf_2

* arm into the burst gate, whose output drives the mux's ring inverter
xburst ring_clk arm burst_clk vdda 0 burst
xcb burst_clk 0 cparasitic c=20f

* sign into the injector on the terminated line, open beyond the pads
vtest test_src 0 {vdd_logic}
rtest test_src test_en 50
xterm inp inn vdda 0 termination
xinj inp inn test_en sign vdda 0 injector
cinp inp 0 0.5p
cinn inn 0 0.5p

* at the ring's top rate: the divider into the logic's clock pins, its shifter on a supply of its own
vshift vddd_shift 0 {vdd_logic}
xdivtop ring_top clk_div_top vdda vddd_shift 0 divider
xcw3 clk_div_top 0 cparasitic c=5f
xpin1 pin1 pin1_b clk_div_top 0 0 vddd 0 sg13g2_dfrbp_1
xpin2 pin2 pin2_b clk_div_top 0 0 vddd 0 sg13g2_dfrbp_1
xpin3 pin3 pin3_b clk_div_top 0 0 vddd 0 sg13g2_dfrbp_1

.control
save ring_clk xdiv.q2b clk_div dout xbist.dout_sampled arm xburst.armb sign inp inn
+ xinj.source_inp_b xinj.source_inn_b xinj.sink_inp xinj.sink_inn
+ ring_top xdivtop.q2b clk_div_top i(vshift) vdda vddd
tran 1p 13.5n 0 10p
wrdata crossing.txt v(ring_clk) v(xdiv.q2b) v(clk_div) v(dout) v(xbist.dout_sampled)
+ v(arm) v(xburst.armb) v(sign) v(inp) v(inn)
+ v(xinj.source_inp_b) v(xinj.source_inn_b) v(xinj.sink_inp) v(xinj.sink_inn)
+ v(ring_top) v(xdivtop.q2b) v(clk_div_top) i(vshift) v(vdda) v(vddd)
.endc
.end
