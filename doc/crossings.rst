Crossings
=========

Each block's shortest bench was run once, outside CI, at the crossings that the
specification's ranges allow beyond the four sign-off corners. The runs were made
with

    make crossings

which runs `signoff sim benches/crossings.toml BENCH --corner CROSSING --samples 0`
for the benches preamp, noise, injector, delay, divider, ring_top and ring at each
crossing below. The preamp, StrongARM and SR latch are their extracted layouts,
and the other blocks are schematics. The ring_top bench runs the top code without
mismatch here. The noise bench runs at 27 C and 125 C at every crossing, as its row
asks, and the worse figure is given. The ring and ring_top rows below come from a
second run of those two benches at every crossing, with the same command, after
the ring code moved into a shared include (benches/ring_code.inc). Three of their
figures differ by one in the last digit from the first run. The ring bench of the
commit before the include gave the same figures as the second run at ff_hot_low and
ff_slow_passives, so the include is not the cause; the cause was not looked for. The
preamp bench was run again at ff_hot_low and ff_slow_passives and gave the figures
below. The other rows come from the first run.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDDA (V)
     - VDDD (V)
     - Temperature (C)
     - Passives
   * - ff_hot_low
     - ff
     - 1.08
     - 1.08
     - 125
     - fast
   * - ss_fast_passives
     - ss
     - 1.08
     - 1.08
     - -40
     - fast
   * - ff_slow_passives
     - ff
     - 1.32
     - 1.32
     - -40
     - slow
   * - ss_cold_vddd_high
     - ss
     - 1.08
     - 1.32
     - -40
     - slow
   * - ss_cold_vdda_high
     - ss
     - 1.32
     - 1.08
     - -40
     - slow
   * - ff_cold_vddd_high
     - ff
     - 1.08
     - 1.32
     - -40
     - fast
   * - ff_cold_vdda_high
     - ff
     - 1.32
     - 1.08
     - -40
     - fast

Results
-------

A figure marked with an asterisk misses its row's bound.

.. list-table::
   :header-rows: 1

   * - Figure (bound)
     - ff_hot_low
     - ss_fast_passives
     - ff_slow_passives
     - ss_cold_vddd_high
     - ss_cold_vdda_high
     - ff_cold_vddd_high
     - ff_cold_vdda_high
   * - delay (ps, at most 350)
     - 159.5
     - 269.7
     - 97.8
     - 269.1
     - 144.2
     - 161.7
     - 97.5
   * - clock mux delay (ps, at most 30)
     - 11.3
     - 18.6
     - 7.6
     - 18.8
     - 9.2
     - 11.7
     - 7.6
   * - held output (% of VDDA, at most 10)
     - 9.5
     - 5.1
     - 5.3
     - 5.0
     - 4.9
     - 4.7
     - 5.8
   * - delay input (mV, 9.9 to 10.1)
     - 9.97 to 10.02
     - 9.98 to 10.01
     - 9.96 to 10.02
     - 9.97 to 10.01
     - 9.97 to 10.01
     - 9.98 to 10.01
     - 9.97 to 10.02
   * - preamp gain (V/V, 3 to 5)
     - 3.10
     - 3.81
     - 5.17*
     - 4.06
     - 4.90
     - 4.17
     - 4.90
   * - preamp bandwidth (GHz, at least 2)
     - 2.98
     - 2.67
     - 2.46
     - 2.20
     - 2.31
     - 2.82
     - 2.95
   * - preamp common mode (mV, at least 780)
     - 751*
     - 857
     - 926
     - 854
     - 993
     - 800
     - 933
   * - tail Vds - Vdsat (mV, at least 50)
     - 155
     - 80
     - 282
     - 92
     - 206
     - 155
     - 268
   * - noise (mV rms, at most 1.0)
     - 0.232
     - 0.246
     - 0.207
     - 0.235
     - 0.217
     - 0.232
     - 0.216
   * - injected offset from the law (%, at most 2)
     - 0.45
     - 0.15
     - 0.19
     - 0.01
     - 0.14
     - 0.02
     - 0.09
   * - divider miscounts at the top code (0)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ring, lowest code (GHz, at most 0.6)
     - 0.367
     - 0.246
     - 0.544
     - 0.404
     - 0.243
     - 0.551
     - 0.372
   * - ring, highest code (GHz, at least 2.5)
     - 4.34
     - 2.63
     - 6.54
     - 4.42
     - 2.60
     - 6.62
     - 4.36
   * - ring, least coarse overlap (%, at least 1)
     - 18.8
     - 19.6
     - 21.1
     - 20.3
     - 19.3
     - 21.1
     - 20.9
   * - ring codes that do not start (0)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - latch clock duty (%, 45 to 55)
     - 45.0 to 47.2
     - 47.4 to 57.8*
     - 43.5* to 48.7
     - 33.2* to 45.9
     - 49.0 to 63.8*
     - 35.2* to 45.9
     - 45.5 to 58.2*
   * - top code, latch clock cycles missed (0)
     - 0
     - 0
     - 0
     - 44*
     - 0
     - 65*
     - 0

The injected offset at 1.2 V (9.5 to 10.5 mV) is bounded at tt alone, so it is not
judged here, and its error from 10 mV x VDDA / 1.2 V is given instead.

Misses
------

The preamp's output common mode is 751 mV at ff_hot_low. The load drop follows
VDDA less the bias diode's VGS, which is least on fast silicon at 125 C. The latch
there still decides in 159.5 ps, because fast silicon needs less overdrive. The
case is listed in signoff/pending.

The preamp's gain is 5.17 at ff_slow_passives. The gain follows the load
resistance, which the bias current cancels only in part, so it spreads wider when
the passives and the transistors go opposite ways. The case is listed in
signoff/pending.

The latch clock duty misses at four crossings, with the ring's duty row already
open at the corners. Where VDDA and VDDD part, the clock mux's ring inverter on
VDDA switches off RING_CLK from VDDD at a threshold that is no longer at the middle
of RING_CLK's swing, so the duty moves by up to 12 % (33 % with VDDD high, 64 % with
VDDA high). With VDDD at 1.32 V and VDDA at 1.08 V, the top code runs at 4.4 GHz
(ss) and 6.6 GHz (ff), above the self-test's 3.3 GHz range, and the latch clock on
VDDA no longer swings fully there (44 and 65 missed cycles). The divider on VDDD
counts at every crossing.
