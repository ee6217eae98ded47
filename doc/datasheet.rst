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
(capacitance only) with every other block as its schematic, "schematic" means every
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
     - comparator path on VDDA; ring, burst gate, divider and logic on VDDD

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

RESULTS

Sensitivity
-----------

The slicer decides correctly when the input difference exceeds its own offset plus
the overdrive that the latch needs to resolve within half a clock period:

.. code-block:: text

    |INP - INN| > |Vos| + Vod(f) + 7.03 vn

where vn is the input-referred noise (7.03 sigma for an error probability of
1e-12). The offset has a sigma of 2.5 mV at tt, so 10 mV leaves 2.5 mV for the
overdrive and the noise of a part at three sigma. SENSITIVITY

Self-test
---------

In test mode the clock mux passes the burst gate's output to the latch instead of
CLK, a current-starved ring clocks the burst gate, the divider and the logic, and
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
above it the logic is not timed. SELFTEST

Curves
------

.. figure:: datasheet_delay.png

   CLK to DOUT delay against the input difference at the pins, extracted channel
   and model, at the four corners (run: RUN).

.. figure:: datasheet_error.png

   Error probability at 10 mV against the clock rate, model, for a part without
   offset and a part at three sigma of offset (run: RUN).

.. figure:: datasheet_ring.png

   Ring frequency against code at the four corners, schematic ring (run: RUN).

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
