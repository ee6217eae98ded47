Design review
=============

The plan was read before any design work by reviewers who had no part in it and
were given only the requirements and the plan. Each finding below is a failing case
that was worked by hand from the kit's models, its standard-cell timing tables and
the process specification. The plan was corrected for each one and no limit was
eased. A second reading of the plan and the specification added the self-test case
at the end of the table.

Status is that of the first transistor-level landing. A run named in the last column
is a bench of signoff/antslicer.toml; its figures are on the schematic unless the
column says otherwise.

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
     - fixed; delay row met on the schematic, layout still to come
   * - 2
     - The ring could not reach 2.5 GHz at the slow corners, because its DAC current
       followed the VDDA bias and a bare five-stage ring runs only 2.2 to 2.6 GHz there.
     - serious
     - Ring on a virtual supply from a PMOS DAC referenced on VDDD alone, with a
       full-on leg at the top coarse code.
     - ring bench, top code loaded by the clock mux and the divider
     - see the ring rows
   * - 3
     - An injected offset that followed the bias gave 6.5 to 12.4 mV across corners.
     - serious
     - Switched rppd legs from VDDA and to VSS whose ratio to the termination cancels
       the sheet resistance, so the offset is 10 mV x VDDA / 1.2 V.
     - injector bench, both signs with the line open, 9 to 11 mV
     - see the injected rows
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
     - divider built; logic not built yet (listed)
   * - 6
     - The preamplifier tail had about 0.13 V at ss_cold with an L = 0.5 um pair.
     - moderate
     - Pair L of 0.3 um and a wide tail with at least 50 mV of Vds - Vdsat at ss_cold
       with test mode on.
     - preamp bench, tail headroom row
     - see the tail_headroom row
   * - 7
     - Both StrongARM outputs dip together before regeneration, below a NAND2
       threshold at ss_cold, so the held DOUT glitches.
     - moderate
     - The held side is sensed by PMOS pull-ups, which stay off through the dip, and
       the pull-down inverters are sized to stay low through it.
     - delay bench, held output at most 10 % of the supply from its rail
     - see the held_output row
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
     - fixed; channel_input row
   * - 10
     - Five starved inverters plus a NAND stop stage make six inversions, so the ring
       would not oscillate.
     - moderate
     - The stop gate is one of the five stages, and the stopped ring has defined
       levels.
     - ring bench, started from the stopped state at every code
     - see the ring_start row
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
