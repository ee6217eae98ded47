Design failures
===============

Each entry is a failure met while the design was built, with its cause and its fix.
Figures are from block testbenches on the schematic.

StrongARM regeneration stalled at the slow corners
--------------------------------------------------

With 0.13 um devices throughout and a 4 um / 3 um cross-coupled pair, both latch
outputs hung near 0.55 V for about 200 ps at ss_hot and ss_cold with 40 mV at the
latch inputs, and DOUT followed the clock by 317 ps at ss_cold before the clock mux.
At 1.08 V on slow silicon Vtn + |Vtp| is close to the supply, so near mid-rail both
pairs are barely on, and the wide pair loaded itself. The PMOS pair was cut to
1.5 um, the NMOS pair was given L = 0.2 um for its lower threshold, and the reset
devices were widened to 2 um. The block bench then gave about 230 ps at ss_cold.

Falling DOUT took two NAND delays
---------------------------------

In the plain cross-coupled NAND2 latch the falling DOUT edge waits for DOUT_B to
rise first, and it took 235 ps from the clock against 173 ps for the rising edge at
tt. Widening the NANDs made it worse (395 ps at ss_hot), because their inputs
loaded the StrongARM. Each output now has a pull-down driven by the inverted
opposite latch output, so both edges are one stage from the latch, and the NANDs
were made small keepers.

Bench scalars lost between transients
-------------------------------------

The offset bisection kept its bounds in vectors, and each new transient opened a
plot in which they no longer existed, so the run stopped. The bounds are now shell
variables. The noise bench had the same fault with the gain read before .noise.
