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

* level shifter to vddd
* q2b rises a gate later than it falls, and the shifter's own slow edge is the
* cross-coupled rise. q2b's fall is given that slow edge, through its inverter, so the
* two skews cancel and clk_div, in phase with q2b, stays near 50 % duty.
xmsip q2 q2b vdda vdda sg13_lv_pmos w=2u l=0.13u      ; fast rise, it starts the slow path
xmsin q2 q2b vss vss sg13_lv_nmos w=0.5u l=0.13u      ; small, keeps the load on q2b low
xmsnl left q2b vss vss sg13_lv_nmos w=3u l=0.13u      ; 0.17 V against the 2u pmos fully on, 1.08 V gates and 1.32 V VDDD, ss
xmsnr right q2 vss vss sg13_lv_nmos w=3u l=0.13u      ; as the left side
xmspl left right vddd vddd sg13_lv_pmos w=2u l=0.13u  ; sets the slow edge, matched to q2b's skew
xmspr right left vddd vddd sg13_lv_pmos w=2u l=0.13u  ; as the left side
xmop clk_div left vddd vddd sg13_lv_pmos w=3u l=0.13u ; logic clock pin and tree, about 11 fF
xmon clk_div left vss vss sg13_lv_nmos w=2u l=0.13u   ; low threshold, so the slow rise of left is seen early
.ends divider
