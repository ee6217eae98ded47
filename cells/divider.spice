.subckt divider ring_clk clk_div vdda vddd vss

* first tspc stage, d from its own qb
xm1p1 a1m q1b vdda vdda sg13_lv_pmos w=1u l=0.13u
xm1p2 a1 ring_clk a1m vdda sg13_lv_pmos w=1u l=0.13u
xm1n1 a1 q1b vss vss sg13_lv_nmos w=0.5u l=0.13u
xm1p3 b1 ring_clk vdda vdda sg13_lv_pmos w=1u l=0.13u
xm1n2 b1 a1 b1m vss sg13_lv_nmos w=1u l=0.13u
xm1n3 b1m ring_clk vss vss sg13_lv_nmos w=1u l=0.13u
xm1p4 q1b b1 vdda vdda sg13_lv_pmos w=1u l=0.13u
xm1n4 q1b ring_clk q1m vss sg13_lv_nmos w=1u l=0.13u
xm1n5 q1m b1 vss vss sg13_lv_nmos w=1u l=0.13u
xm1bp clk2 q1b vdda vdda sg13_lv_pmos w=1u l=0.13u
xm1bn clk2 q1b vss vss sg13_lv_nmos w=0.5u l=0.13u

* second tspc stage
xm2p1 a2m q2b vdda vdda sg13_lv_pmos w=1u l=0.13u
xm2p2 a2 clk2 a2m vdda sg13_lv_pmos w=1u l=0.13u
xm2n1 a2 q2b vss vss sg13_lv_nmos w=0.5u l=0.13u
xm2p3 b2 clk2 vdda vdda sg13_lv_pmos w=1u l=0.13u
xm2n2 b2 a2 b2m vss sg13_lv_nmos w=1u l=0.13u
xm2n3 b2m clk2 vss vss sg13_lv_nmos w=1u l=0.13u
xm2p4 q2b b2 vdda vdda sg13_lv_pmos w=1u l=0.13u
xm2n4 q2b clk2 q2m vss sg13_lv_nmos w=1u l=0.13u
xm2n5 q2m b2 vss vss sg13_lv_nmos w=1u l=0.13u

* output to vddd
xmop clk_div q2b vddd vddd sg13_lv_pmos w=2u l=0.13u
xmon clk_div q2b vss vss sg13_lv_nmos w=1u l=0.13u
.ends divider
