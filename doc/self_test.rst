Self-test
=========

The self-test lets a production tester find the highest clock rate at which the
slicer still decides correctly, with slow instruments only. It follows the
measurement method of "Clocked Comparator for High-Speed Applications in 65nm
Technology" (Abbas et al., section V): a constant input difference, a free-running
ring-oscillator clock stepped in frequency, and a divided clock watched by a slow
counter.

In this release the ring oscillator, the TSPC divider, the clock mux, the burst
gate and the offset injector are built as transistors, and the SystemVerilog logic
is synthesised with the kit's standard cells. The top cell holds them all.

Operation
---------

TEST_EN high selects the ring as the latch clock through the clock mux, closes the
injector legs, and starts the ring from its stopped state. The injector puts
10 mV x VDDA / 1.2 V on the terminated line, with the sign that SIGN selects, while
the line is open beyond the coupling capacitors. The tester steps COARSE and FINE,
pulses BIST_RST_N, reads BIST_DONE and BIST_PASS, and measures RING_MON.

Single decisions
----------------

The logic must check single decisions. The SR latch keeps the first evaluation
that resolves, so a check of the last of several evaluations of one sign would pass
a slicer whose first evaluation after a sign change fails, or which resolves only
part of the time. For each checked decision the latch clock is therefore held high
while SIGN changes and the line settles, then exactly one full-rate reset phase and
one full-rate evaluation phase are passed, the clock is held low, and DOUT is
sampled and compared with the sign applied. Thirty-two such decisions are checked,
and BIST_PASS is raised only if none is wrong.

Burst gate
----------

The burst gate lies on VDDA with the ring, between the ring's output and the
clock mux's ring input. ARM comes from the logic on VDDD and is retimed inside. The mux inverts that input onto the latch clock, so the latch clock is low
while burst_clk is high.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ring_clk
     - input
     - ring clock
   * - arm
     - input
     - high holds the latch clock high; a fall passes one ring period
   * - burst_clk
     - output
     - to the clock mux's ring input
   * - vdda, vss
     - supply
     -

Two inverters make a local clock ck in phase with ring_clk, so that ring_clk
drives 13 um of gates, and the gate's stages see sharp edges whatever the ring's.
The output is one AOI gate, burst_clk = en and (not ck or h). ARM's fall is retimed
through two flip-flops, built as four static clocked-inverter latches open on
alternate phases, so en rises while ck is high; three more latches delay en by one
period into h, which rises while ck is low. burst_clk then follows ck for exactly
one period: the latch clock falls at ck's fall (reset), rises at its rise
(evaluation) and falls at the next fall, after which h holds it low. Each latch
gets its input half a period before it opens, so each has half a ring period for
its own two gate delays; the two next to the output gate open on ck and on its
inverse. ARM's rise sets the last retiming latch at once, so en falls and the latch
clock rises 0.9 to 1.8 ring periods after ARM, which must then stay high for three
ring periods (the logic holds it for twelve). That is sooner than the two ring
periods that the architecture gives for ARM's rise at E5, the edge that also samples
DOUT: the latch then decides the same sign again, and any change of DOUT comes after
ARM's own clock to output, the gate and the slicer's delay. The test-mode run
measures that hold, from the sampling edge to DOUT's next change, against 100 ps,
above the kit flip-flop's hold time of at most 0.10 ns at the slow corner for D and
clock edges up to 0.5 ns. The two clock inverters lengthen ck's
low phase by about 5 % of the period at the top code on slow silicon, against the
latch clock's slower rise after a short phase there.

The testbench runs the ring at the lowest code and at the top code of the
self-test range, the fastest code at or below 3.3 GHz in the ring testbench: 23 at
1.2 V (3.21 GHz), 21 at 1.32 V (3.06 GHz, where code 22 runs at 3.31 GHz at ff_cold),
and the last code, 31, at 1.08 V. It measures the ring period first and then lets
ARM fall ten times through 50 ohm,
stepping 1/9 of a period, so the arrival phases cover the period; ARM stays low for
6.5 ring periods each time, against 8 in the self-test. The latch clock is the
StrongARM's own, through the clock mux with TEST_EN high. Phases are timed at half
VDDA, and a phase that misses 20 or 80 % of VDDA or lasts less than a quarter
period counts as extra.

.. list-table::
   :header-rows: 1

   * - Corner
     - Top code
     - Ring at top code (GHz)
     - Phases (%)
     - Extra phases
     - Missing phases
     - ARM rise to hold (periods)
   * - tt
     - 23
     - 3.21
     - 47.8 to 52.0
     - 0
     - 0
     - 1.48
   * - ss_hot
     - 31
     - 2.88
     - 43.6* to 51.0
     - 0
     - 0
     - 2.00
   * - ss_cold
     - 31
     - 2.90
     - 45.2 to 50.2
     - 0
     - 0
     - 2.02
   * - ff_cold
     - 21
     - 3.06
     - 47.6 to 52.1
     - 0
     - 0
     - 0.93

Figures from the CI run of this release, on the schematic; a figure marked with an
asterisk misses its row. The phases cover both codes. At the top code on slow, hot
silicon the first passed low phase is short: the latch clock's first fall after
ARM's long hold comes late through the clock mux, by 28 ps at ss_hot at 3.06 GHz,
and no clock skew inside the gate holds both phases above 45 % there (Design
failures, Burst gate at the top code with the second ring). The row stays open in
signoff/pending. At the lowest code the gate passes the ring's own phases, 47.7 to
52.1 % at every corner.

Test conditions
---------------

The open stub beyond the package must be at most 2 cm, so that reflections settle
within 0.3 ns. A matched far end halves the injected offset. BIST_RST_N must be
released at least 10 us after TEST_EN rises, so that the line common mode has
settled. The BIST range is the ring's codes up to 3.3 GHz (RING_MON up to 13 MHz).

Test-mode run
-------------

The test-mode testbench (benches/test_mode.sp) runs the whole top cell on
transistors, with the preamp, StrongARM and SR latch extracted, the burst gate, the
ring, the divider and the logic's three boundary flip-flops as transistors, and the
rest of the logic in Icarus through d_cosim (benches/logic_cosim.inc). The line is
the package, the 10 nF coupling capacitors and 2 cm of 50 ohm board on each side,
open at its far end, the board as 40 lossless LC sections. The operating point is computed with TEST_EN high and the ring
held at its stopped levels, so the line starts settled as it is 10 us after
TEST_EN, and BIST_RST_N is released at 4 ns. The run stops when BIST_DONE rises.
The measurement reads the flags at that instant, the ring and RING_MON periods, the
injected difference at every evaluating edge of the latch clock with the sign
applied, the sampling margin, and the hold. The margin is the time from DOUT's last
change after ARM falls to the CLK_DIV edge that samples it, over every check whose
decision changed DOUT. The hold is the time from that edge to DOUT's next change,
over every check.

At code 24 the ring runs at 2.31 GHz at tt, below the 2.5 GHz at which the
channel bench (benches/channel_fast.sp) makes no error, and at 1.46 GHz at ss_hot.
At code 31 at ss_hot it runs at 2.89 GHz, above the 2.5 GHz at which the channel
bench makes 107 errors in 205 decisions there. CI runs all three.

.. list-table::
   :header-rows: 1

   * - Case
     - Ring (GHz)
     - BIST_DONE, BIST_PASS
     - Margin (ps, ring periods)
     - RING_MON / ring
     - Least input (mV)
   * - tt, code 24, 2 cm
     - 2.31
     - 1, 1
     - 1683, 3.89
     - 256.0
     - 9.98
   * - ss_hot, code 24, 2 cm
     - 1.46
     - 1, 1
     - 2624, 3.83
     - 256.0
     - 8.98
   * - ss_hot, code 31, 2 cm
     - 2.89
     - 1, 0
     - none (no check changed DOUT in time)
     - 256.0
     - 8.98
   * - ss_cold, code 24, VDDA 1.08 V, VDDD 1.32 V
     - 1.424
     - 1, 1
     - 2724, 3.88
     - 256.0
     - 9.00
   * - ss_cold, code 24, VDDA 1.32 V, VDDD 1.08 V
     - 2.455
     - 1, 1
     - 1590, 3.90
     - 256.0
     - 11.01

The rows at codes 24 and 31 at tt and ss_hot come from the CI run of `signoff run
signoff/antslicer.toml`. The two runs with the supplies parted come from `make
test-mode-parted`, run once after that CI run on the same netlists: the self-test
passes with VDDA and VDDD at opposite ends of their range each way. With VDDA at
1.32 V the ring runs faster at the same code, and the injected difference follows
VDDA.

The failing case runs at ss_hot at the top code, 31: BIST_DONE rises and BIST_PASS
stays low, with no check's decision changing DOUT before its sampling edge, because
the StrongARM does not resolve within the evaluation phase. The channel bench at
2.5 GHz, below that rate, makes 107 errors in 205 decisions at ss_hot
(channel_fast_slow_errors), and none at tt. Both runs are in CI (self_test_fail,
self_test_fail_done).

DOUT is held for 6966 ps after its sampling edge at code 24 at tt, and 11058 ps
at ss_hot (self_test_hold), because a good slicer's second decision at ARM's rise
repeats the checked one and DOUT next moves at a later check. In the failing case
the second decision corrects an unresolved check, and DOUT moves 1288 ps after the
sampling edge (self_test_fail_hold), against the 100 ps required.

`make test-mode-sweep` (codes 22, 25, 26 and 27 at tt, 2.17 to 2.97 GHz) and `make
test-mode-long-stub` (10 cm of open stub at code 24) were not run with the second
ring. With the first ring they gave: the highest passing code at tt at 2.53 GHz,
where the channel bench is error-free at 2.5 GHz and makes 86 errors in 205
decisions at 3.3 GHz (one run of the channel testbench with its pattern and clock at
3.3 GHz, made while designing; that deck is not kept); a pass with the 10 cm stub,
because the sign changes at E1 and the latch evaluates after E3, two CLK_DIV cycles
later, while the stub's round trip is 1.34 ns. At the top of the self-test range
(1.2 ns a CLK_DIV cycle, 2.4 ns from E1 to E3) a 10 cm stub leaves about 1 ns,
which the 2 cm condition keeps as margin.

Injector legs
-------------

`make test-mode-legs` runs the self-test with the injector's source strips, or its
sink strips, drawn 1 % longer, in copies of the project under build/legs, at
ss_cold and ff_cold, integrating with the trapezoidal method (Design failures,
Test-mode run stalled at its start). It was last run with the first ring, at its
code 26 (2.6 GHz at ss_cold, 3.43 GHz at ff_cold), and not with the second. Every
case passed, and the line common mode stayed inside 0.65 to 0.85 V: 673.8 and
677.3 mV at ss_cold, 824.9 and 829.2 mV at ff_cold, for source and sink strips 1 %
long, against the centre tap's 0.625 x VDDA (675 mV at 1.08 V and 825 mV at
1.32 V). The target now runs code 24.

Logic
-----

The logic is the SystemVerilog module bist, clocked by CLK_DIV (the ring clock
divided by four) and synthesised with the kit's standard cells. The three
flip-flops at its boundary, which drive ARM and SIGN and take the first sample of
DOUT, are instances of the kit's sg13g2_dfrbp_1. Every other register is in the
module bist_core, so that the test-mode run can simulate the boundary flip-flops as
transistors and bist_core in Icarus.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk_div
     - input
     - CLK_DIV, the clock of every register
   * - bist_rst_n
     - input
     - BIST_RST_N, asynchronous reset, active low
   * - dout
     - input
     - DOUT of the SR latch, sampled by the boundary flip-flop
   * - arm
     - output
     - ARM to the burst gate, from a boundary flip-flop
   * - sign
     - output
     - SIGN to the injector, from a boundary flip-flop
   * - bist_done
     - output
     - BIST_DONE, high once 32 decisions are checked, until reset
   * - bist_pass
     - output
     - BIST_PASS, high with BIST_DONE if no checked decision was wrong
   * - ring_mon
     - output
     - RING_MON, CLK_DIV divided by 64 (RING_CLK divided by 256), a square wave

Check sequence
~~~~~~~~~~~~~~

A check takes five CLK_DIV cycles, from edge E0 to the E0 of the next check. A
one-hot phase register steps through them.

.. list-table::
   :header-rows: 1

   * - Edge
     - Action
   * - E0
     - ARM rises. DOUT, the decision of the check before, is sampled by the
       boundary flip-flop.
   * - E1
     - SIGN takes the next bit of the PRBS7. The sample of E0 moves into the second
       flip-flop in bist_core.
   * - E2
     - The line settles for the whole cycle. The sample is compared with the sign
       of the check before, and the result is registered.
   * - E3
     - ARM falls, and the burst gate passes one reset and one evaluation phase.
       The result of the compare enters the flags.
   * - E4
     - No action. DOUT settles before the next E0.

SIGN therefore changes only while ARM is high, and never in the cycle in which ARM
rises. The sign sequence is the PRBS7 of x^7 + x^6 + 1 from the seed 0x7E, one step
a check at E1, with SIGN as the newest bit.

No fill check is needed. The decision of the first check after reset is sampled at
the second check's E0 and compared during it, so every compare trails its check by
one. The 32nd decision is compared during the 33rd check, which raises BIST_DONE
at its E3, with BIST_PASS high only if none of the 32 was wrong. Both flags then
stay as they are until reset, while ARM, SIGN and RING_MON keep running.

Reset
~~~~~

While BIST_RST_N is low, every register is cleared asynchronously. ARM, SIGN,
BIST_DONE, BIST_PASS and RING_MON are then low. ARM low makes the burst gate hold
the latch clock low, as it does between checks.

The release reaches bist_core through a two-stage synchroniser. The boundary
flip-flops leave reset at once, but their D inputs stay low until the core runs,
so a release close to a clock edge cannot move ARM or SIGN. The first ARM rise is
on the fourth CLK_DIV edge after the release, and BIST_DONE rises on the 167th
(200 ns at 1.2 ns).

Registers
~~~~~~~~~

Each step of the compare is registered, because at the slow corner a 1.2 ns cycle
leaves room for about two gates between flip-flops.

.. list-table::
   :header-rows: 1

   * - Register
     - Bits
     - Function
   * - reset_sync
     - 2
     - synchroniser of the release of BIST_RST_N
   * - phase
     - 5
     - one-hot check phase, bit k high in the cycle after Ek
   * - prbs
     - 7
     - sign sequence, bit 0 the current sign and bit 1 the sign of the check before
   * - dout_r
     - 1
     - second sampling stage of DOUT
   * - mismatch
     - 1
     - dout_r against the sign of the check before, taken at E2
   * - last
     - 1
     - the PRBS7 has made 33 steps, so the compare in this check is the last
   * - primed, strobe
     - 1, 1
     - compare strobe in phase 2, from the second check on
   * - wrong
     - 1
     - a checked decision was wrong
   * - bist_done, bist_pass
     - 1, 1
     - the flags
   * - monitor
     - 3, 1, 3
     - RING_MON counter, in two halves with a registered carry

Cosimulation wrapper
~~~~~~~~~~~~~~~~~~~~

The module bist_cosim holds bist_core alone for ngspice's d_cosim, with one input
and one output vector, because the generated model does not keep the port order of
the source.

.. list-table::
   :header-rows: 1

   * - Bit
     - Input
     - Output
   * - 0
     - clk_div
     - arm_d, the D input of the ARM flip-flop
   * - 1
     - rst_n
     - sign_d, the D input of the SIGN flip-flop
   * - 2
     - dout_q, the output of the DOUT flip-flop
     - bist_done
   * - 3
     -
     - bist_pass
   * - 4
     -
     - ring_mon

The Icarus model has no delays, so arm_d and sign_d change at the CLK_DIV edge
itself. The bridges into the transistor flip-flops must delay them by more than
the flip-flops' hold time.

Logic bench
~~~~~~~~~~~

The logic bench (``make logic``) runs bist in Icarus with the kit's Verilog models
of the boundary flip-flops. Around it, a behavioural model stands for the ring, the
divider, the burst gate and the slicer. The ring runs at 3.33 GHz, so CLK_DIV has
a period of 1.2 ns. The burst gate retimes ARM on two falling ring edges, holds the
latch clock high while ARM is high, and passes one reset and one evaluation phase
on its fall. The line follows SIGN after 0.85 ns, and DOUT follows each evaluation
after 0.4 ns, so the decision held at the rise of ARM has reached DOUT by E1 and a
sample taken later than E0 would read it. bist_cosim runs beside bist with
behavioural boundary flip-flops, and its outputs must equal those of bist in every
cycle.

In every case the bench asserts the order of ARM and SIGN (ARM high for three
cycles and low for two, SIGN changing only on the edge after ARM rises), exactly 32
ARM falls from the release of reset to BIST_DONE, one evaluation for each ARM fall,
flags that hold for five more checks, and the match of bist_cosim. It also checks
the outputs in reset and, in the first case, that RING_MON changes every 32 cycles
of CLK_DIV. It prints the number of failed expectations.

.. list-table::
   :header-rows: 1

   * - Case
     - Expected
     - Result
   * - good slicer
     - BIST_PASS high
     - met
   * - wrong decision at the first checked evaluation
     - BIST_PASS low
     - met
   * - wrong decision at the last checked evaluation
     - BIST_PASS low
     - met
   * - wrong decision at the eighteenth checked evaluation
     - BIST_PASS low
     - met
   * - DOUT stuck low
     - BIST_PASS low
     - met
   * - DOUT stuck high
     - BIST_PASS low
     - met
   * - old decision kept whenever the sign changes
     - BIST_PASS low
     - met
   * - reset after 15 checks of a run with a wrong decision, then a good run
     - BIST_PASS high, and the same signs as the first case
     - met

The bench printed ``failures = 0``. With the planted fault of the fault list (the
compare against the sign of the check before the decided one) it printed
``failures = 3``. The good slicer and the run after the reset then read as failing,
and the slicer that keeps its old decision reads as passing.

The reset test (``make reset-test``) starts bist without reset, asserts BIST_RST_N
while DOUT is unknown, releases it between clock edges, runs 300 cycles, and asserts
it again. It counts the outputs of bist that are unknown or floating at any sample
after the first assertion, and printed ``unknown_outputs = 0``.

Timing
~~~~~~

The flow (``make flow``) runs the stock OpenROAD flow scripts of the ihp-sg13g2
platform on bist at a CLK_DIV period of 1.2 ns, with the slow and fast libraries
repaired together. The constraints put a 5 % derate on every delay, early and
late, 0.05 ns of clock uncertainty, and input and output delays of 20 % of the
period. BIST_RST_N is a false path, because the core synchronises its release.
CLK_DIV reaches the logic through the divider's level shifter, whose delay the
constraints give as the clock's source latency: 0.14 to 0.18 ns at the slow corner
and 0.055 to 0.07 ns at the fast one, from the crossing bench with VDDA and VDDD at
either end of their ranges. The input and output delays move with it, because the
self-test loop from ARM to DOUT starts and ends on this clock.
After routing, each corner is timed in its own OpenROAD session, with only its
library loaded and the parasitics extracted by the flow.

.. list-table::
   :header-rows: 1

   * - Corner
     - Library
     - Setup slack (ns)
     - Hold slack (ns)
   * - slow
     - slow_1p08V_125C
     - 0.005
     - 0.222
   * - fast
     - fast_1p32V_m40C
     - 0.533
     - 0.065

Detailed routing ended with no violation. The flow took 49 to 53 s of wall time on
two cores.
