.subckt preamp inp inn outp outn nbias vdda vss

* loads
xr1 vdda outn vss rppd w=2u l=8.1u    ; 1.07 kohm, 0.32 V drop at 300 uA, 800 mV common mode at ss_hot
xr2 vdda outp vss rppd w=2u l=8.1u

* input pair
* the gain spreads 1.61 times from ss_hot to ff_cold at L = 0.25 um (1.64 at 0.3 um,
* 1.70 at 0.5 um) against a window of 3 to 5, so width and loads are set together
* for 3.06 and 4.92; the current is twice the first cut's for 2 GHz once drawn
xm1 outn inp tail vss sg13_lv_nmos w=70.4u l=0.25u ng=16   ; 17.6 um2, 0.9 mV offset sigma a device
xm2 outp inn tail vss sg13_lv_nmos w=70.4u l=0.25u ng=16

* tail
xm3 tail nbias vss vss sg13_lv_nmos w=300u l=1u ng=60   ; 20x bias diode, wide for headroom at ss_cold
.ends preamp
