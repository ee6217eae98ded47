.subckt burst ring_clk arm burst_clk vddd vss

* inverted clock
xmkbp ckb ring_clk vddd vddd sg13_lv_pmos w=6u l=0.13u
xmkbn ckb ring_clk vss vss sg13_lv_nmos w=3u l=0.13u

* static master-slave flip-flops with clocked keepers, so a stopped ring leaves
* every node driven. All but the hold flop take the fall of ring_clk.

* retiming of arm, two stages
xm1mtn arm ring_clk m1 vss sg13_lv_nmos w=1u l=0.13u
xm1mtp arm ckb m1 vddd sg13_lv_pmos w=1u l=0.13u
xm1mip mb1 m1 vddd vddd sg13_lv_pmos w=1.5u l=0.13u
xm1min mb1 m1 vss vss sg13_lv_nmos w=0.75u l=0.13u
xm1mkp1 m1k mb1 vddd vddd sg13_lv_pmos w=0.3u l=0.13u
xm1mkp2 m1 ring_clk m1k vddd sg13_lv_pmos w=0.3u l=0.13u
xm1mkn2 m1 ckb m1j vss sg13_lv_nmos w=0.3u l=0.13u
xm1mkn1 m1j mb1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xm1stn mb1 ckb s1 vss sg13_lv_nmos w=1u l=0.13u
xm1stp mb1 ring_clk s1 vddd sg13_lv_pmos w=1u l=0.13u
xm1sip q1 s1 vddd vddd sg13_lv_pmos w=1.5u l=0.13u
xm1sin q1 s1 vss vss sg13_lv_nmos w=0.75u l=0.13u
xm1skp1 s1k q1 vddd vddd sg13_lv_pmos w=0.3u l=0.13u
xm1skp2 s1 ckb s1k vddd sg13_lv_pmos w=0.3u l=0.13u
xm1skn2 s1 ring_clk s1j vss sg13_lv_nmos w=0.3u l=0.13u
xm1skn1 s1j q1 vss vss sg13_lv_nmos w=0.3u l=0.13u

xm2mtn q1 ring_clk m2 vss sg13_lv_nmos w=1u l=0.13u
xm2mtp q1 ckb m2 vddd sg13_lv_pmos w=1u l=0.13u
xm2mip mb2 m2 vddd vddd sg13_lv_pmos w=1.5u l=0.13u
xm2min mb2 m2 vss vss sg13_lv_nmos w=0.75u l=0.13u
xm2mkp1 m2k mb2 vddd vddd sg13_lv_pmos w=0.3u l=0.13u
xm2mkp2 m2 ring_clk m2k vddd sg13_lv_pmos w=0.3u l=0.13u
xm2mkn2 m2 ckb m2j vss sg13_lv_nmos w=0.3u l=0.13u
xm2mkn1 m2j mb2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xm2stn mb2 ckb s2 vss sg13_lv_nmos w=1u l=0.13u
xm2stp mb2 ring_clk s2 vddd sg13_lv_pmos w=1u l=0.13u
xm2sip q2 s2 vddd vddd sg13_lv_pmos w=2u l=0.13u              ; drives flop 3, the enable and the hold
xm2sin q2 s2 vss vss sg13_lv_nmos w=1u l=0.13u
xm2skp1 s2k q2 vddd vddd sg13_lv_pmos w=0.3u l=0.13u
xm2skp2 s2 ckb s2k vddd sg13_lv_pmos w=0.3u l=0.13u
xm2skn2 s2 ring_clk s2j vss sg13_lv_nmos w=0.3u l=0.13u
xm2skn1 s2j q2 vss vss sg13_lv_nmos w=0.3u l=0.13u

* arm delayed by one and two more ring periods
xm3mtn q2 ring_clk m3 vss sg13_lv_nmos w=1u l=0.13u
xm3mtp q2 ckb m3 vddd sg13_lv_pmos w=1u l=0.13u
xm3mip mb3 m3 vddd vddd sg13_lv_pmos w=1.5u l=0.13u
xm3min mb3 m3 vss vss sg13_lv_nmos w=0.75u l=0.13u
xm3mkp1 m3k mb3 vddd vddd sg13_lv_pmos w=0.3u l=0.13u
xm3mkp2 m3 ring_clk m3k vddd sg13_lv_pmos w=0.3u l=0.13u
xm3mkn2 m3 ckb m3j vss sg13_lv_nmos w=0.3u l=0.13u
xm3mkn1 m3j mb3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xm3stn mb3 ckb s3 vss sg13_lv_nmos w=1u l=0.13u
xm3stp mb3 ring_clk s3 vddd sg13_lv_pmos w=1u l=0.13u
xm3sip q3 s3 vddd vddd sg13_lv_pmos w=1.5u l=0.13u
xm3sin q3 s3 vss vss sg13_lv_nmos w=0.75u l=0.13u
xm3skp1 s3k q3 vddd vddd sg13_lv_pmos w=0.3u l=0.13u
xm3skp2 s3 ckb s3k vddd sg13_lv_pmos w=0.3u l=0.13u
xm3skn2 s3 ring_clk s3j vss sg13_lv_nmos w=0.3u l=0.13u
xm3skn1 s3j q3 vss vss sg13_lv_nmos w=0.3u l=0.13u

xm4mtn q3 ring_clk m4 vss sg13_lv_nmos w=1u l=0.13u
xm4mtp q3 ckb m4 vddd sg13_lv_pmos w=1u l=0.13u
xm4mip mb4 m4 vddd vddd sg13_lv_pmos w=1.5u l=0.13u
xm4min mb4 m4 vss vss sg13_lv_nmos w=0.75u l=0.13u
xm4mkp1 m4k mb4 vddd vddd sg13_lv_pmos w=0.3u l=0.13u
xm4mkp2 m4 ring_clk m4k vddd sg13_lv_pmos w=0.3u l=0.13u
xm4mkn2 m4 ckb m4j vss sg13_lv_nmos w=0.3u l=0.13u
xm4mkn1 m4j mb4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xm4stn mb4 ckb s4 vss sg13_lv_nmos w=1u l=0.13u
xm4stp mb4 ring_clk s4 vddd sg13_lv_pmos w=1u l=0.13u
xm4sip q4 s4 vddd vddd sg13_lv_pmos w=1.5u l=0.13u
xm4sin q4 s4 vss vss sg13_lv_nmos w=0.75u l=0.13u
xm4skp1 s4k q4 vddd vddd sg13_lv_pmos w=0.3u l=0.13u
xm4skp2 s4 ckb s4k vddd sg13_lv_pmos w=0.3u l=0.13u
xm4skn2 s4 ring_clk s4j vss sg13_lv_nmos w=0.3u l=0.13u
xm4skn1 s4j q4 vss vss sg13_lv_nmos w=0.3u l=0.13u

* hold flop on the rise of ring_clk, from the inverted output of flop 3
xmhmtn s3 ckb mh vss sg13_lv_nmos w=1u l=0.13u
xmhmtp s3 ring_clk mh vddd sg13_lv_pmos w=1u l=0.13u
xmhmip mbh mh vddd vddd sg13_lv_pmos w=1.5u l=0.13u
xmhmin mbh mh vss vss sg13_lv_nmos w=0.75u l=0.13u
xmhmkp1 mhk mbh vddd vddd sg13_lv_pmos w=0.3u l=0.13u
xmhmkp2 mh ckb mhk vddd sg13_lv_pmos w=0.3u l=0.13u
xmhmkn2 mh ring_clk mhj vss sg13_lv_nmos w=0.3u l=0.13u
xmhmkn1 mhj mbh vss vss sg13_lv_nmos w=0.3u l=0.13u
xmhstn mbh ring_clk sh vss sg13_lv_nmos w=1u l=0.13u
xmhstp mbh ckb sh vddd sg13_lv_pmos w=1u l=0.13u
xmhsip qh sh vddd vddd sg13_lv_pmos w=1.5u l=0.13u
xmhsin qh sh vss vss sg13_lv_nmos w=0.75u l=0.13u
xmhskp1 shk qh vddd vddd sg13_lv_pmos w=0.3u l=0.13u
xmhskp2 sh ring_clk shk vddd sg13_lv_pmos w=0.3u l=0.13u
xmhskn2 sh ckb shj vss sg13_lv_nmos w=0.3u l=0.13u
xmhskn1 shj qh vss vss sg13_lv_nmos w=0.3u l=0.13u

* hold, low once the hold flop is set while arm is retimed low
xmq2np q2n q2 vddd vddd sg13_lv_pmos w=1u l=0.13u
xmq2nn q2n q2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmhbp1 holdb qh vddd vddd sg13_lv_pmos w=1.5u l=0.13u
xmhbp2 holdb q2n vddd vddd sg13_lv_pmos w=1.5u l=0.13u
xmhbn1 holdb qh hbj vss sg13_lv_nmos w=3u l=0.13u
xmhbn2 hbj q2n vss vss sg13_lv_nmos w=3u l=0.13u

* enable, high from the fall of ring_clk after retiming for two ring periods
* It must settle within the half period before the next rise, which the top code
* misses at ss_hot and ss_cold (2.6 GHz, ring_clk low for about 178 ps).
xmenp1 enj q2 vddd vddd sg13_lv_pmos w=2u l=0.13u
xmenp2 en s4 enj vddd sg13_lv_pmos w=2u l=0.13u
xmenn1 en q2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmenn2 en s4 vss vss sg13_lv_nmos w=0.5u l=0.13u

* clock gate, two stages for both edges
xmxp1 x ring_clk vddd vddd sg13_lv_pmos w=3u l=0.13u
xmxp2 x en vddd vddd sg13_lv_pmos w=3u l=0.13u
xmxn1 x ring_clk xj vss sg13_lv_nmos w=3u l=0.13u       ; ring input next to the output
xmxn2 xj en vss vss sg13_lv_nmos w=3u l=0.13u
xmop burst_clk x vddd vddd sg13_lv_pmos w=8u l=0.13u ng=2     ; drives the mux's 12u / 6u ring inverter
xmon1 burst_clk x oj vss sg13_lv_nmos w=8u l=0.13u ng=2
xmon2 oj holdb vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xmohp burst_clk holdb vddd vddd sg13_lv_pmos w=2u l=0.13u      ; holds burst_clk high after the burst

* wire loads
xcw1 ckb vss cparasitic c=1f
xcw2 x vss cparasitic c=1f
xcw3 burst_clk vss cparasitic c=2f                          ; estimated route to the mux
.ends burst
