Self-test
=========

The self-test lets a production tester find the highest clock rate at which the
slicer still decides correctly, with slow instruments only. It follows the
measurement method of "Clocked Comparator for High-Speed Applications in 65nm
Technology" (Abbas et al., section V): a constant input difference, a free-running
ring-oscillator clock stepped in frequency, and a divided clock watched by a slow
counter.

In this release the ring oscillator, the TSPC divider, the clock mux and the offset
injector are built as transistors. The SystemVerilog logic and its synthesis flow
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

Test conditions
---------------

The open stub beyond the package must be at most 2 cm, so that reflections settle
within 0.3 ns. A matched far end halves the injected offset. BIST_RST_N must be
released at least 10 us after TEST_EN rises, so that the line common mode has
settled. The BIST range is the ring's codes up to 3.3 GHz (RING_MON up to 13 MHz).
