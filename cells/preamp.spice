.subckt preamp inp inn outp outn nbias vdda vss

* loads
xr1 vdda outn vss rppd w=2u l=16.8u    ; 2.2 kohm, 0.33 V drop at 150 uA, 790 mV common mode at ss_hot
xr2 vdda outp vss rppd w=2u l=16.8u

* input pair
* the gain spreads 1.64 times from ss_hot to ff_cold at L = 0.3 um against a window
* of 3 to 5, so the width and the loads are set together for 3.03 and 4.97
xm1 outn inp tail vss sg13_lv_nmos w=35.2u l=0.3u ng=8   ; 10.6 um2, 1.7 mV offset sigma; even fingers end on tail
xm2 outp inn tail vss sg13_lv_nmos w=35.2u l=0.3u ng=8

* tail
xm3 tail nbias vss vss sg13_lv_nmos w=150u l=1u ng=30   ; 10x bias diode, wide for headroom at ss_cold
.ends preamp
