.subckt bist clk_div bist_rst_n dout arm sign bist_done bist_pass ring_mon vddd vss

* boundary flip-flops, the kit's own cells as transistors
* They meet the ring-rate timing: ARM into the burst gate, SIGN into the injector,
* and the first sample of DOUT.
xarm arm arm_b clk_div arm_next bist_rst_n vddd vss sg13g2_dfrbp_1
xsign sign sign_b clk_div sign_next bist_rst_n vddd vss sg13g2_dfrbp_1
xsample dout_sampled dout_sampled_b clk_div dout bist_rst_n vddd vss sg13g2_dfrbp_1

* the rest of the logic
* Its view comes with the deck: the core in Icarus for the test-mode run, and its
* reset levels for the decks in normal mode.
xcore clk_div bist_rst_n dout_sampled arm_next sign_next bist_done bist_pass ring_mon vddd vss bist_core

* clock tree input of the placed logic, estimated
xcw1 clk_div vss cparasitic c=5f
.ends bist
