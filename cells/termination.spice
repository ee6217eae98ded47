.subckt termination inp inn vdda vss

* line halves
* five 10 um strips in parallel make each 50 ohm half, which gives the contact heads about
* the same share (3 %) as in the injector legs, so the injected offset follows the sheet ratio
xr1 inp ct vss rppd w=10u l=9.36u    ; 250 ohm strip, five in parallel
xr2 inp ct vss rppd w=10u l=9.36u    ; 250 ohm strip
xr3 inp ct vss rppd w=10u l=9.36u    ; 250 ohm strip
xr4 inp ct vss rppd w=10u l=9.36u    ; 250 ohm strip
xr5 inp ct vss rppd w=10u l=9.36u    ; 250 ohm strip
xr6 ct inn vss rppd w=10u l=9.36u    ; 250 ohm strip, five in parallel
xr7 ct inn vss rppd w=10u l=9.36u    ; 250 ohm strip
xr8 ct inn vss rppd w=10u l=9.36u    ; 250 ohm strip
xr9 ct inn vss rppd w=10u l=9.36u    ; 250 ohm strip
xr10 ct inn vss rppd w=10u l=9.36u   ; 250 ohm strip

* centre tap at 0.625 vdda
xr11 vdda ct vss rppd w=2u l=92.3u   ; 12 kohm, 3/8 of the divider
xr12 ct vss vss rppd w=2u l=154u     ; 20 kohm, 46 uA at ff_cold against 50 uA

* wire loads
xcw1 inp vss cparasitic c=5f   ; estimated pad route
xcw2 inn vss cparasitic c=5f   ; estimated pad route
xcw3 ct vss cparasitic c=2f    ; estimated route
.ends termination
