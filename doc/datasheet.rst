antslicer datasheet
===================

antslicer is the data slicer of a 1000BASE-X and SGMII receiver on IHP SG13G2. A
continuously biased NMOS pair with rppd loads amplifies the terminated line by
about four ahead of a StrongARM latch, whose outputs set a NAND SR latch. The
channel resolves 10 mV within 350 ps when clocked at 1.25 GHz, from 1.08 to
1.32 V and from -40 to 125 C. A self-test lets a production tester find the
highest clock rate at which the slicer still decides correctly, with slow
instruments only.

Every figure below comes from the run named beside it. "Extracted" means the
preamp, the StrongARM latch and the SR latch as their extracted layouts
(capacitance only, parallel fingers merged) with every other block as its schematic, "schematic" means every
block as its schematic, and "model" means the Python model of doc/model.rst built
from its own block decks at that corner.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - INP, INN
     - input
     - line, AC-coupled off chip, terminated on chip in 100 ohm to 0.625 VDDA
   * - CLK
     - input
     - sampling clock in normal mode, CMOS levels on VDDA, 1.25 GHz
   * - DOUT, DOUT_B
     - output
     - decision and its complement, the SR latch outputs; DOUT is high when INP is
       above INN, and changes once after each rising CLK edge where the decision
       changes
   * - TEST_EN
     - input
     - high selects test mode
   * - COARSE1, COARSE0, FINE2, FINE1, FINE0
     - input
     - ring code, static in a test (code = 8 COARSE + FINE)
   * - BIST_RST_N
     - input
     - low holds the self-test logic in reset
   * - BIST_DONE, BIST_PASS
     - output
     - static flags of the self-test
   * - RING_MON
     - output
     - ring clock divided by 256, for a slow frequency counter
   * - VDDA, VDDD, VSS
     - supply
     - comparator path, ring, burst gate and divider on VDDA; logic on VDDD

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - VDDA, VDDD, each independently
     - 1.08 to 1.32 V
   * - junction temperature
     - -40 to 125 C
   * - CLK rate in normal mode
     - 1.25 GHz
   * - line
     - 50 ohm a side, AC-coupled (10 nF), common mode set on chip
   * - self-test line condition
     - line open beyond the coupling capacitors, open stub at most 2 cm
   * - BIST_RST_N release
     - at least 10 us after TEST_EN rises

Characteristics
---------------

The characteristics are the rows of the specification and of the project, from
the run `signoff run signoff/antslicer.toml` of this release (CI, on a clean clone),
unless another run is named. A figure marked with an asterisk misses its limit and stands in
signoff/pending.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Source
   * - CLK to DOUT delay at 10 mV, 0.75 V common mode (ps)
     - at most 350
     - 153.5
     - 266.3
     - 267.7
     - 97.7
     - extracted
   * - wrong decisions of a 10 mV PRBS7 at 1.25 GHz, 205 decisions
     - 0
     - 0
     - 0
     - 0
     - 0
     - extracted
   * - offset sigma, 50 fixed-seed mismatch samples (mV)
     - at most 4
     - 2.08
     -
     - 2.12
     -
     - extracted
   * - input-referred noise, .noise estimate (mV rms)
     - at most 1.0
     - 0.176 (27 C), 0.225 (125 C)
     -
     -
     -
     - extracted
   * - supply current at 1.25 GHz, test mode off (mA)
     - at most 1.0
     - 0.830
     -
     -
     -
     - extracted
   * - the same, with the ring's top code set (mA)
     - at most 1.0
     - 0.830
     -
     -
     -
     - extracted
   * - ring frequency, lowest code (GHz)
     - at most 0.6
     - 0.365
     - 0.209
     - 0.230
     - 0.570
     - schematic
   * - ring frequency, highest code (GHz)
     - at least 2.5
     - 4.54
     - 2.87
     - 2.89
     - 6.79
     - schematic
   * - largest step between code frequencies, all codes sorted, 0.6 to 2.5 GHz (%)
     - at most 12
     - 10.2
     - 10.5
     - 11.0
     - 10.4
     - schematic
   * - least overlap of adjacent coarse codes (%)
     - at least 1
     - 31.6
     - 31.8
     - 32.9
     - 32.6
     - schematic
   * - model delay against the extracted channel, 2 to 100 mV (%)
     - at most 15
     - 2.41
     - 1.95
     - 3.40
     - 3.05
     - model and extracted
   * - wrong decisions at 2.5 GHz (stretch)
     - 0
     - 0
     -
     -
     -
     - extracted
   * - preamp gain (V/V)
     - 3 to 5
     - 3.96
     - 3.05
     - 4.06
     - 4.90
     - extracted
   * - preamp bandwidth, latch load (GHz)
     - at least 2
     - 2.61
     - 2.31
     - 2.20
     - 2.95
     - extracted
   * - clock mux delay (ps)
     - at most 30
     - 10.2
     - 16.3
     - 18.7
     - 7.8
     - schematic
   * - injected offset from 10 mV x VDDA / 1.2 V (%)
     - at most 2
     - 0.04
     - 0.10
     - 0.01
     - 0.09
     - schematic
   * - latch clock duty over every ring code (%)
     - 45 to 55
     - 48.6 to 51.5
     - 49.9 to 52.7
     - 49.2 to 52.6
     - 48.1 to 52.7
     - schematic
   * - RING_CLK duty over every ring code (%)
     - 47 to 53
     - 48.8 to 52.0
     - 48.2 to 50.6
     - 48.0 to 52.0
     - 48.1 to 52.2
     - schematic
   * - burst gate phases at the lowest and top self-test codes (%)
     - 45 to 55
     - 47.8 to 52.0
     - 43.6* to 51.0
     - 45.2 to 50.2
     - 47.6 to 52.1
     - schematic, open at ss_hot
   * - self-test at code 24: BIST_DONE and BIST_PASS
     - both high
     - high, high (2.31 GHz)
     - high, high (1.46 GHz)
     -
     -
     - extracted, logic in Icarus
   * - self-test sampling margin at code 24 (ps)
     - at least 0
     - 1683
     - 2624
     -
     -
     - extracted, logic in Icarus
   * - self-test, DOUT held after its sampling edge, code 24 (ps)
     - at least 100
     - 6966
     - 11058
     -
     -
     - extracted, logic in Icarus
   * - self-test at the top code, where the channel errs: BIST_DONE and BIST_PASS
     - high, low
     -
     - high, low (2.89 GHz)
     -
     -
     - extracted, logic in Icarus
   * - the same run, DOUT held after its sampling edge (ps)
     - at least 100
     -
     - 1288
     -
     -
     - extracted, logic in Icarus
   * - wrong decisions at 2.5 GHz, below the top code's rate
     - at least 1
     -
     - 107
     -
     -
     - extracted

The routed self-test logic has 0.005 ns of setup slack (slow corner, 1.08 V,
125 C) and 0.065 ns of hold slack (fast corner, 1.32 V, -40 C), with the level
shifter's delay in its clock path, at a 1.2 ns CLK_DIV
period with a 5 % derate, and no routing violation. Its Icarus testbench and reset
test found no failure and no unknown output. Every open row stands in
signoff/pending with its best figure and cause.

Sensitivity
-----------

The slicer decides correctly when the input difference exceeds its own offset plus
the overdrive that the latch needs to resolve within half a clock period:

.. code-block:: text

    |INP - INN| > |Vos| + Vod(f) + 7.03 vn

where vn is the input-referred noise (7.03 sigma for an error probability of
1e-12). The offset has a sigma of 2.08 mV at tt (50 mismatch samples), so 10 mV
leaves 3.8 mV for the overdrive and the noise of a part at three sigma. The offset
testbench finds each sample's threshold after a low decision (INP below INN). The
latch remembers its last decision, and after a high decision the threshold lies
1.1 mV lower at tt without mismatch (one run of the offset testbench with the
earlier decision's sign flipped, made while designing and not kept), close to the
model's memory term (4.46 mV at the latch inputs, 1.13 mV at the line).

From the model at 1.25 GHz the overdrive Vod is 1.13, 0.88, 1.71 and 1.40 mV at
tt, ss_hot, ss_cold and ff_cold, and 7.03 vn is 1.24, 1.65, 1.07 and 0.97 mV, so
the slicer resolves ``|Vos| + 2.4 mV`` at tt and ``|Vos| + 2.8 mV`` at worst (ss_cold).
With 10 mV at the pins the model gives an error probability below 1e-12 up to
3.36 GHz at tt and 1.95 GHz at ss_hot for a part without offset, and up to
1.92 GHz at tt for a part at three sigma of offset. At ss_hot a part at three
sigma (9.0 mV) does not reach 1e-12 at 10 mV at any rate, because its offset, the
overdrive and seven sigma of noise add to 11.5 mV. The model's offset sigma is computed from the
kit's matching coefficients (2.45 mV at tt, 3.00 mV at ss_hot); the mismatch run
of the offset row is the binding figure.

Self-test
---------

In test mode the clock mux passes the burst gate's output to the latch instead of
CLK, a current-starved ring on VDDA clocks the burst gate and the divider, whose
level shifter takes CLK_DIV to the logic on VDDD, and
two switched rppd legs put 10 mV x VDDA / 1.2 V of either sign on the line. Each
check is a single decision at the full ring rate: the latch clock is held high
while the sign changes and the line settles, then the burst gate passes exactly one
reset phase and one evaluation phase, and DOUT is sampled eight ring periods later.
The logic checks 32 decisions against the PRBS7 of signs applied and raises
BIST_PASS with BIST_DONE only if none was wrong.

The procedure is:

1. Leave the line open beyond the coupling capacitors, with at most 2 cm of open
   stub beyond the package. A matched far end halves the injected offset to
   5 mV x VDDA / 1.2 V, and a longer stub holds the input near zero for a round
   trip after each sign change.
2. Raise TEST_EN with BIST_RST_N low, and wait at least 10 us for the line's common
   mode to settle.
3. Set COARSE and FINE, release BIST_RST_N, and wait 167 CLK_DIV cycles (668 ring
   periods, 0.5 us at the lowest code of the range at ss_hot).
4. Read BIST_DONE and BIST_PASS, and measure RING_MON, whose period is 256 ring
   periods.
5. Step the code and repeat. The highest code that passes gives the highest clock
   rate at which the slicer still decides correctly.

The self-test range is the ring's codes up to 3.3 GHz (RING_MON up to 13 MHz);
above it the logic is not timed.

The ring's 32 codes step by at most 11.0 % between neighbouring frequencies, all
codes sorted, from 0.6 to 2.5 GHz at every corner, so the self-test places the
slicer's highest rate within one step. The top code runs at 2.87 GHz at ss_hot
and 2.89 GHz at ss_cold on the schematic, and at 2.88 GHz or more in each of 20
mismatch samples at ss_cold, with the latch clock and the divider following every
cycle.

The test-mode run of the whole top cell on transistors, with the logic in Icarus
and a 2 cm open stub, passes at code 24 at tt (2.31 GHz) and at ss_hot
(1.46 GHz), with DOUT settled 1683 and 2624 ps ahead of its sampling edge and
RING_MON at 256.0 ring periods. It also passes at code 24 at ss_cold with VDDA and
VDDD at opposite ends of their range, each way. At ss_hot the top code
(2.89 GHz) fails, as the channel testbench does at 2.5 GHz there (107 errors in
205 decisions): the StrongARM does not resolve within the evaluation phase, and no
check changes DOUT (doc/self_test.rst).

Curves
------

The pictures are generated by doc/plots.py (`make datasheet`) from the run folders
of a whole run, here the CI run of this release.

.. figure:: datasheet_delay.png

   CLK to DOUT delay against the input difference at the pins, extracted channel
   and model, at the four corners (run: the CI run of this release).

.. figure:: datasheet_error.png

   Error probability at 10 mV against the clock rate, model, for a part without
   offset and a part at three sigma of offset (run: the CI run of this release).

.. figure:: datasheet_ring.png

   Ring frequency against code at the four corners, every code, schematic ring,
   with the 0.6 to 2.5 GHz window of the step row dashed and the 3.3 GHz end of the
   self-test range solid (run: the CI run of this release).

Layout
------

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
     - Picture
   * - preamp
     - 1722
     - preamp.png
   * - strongarm
     - 218
     - strongarm.png
   * - sr_latch
     - 133
     - sr_latch.png

The termination, injector, bias, clock mux, ring, burst gate and divider are not
drawn yet, and the logic is placed and routed on its own by the kit's OpenROAD
flow.
