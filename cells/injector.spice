.subckt injector inp inn test_en sign vdda vss

* sign and enable gating on vdda
* test_en and sign arrive at vddd levels, so they are regated here to give the switches
* full vdda swing whichever supply is higher
xm1 sign_b sign vdda vdda sg13_lv_pmos w=4u l=0.13u    ; drives two nand2 inputs
xm2 sign_b sign vss vss sg13_lv_nmos w=2u l=0.13u    ; drives two nand2 inputs

xm3 source_inp_b test_en vdda vdda sg13_lv_pmos w=6u l=0.13u     ; nand2, drives the 80 um switch gate
xm4 source_inp_b sign vdda vdda sg13_lv_pmos w=6u l=0.13u        ; nand2, drives the 80 um switch gate
xm5 source_inp_b test_en stack_inp vss sg13_lv_nmos w=6u l=0.13u ; nand2 stack
xm6 stack_inp sign vss vss sg13_lv_nmos w=6u l=0.13u             ; nand2 stack

xm7 source_inn_b test_en vdda vdda sg13_lv_pmos w=6u l=0.13u     ; nand2, drives the 80 um switch gate
xm8 source_inn_b sign_b vdda vdda sg13_lv_pmos w=6u l=0.13u      ; nand2, drives the 80 um switch gate
xm9 source_inn_b test_en stack_inn vss sg13_lv_nmos w=6u l=0.13u ; nand2 stack
xm10 stack_inn sign_b vss vss sg13_lv_nmos w=6u l=0.13u          ; nand2 stack

xm11 sink_inn source_inp_b vdda vdda sg13_lv_pmos w=4u l=0.13u   ; inverter into the 20 um switch gate
xm12 sink_inn source_inp_b vss vss sg13_lv_nmos w=2u l=0.13u   ; inverter into the 20 um switch gate
xm13 sink_inp source_inn_b vdda vdda sg13_lv_pmos w=4u l=0.13u   ; inverter into the 20 um switch gate
xm14 sink_inp source_inn_b vss vss sg13_lv_nmos w=2u l=0.13u   ; inverter into the 20 um switch gate

* source legs
* the switches sit at the rails for full gate drive, and each leg is split into strips so
* that contact heads take the same share as in the termination and the sheet ratio holds
* hot and cold
xm15 feed_inp source_inp_b vdda vdda sg13_lv_pmos w=80u l=0.13u ng=16   ; 25 ohm on, 0.6 % of the leg, fast turn-off
xr1 feed_inp inp_1 vss rppd w=2u l=8.288u   ; 1.1 kohm strip, four make 0.375 vdda at 100 uA
xr2 inp_1 inp_2 vss rppd w=2u l=8.288u      ; 1.1 kohm strip
xr3 inp_2 inp_3 vss rppd w=2u l=8.288u      ; 1.1 kohm strip
xr4 inp_3 inp vss rppd w=2u l=8.288u        ; 1.1 kohm strip
xm16 feed_inn source_inn_b vdda vdda sg13_lv_pmos w=80u l=0.13u ng=16   ; 25 ohm on, 0.6 % of the leg, fast turn-off
xr5 feed_inn inn_1 vss rppd w=2u l=8.288u   ; 1.1 kohm strip, four make 0.375 vdda at 100 uA
xr6 inn_1 inn_2 vss rppd w=2u l=8.288u      ; 1.1 kohm strip
xr7 inn_2 inn_3 vss rppd w=2u l=8.288u      ; 1.1 kohm strip
xr8 inn_3 inn vss rppd w=2u l=8.288u        ; 1.1 kohm strip

* sink legs
xr9 inn inn_4 vss rppd w=2u l=9.297u        ; 1.24 kohm strip, six make 0.625 vdda at 100 uA
xr10 inn_4 inn_5 vss rppd w=2u l=9.297u     ; 1.24 kohm strip
xr11 inn_5 inn_6 vss rppd w=2u l=9.297u     ; 1.24 kohm strip
xr12 inn_6 inn_7 vss rppd w=2u l=9.297u     ; 1.24 kohm strip
xr13 inn_7 inn_8 vss rppd w=2u l=9.297u     ; 1.24 kohm strip
xr14 inn_8 drain_inn vss rppd w=2u l=9.297u ; 1.24 kohm strip
xm17 drain_inn sink_inn vss vss sg13_lv_nmos w=20u l=0.13u ng=4    ; 31 ohm on, 0.4 % of the leg, fast turn-off
xr15 inp inp_4 vss rppd w=2u l=9.297u       ; 1.24 kohm strip, six make 0.625 vdda at 100 uA
xr16 inp_4 inp_5 vss rppd w=2u l=9.297u     ; 1.24 kohm strip
xr17 inp_5 inp_6 vss rppd w=2u l=9.297u     ; 1.24 kohm strip
xr18 inp_6 inp_7 vss rppd w=2u l=9.297u     ; 1.24 kohm strip
xr19 inp_7 inp_8 vss rppd w=2u l=9.297u     ; 1.24 kohm strip
xr20 inp_8 drain_inp vss rppd w=2u l=9.297u ; 1.24 kohm strip
xm18 drain_inp sink_inp vss vss sg13_lv_nmos w=20u l=0.13u ng=4    ; 31 ohm on, 0.4 % of the leg, fast turn-off

* wire loads
xcw1 source_inp_b vss cparasitic c=3f   ; estimated gate route
xcw2 source_inn_b vss cparasitic c=3f   ; estimated gate route
xcw3 sink_inp vss cparasitic c=2f       ; estimated gate route
xcw4 sink_inn vss cparasitic c=2f       ; estimated gate route
.ends injector
