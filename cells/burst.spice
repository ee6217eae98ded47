.subckt burst ring_clk arm burst_clk vdda vss

* Single-decision gate: burst_clk = en and (not ck or h), one AOI gate on the
* local clock ck, which follows ring_clk, inverted by the clock mux into the latch
* clock, so a passed latch clock phase starts at a falling edge of the ring clock.
* en rises while ck is high and h while it is low one period later, so burst_clk
* follows ck for exactly one period and is then held high. ARM's fall reaches en
* through two flip-flops, s1 and s2 then s3 and s4; its rise forces en low at
* once. ARM must then stay high for three ring periods, so that the retiming has
* followed it before it falls again; the logic holds it high for three CLK_DIV
* cycles, twelve ring periods. The latch clock rises 0.9 to 1.8 ring periods after
* ARM, hundreds of picoseconds after the CLK_DIV edge that samples DOUT.
* Every stage is a static clocked-inverter latch open on one phase of p and ck,
* whose input settled half a period before it opens. The two stages that drive
* the output gate open on the edges nearest to it, s4 on ck and s7 on ckb, so each
* has half a ring period less two gate delays (about 180 ps at the top code on
* slow silicon).

* local clocks: ring_clk drives one inverter alone, and ck, in phase with it,
* drives the output gate with sharp edges. The two inverters lengthen ck's low
* phase by about 5 % of the period at the top code on slow silicon, against the
* mux's and the latch clock's slower rise after a short phase there.
xmap p ring_clk vdda vdda sg13_lv_pmos w=9u l=0.13u ng=2      ; 13 um on ring_clk, less than the mux's 18 um it replaces
xman p ring_clk vss vss sg13_lv_nmos w=3.75u l=0.13u          ; weak, so p falls late and ck rises late
xmbp ck p vdda vdda sg13_lv_pmos w=11u l=0.13u ng=2           ; ck: the output gate and the latches' second phase, 33 um
xmbn ck p vss vss sg13_lv_nmos w=6.5u l=0.13u ng=2            ; strong, so ck falls early
xmfp ckb ck vdda vdda sg13_lv_pmos w=2u l=0.13u               ; opens s7 a gate after ck falls
xmfn ckb ck vss vss sg13_lv_nmos w=1u l=0.13u

* arm, inverted and buffered from the pin
xmip armb arm vdda vdda sg13_lv_pmos w=2u l=0.13u             ; drives s1, s4's stack and its set, 9 um
xmin armb arm vss vss sg13_lv_nmos w=1u l=0.13u

* s1, open while p is high: first retiming flip-flop, master
xm1dp m1p armb vdda vdda sg13_lv_pmos w=2u l=0.13u
xm1cp m1 ck m1p vdda sg13_lv_pmos w=2u l=0.13u
xm1cn m1 p m1n vss sg13_lv_nmos w=1u l=0.13u
xm1dn m1n armb vss vss sg13_lv_nmos w=1u l=0.13u
xm1qp q1 m1 vdda vdda sg13_lv_pmos w=1.5u l=0.13u
xm1qn q1 m1 vss vss sg13_lv_nmos w=0.75u l=0.13u
xm1kp1 m1kp q1 vdda vdda sg13_lv_pmos w=0.5u l=0.13u         ; keeper, clocked off while open
xm1kp2 m1 p m1kp vdda sg13_lv_pmos w=0.5u l=0.13u
xm1kn2 m1 ck m1kn vss sg13_lv_nmos w=0.3u l=0.13u
xm1kn1 m1kn q1 vss vss sg13_lv_nmos w=0.3u l=0.13u

* s2, open while p is low: first retiming flip-flop, slave
xm2dp m2p q1 vdda vdda sg13_lv_pmos w=2u l=0.13u
xm2cp m2 p m2p vdda sg13_lv_pmos w=2u l=0.13u
xm2cn m2 ck m2n vss sg13_lv_nmos w=1u l=0.13u
xm2dn m2n q1 vss vss sg13_lv_nmos w=1u l=0.13u
xm2qp q2 m2 vdda vdda sg13_lv_pmos w=1.5u l=0.13u
xm2qn q2 m2 vss vss sg13_lv_nmos w=0.75u l=0.13u
xm2kp1 m2kp q2 vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xm2kp2 m2 ck m2kp vdda sg13_lv_pmos w=0.5u l=0.13u
xm2kn2 m2 p m2kn vss sg13_lv_nmos w=0.3u l=0.13u
xm2kn1 m2kn q2 vss vss sg13_lv_nmos w=0.3u l=0.13u

* s3, open while p is high: second retiming flip-flop, master
xm3dp m3p q2 vdda vdda sg13_lv_pmos w=2u l=0.13u
xm3cp m3 ck m3p vdda sg13_lv_pmos w=2u l=0.13u
xm3cn m3 p m3n vss sg13_lv_nmos w=1u l=0.13u
xm3dn m3n q2 vss vss sg13_lv_nmos w=1u l=0.13u
xm3qp q3 m3 vdda vdda sg13_lv_pmos w=3u l=0.13u               ; drives s4's 4u / 3u pair
xm3qn q3 m3 vss vss sg13_lv_nmos w=1.5u l=0.13u
xm3kp1 m3kp q3 vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xm3kp2 m3 p m3kp vdda sg13_lv_pmos w=0.5u l=0.13u
xm3kn2 m3 ck m3kn vss sg13_lv_nmos w=0.3u l=0.13u
xm3kn1 m3kn q3 vss vss sg13_lv_nmos w=0.3u l=0.13u

* s4, open while ck is high: second retiming flip-flop, slave
* m4 is enb and drives the output gate. Its nmos opens on ck itself, the output
* gate's clock, so en rises one gate delay after ck rises. armb cuts the stack
* and sets m4 while ARM is high.
xm4dp m4p q3 vdda vdda sg13_lv_pmos w=3u l=0.13u
xm4cp m4 p m4p vdda sg13_lv_pmos w=3u l=0.13u
xm4cn m4 ck m4n vss sg13_lv_nmos w=4u l=0.13u                ; three in series pull the 16 um of enb down fast
xm4dn m4n q3 m4a vss sg13_lv_nmos w=4u l=0.13u
xm4an m4a armb vss vss sg13_lv_nmos w=4u l=0.13u
xm4ap m4 armb vdda vdda sg13_lv_pmos w=1.5u l=0.13u           ; set while ARM is high
xm4qp en m4 vdda vdda sg13_lv_pmos w=2u l=0.13u               ; drives s5 and the keeper
xm4qn en m4 vss vss sg13_lv_nmos w=1u l=0.13u
xm4kp1 m4kp en vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xm4kp2 m4 ck m4kp vdda sg13_lv_pmos w=0.5u l=0.13u
xm4kn2 m4 p m4kn vss sg13_lv_nmos w=0.3u l=0.13u
xm4kn1 m4kn en vss vss sg13_lv_nmos w=0.3u l=0.13u

* s5 to s7: en delayed by one period into hb = m7, which falls while ck is low
xm5dp m5p en vdda vdda sg13_lv_pmos w=2u l=0.13u
xm5cp m5 ck m5p vdda sg13_lv_pmos w=2u l=0.13u
xm5cn m5 p m5n vss sg13_lv_nmos w=1u l=0.13u
xm5dn m5n en vss vss sg13_lv_nmos w=1u l=0.13u
xm5qp q5 m5 vdda vdda sg13_lv_pmos w=1.5u l=0.13u
xm5qn q5 m5 vss vss sg13_lv_nmos w=0.75u l=0.13u
xm5kp1 m5kp q5 vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xm5kp2 m5 p m5kp vdda sg13_lv_pmos w=0.5u l=0.13u
xm5kn2 m5 ck m5kn vss sg13_lv_nmos w=0.3u l=0.13u
xm5kn1 m5kn q5 vss vss sg13_lv_nmos w=0.3u l=0.13u

xm6dp m6p q5 vdda vdda sg13_lv_pmos w=2u l=0.13u
xm6cp m6 p m6p vdda sg13_lv_pmos w=2u l=0.13u
xm6cn m6 ck m6n vss sg13_lv_nmos w=1u l=0.13u
xm6dn m6n q5 vss vss sg13_lv_nmos w=1u l=0.13u
xm6qp q6 m6 vdda vdda sg13_lv_pmos w=3u l=0.13u               ; drives s7's 3u / 3u pair
xm6qn q6 m6 vss vss sg13_lv_nmos w=1.5u l=0.13u
xm6kp1 m6kp q6 vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xm6kp2 m6 ck m6kp vdda sg13_lv_pmos w=0.5u l=0.13u
xm6kn2 m6 p m6kn vss sg13_lv_nmos w=0.3u l=0.13u
xm6kn1 m6kn q6 vss vss sg13_lv_nmos w=0.3u l=0.13u

xm7dp m7p q6 vdda vdda sg13_lv_pmos w=3u l=0.13u
xm7cp m7 ck m7p vdda sg13_lv_pmos w=3u l=0.13u
xm7cn m7 ckb m7n vss sg13_lv_nmos w=3u l=0.13u                 ; m7 is hb and drives the output gate, 8 um
xm7dn m7n q6 vss vss sg13_lv_nmos w=3u l=0.13u
xm7qp h m7 vdda vdda sg13_lv_pmos w=1u l=0.13u                ; for the keeper alone
xm7qn h m7 vss vss sg13_lv_nmos w=0.5u l=0.13u
xm7kp1 m7kp h vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xm7kp2 m7 p m7kp vdda sg13_lv_pmos w=0.5u l=0.13u
xm7kn2 m7 ck m7kn vss sg13_lv_nmos w=0.3u l=0.13u
xm7kn1 m7kn h vss vss sg13_lv_nmos w=0.3u l=0.13u

* output gate: burst_clk = not (enb or (ck and hb))
* enb's pmos sits next to the output, so the node between the pmos pairs is
* charged through ck's pmos every period and the first passed phase starts as
* fast as the held one.
xmon1 burst_clk ck onj vss sg13_lv_nmos w=5u l=0.13u ng=2    ; ck next to the output
xmon2 onj m7 vss vss sg13_lv_nmos w=5u l=0.13u ng=2
xmon3 burst_clk m4 vss vss sg13_lv_nmos w=1u l=0.13u          ; ARM's rise only
xmop1 burst_clk m4 opj vdda sg13_lv_pmos w=14u l=0.13u ng=2
xmop2 opj ck vdda vdda sg13_lv_pmos w=14u l=0.13u ng=2        ; near three times the nmos, drives the mux's 12u / 6u ring inverter
xmop3 opj m7 vdda vdda sg13_lv_pmos w=1u l=0.13u              ; holds burst_clk high once hb falls

* wire loads
xcw1 p vss cparasitic c=2f                                    ; local clocks across the gate
xcw2 ck vss cparasitic c=2f
xcw3 burst_clk vss cparasitic c=2f                           ; estimated route to the mux
.ends burst
