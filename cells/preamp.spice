.subckt preamp inp inn outp outn nbias vdda vss

* loads
xr1 vdda outn vss rppd w=2u l=17.71u   ; 2.33 kohm, 0.35 V drop at 150 uA
xr2 vdda outp vss rppd w=2u l=17.71u   ; 2.33 kohm, 0.35 V drop at 150 uA

* input pair
xm1 outn inp tail vss sg13_lv_nmos w=30u l=0.3u ng=6   ; 9 um2 for 1.8 mV offset sigma, gain 3 at ss_hot
xm2 outp inn tail vss sg13_lv_nmos w=30u l=0.3u ng=6   ; 9 um2 for 1.8 mV offset sigma, gain 3 at ss_hot

* tail
xm3 tail nbias vss vss sg13_lv_nmos w=150u l=1u ng=30   ; 10x bias diode, wide for headroom at ss_cold
.ends preamp
