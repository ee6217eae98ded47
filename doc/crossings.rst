Crossings
=========

Each block's shortest bench was run once, outside CI, at the crossings that the
specification's ranges allow beyond the four sign-off corners. The runs were made
with

    make crossings

which runs `signoff sim benches/crossings.toml BENCH --corner CROSSING --samples 0`
for the benches preamp, noise, injector, delay, divider, ring_top, ring and burst
at each crossing below. The preamp, StrongARM and SR latch are their extracted layouts,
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

The ring's second design, on VDDA with the burst gate and the divider, changed the
ring, ring_top, divider and burst rows. Those four benches were run again at every
crossing on the second design, with the same command for one bench at a time
(`signoff sim benches/crossings.toml BENCH --corner` every crossing `--samples 0`).
The ring and burst rows below come from a later run of those two benches at every
crossing, after the lower banks' pmos legs were lengthened and the code map set
again. The top bank and the ring's output were not changed, so the ring_top and
divider rows, which run the top code, come from the run before. The preamp,
noise, injector and delay rows were not run again, because none of their blocks
changed; their decks hold the ring, stopped.

Once the drawn cells were simulated with their fingers merged (make simulated), the
benches behind the rows still open were run again at their crossings, one bench at
a time with the same command: the preamp bench at ff_hot_low and ff_slow_passives
gave 750.8 mV and 5.17 as before, the ring bench at ff_hot_low a largest step of
13.7 % with RING_CLK at 47.5 to 50.4 % and the latch clock at 50.6 to 53.5 %, and
the burst bench a shortest phase of 43.0 % at ff_hot_low and 44.4 % at
ss_cold_vddd_high. The other benches and crossings were not run again.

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
     - 0.359
     - 0.231
     - 0.568
     - 0.230
     - 0.386
     - 0.386
     - 0.570
   * - ring, highest code (GHz, at least 2.5)
     - 4.47
     - 2.90
     - 6.77
     - 2.90
     - 4.79
     - 4.53
     - 6.79
   * - ring, least coarse overlap (%, at least 1)
     - 32.3
     - 32.9
     - 32.6
     - 32.9
     - 31.8
     - 33.9
     - 32.6
   * - ring codes that do not start (0)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - latch clock duty (%, 45 to 55)
     - 50.6 to 54.4
     - 49.1 to 52.2
     - 48.4 to 52.3
     - 49.7 to 52.4
     - 48.3 to 52.4
     - 48.4 to 52.6
     - 48.1 to 52.7
   * - RING_CLK duty (%, 47 to 53)
     - 47.5 to 50.0
     - 48.2 to 51.9
     - 48.1 to 51.9
     - 48.1 to 51.6
     - 48.0 to 52.8
     - 48.1 to 51.9
     - 48.3 to 52.1
   * - largest step between codes, 0.6 to 2.5 GHz (%, at most 12)
     - 13.7*
     - 11.0
     - 10.4
     - 11.0
     - 10.9
     - 11.2
     - 10.4
   * - top code, latch clock cycles missed (0)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - burst gate phases, lowest and top self-test code (%, 45 to 55)
     - 43.0* to 54.5
     - 45.2 to 50.4
     - 47.6 to 52.1
     - 44.4* to 50.3
     - 48.7 to 51.2
     - 46.9 to 52.0
     - 47.7 to 52.3
   * - burst gate extra and missing phases (0)
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0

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

The ring, burst gate and divider are on VDDA with the second ring design, so VDDD
no longer moves the ring clock: the latch clock follows every top-code cycle and
the divider counts at every crossing, where the first design missed 44 and 65
cycles with VDDD high. With the lower banks' pmos legs off the minimum length the
rails' middle holds at every crossing, and both clocks' duty is met at each of them
(RING_CLK 47.5 to 52.8 %, the latch clock 48.1 to 54.4 %). Two misses are left:

* at ff_hot_low (fast, 125 C, 1.08 V) the largest step is 13.7 %, between code 22
  (2.02 GHz) and code 24 (2.30 GHz), because the code map was set at the four
  corners and the top bank's base moves away from the bank below on fast, hot
  silicon at 1.08 V;
* at ff_hot_low and ss_cold_vddd_high the burst gate's shortest phase at the top
  code is 43.0 and 44.4 %, the first phase after ARM's long hold, as at ss_hot
  (doc/failures.rst).

These are listed in signoff/pending.

The burst bench takes its top code from VDDA (23 at 1.2 V, 21 at 1.32 V, 31 at
1.08 V), which fits the four corners. On fast silicon at 1.08 V code 31 runs at 4.47
and 4.53 GHz, above the self-test range, and the first crossing run missed every
burst there. benches/crossings.toml sets the code to 23 (3.11 and 3.17 GHz) at
ff_hot_low and ff_cold_vddd_high. No phase is extra or missing at any crossing.
