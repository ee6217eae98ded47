Design review
=============

The plan was read before any design work in four independent passes, each given
only the specification, the locked limits and the plan. Each finding below is a
failing case worked from the kit's models, its standard-cell timing tables and the
process specification, with no simulation. The plan was corrected for each one and
no limit was eased. A second reading of the plan and the specification, also with
no simulation, added the self-test case at the end of the table.

Status is that of the first transistor-level landing. A run named in the fourth
column is a bench of signoff/antslicer.toml, and every figure in the last column is
from the schematic, in the run `signoff run signoff/antslicer.toml` of this release.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 18 12

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Status
   * - 1
     - A static clock buffer and a NAND-NAND-inverter output path were below the
       kit's gate delays, about 560 ps at ss_hot against 350 ps.
     - serious
     - Transmission-gate clock mux with no gate between CLK and the latch. DOUT is
       the SR latch output itself, and its falling edge is pulled down in one stage
       from the inverted opposite latch output.
     - delay bench, printing the mux, latch and SR latch delays for both DOUT edges
     - fixed on the schematic: 300.6 ps at ss_cold, mux 17.3 ps; layout not drawn
       yet (listed)
   * - 2
     - The ring could not reach 2.5 GHz at the slow corners, because its DAC current
       followed the VDDA bias and a bare five-stage ring runs only 2.2 to 2.6 GHz there.
     - serious
     - Ring on a virtual supply from a PMOS DAC referenced on VDDD alone, with a
       full-on leg at the top coarse code.
     - ring bench, top code loaded by the clock mux and the divider
     - fixed on the schematic: top code 2.60 GHz at ss_cold and 2.64 GHz at
       ss_hot, latch clock and divider toggling there; crossing run not done
       yet (listed)
   * - 3
     - An injected offset that followed the bias gave 6.5 to 12.4 mV across corners.
     - serious
     - Switched rppd legs from VDDA and to VSS whose ratio to the termination cancels
       the sheet resistance, so the offset is 10 mV x VDDA / 1.2 V.
     - injector bench, both signs with the line open, 9 to 11 mV
     - still open (listed): 8.991 mV at ss_hot and 11.010 mV at ff_cold, because
       the fixed law lands on 9 and 11 mV at the supply ends
   * - 4
     - An open line beyond the pads wipes out each sign change for a round trip, so
       a good part would fail near 1.5 GHz on a 10 cm board.
     - serious
     - Test condition of at most 2 cm of open stub, each sign held for two divided
       cycles, both far-end cases stated in the datasheet.
     - whole test-mode run with a 2 cm open line
     - not built yet (listed)
   * - 5
     - The sign path settled too late for the checked decision, and the ring's top
       code at ff_cold outran the divider and the logic.
     - serious
     - Two-cycle sign hold, a BIST range up to 3.3 GHz, logic timed at 1.2 ns, and a
       divider that counts at the ring's top code at every corner.
     - divider bench at the top code; flow slack rows
     - divider counts at the top code at every corner; logic not built yet
       (listed)
   * - 6
     - The preamplifier tail had about 0.13 V at ss_cold with an L = 0.5 um pair.
     - moderate
     - Pair L of 0.3 um and a wide tail with at least 50 mV of Vds - Vdsat at ss_cold
       with test mode on.
     - preamp bench, tail headroom row
     - fixed: at least 97 mV (ss_hot); the output common mode is 776 mV at
       ss_hot against the project's 780 mV (listed)
   * - 7
     - Both StrongARM outputs dip together before regeneration, below a NAND2
       threshold at ss_cold, so the held DOUT glitches.
     - moderate
     - The held side is sensed by PMOS pull-ups, which stay off through the dip, and
       the pull-down inverters are sized to stay low through it.
     - delay bench, held output at most 10 % of the supply from its rail
     - fixed: at most 6.2 % (ff_cold)
   * - 8
     - A 5 % source and sink mismatch moved the line common mode by 31 mV and settled
       over 0.3 to 0.6 us.
     - moderate
     - Legs matched within 1 % by resistor ratio, BIST_RST_N released at least 10 us
       after TEST_EN.
     - test-mode bench with the legs 1 % apart each way
     - not built yet (listed)
   * - 9
     - With 100 nF coupling the operating point charged the capacitors to the first
       bit, so half the decisions saw 0 mV.
     - moderate
     - Sources at zero differential through the operating point, 10 nF coupling and
       a 20 mV EMF.
     - channel bench, smallest input difference at least 9.5 mV
     - channel error-free at every corner; the smallest input is 9.39 mV at
       ff_cold, where the termination is low, against 9.5 (listed)
   * - 10
     - Five starved inverters plus a NAND stop stage make six inversions, so the ring
       would not oscillate.
     - moderate
     - The stop gate is one of the five stages, and the stopped ring has defined
       levels.
     - ring bench, started from the stopped state at every code
     - fixed: every code starts at every corner
   * - 11
     - The self-test checks only the last of about eight evaluations of each sign,
       and the SR latch keeps the first success. A slicer whose first evaluation
       after a sign change fails, or that resolves half the time, still raises
       BIST_PASS at a rate where line data would be decided wrongly.
     - serious
     - The self-test must check single decisions. The latch clock is held high while
       SIGN changes and the line settles, then exactly one full-rate reset phase and
       one full-rate evaluation phase pass, the clock is held low, and DOUT is
       sampled.
     - whole test-mode run with a planted first-evaluation failure
     - not built yet (listed)
