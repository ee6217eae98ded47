.subckt ring test_en coarse1 coarse0 fine2 fine1 fine0 ring_clk vdda vss

* code inverters: the dac legs are pmos, on when their gate is low
xmi1p c1b coarse1 vdda vdda sg13_lv_pmos w=0.6u l=0.13u   ; static, minimum
xmi1n c1b coarse1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xmi0p c0b coarse0 vdda vdda sg13_lv_pmos w=0.6u l=0.13u
xmi0n c0b coarse0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xmf2p f2b fine2 vdda vdda sg13_lv_pmos w=0.6u l=0.13u
xmf2n f2b fine2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xmf1p f1b fine1 vdda vdda sg13_lv_pmos w=0.6u l=0.13u
xmf1n f1b fine1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xmf0p f0b fine0 vdda vdda sg13_lv_pmos w=0.6u l=0.13u
xmf0n f0b fine0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xmtep enb test_en vdda vdda sg13_lv_pmos w=0.6u l=0.13u
xmten enb test_en vss vss sg13_lv_nmos w=0.3u l=0.13u

* current dac on vddd
* Every leg is a pmos whose gate is driven to VSS when it is on, so the current
* is set by VDDD and the process alone, never by the VDDA bias.
xmd0 vring vss vdda vdda sg13_lv_pmos w=0.7u l=2u           ; base leg: 0.55 GHz at ff_cold, lowest code
xmdc0 vring c0b vdda vdda sg13_lv_pmos w=0.75u l=2u         ; coarse0 step
xmdc1 vring c1b vdda vdda sg13_lv_pmos w=2.6u l=2u          ; coarse1 step, three coarse0 steps and more

* fine bank at every coarse code, binary, 0.2 to 0.9 of the base leg
xmda0 vring f0b vdda vdda sg13_lv_pmos w=0.15u l=2u
xmda1 vring f1b vdda vdda sg13_lv_pmos w=0.3u l=2u
xmda2 vring f2b vdda vdda sg13_lv_pmos w=0.6u l=2u

* fine bank added by coarse0, 1.5 times the common bank
xmdb0 bank0 f0b vdda vdda sg13_lv_pmos w=0.225u l=2u
xmdb1 bank0 f1b vdda vdda sg13_lv_pmos w=0.45u l=2u
xmdb2 bank0 f2b vdda vdda sg13_lv_pmos w=0.9u l=2u
xmdbs vring c0b bank0 vdda sg13_lv_pmos w=2u l=0.13u        ; switch, small drop

* fine bank added by coarse1, 5.3 times the common bank
xmdc0f bank1 f0b vdda vdda sg13_lv_pmos w=0.8u l=2u
xmdc1f bank1 f1b vdda vdda sg13_lv_pmos w=1.6u l=2u
xmdc2f bank1 f2b vdda vdda sg13_lv_pmos w=3.2u l=2u
xmdcs vring c1b bank1 vdda sg13_lv_pmos w=4u l=0.13u        ; switch, small drop

* full-on leg of the top coarse code: coarse1 and coarse0 in series, then the
* fine bits; fine2 turns on a wide short leg, so codes 3.4 to 3.7 run near
* bare-stage speed (vring 30 mV below VDDD at ss_hot), fine0 and fine1 grade 3.0 to 3.3
xmdt1 top c1b vdda vdda sg13_lv_pmos w=40u l=0.13u ng=10   ; wide: 30 mV drop at 380 uA, ss_hot
xmdt0 top2 c0b top vdda sg13_lv_pmos w=40u l=0.13u ng=10
xmdt3 vring f0b top2 vdda sg13_lv_pmos w=0.5u l=0.5u         ; long, a fine step at the top code
xmdt4 vring f1b top2 vdda sg13_lv_pmos w=1u l=0.5u
xmdt5 vring f2b top2 vdda sg13_lv_pmos w=30u l=0.13u ng=6   ; full on

xcd vring vss cap_cmim w=6u l=6u                            ; about 55 fF, holds vring over a cycle

* stage 1, stop gate
* A low test_en forces n1 high and gates the feed-forward inputs that cross it,
* so the stopped ring rests at the rails and draws no current.
xm1pa n1 n5 vring vdda sg13_lv_pmos w=1u l=0.13u
xm1pb n1 n3 vring vdda sg13_lv_pmos w=0.5u l=0.13u          ; feed-forward, half strength
xm1pe n1 test_en vring vdda sg13_lv_pmos w=0.3u l=0.13u     ; holds n1 high when stopped
xm1na n1 n5 n1s vss sg13_lv_nmos w=1u l=0.13u               ; doubled for the series stack
xm1nb n1 n3 n1s vss sg13_lv_nmos w=0.5u l=0.13u
xm1ne n1s test_en vss vss sg13_lv_nmos w=2u l=0.13u         ; wide, little drop in the stack

* stage 2
xm2pa n2 n1 vring vdda sg13_lv_pmos w=1u l=0.13u
xm2pb n2 n4 n2s vdda sg13_lv_pmos w=1u l=0.13u              ; feed-forward, gated while stopped
xm2pe n2s enb vring vdda sg13_lv_pmos w=1u l=0.13u
xm2na n2 n1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xm2nb n2 n4 vss vss sg13_lv_nmos w=0.25u l=0.13u

* stage 3
xm3pa n3 n2 vring vdda sg13_lv_pmos w=1u l=0.13u
xm3pb n3 n5 vring vdda sg13_lv_pmos w=0.5u l=0.13u
xm3na n3 n2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xm3nb n3 n5 n3s vss sg13_lv_nmos w=0.5u l=0.13u             ; feed-forward, gated while stopped
xm3ne n3s test_en vss vss sg13_lv_nmos w=0.5u l=0.13u

* stage 4
xm4pa n4 n3 vring vdda sg13_lv_pmos w=1u l=0.13u
xm4pb n4 n1 vring vdda sg13_lv_pmos w=0.5u l=0.13u
xm4na n4 n3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xm4nb n4 n1 vss vss sg13_lv_nmos w=0.25u l=0.13u

* stage 5
xm5pa n5 n4 vring vdda sg13_lv_pmos w=1u l=0.13u
xm5pb n5 n2 vring vdda sg13_lv_pmos w=0.5u l=0.13u
xm5na n5 n4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xm5nb n5 n2 vss vss sg13_lv_nmos w=0.25u l=0.13u

* level restore to vddd
* n4 swings from VSS to vring, 0.6 V at the lowest code, too little to switch a
* ratioed level shifter at ss_cold. It is coupled through a capacitor into an
* inverter held at its own threshold by a long feedback gate, which needs no
* particular swing and crosses near the middle of the one it gets.
xcc n4 ac cap_cmim w=7u l=7u                                ; about 75 fF, so n4's swing reaches ac nearly whole
xmri sh ac vdda vdda sg13_lv_pmos w=3u l=0.13u              ; 2u left sh at 0.22 to 0.85 V at ss_cold, top code; 4u slows the ring 4 %
xmrn sh ac vss vss sg13_lv_nmos w=1.5u l=0.13u
xmfn ac test_en sh vss sg13_lv_nmos w=0.3u l=1u             ; feedback gate, long and weak, open while stopped
xmfp ac enb sh vdda sg13_lv_pmos w=0.3u l=1u
xmst ac enb vss vss sg13_lv_nmos w=0.3u l=0.13u             ; stopped: ac low, sh high, no current

* output buffer
* A fanout of two a stage keeps the edges short enough at ss_cold (78 ps a
* fanout-three inverter there) for the latch clock to toggle at the top code.
* sh swings only about 0.25 to 0.82 V at ss_cold at the top code, so ob's
* threshold must sit near its middle: 7u/3u or 8u/4u here stopped the clock.
xmb1p ob sh vdda vdda sg13_lv_pmos w=6u l=0.13u ng=2        ; fanout two from sh
xmb1n ob sh vss vss sg13_lv_nmos w=3u l=0.13u
xmb2p ring_clk ob vdda vdda sg13_lv_pmos w=8u l=0.13u ng=2     ; drives the mux and the divider
xmb2n ring_clk ob vss vss sg13_lv_nmos w=4u l=0.13u

* wire loads
xcw1 n1 vss cparasitic c=0.5f
xcw2 n2 vss cparasitic c=0.5f
xcw3 n3 vss cparasitic c=0.5f
xcw4 n4 vss cparasitic c=0.5f
xcw5 n5 vss cparasitic c=0.5f
xcw6 ring_clk vss cparasitic c=2f                           ; estimated route to the mux and divider
.ends ring
