.subckt bias nbias vdda vss

* the reference resistor has the width of the preamp loads, so the load drop follows
* vdda - vgs and the sheet resistance cancels
xr1 vdda nbias vss rppd w=2u l=222.7u                  ; 28.8 kohm, 27.5 preamp loads for 30 uA
xm1 nbias nbias vss vss sg13_lv_nmos w=15u l=1u ng=3   ; twentieth of the preamp tail, same fingers

* wire loads
xcw1 nbias vss cparasitic c=5f   ; estimated route to the preamp
.ends bias
