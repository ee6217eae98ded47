.subckt strongarm inp inn clk setb resetb vdda vss

* input pair
xm1 dip inp tail vss sg13_lv_nmos w=8u l=0.13u ng=4   ; about 5 mV sigma, 13 fF on the preamp
xm2 din inn tail vss sg13_lv_nmos w=8u l=0.13u ng=4

* clocked tail
xm0 tail clk vss vss sg13_lv_nmos w=12u l=0.13u ng=6   ; faster integration, 5 ps less at ss_hot than 8u

* cross-coupled pair
* the nmos pair uses l=0.2u for its lower threshold, which speeds regeneration at 1.08 V
xm3 setb resetb dip vss sg13_lv_nmos w=4u l=0.2u ng=2
xm4 resetb setb din vss sg13_lv_nmos w=4u l=0.2u ng=2
xm5 setb resetb vdda vdda sg13_lv_pmos w=1.5u l=0.13u   ; small, self-loading slowed regeneration
xm6 resetb setb vdda vdda sg13_lv_pmos w=1.5u l=0.13u

* reset
xm7 setb clk vdda vdda sg13_lv_pmos w=2u l=0.13u      ; full reset within the low phase at ss_cold
xm8 resetb clk vdda vdda sg13_lv_pmos w=2u l=0.13u
xm9 dip clk vdda vdda sg13_lv_pmos w=1.5u l=0.13u     ; clears residue of the last decision, light on dip
xm10 din clk vdda vdda sg13_lv_pmos w=1.5u l=0.13u
.ends strongarm
