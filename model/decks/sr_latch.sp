model SR latch delay from the latch outputs
.include <header>
.include <netlist>
.options method=gear reltol=1e-4

vdda vdda 0 {vdd}

* latch outputs through 50 ohm, resting high, one side falling each 800 ps cycle
vset set_source 0 pulse({vdd} 0 1.3n 100p 100p 250p 1.6n)
vreset reset_source 0 pulse({vdd} 0 0.5n 100p 100p 250p 1.6n)
rset set_source setb 50
rreset reset_source resetb 50

xdut setb resetb dout dout_b vdda 0 sr_latch

* output buffers and their routes as loads
xbuf1 dout_y dout vdda 0 sg13g2_buf_2
xbuf2 dout_b_y dout_b vdda 0 sg13g2_buf_2
xcw1 dout 0 cparasitic c=2f
xcw2 dout_b 0 cparasitic c=2f

.control
save v(setb) v(resetb) v(dout) v(dout_b) v(vdda)
tran 1p 6.2n
let half = mean(v(vdda)) / 2

* the first cycle of each side only brings the latch out of its operating point
let rise1 = -1
let rise2 = -1
let fall1 = -1
let fall2 = -1
meas tran rise1 trig v(setb) val=$&half fall=1 td=2.5n targ v(dout) val=$&half rise=1 td=2.5n
meas tran rise2 trig v(setb) val=$&half fall=1 td=4.1n targ v(dout) val=$&half rise=1 td=4.1n
meas tran fall1 trig v(resetb) val=$&half fall=1 td=3.3n targ v(dout) val=$&half fall=1 td=3.3n
meas tran fall2 trig v(resetb) val=$&half fall=1 td=4.9n targ v(dout) val=$&half fall=1 td=4.9n
let rise1_ps = 1e12 * rise1
let rise2_ps = 1e12 * rise2
let fall1_ps = 1e12 * fall1
let fall2_ps = 1e12 * fall2
echo "rise1_ps = $&rise1_ps"
echo "rise2_ps = $&rise2_ps"
echo "fall1_ps = $&fall1_ps"
echo "fall2_ps = $&fall2_ps"
.endc
.end
