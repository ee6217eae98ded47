.subckt sr_latch setb resetb dout dout_b vdda vss

* set side nand
xm1 dout setb vdda vdda sg13_lv_pmos w=2u l=0.13u       ; rising edge straight from the latch
xm2 dout dout_b vdda vdda sg13_lv_pmos w=0.3u l=0.13u   ; weak hold only
xm3 dout setb s1 vss sg13_lv_nmos w=0.6u l=0.13u
xm4 s1 dout_b vss vss sg13_lv_nmos w=0.6u l=0.13u

* reset side nand
xm5 dout_b resetb vdda vdda sg13_lv_pmos w=2u l=0.13u
xm6 dout_b dout vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xm7 dout_b resetb r1 vss sg13_lv_nmos w=0.6u l=0.13u
xm8 r1 dout vss vss sg13_lv_nmos w=0.6u l=0.13u

* one-stage falling edge
* each output is also pulled down from the other side's inverted input, so the falling
* edge does not wait for the second nand, as in the improved sense-amplifier flip-flop
xm9 dout reset vss vss sg13_lv_nmos w=3u l=0.13u
xm10 dout_b set vss vss sg13_lv_nmos w=3u l=0.13u
xm11 set setb vdda vdda sg13_lv_pmos w=2.5u l=0.13u     ; high threshold, trips early on the falling latch output
xm12 set setb vss vss sg13_lv_nmos w=0.5u l=0.13u       ; only pulls set low in reset
xm13 reset resetb vdda vdda sg13_lv_pmos w=2.5u l=0.13u
xm14 reset resetb vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends sr_latch
