.subckt ring test_en coarse1 coarse0 fine2 fine1 fine0 ring_clk vdda vss

* enables
xienb enb test_en vdda vss sg13g2_inv_1
xien en enb vdda vss sg13g2_inv_1
xic1 c1b coarse1 vdda vss sg13g2_inv_1
xic0 c0b coarse0 vdda vss sg13g2_inv_1

* coarse code, one bank at a time
xk0 k0 enb coarse1 coarse0 vdda vss sg13g2_nor3_1
xk1 k1 enb coarse1 c0b vdda vss sg13g2_nor3_1
xk2 k2 enb c1b coarse0 vdda vss sg13g2_nor3_1
xk3 k3 enb c1b c0b vdda vss sg13g2_nor3_1
xk0b k0b k0 vdda vss sg13g2_inv_1
xk1b k1b k1 vdda vss sg13g2_inv_1
xk2b k2b k2 vdda vss sg13g2_inv_1
xk3b k3b k3 vdda vss sg13g2_inv_1

* fine code as a thermometer, t1 to t7, and its complement
xt1 t1 fine0 fine1 fine2 vdda vss sg13g2_or3_1
xt2 t2 fine1 fine2 vdda vss sg13g2_or2_1
xt3 t3 fine1 fine0 fine2 vdda vss sg13g2_a21o_1
xt4 t4 t4b vdda vss sg13g2_inv_1
xt5 t5 t5b vdda vss sg13g2_inv_1
xt6 t6 fine1 fine2 vdda vss sg13g2_and2_1
xt7 t7 fine0 fine1 fine2 vdda vss sg13g2_and3_1
xt1b t1b t1 vdda vss sg13g2_inv_1
xt2b t2b t2 vdda vss sg13g2_inv_1
xt3b t3b t3 vdda vss sg13g2_inv_1
xt4b t4b fine2 vdda vss sg13g2_inv_1
xt5b t5b fine1 fine0 fine2 vdda vss sg13g2_o21ai_1
xt6b t6b t6 vdda vss sg13g2_inv_1
xt7b t7b t7 vdda vss sg13g2_inv_1

* dac
* Each code of a bank adds one leg pair to the bank's base, so the frequency of
* every code is set on its own: steps of about 10 % over the whole range, and a
* wide last leg that takes the top code to nearly the bare ring's speed. Every
* leg's gate is driven to a rail, so its current depends on VDDA and the process
* alone, and the nmos of a pair matches the pmos's conductance, which centres
* the swing near half VDDA. A bank's legs share a switch at each rail, with a sixth
* of the legs' resistance in the lower banks and a third in the top bank. Below
* the top bank the pmos legs, but for bank 2's wide last leg, are fingers of
* 0.15 um at least 0.23 um long: a minimum-length pmos keeps its strength on fast
* silicon at 125 C and 1.08 V while the nmos legs weaken, which lifted the rails'
* middle and took RING_CLK to 41 %. The short nmos legs of banks 1 and 2 are
* 0.18 um long to hold the middle down at ss_cold.

* bank 0, codes 0 to 7
xsp0 sp0 k0b vdda vdda sg13_lv_pmos w=5u l=0.13u
xsn0 sn0 k0 vss vss sg13_lv_nmos w=1.9u l=0.13u
xp00 vring vss sp0 vdda sg13_lv_pmos w=0.45u l=0.349u ng=3
xn00 vgnd vdda sn0 vss sg13_lv_nmos w=0.15u l=0.284u
xp01 vring t1b sp0 vdda sg13_lv_pmos w=0.15u l=1.214u
xn01 vgnd t1 sn0 vss sg13_lv_nmos w=0.15u l=3.529u
xp02 vring t2b sp0 vdda sg13_lv_pmos w=0.15u l=0.767u
xn02 vgnd t2 sn0 vss sg13_lv_nmos w=0.15u l=2.23u
xp03 vring t3b sp0 vdda sg13_lv_pmos w=0.15u l=0.718u
xn03 vgnd t3 sn0 vss sg13_lv_nmos w=0.15u l=2.087u
xp04 vring t4b sp0 vdda sg13_lv_pmos w=0.15u l=0.621u
xn04 vgnd t4 sn0 vss sg13_lv_nmos w=0.15u l=1.805u
xp05 vring t5b sp0 vdda sg13_lv_pmos w=0.3u l=0.258u ng=2
xn05 vgnd t5 sn0 vss sg13_lv_nmos w=0.15u l=0.408u
xp06 vring t6b sp0 vdda sg13_lv_pmos w=0.15u l=0.349u
xn06 vgnd t6 sn0 vss sg13_lv_nmos w=0.15u l=1.015u
xp07 vring t7b sp0 vdda sg13_lv_pmos w=0.6u l=0.317u ng=4
xn07 vgnd t7 sn0 vss sg13_lv_nmos w=0.168u l=0.13u

* bank 1, codes 8 to 15
xsp1 sp1 k1b vdda vdda sg13_lv_pmos w=9.1u l=0.13u ng=2
xsn1 sn1 k1 vss vss sg13_lv_nmos w=3.3u l=0.13u
xp10 vring vss sp1 vdda sg13_lv_pmos w=0.75u l=0.306u ng=5
xn10 vgnd vdda sn1 vss sg13_lv_nmos w=0.254u l=0.187u
xp11 vring t1b sp1 vdda sg13_lv_pmos w=0.15u l=0.546u
xn11 vgnd t1 sn1 vss sg13_lv_nmos w=0.15u l=1.588u
xp12 vring t2b sp1 vdda sg13_lv_pmos w=0.45u l=0.36u ng=3
xn12 vgnd t2 sn1 vss sg13_lv_nmos w=0.15u l=0.332u
xp13 vring t3b sp1 vdda sg13_lv_pmos w=0.15u l=0.231u
xn13 vgnd t3 sn1 vss sg13_lv_nmos w=0.15u l=0.672u
xp14 vring t4b sp1 vdda sg13_lv_pmos w=0.45u l=0.265u ng=3
xn14 vgnd t4 sn1 vss sg13_lv_nmos w=0.15u l=0.192u
xp15 vring t5b sp1 vdda sg13_lv_pmos w=0.3u l=0.356u ng=2
xn15 vgnd t5 sn1 vss sg13_lv_nmos w=0.15u l=0.522u
xp16 vring t6b sp1 vdda sg13_lv_pmos w=0.3u l=0.247u ng=2
xn16 vgnd t6 sn1 vss sg13_lv_nmos w=0.15u l=0.398u
xp17 vring t7b sp1 vdda sg13_lv_pmos w=0.45u l=0.326u ng=3
xn17 vgnd t7 sn1 vss sg13_lv_nmos w=0.15u l=0.251u

* bank 2, codes 16 to 23
xsp2 sp2 k2b vdda vdda sg13_lv_pmos w=60.3u l=0.13u ng=12
xsn2 sn2 k2 vss vss sg13_lv_nmos w=27.7u l=0.13u ng=6
xp20 vring vss sp2 vdda sg13_lv_pmos w=1.65u l=0.292u ng=11
xn20 vgnd vdda sn2 vss sg13_lv_nmos w=0.531u l=0.18u
xp21 vring t1b sp2 vdda sg13_lv_pmos w=1.2u l=0.282u ng=8
xn21 vgnd t1 sn2 vss sg13_lv_nmos w=0.397u l=0.18u
xp22 vring t2b sp2 vdda sg13_lv_pmos w=0.45u l=0.346u ng=3
xn22 vgnd t2 sn2 vss sg13_lv_nmos w=0.15u l=0.324u
xp23 vring t3b sp2 vdda sg13_lv_pmos w=0.45u l=0.295u ng=3
xn23 vgnd t3 sn2 vss sg13_lv_nmos w=0.15u l=0.22u
xp24 vring t4b sp2 vdda sg13_lv_pmos w=0.6u l=0.311u ng=4
xn24 vgnd t4 sn2 vss sg13_lv_nmos w=0.248u l=0.18u
xp25 vring t5b sp2 vdda sg13_lv_pmos w=0.75u l=0.309u ng=5
xn25 vgnd t5 sn2 vss sg13_lv_nmos w=0.248u l=0.18u
xp26 vring t6b sp2 vdda sg13_lv_pmos w=0.9u l=0.281u ng=6
xn26 vgnd t6 sn2 vss sg13_lv_nmos w=0.302u l=0.18u
xp27 vring t7b sp2 vdda sg13_lv_pmos w=6.321u l=0.13u       ; short, holds code 23 at ss_hot and ss_cold
xn27 vgnd t7 sn2 vss sg13_lv_nmos w=2.939u l=0.13u

* bank 3, codes 24 to 31
xsp3 sp3 k3b vdda vdda sg13_lv_pmos w=170.6u l=0.13u ng=34
xsn3 sn3 k3 vss vss sg13_lv_nmos w=79.3u l=0.13u ng=16
xp30 vring vss sp3 vdda sg13_lv_pmos w=4.062u l=0.13u
xn30 vgnd vdda sn3 vss sg13_lv_nmos w=1.889u l=0.13u
xp31 vring t1b sp3 vdda sg13_lv_pmos w=0.818u l=0.13u
xn31 vgnd t1 sn3 vss sg13_lv_nmos w=0.38u l=0.13u
xp32 vring t2b sp3 vdda sg13_lv_pmos w=1.107u l=0.13u
xn32 vgnd t2 sn3 vss sg13_lv_nmos w=0.515u l=0.13u
xp33 vring t3b sp3 vdda sg13_lv_pmos w=1.478u l=0.13u
xn33 vgnd t3 sn3 vss sg13_lv_nmos w=0.687u l=0.13u
xp34 vring t4b sp3 vdda sg13_lv_pmos w=4.908u l=0.13u
xn34 vgnd t4 sn3 vss sg13_lv_nmos w=2.282u l=0.13u
xp35 vring t5b sp3 vdda sg13_lv_pmos w=4.848u l=0.13u
xn35 vgnd t5 sn3 vss sg13_lv_nmos w=2.254u l=0.13u
xp36 vring t6b sp3 vdda sg13_lv_pmos w=9.083u l=0.13u ng=2
xn36 vgnd t6 sn3 vss sg13_lv_nmos w=4.223u l=0.13u
xp37 vring t7b sp3 vdda sg13_lv_pmos w=30.575u l=0.13u ng=6
xn37 vgnd t7 sn3 vss sg13_lv_nmos w=14.218u l=0.13u ng=3

* rails
* Stopped, the rails are tied to the supplies, so every node of the ring rests at
* a rail with no current.
xtiep vring en vdda vdda sg13_lv_pmos w=1u l=0.13u
xtien vgnd enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xcr vring vss cap_cmim w=10u l=10u                          ; about 150 fF, holds vring over a cycle
xcg vgnd vss cap_cmim w=10u l=10u

* stage 1, stop gate
* A low en forces n1 high and the gated feed-forward inputs cut the paths that
* would fight it, so the stopped ring draws no current.
xm1pa n1 n5 vring vdda sg13_lv_pmos w=3u l=0.13u
xm1pb n1 n3 vring vdda sg13_lv_pmos w=1.5u l=0.13u          ; feed-forward, half strength
xm1pe n1 en vring vdda sg13_lv_pmos w=0.5u l=0.13u
xm1na n1 n5 n1s vss sg13_lv_nmos w=3u l=0.13u               ; doubled for the stack
xm1nb n1 n3 n1s vss sg13_lv_nmos w=1.5u l=0.13u
xm1ne n1s en vgnd vss sg13_lv_nmos w=6u l=0.13u

* stage 2
xm2pa n2 n1 vring vdda sg13_lv_pmos w=3u l=0.13u
xm2pb n2 n4 n2s vdda sg13_lv_pmos w=3u l=0.13u              ; feed-forward, gated while stopped
xm2pe n2s enb vring vdda sg13_lv_pmos w=3u l=0.13u
xm2na n2 n1 vgnd vss sg13_lv_nmos w=1.5u l=0.13u
xm2nb n2 n4 vgnd vss sg13_lv_nmos w=0.75u l=0.13u

* stage 3
xm3pa n3 n2 vring vdda sg13_lv_pmos w=3u l=0.13u
xm3pb n3 n5 vring vdda sg13_lv_pmos w=1.5u l=0.13u
xm3na n3 n2 vgnd vss sg13_lv_nmos w=1.5u l=0.13u
xm3nb n3 n5 n3s vss sg13_lv_nmos w=1.5u l=0.13u             ; feed-forward, gated while stopped
xm3ne n3s en vgnd vss sg13_lv_nmos w=1.5u l=0.13u

* stage 4, twice the others for the output inverter's load
xm4pa n4 n3 vring vdda sg13_lv_pmos w=6u l=0.13u
xm4pb n4 n1 vring vdda sg13_lv_pmos w=3u l=0.13u
xm4na n4 n3 vgnd vss sg13_lv_nmos w=3u l=0.13u
xm4nb n4 n1 vgnd vss sg13_lv_nmos w=1.5u l=0.13u

* stage 5
xm5pa n5 n4 vring vdda sg13_lv_pmos w=3u l=0.13u
xm5pb n5 n2 vring vdda sg13_lv_pmos w=1.5u l=0.13u
xm5na n5 n4 vgnd vss sg13_lv_nmos w=1.5u l=0.13u
xm5nb n5 n2 vgnd vss sg13_lv_nmos w=0.75u l=0.13u

* output
* n4 swings between vgnd and vring about half VDDA, so a plain inverter on VDDA
* restores it. Three stages at a fanout of two keep every edge short at the top
* code on slow silicon, where a slow edge turns the stages' threshold mismatch
* into duty: two stages at a fanout of three gave 44 to 56 % over 20 mismatch
* samples at ss_cold, and 45 to 50 % with three.
xmop o1 n4 vdda vdda sg13_lv_pmos w=5u l=0.13u
xmon o1 n4 vss vss sg13_lv_nmos w=2.25u l=0.13u
xmbp o2 o1 vdda vdda sg13_lv_pmos w=10u l=0.13u ng=2
xmbn o2 o1 vss vss sg13_lv_nmos w=4.5u l=0.13u
xmcp ring_clk o2 vdda vdda sg13_lv_pmos w=22u l=0.13u ng=4     ; burst gate, divider and route
xmcn ring_clk o2 vss vss sg13_lv_nmos w=8u l=0.13u ng=2

* wire loads
xcw1 n1 vss cparasitic c=0.5f
xcw2 n2 vss cparasitic c=0.5f
xcw3 n3 vss cparasitic c=0.5f
xcw4 n4 vss cparasitic c=0.5f
xcw5 n5 vss cparasitic c=0.5f
xcw6 ring_clk vss cparasitic c=2f                           ; estimated route to the burst gate and divider
.ends ring
