Design failures
===============

Each entry is a failure met while the design was built, with its cause and its fix.
Figures are from block testbenches on the schematic.

StrongARM regeneration stalled at the slow corners
--------------------------------------------------

With 0.13 um devices throughout and a 4 um / 3 um cross-coupled pair, both latch
outputs hung near 0.55 V for about 200 ps at ss_hot and ss_cold with 40 mV at the
latch inputs, and DOUT followed the clock by 317 ps at ss_cold before the clock mux.
At 1.08 V on slow silicon the sum of the NMOS and PMOS thresholds is close to the supply, so near mid-rail both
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

Contact heads upset the injector's resistor ratio
-------------------------------------------------

The injected offset is set by the ratio of the injector legs to the termination.
With strips of very different lengths the contact heads took a different share of
each, so the ratio no longer followed the sheet resistance alone. Each leg is now
split into strips of about the termination strips' length (four of 1.1 kohm for the
source, six of 1.24 kohm for the sink), and each termination half into five 10 um
strips.

Injector switches spread the offset
-----------------------------------

Narrow switches were a part of each leg that changed with the corner. They were
widened to 80 um (source) and 20 um (sink), 0.6 % and 0.4 % of their legs. The
injector bench then gives 10.004, 8.991, 8.999 and 11.010 mV at tt, ss_hot, ss_cold
and ff_cold: the offset follows 10 mV x VDDA / 1.2 V, which the plan chose, and
that law lands on the 9 and 11 mV edges at 1.08 and 1.32 V. The rows
injected_positive and injected_negative stay open at those corners (see
signoff/pending); only a circuit that does not follow VDDA can move inside them.

Slow injector gating
--------------------

Minimum gates drove the wide switch gates, and the legs turned off too slowly after
TEST_EN fell. The NAND2 and inverter drivers were sized for the 80 um and 20 um
gates.

Test mode had no operating point
--------------------------------

With TEST_EN high the operating point of the preamp bench failed, because nodes
between open switches floated. The benches run with rshunt = 1e12 ohm, which holds
such nodes without loading any real one. The same option later let the ring's
operating point converge at ss_cold.

Probes lost after a reset
-------------------------

The preamp bench read a figure from a vector that the next analysis removed, so a
later row printed nothing. Each figure is now printed as soon as it is measured.

Preamplifier gain short at ss_hot
---------------------------------

A narrower input pair gave a gain below 3 at ss_hot. The pair was widened to 30 um
at L = 0.3 um, which also gives it 9 um2 for the offset.

Tail headroom at ss_cold
------------------------

A short tail mirror left too little Vds - Vdsat at ss_cold with test mode on. The
tail is 150 um at L = 1 um, ten times the bias diode; the preamp bench gives about
100 mV of Vds - Vdsat at ss_cold.

Ring output lost at the low codes
---------------------------------

The first ring restored its swing to VDDD with a ratioed differential stage on two
ring nodes. At the lowest code vring settles near 0.62 V at tt, and the ring nodes
swung only 0 to 0.61 V, too little to flip the stage: the core ran but RING_CLK
stood still. A current-mirror level shifter failed the same way at vring below
0.7 V at ss_cold and ff_cold, because its mirror did not turn off, and a pmos pair
could not turn off with inputs that never rise above vring. The restore is now a
capacitor into an inverter held at its own threshold by a long feedback gate that
opens only in test mode; it restores any swing above about 0.2 V, at every code and
corner that was run.

Equal-strength feed-forward slowed the ring
-------------------------------------------

Making the skewed feed-forward inputs as strong as the main inputs dropped the top
code at tt from about 4 GHz to 1.4 GHz, because the two paths then fought. They stay
at half strength.

Gap between the top two coarse codes
------------------------------------

With one full-on leg at the top coarse code, the code 2.7 ran at 2.24 GHz and the
code 3.0 at 4.11 GHz at tt: no overlap. The top coarse code now enters its full-on
leg through the fine bits, with long legs on FINE0 and FINE1 and a wide short leg on
FINE2, so the code 3.0 starts below the code 2.7.

Ring buffer and latch clock too slow at ss_cold
-----------------------------------------------

With a 1 um / 0.5 um first buffer the ring's output chain swung the latch clock
only between 0.78 and 1.11 V at 2.5 GHz at ss_cold. The buffer and the mux's ring
branch were sized for a fanout of about three.

Ring bench too slow and too short
---------------------------------

With a 2 ps maximum step one code took about three minutes, and the slowest codes
made fewer than three edges in an 8 ns window, so they read as dead. The bench now
steps at most 10 ps, runs the lowest coarse code for 34 ns and the others for 24 ns,
and counts every edge after 10 ns.

Ring clock stuck high at the top codes at ss_cold
-------------------------------------------------

In the whole sign-off run the divider bench gave no CLK_DIV edge at ss_cold, and
the ring bench read a latch clock duty of 77 to 81 % at the four top codes there.
At 2.67 GHz the restoring inverter sh swung only between 0.22 and 0.85 V, the
buffer passed 0 to 0.89 V to ring_clk, and the latch clock stayed between 0.47 and
1.09 V, so neither the latch nor the divider was clocked; ring_clk still crossed
half VDDD, so the ring_high row read 2.67 GHz and passed. The restoring inverter
went from 2u/1u to 3u/1.5u and the first buffer from 4u/2u to 6u/3u, each a
fanout of two. In single runs at the top code at ss_cold the latch clock then swings
0.03 to 0.98 V at 2.60 GHz and the divider counts. The margin is thin: a 4u/2u
restoring inverter slowed the ring to 2.55 GHz, and a first buffer of 7u/3u or
8u/4u behind the 3u/1.5u inverter stopped the clock again.

Latch clock duty of the first ring
----------------------------------

The latch clock's duty is 44 to 47 % at tt, ss_hot and ff_cold over most codes and
48 to 53 % at ss_cold, against the project's rows of 45 to 55 %. Its cause is not
isolated yet; the restoring inverter crosses near the middle of its input, so the
shape of the ring's node n4 and the unequal rise and fall of the buffer chain are
the candidates. Single runs with a 5u nmos in the ring_clk driver, or a 7u pmos in
the first buffer, moved the duty at the lowest code at ss_hot by at most one
percent; the first pushed the top code at ss_cold to 54.8 % and the second stopped
the clock there. The second ring design, which starves both edges, closed these rows.

Preamplifier common mode low at ss_hot
--------------------------------------

The preamp bench gave 776 mV of output common mode at ss_hot against the
project's 780 mV, with a gain of 3.04 there and 4.95 at ff_cold. The load drop
follows VDDA less the bias diode's VGS, which is least at 125 C, and the gain
spreads about 1.64 times from ss_hot to ff_cold whatever the width at L = 0.3 um,
against a window of 3 to 5. Shorter loads alone would have taken the gain below 3
at ss_hot. The pair was first widened from 30 um to 35 um for more gm per unit
current and the loads shortened from 17.71 um to 16.8 um, which gave 790 mV at
ss_hot and a gain of 3.03 at ss_hot and 4.97 at ff_cold on the schematic. Longer
pairs spread the gain more (1.68 times at 0.4 um, 1.70 at 0.5 um), and 0.25 um
spreads it 1.60 times. The pair now has L = 0.25 um (see the next entry), which
leaves about 2 % on each side of the gain window.

Preamplifier bandwidth lost in extraction
-----------------------------------------

Drawn with seven fingers a device, the pair's end dummies had to sit on the
outputs, and extraction gave each output the whole drain area once more. The
drawn wiring added about 7.5 fF an output, 3.6 fF of it between the interleaved
drain and source columns and the tail. The preamp's own bench gave 1.54 to
2.11 GHz extracted against 2.34 to 2.76 GHz on the schematic. Eight fingers put
every dummy on the tail (1.86 GHz at ss_cold), and with the drawn StrongARM as the
load the channel's preamp bench gave 1.68 GHz at ss_cold. The row is at least
2 GHz, and the gain window holds gm times RL, so the current was doubled (600 uA at
tt) with the pair doubled to 70.4 um and the loads halved to 8.1 um, which keeps
gm per unit current and the load drop. The fixed wiring and latch loads then
count for half as much. With L = 0.25 um for the tighter gain spread, the preamp
bench gives 2.20 GHz at ss_cold and 2.31 GHz at ss_hot with both drawn cells
extracted, and the supply current at tt rises from 0.50 to 0.83 mA.

StrongARM decision time at a fixed input level
----------------------------------------------

The StrongARM's own bench first drove its inputs at VDDA - 0.35 V through the
preamp's load resistance, and gave 221 ps at ss_cold extracted against 180 ps
(198 ps on the schematic). The decision time depends strongly on that level
(182 ps at VDDA - 0.30 V, 156 ps at VDDA - 0.25 V), and the preamp's real output
there is 0.85 V, about VDDA - 0.23 V. The bench now drives the latch from the
preamplifier itself, scaled for exactly 30 mV at the latch inputs, and gives
122 ps at ss_hot and ss_cold extracted.

Clock coupled unequally into the StrongARM outputs
--------------------------------------------------

An early drawing of the StrongARM ran the clock track nearer one output strap,
coupling 0.74 fF into resetb and 0.30 fF into setb, and the two input signs
differed by 10 ps in decision time. The clock track now runs midway between the
straps, and the signs agree within 1 ps.

SR latch implant and metal rules
--------------------------------

The first drawing of the SR latch failed the kit's pSD.b and M1.d rules. One p+
implant now covers the whole PMOS row, and the gate pads were enlarged.

Circuit fault lost when the StrongARM was drawn
-----------------------------------------------

The planted fault strongarm_diode_cross patches the StrongARM schematic. Once the
cell was drawn, every bench simulated its extracted layout, so the patch no longer
reached the delay bench and the fault would not have been caught there. It now
stands in the StrongARM's own configuration, where LVS catches the schematic that
no longer matches the drawing, and the channel's circuit fault is a slip in the
undrawn injector (injector_short_sink_strips, caught by injected_positive_law).

Latch clock duty at the low codes of the first ring
---------------------------------------------------

Single runs of the ring at one code, with the duty taken at each node of the
output chain, located the loss. At the low codes the starved ring's rising edges
are slow, and the AC-coupled restoring inverter, which sets its own bias, turns
the skewed n4 waveform into a 58 to 62 % duty at sh. The buffers and the clock mux
take back part of it, and the latch clock ends at 42 to 48 %. At the top code n4 is
nearly symmetric and sh runs at 48.5 %, so the latch clock ends at 52 %. Restoring
from n1, n2, n3 or n5 instead of n4 gave the same 44 to 46 % at tt, so the node is
not the cause. Three changes were run at the lowest coarse code at tt, ss_hot and
ff_cold, and at the top code at ss_cold:

* a 16 um pmos in the clock mux's ring driver moved the low codes by 0.5 % and took
  the top code at ss_cold from 52.2 to 59.2 %;
* a 2.5 um or 3.5 um nmos in the restoring inverter brought the low codes to 46 to
  51 % (2.5 um) but the top code at ss_cold to 65 % and 80 %;
* the 2.5 um restoring nmos with a 4 um or 5 um nmos in the first buffer brought the
  top code back to 53 to 58 % and the low codes back to 42 to 45 % at ss_hot.

A static skew moves every code alike, while the spread over the codes (42.4 to
52.8 %) is wider than the 10 % window.

A probe of every node of the chain at codes 0 to 31 at tt showed more of the cause.
The restore's feedback gate makes ac a low-impedance node, so the 75 fF coupling
capacitor loads n4 heavily at the low codes (0.15 to 0.34 V of swing at code 0,
against 0 to 0.49 V at n5), and n4's duty there is 53, 31 and 47 % at 35, 50 and
65 % of its swing. Seven changes of the feedback gate were then run:

* fed from ring_clk instead of sh, which closes a loop around the whole chain, the
  duty became nearly equal at every code and followed the gate's pmos to nmos
  strength (40 % with 0.3 um, 44 % with 0.45 um, about 50 % with 0.75 um at 4 um
  length), but the loop of three inverters and the gate free-ran at 0.3 to 0.6 GHz
  and dropped or replaced ring pulses, worst at the high codes, so ring_high failed
  (1.17 GHz at tt);
* with 8 um long gates the loop no longer free-ran, but the bias of ac had not
  settled by the 10 ns at which the ring bench counts;
* fed from sh as before through 0.15 um / 4 um gates, the duty fell to 36 to 46 %
  at tt and the top code at ss_cold failed in every mismatch sample.

A fast local bias for start-up, a slow duty loop with its own filter that senses
the latch clock, and more gain at the top code would be needed together, with a
run of the whole range at every corner. Balanced stage drive at the low codes would
remove the cause, which means a change to the ring core and a new run of its range
and top code. The second ring design does this, with both rails starved about half
VDDA and no AC-coupled restore.

Top code lost under mismatch at ss_cold
---------------------------------------

The ring_top bench runs the top code at ss_cold with 20 fixed-seed mismatch
samples. Every sample runs at 2.55 GHz or more, but in 5 to 8 samples the output
chain does not follow: in some the restoring chain gives RING_CLK a swing of only
0 to 0.74 V with a duty near 30 %, so CLK_DIV miscounts and the latch clock stays
above 0.5 V, and in others the latch clock rises only to 0.83 V, short of 80 % of
VDDA. Three changes were run with the same samples: the latch tail back at 8 um
(less load on the latch clock), a 16 um / 8 um ring driver in the clock mux, and a
5 um / 2.5 um first buffer (less load on sh). None removed the failing samples; at
most the worst divider count went from 6 to 4 miscounts. A fourth change
AC-coupled ob to sh through 55 fF with its own long feedback gate, so that ob would
sit at its own threshold. The nominal case then failed as well: ob's output
average sat at 0.58 V against the next stage's threshold near 0.53 V, and the
latch clock stayed above 0.48 V. The restoring inverter
has too little swing at the top code for the threshold spread of the stages behind
it. The second ring design restores full-swing rails with plain inverters, and its
top code holds the latch clock and the divider in all 20 samples.

Latch decision read at the latch outputs
----------------------------------------

The model's latch deck first took the decision as the first latch output through
half VDDA after the latch clock. At tt both outputs passed half VDDA within 2 to
27 ps of each other from 1 to 10 mV at the latch inputs, and at -1 and -2 mV the
wrong output crossed first while DOUT kept its earlier state. Both StrongARM
outputs fall together by far more than their difference before regeneration
separates them, so no crossing of one output marks the decision. The deck now
reads the decision at DOUT and subtracts the SR latch delay of its own deck.

Latch fit stopped near its start
--------------------------------

The first fit of the latch deck took tau, the fixed delay and the latch's memory
of its last decision by a least-squares routine in seconds and volts. It stopped
near its starting point (tau 100 ps, no memory) and the model's delay was 166 %
above the extracted channel's at tt. The memory is now found by a bounded search,
with tau and the fixed delay from a straight line in ln(V) at each trial. The
model then met the row at every corner (5.1 % at tt, 4.3 % at ss_hot, 13.6 % at
ss_cold, 12.1 % at ff_cold).

Latch law short at large inputs
-------------------------------

With the memory alone the model was 29 ps short of the extracted channel at
100 mV at ss_cold (13.6 %), and 12.1 % short at ff_cold. The latch time in the
latch deck fell by about 110 ps for each factor of e at 7 mV at the latch inputs,
but by only 16 ps above 200 mV, where the input pair limits and the decision time
flattens. The fit now carries the limit as Vs tanh(V / Vs), fitted on the latch
deck with the rest, and the largest error over the corners fell to 3.5 %.

Burst enable late at the top code
---------------------------------

In the first burst gate the flip-flops were clocked from a second local inverter
of ring_clk, and the enable, a NOR of two flip-flop outputs, reached the clock
gate about 200 ps after the fall of ring_clk at the top code at tt, after the rise
that it should have let through. The burst started a period late and held the
latch clock high for 1.2 periods after its first phase. The flip-flops now take
ring_clk itself as one clock phase, with wider transmission gates, and the
enable arrives about 75 ps before the rise at tt.

Burst arrival phases did not walk
---------------------------------

The burst bench sets the spacing of its ARM falls from a ring period measured in
a first run. At the lowest code the ring slows by 2 % over its first 20 ns at tt
and by 4 % over its first 50 ns at ss_hot, so a period timed from 8 ns stepped the
falls by 1 % of a period instead of 11 %. The lowest code is now timed from 56 ns.
Nine falls stepping 1/9 of a period left a gap of 13.9 % at ss_hot, where the
period was 0.03 % off, so ten falls are run.

Burst gate at the top code on slow silicon
------------------------------------------

At ss_hot and ss_cold the top code runs at 2.64 and 2.60 GHz, and ring_clk is low
for about 178 ps. The static master-slave flip-flops of the retiming take 130 to
180 ps from the fall of ring_clk to their outputs there, so the enable arrives
after the next rise and the hold a period late. At ss_hot the burst then passes
two periods (42.6 % shortest phase, 18 extra and 4 missing phases over nine
falls); at ss_cold 18 phases are extra and 27 missing. The lowest code passes at
both corners, with phases of 47.3 to 52.8 % at ss_hot and 45.9 to 54.2 % at
ss_cold. These changes were run at the top code at ss_hot:

* the enable and the hold taken from flip-flops whose slaves are clocked inverters
  gated by ring_clk itself: the enable rose 72 ps after the fall, but the fourth
  retiming stage, loaded by the master of the hold flip-flop, did not settle in
  half a period and its keeper pulled it back;
* clocked-inverter slaves in every flip-flop: each output was held only by its
  keeper while the next master sampled it, and charge sharing stalled it at
  mid-rail;
* flip-flops on the rise of ring_clk, a latch open while ring_clk is low for the
  enable and a pair of latches for the hold, so that each has a whole period:
  ring_clk, now loaded by about 37 um of clocked gates against the 22 um that the
  ring's output stage was sized for, rose in 160 ps, and the stages still took 130
  to 190 ps;
* a local buffer for ring_clk with its own clock tree: ck and ckb overlapped by
  50 ps, and the first flip-flop passed arm through on the wrong edge;
* the enable from latches open while ring_clk is high, with every stage a clocked
  inverter: each stage took about 100 ps, and the second flip-flop's slave closed
  at 0.7 V and was pulled back;
* the first cut with its hold taken by a latch open while ring_clk is high: the
  second retiming stage switched 173 ps after the fall, at the next rise, so the
  enable rose while ring_clk was high and the hold fell during the first passed
  phase.

Two more gates were run, with RING_CLK buffered once into a local ck and every
stage a static latch open on alternate phases of ck, so that each latch gets its
input settled half a period ahead and needs only its own clock to output delay.
The gate was burst_clk = (ck and enable) or hold, with the enable changing only
while ck is low and the hold only while it is high, one period later:

* with transmission-gate latches and an output inverter, each latch took about
  190 ps after ck at ss_hot, and ck itself lagged ring_clk by 120 ps, so the
  enable rose as ck rose and the burst passed a runt; ARM's rise also took five
  ring periods to reach the gate through the nine latches, against three;
* with a clocked inverter and a weak keeper for each latch, the stage took 80 ps
  in the first latch but the hold latch's input reached only 0.76 V in its open
  half period, so the hold rose after the passed evaluation phase had begun.

The first cut was kept for a while, passing at tt and ff_cold only. The gate now in
cells/burst.spice meets every burst row at the four corners. Its changes, each run
at the top code at ss_hot and ss_cold and most also at tt and ff_cold (a copy of the
burst bench with the gate's inner nodes saved):

* every stage a static clocked-inverter latch, open on alternate phases, whose
  input settled half a period earlier, and an output gate burst_clk = en and
  (not ck or h), so en may change only while the clock is high and h only while
  it is low: one low and one high phase at every arrival at every corner, but
  at ss_hot the enable's inverter and the gate behind the first output inverter
  left the low phase at 42 to 44 %;
* ARM's rise taken through the retiming as well: the stacked pmos paths of the
  latches took 0.5 to 0.6 ring periods a stage at ss_hot, and the latch clock
  rose 3.4 to 3.9 periods after ARM, against at most three. ARM's rise now sets
  the last retiming latch at once, and the latch clock rises 0.9 to 1.8 periods
  after ARM;
* the output gate on ring_clk itself, one AOI stage: the gate's 34 um on
  ring_clk moved the ring's own duty at ss_cold from 49.5 to 45.2 % and the
  stages behind it lost their margin;
* a local ck, two inverters behind ring_clk (13 um on it), driving the AOI, with
  the two stages next to the gate opened on ck and on ckb, a gate after ck falls:
  every phase count right, phases 41 to 57 % at ss_hot, 45 to 51.5 % at ss_cold;
* the AOI's pmos made stronger and its nmos weaker to lengthen the low phase: the
  burst_clk fall then did not settle within a half period, and the phase after it
  shrank to 26 to 45 %;
* the clock mux's ring inverter and ring gate 1.6 times wider, with the skewed
  clock of the next item at its strongest: the phases at ss moved by up to 3 %, and
  the latch clock's third edge still came 33 to 46 ps earlier after its short
  phase than the first after a long one; the mux was left as it was;
* the two clock inverters skewed instead, the ck low phase longer by about 5 %
  of the period on slow silicon and 2 % at tt: kept. The shortest phase is 45.7 %
  at ss_hot and 46.0 % at ss_cold at the top code, and the longest 53.5 % at the
  lowest code at ss_cold.

The margin left at ss_hot and ss_cold is under 1 % of the period. It comes from the
ring clock's own duty, 53.4 % high at ss_hot and 49.6 % at ss_cold at the top code,
and from the latch clock's rise after a short phase, which is slower at 2.6 GHz on
slow silicon than after a long one.

Test-mode run stalled at its start
----------------------------------

The first test-mode runs stopped with "timestep too small" on the VDDD source
within the first 1.4 ns at some codes and corners. With KLU the run at code 26
stopped at ss_hot and at tt, and without it the same deck ran. A later deck that
started the ring by a TEST_EN edge at 1 ns, with the operating point in normal
mode, stopped at 0.94 to 1.35 ns at ss_hot with gear, gear of order 2, trap, and
trtol of 1 alike, before the ring had run a cycle. The deck kept computes its
operating point with TEST_EN high and the ring held at its stopped levels by .ic,
without KLU, and runs code 26 at tt and ss_hot through to BIST_DONE. The same deck
stopped at 1.2 ns at the top code at tt (4.3 GHz, outside the self-test range),
which is not run.

With the burst gate of this release, the run at code 26 at ss_cold stops the same
way at 1.2 ns, with the timestep falling below a femtosecond from 0.13 ns on, before
the ring has run a cycle. Setting the gate's latches to their reset levels by .ic
moved the stop to 1.34 ns, and 0.1 ohm in series with VDDD as well to 1.47 ns. The cause is not found.

The first CI run with this gate then stopped the same way at code 26 at ss_hot, at
1.206 ns, with femtosecond steps from 0.40 ns. Runs of that deck cut short at
1.6 ns showed that steps of at most 5 ps, or the trapezoidal method, carry it
past that point, while gear of order 2, no XSPICE truncation setting, a gmin of
1e-10, or tighter abstol and chgtol did not. The deck now limits its steps to 5 ps,
and codes 26 and 31 at ss_hot and code 26 at tt run through to BIST_DONE. At
ss_cold it still stopped, at 1.07 to 1.21 ns, with 5 ps steps; with the trapezoidal
method the four runs of the injector legs, at ss_cold and ff_cold, ran through, so
`make test-mode-legs` integrates that way. The CI runs keep gear.

Offset trials started from a balanced SR latch
----------------------------------------------

Each bisection trial of the offset testbench was a transient of its own from the
operating point. With the clock low both StrongARM outputs are high, so the SR latch
holds, and the dynamic gmin stepping that the operating point needs (500 to 1600
iterations at tt) left it at its balance point, DOUT and DOUT_B both near 0.55 V
without mismatch. The first decision of a trial then followed no earlier decision,
or whichever the stepping had left, and the threshold found moved with the solver:
source stepping, which put the latch on a rail in four mismatch samples at tt, moved
their thresholds by 0.6 to 1.3 mV. The latch's memory of its last decision (Vm in
the model) sets the threshold apart by 1.1 mV at the line at tt, 0.26 mV after a
low decision and -0.88 mV after a high one without mismatch. The operating point
was also 57 % of each trial's time.

The testbench now runs one transient per sample, paused twice a trial to set the
line: a decision with INP 20 mV of EMF below INN, then the trial decision one clock
period later, so every trial follows the same decision. Six trials now take the
middle of their last bracket, as precise as seven that took its end. A sample takes
about 19 s of one core instead of 35 to 45 s. The offset sigma over 50 samples, from
`signoff sim` of the offset bench, was 2.32 mV at tt and 2.22 mV at ss_cold (2.44
and 2.20 mV before). Source stepping alone for the operating point, which the preset
decision would allow, failed at ss_cold in 36 of 50 samples, so the solver's
default stays.

Second ring: rails centred by long dac legs
-------------------------------------------

The second ring starves both edges from two shared rails, vring fed by pmos legs
from VDDA and vgnd by nmos legs to VSS, each gate driven to a rail. With legs of
L = 1 um and the nmos at half the pmos's width, the rails' middle sat at 0.43 to
0.46 of VDDA at ss_hot and 0.37 to 0.41 at ff_cold, because the long devices' pmos
to nmos strength changes across the corners far more than that of the short output
inverter that reads the ring. RING_CLK's duty followed, to 19 to 34 % at ff_cold.
With legs of L = 0.13 um wherever the width allows, the middle is 0.47 to 0.51 of
VDDA at every corner and the clocks' duty is within a few percent of 50 %. The
smallest legs are still longer, and their nmos partners are about 1.45 times longer
than their conductance alone asks. The lowest bank's middle still moves with
temperature, from 0.47 of VDDA at ss_cold to 0.50 at ss_hot: with partners 1.25
times longer it sat at 0.45 to 0.47 and RING_CLK ran at 55.5 % at ss_cold, with 1.6
times at 0.51 to 0.52 and 45.3 % at ss_hot. RING_CLK's duty is 53.7 % at the lowest
codes at ss_cold, against the project's 53 %, and that row is open.

Second ring: a current-mirror nmos side
---------------------------------------

This case was worked by hand and not built. An nmos side mirrored from a replica of
the pmos dac puts two current sources in series through the ring. Their difference
has nowhere to go but the rails, so the stronger source's rail runs to its supply
and that edge is no longer starved. The nmos side is instead a mirror image of the
pmos dac, leg for leg on the same code lines, so both rails are set by conductances
and their middle by the pmos to nmos ratio of short devices, which the output
inverter's threshold follows.

Tuning steps with binary fine legs
----------------------------------

With binary fine legs in each coarse bank the conductance rises linearly with the
fine code, while the frequency follows about the 0.6th power of the conductance in
the starved range and less toward the bare ring. Steps were then largest at the
bottom of each bank, and covering 0.2 to 2.9 GHz at ss_hot (the 0.6 GHz of ff_cold
and the 2.5 GHz of ss_hot, with the corners between) left steps of 18 to 25 %.
Each bank now adds one leg a code on a thermometer of the fine bits, so every
code's frequency is set on its own. The leg sizes were found by running all 32
codes at the four corners, planning a frequency for each code at ss_hot from the
other corners' measured ratios, and moving each code's legs toward its planned
frequency; nine rounds brought the largest step from 25 % to 11.5 %.

The lowest bank's legs are long, and their frequency follows temperature
differently from the others': at ss_cold the lowest bank runs 7 to 19 % faster
than at ss_hot, the next one 3 to 9 % slower. The plan takes each code's own
ratio between corners, so the banks overlap by 30 % or more at some corners to keep
every step in the window at every corner.

Ring bench time with a gate for every leg
-----------------------------------------

With a nand and an inverter of the kit driving every leg pair, the ring bench took
14 to 20 minutes a corner on one core on a loaded machine, against about 4 minutes
for the first ring in CI. The lower banks now share a switch at each rail and the
legs take the thermometer lines directly, the divider's input is replaced in the
ring bench by its load (the ring_top and divider benches run the divider itself),
and each code's transient pauses at 12 and 20 ns and goes on to 36 ns only until
RING_CLK has risen six times after 6 ns. The bench then took 30.1 core-minutes for
the four corners in CI, against 16.6 for the first ring. Every deck of the top cell
carries the ring's decode and legs: the delay bench at tt took 51 s of one core
against 35 s with the first ring.

RING_CLK duty under mismatch at the top code
--------------------------------------------

With a plain inverter of 5.5u/2u and a 14u/6u driver from the ring, the top code at
ss_cold ran at 3.15 GHz and RING_CLK's duty spread from 44 to 56 % over the 20
mismatch samples, because the two stages at a fanout of three had edges nearly as
long as the half period and turned their threshold mismatch into duty. The clock
mux's ring inverter widened the spread further, and in 10 of 20 samples the latch
clock missed every cycle. A chain of three stages at a fanout of two, with stage
four of the ring doubled to drive it, gave 45 to 50 % and no missed cycle over the
first ten samples, and the top code was brought down to 2.87 GHz at ss_hot and
2.90 GHz at ss_cold, which holds the 2.8 GHz margin and eases the clock path. In CI
the 20 samples at ss_cold run at 2.88 to 2.95 GHz with no missed latch clock cycle
and no miscount.

Level shifter duty
------------------

The first CVSL level shifter in the divider drove CLK_DIV from q2b's complement, and
its duty was 62 % at tt. The TSPC's q2b rises a gate later than it falls, so it is
high only 45.5 % of the time, and the shifter's own slow edge, the cross-coupled pmos
rising after the other side falls, added about 95 ps more on the same edge. The
shifter now puts that slow edge on q2b's fall: q2b drives one pull-down directly and
the other through an inverter, and CLK_DIV follows q2b. With 2u cross-coupled pmos
and an output inverter with a low threshold, CLK_DIV's duty stays within 46.6 to
54.3 % at every corner, with VDDD at both ends of its range, at 3.3 GHz and above
the ring's top code. The first crossing deck took 107 s of one core with 2 ps steps
over 22 ns; steps of at most 10 ps and a 13.5 ns run bring it to about 38 s.

Burst gate at the top code with the second ring
-----------------------------------------------

The latch clock's first fall after ARM's long hold reaches the latch 28 ps (8.8 %
of the period) later than the same fall one period later at ss_hot at 3.06 GHz, 16
ps at ss_cold, 7 ps at tt and about 1 ps at ff_cold. The delay is in the clock
mux's ring inverter and the latch clock node: before the first fall both sit at
the rail, and Miller coupling from the falling input lifts them about 35 mV above
it, while before the second fall they have not settled. The two passed phases
then add up to about 91 % of the period, and no clock skew inside the gate holds
both above 45 %. These changes were run at the top code at ss_hot and ss_cold, and
failed:

* a twice wider output gate: the first fall came no earlier, and the hold latch
  missed its half period;
* a stronger pmos in the output gate: the second fall came sooner but not the
  first, and the high phase became a runt;
* a boost of the first fall from an early copy of the clock: 7 ps gained, and its
  load on the retiming broke the hold;
* a driven output stage, an OAI gate on p with the enable from the latch node: the
  enable came too late at ss_hot.

The gate is as it was. With the top code brought down to 2.88 GHz at ss_hot the
shortest phase is 43.5 % there, with no extra or missing phase at any corner; the
row stays open in signoff/pending. A first-phase compensation that tracks the
mux's delay, or a faster ring branch in the mux, is the fix still to be made. The
burst bench now holds ARM low for 6.5 ring periods instead of 5.5, because at
ss_cold the burst's last edge came up to 5.67 periods after ARM fell, just after
ARM rose again, and the record counted a complete burst as extra and missing.

RING_CLK duty on fast, hot silicon at 1.08 V
--------------------------------------------

At the crossing ff_hot_low (fast, 125 C, 1.08 V) the rails' middle sat at 0.50 to
0.54 of VDDA, above the RING_CLK inverter's threshold, and RING_CLK ran at 41 to
49 % at every code and the latch clock at 52 to 59 %. At ss_cold the lowest bank's
middle sat at 0.47 and RING_CLK ran at 53.7 %. These changes were run in a scratch
harness of the ring, the clock mux and the StrongARM, on twelve codes at ff_hot_low
and ss_cold first, and failed:

* the first RING_CLK inverter on vring and vgnd, with the stages' ratio, so that
  its threshold follows the rails: RING_CLK 32 to 45 % at every corner, because
  the VDDA inverter after it reads a swing no wider than the ring's own;
* the second inverter on the rails as well, or a chain sized for faster edges into
  the VDDA inverter: 28 to 52 %, and the lowest code at ss_cold fell to 0.13 GHz;
* a longer nmos in the first inverter (1u/0.3u), to move its threshold with the
  legs: 50 to 88 %, and RING_CLK stopped switching at the top codes.

The cause was the legs themselves. A minimum-length pmos leg and its longer nmos
partner part ways over temperature and process, and the rails' middle follows their
ratio. The pmos legs of the three lower banks that were at the minimum length are
now 0.23 to 0.36 um long, drawn as fingers of 0.15 um where they are wider, and
their nmos partners were shortened about 7 %. The code map was set again over the four corners. In the
scratch harness RING_CLK then runs at 47.7 to 52.3 % and the latch clock at 47.8
to 54.3 % over the four corners and ff_hot_low, and the largest step is 10.2 to
11.0 % at the four corners and 13.7 % at ff_hot_low. The top bank is unchanged.
With the lower banks' new codes, code 22 ran at 3.31 GHz at ff_cold, above the
burst bench's 3.3 GHz, and the bench now takes code 21 (3.06 GHz) at 1.32 V.

CI time with the second ring
----------------------------

The second ring's decode and legs made every deck of the top cell about 1.45 times
slower, and CI took 227 core-minutes. Most decks that keep the ring stopped were
held to steps of 5 ps, and the delay bench at tt took 4085 steps in 18.3 ns, one
every 4.5 ps. With steps of at most 20 ps the truncation error sets the step at the
edges: the delay moved 1.2 ps at tt, an offset sample at ss_cold 1 uV, and the
channel's decisions not at all, so the delay, channel, offset, supply-current and
model decks now take 20 ps. The offset bench takes five trials instead of six, the burst bench
runs each code in one transient, paused once to set ARM from the measured period,
and the ring bench pauses at 9 ns as well. Decks with the ring running gained
nothing from longer steps (ring_top, divider, crossing, self-test), and 25 ps in
the ring bench moved the latch clock's duty by 0.4 %, so they keep theirs.

The self-test run takes 3 to 4 iterations a step at about 2.7 ps a step, and a
third of its steps came from the open stub's breakpoints. Ten times the lines'
breakpoint tolerances took a fifth off the run at tt with the same margin, but the
run at ss_hot at code 24 stopped at 251 ns on a femtosecond step, and reltol of
1e-3 stopped the run at tt at 242 ns the same way. The self-test bench keeps its
settings.

The stub is now 40 LC sections a side, which halved the run's timepoints over its
first 60 ns at tt, and the three self-test runs took 37.4 core-minutes in CI
against 53.7. The merged fingers of the drawn cells (below) and steps of at most
50 ps at the burst bench's lowest code brought the whole CI run to 150.0
core-minutes. With the core's delay at 201 ps, steps of at most 10 ps in the
self-test run made the failing case at ss_hot no faster and the run at tt slower,
so the deck keeps 5 ps.

Self-test run stopped on the core's output events
-------------------------------------------------

With the open stub drawn as LC sections, the self-test run at code 24 at ss_hot
stopped at 245.7 ns with "timestep too small" on the VDDD source, and a run with a
100 ohm damping resistor across each section inductor stopped at 251.1 ns. Both
stops fell 210 ps after a rise of CLK_DIV: the clock bridge's 10 ps and the core's
200 ps, at the instant the core's ARM or SIGN output changed. The clock bridge's
event sets a timepoint, the steps stayed at their 5 ps limit between edges, and 40 steps
later the core's output event fell within rounding of a timepoint, where the output
bridge's breakpoint collapsed the step to 1e-23 s. An iteration limit of 50 a step
changed nothing, and 0.1 ohm in series with VDDD moved the stop to 327.8 ns, on
VDDA. With the core's delay at 201 ps both stopped decks ran through to BIST_DONE,
as did the self-test rows at tt and ss_hot. The stop recorded above with ten times
the line's breakpoint tolerances, at 251 ns at ss_hot, came in the same nanosecond.

Simulated devices of the drawn cells
------------------------------------

Magic extracts a device a finger, and the three drawn cells came to 143 devices
(101 in the preamp, 60 of them its tail) against 29 distinct ones. Every finger
costs ngspice a whole PSP evaluation at every iteration, which is most of a run's
time. The top configuration now simulates Magic's extraction with parallel fingers
merged into one device with m and their mean junctions, and the shorted dummies
dropped (layout/merge_fingers.py). The preamp bench at tt gave the same gain,
bandwidth, common mode and current to six digits with either netlist, and an
iteration of the delay deck took 12 % less time. A mismatch sample draws one
offset for the merged device instead of one a finger, with the same sigma for the
whole device, so the offset samples are new draws.
