Self-test
=========

The self-test lets a production tester find the highest clock rate at which the
slicer still decides correctly, with slow instruments only. It follows the
measurement method of "Clocked Comparator for High-Speed Applications in 65nm
Technology" (Abbas et al., section V): a constant input difference, a free-running
ring-oscillator clock stepped in frequency, and a divided clock watched by a slow
counter.

In this release the ring oscillator, the TSPC divider, the clock mux, the burst
gate and the offset injector are built as transistors. The burst gate is simulated
on its own testbench and is not yet placed in the top cell. The SystemVerilog logic and its synthesis flow
are not built yet, so the top cell brings SIGN and CLK_DIV out as ports where the
logic will connect, and BIST_RST_N, BIST_DONE, BIST_PASS and RING_MON are added with
it.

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

The burst gate lies on VDDD between the ring's output and the clock mux's ring
input. The mux inverts that input onto the latch clock, so the latch clock is low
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
   * - vddd, vss
     - supply
     -

ARM is retimed by two static flip-flops on the fall of ring_clk, and two more
delay it by one and two ring periods. The enable of the clock gate rises at the
fall after ARM is retimed low and falls two periods later, so the next two rises
of ring_clk pass. The latch clock falls at the first rise (reset), rises at the
following fall (evaluation) and falls at the second rise, after which a hold
flip-flop on the rise of ring_clk keeps it low. Both passed edges go through the
same two gates, so the phases follow the ring's own duty. When ARM is retimed high
the hold is released at once and the latch clock rises.

The testbench runs the ring at the lowest code and at the top code of the
self-test range, which is the highest code at or below 3.3 GHz. The ring testbench
gives it at tt and ff_cold, and at 1.08 V the last code runs below 3.3 GHz. It measures the ring period first and then lets ARM fall
ten times through 50 ohm, stepping 1/9 of a period, so the arrival phases cover the
period. The latch clock is the StrongARM's own, through the clock mux with TEST_EN
high. Phases are timed at half VDDA, and a phase that misses 20 or 80 % of VDDA or
lasts less than a quarter period counts as extra.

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
     - 3.3
     - 2.52
     - 46.8 to 53.1
     - 0
     - 0
     - 2.77
   * - ss_hot
     - 3.7
     - 2.64
     - 42.6 to 361.9
     - 20
     - 4
     - not held
   * - ss_cold
     - 3.7
     - 2.60
     - none at the top code
     - 20
     - 30
     - not held
   * - ff_cold
     - 3.1
     - 2.91
     - 46.4 to 53.2
     - 0
     - 0
     - 2.66

At the lowest code the phases are 47.3 to 52.8 % at ss_hot and 45.9 to 54.2 % at
ss_cold. At the top code on slow silicon the retiming stages do not settle within
half a ring period, so the enable and the hold come a period late. These rows are
open.

Test conditions
---------------

The open stub beyond the package must be at most 2 cm, so that reflections settle
within 0.3 ns. A matched far end halves the injected offset. BIST_RST_N must be
released at least 10 us after TEST_EN rises, so that the line common mode has
settled. The BIST range is the ring's codes up to 3.3 GHz (RING_MON up to 13 MHz).
