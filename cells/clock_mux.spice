.subckt clock_mux clk ring_clk test_en latch_clk vdda vddd vss

* test_en on vdda
xmap teb test_en vdda vdda sg13_lv_pmos w=1u l=0.13u
xman teb test_en vss vss sg13_lv_nmos w=0.5u l=0.13u
xmbp tea teb vdda vdda sg13_lv_pmos w=1u l=0.13u
xmbn tea teb vss vss sg13_lv_nmos w=0.5u l=0.13u

* ring branch on vdda
xmr1p rb1 ring_clk vdda vdda sg13_lv_pmos w=2u l=0.13u
xmr1n rb1 ring_clk vss vss sg13_lv_nmos w=1u l=0.13u
xmr2p rb2 rb1 vdda vdda sg13_lv_pmos w=8u l=0.13u ng=4
xmr2n rb2 rb1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* clk gate, open in normal mode
xmcn clk teb latch_clk vss sg13_lv_nmos w=8u l=0.13u ng=4
xmcp clk tea latch_clk vdda sg13_lv_pmos w=16u l=0.13u ng=8

* ring gate, open in test mode
xmrn rb2 tea latch_clk vss sg13_lv_nmos w=4u l=0.13u ng=2
xmrp rb2 teb latch_clk vdda sg13_lv_pmos w=8u l=0.13u ng=4

xcw1 latch_clk vss cparasitic c=3f
.ends clock_mux
