.subckt clock_mux clk ring_clk test_en latch_clk vdda vddd vss

* test_en on vdda
xmap teb test_en vdda vdda sg13_lv_pmos w=1u l=0.13u   ; static, small
xman teb test_en vss vss sg13_lv_nmos w=0.5u l=0.13u
xmbp tea teb vdda vdda sg13_lv_pmos w=1u l=0.13u
xmbn tea teb vss vss sg13_lv_nmos w=0.5u l=0.13u

* ring branch on vdda
* one inverter, because each stage of the chain costs duty at ss_cold
xmr2p rb2 ring_clk vdda vdda sg13_lv_pmos w=12u l=0.13u ng=4  ; drives the latch clock, 2.6 GHz at ss_cold
xmr2n rb2 ring_clk vss vss sg13_lv_nmos w=6u l=0.13u ng=2

* clk gate, open in normal mode
xmcn clk teb latch_clk vss sg13_lv_nmos w=8u l=0.13u ng=4    ; about 20 ps into the latch clock at ss_hot
xmcp clk tea latch_clk vdda sg13_lv_pmos w=16u l=0.13u ng=8  ; twice the nmos, balanced edges

* ring gate, open in test mode
xmrn rb2 tea latch_clk vss sg13_lv_nmos w=8u l=0.13u ng=4   ; as wide as the clk gate, 2.5 GHz at ss_cold
xmrp rb2 teb latch_clk vdda sg13_lv_pmos w=16u l=0.13u ng=8

xcw1 latch_clk vss cparasitic c=3f   ; estimated route to the latch
.ends clock_mux
