* the self-test logic's core at its reset levels, for decks in normal mode
* BIST_RST_N is low in normal mode, so every output of the core stays low. The Icarus
* core can serve only one analysis a run, and these decks run several.
.subckt bist_core clk_div rst_n dout_q arm_d sign_d bist_done bist_pass ring_mon vddd vss
xarm arm_d vddd vss sg13g2_tielo
xsign sign_d vddd vss sg13g2_tielo
xdone bist_done vddd vss sg13g2_tielo
xpass bist_pass vddd vss sg13g2_tielo
xmon ring_mon vddd vss sg13g2_tielo
.ends bist_core
