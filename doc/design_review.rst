Design review
=============

The plan was read before any design work in four independent passes, each given
only the specification, the locked limits and the plan. Each finding below is a
failing case worked from the kit's models, its standard-cell timing tables and the
process specification, with no simulation. The plan was corrected for each one and
no limit was eased. A second reading of the plan and the specification, also with
no simulation, added row 11, and a reading of the first transistor-level landing
against the plan added rows 12 to 19. A reading of the built specification, with
the second ring design and the interleaved mode in the plan, added rows 20 to 28;
rows 20, 21 and 27 belong to the interleaved mode, which is not built yet.

A run named in the fifth column is a bench of signoff/antslicer.toml. Figures in
the last column come from the run `signoff run signoff/antslicer.toml` of this
release, with the preamp, StrongARM and SR latch extracted and the other blocks
on the schematic, or from the crossing runs of doc/crossings.rst where a crossing
is named.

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
     - fixed, extracted: 269.7 ps at ss_cold, mux 18.7 ps
   * - 2
     - The ring could not reach 2.5 GHz at the slow corners, because its DAC current
       followed the VDDA bias and a bare five-stage ring runs only 2.2 to 2.6 GHz
       there.
     - serious
     - Ring on a virtual supply from a PMOS DAC referenced on VDDD alone, with a
       full-on leg at the top coarse code.
     - ring bench, top code loaded by the clock mux and the divider; ring_top bench
       with mismatch; crossings
     - fixed by the second ring (row 22): top code 2.87 GHz at ss_hot and 2.90 GHz
       at ss_cold, and every one of 20 mismatch samples at ss_cold at 2.88 GHz or
       more with the latch clock and the divider following every cycle
   * - 3
     - An injected offset that followed the bias gave 6.5 to 12.4 mV across corners.
     - serious
     - Switched rppd legs from VDDA and to VSS whose ratio to the termination cancels
       the sheet resistance, so the offset is 10 mV x VDDA / 1.2 V.
     - injector bench, both signs with the line open (row 12)
     - fixed: see row 12
   * - 4
     - An open line beyond the pads wipes out each sign change for a round trip, so a
       good part would fail near 1.5 GHz on a 10 cm board.
     - serious
     - Test condition of at most 2 cm of open stub, single decisions, both far-end
       cases stated in the datasheet.
     - whole test-mode run with a 2 cm open line
     - met at tt and ss_hot at code 26 (BIST_PASS high, 9.98 and 8.98 mV at the
       evaluating edges); a 10 cm stub, run once, also passes at tt, because the
       line has two CLK_DIV cycles to settle
   * - 5
     - The sign path settled too late for the checked decision, and the ring's top
       code at ff_cold outran the divider and the logic.
     - serious
     - A BIST range up to 3.3 GHz, logic timed at 1.2 ns, and a divider that counts
       at the ring's top code at every corner.
     - divider bench at the top code; flow slack rows
     - divider counts at the top code at every corner and crossing; the routed logic
       has 0.044 ns of setup and 0.073 ns of hold slack at 1.2 ns and no routing
       violation
   * - 6
     - The preamplifier tail had about 0.13 V at ss_cold with an L = 0.5 um pair.
     - moderate
     - Short pair and a wide tail with at least 50 mV of Vds - Vdsat at ss_cold with
       test mode on.
     - preamp bench, tail headroom and output common mode rows
     - fixed, extracted: headroom 92 mV at least (ss_cold), common mode 798 mV at
       least (ss_hot)
   * - 7
     - Both StrongARM outputs dip together before regeneration, below a NAND2
       threshold at ss_cold, so the held DOUT glitches.
     - moderate
     - The held side is sensed by PMOS pull-ups, which stay off through the dip, and
       the pull-down inverters are sized to stay low through it.
     - delay bench, held output at most 10 % of the supply from its rail
     - fixed, extracted: at most 5.1 % (ff_cold), 9.5 % at the ff_hot_low crossing
   * - 8
     - A 5 % source and sink mismatch moved the line common mode by 31 mV and settled
       over 0.3 to 0.6 us.
     - moderate
     - Legs matched within 1 % by resistor ratio, BIST_RST_N released at least 10 us
       after TEST_EN.
     - injector bench with 20 mismatch samples; test-mode bench
     - met: common-mode shift at most 0.4 mV over 20 samples (tt); with the source or
       sink strips 1 % long the test-mode run passes with the line at 673.8 and
       677.3 mV at ss_cold and 824.9 and 829.2 mV at ff_cold (make test-mode-legs)
   * - 9
     - With 100 nF coupling the operating point charged the capacitors to the first
       bit, so half the decisions saw 0 mV.
     - moderate
     - Sources at zero differential through the operating point and 10 nF coupling
       (row 13 sets the EMF).
     - channel bench, input at the sampling instants
     - fixed: see row 13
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
       and the SR latch keeps the first success, so a slicer that fails its first
       evaluation after a sign change still passes.
     - serious
     - The self-test checks single decisions through a burst gate: one full-rate
       reset phase and one full-rate evaluation phase a check.
     - burst bench; logic bench; test-mode run
     - met: the burst gate passes one reset and one evaluation phase at both codes at
       every corner; the logic bench fails a slicer that keeps its old decision at sign
       changes; the test-mode run passes at code 26 at tt and ss_hot and fails at the
       top code at ss_hot (2.65 GHz), where the channel bench errs at 2.5 GHz
   * - 12
     - The injected offset follows 10 mV x VDDA / 1.2 V, which lands on 9.0 and 11.0
       mV at the supply ends, so a bound of 9 to 11 mV at every corner could not hold
       for any error of the legs.
     - moderate
     - The law is kept, because the tester knows VDDA well. Each sign is bounded to
       9.5 to 10.5 mV at tt and to 2 % of the law at every corner, and to 3 % under
       mismatch.
     - injector bench, both signs at tt, error from the law at every corner, 20
       mismatch samples at tt
     - fixed: 10.004 mV at tt, at most 0.10 % from the law at the corners and 0.45 %
       at the crossings
   * - 13
     - A fixed 20 mV EMF into the 50 ohm sources gave 9.39 mV at the pins at ff_cold
       and 10.47 mV at ss_hot.
     - moderate
     - The delay, channel and fast channel benches find the attenuation of their line
       at their corner by an AC run and scale the pattern for exactly 10 mV at the
       pins.
     - channel bench: 9.5 to 10.5 mV at the sampling instants; delay bench: 9.9 to
       10.1 mV
     - fixed: delay 9.97 to 10.02 mV at every corner; channel 9.93 to 10.06 mV at tt
   * - 14
     - SIGN and a retimed HOLD left the logic on the same edge, so the held decision
       was of the new sign.
     - serious
     - SIGN changes one CLK_DIV cycle after ARM rises, never in the same cycle.
     - logic bench; test-mode run
     - met: the logic bench asserts the order in every case, 0 failures
   * - 15
     - HOLD and FIRE were two bits retimed separately into the ring clock, and the
       flip-flop's unequal edges cut or lost phases at 7 to 13 % of codes.
     - serious
     - One level, ARM, retimed through two ring-clock flip-flops inside the burst
       gate.
     - burst bench over a whole ring period of ARM arrival
     - met: phases 45.7 to 53.5 % at both codes at every corner, no extra or missing
       phase, ARM's rise to the held latch clock at most 1.8 periods
   * - 16
     - DOUT was sampled one CLK_DIV cycle after FIRE, a ring-rate path no timing
       check covered.
     - serious
     - DOUT is sampled on the edge that opens the next check, eight ring periods
       after ARM falls.
     - test-mode run, sampling margin and hold
     - met: 1624 ps (3.6 ring periods) at tt and 2597 ps (3.6) at ss_hot at code 26;
       DOUT held at least 1313 ps after its sampling edge, in the failing case
   * - 17
     - The test-mode run with the logic as transistors would take about an hour.
     - serious
     - The logic runs in Icarus through d_cosim, with the boundary flip-flops as
       transistors.
     - CI run time
     - met: a run took 9 to 16 minutes of one core in CI, which runs code 24 at tt
       and at ss_hot and code 31 at ss_hot
   * - 18
     - Drawing the preamp, StrongARM and SR latch drops their estimated wire loads,
       which stand for the routes between cells, so the extracted delay would read
       fast.
     - moderate
     - The loads of the routes between cells are in the top cell, which is not drawn,
       and the drawn cells keep none of their own.
     - extracted delay and channel runs
     - fixed: route loads of 3, 1.5 and 2 fF a net in the top cell
   * - 19
     - The delay at ss_cold was 300.6 ps on the schematic before any drawn wiring,
       and the ring's top code at ss_cold had thin margin.
     - moderate
     - Faster latch path before drawing (wider StrongARM pair, tail and cross pair,
       lighter inner reset, faster SR pull-down), and a mismatch run of the top code.
     - delay row extracted at every corner; ring_top bench, 20 samples at ss_cold
     - delay fixed: 269.7 ps at ss_cold with the core cells extracted; the top code
       under mismatch is met with the second ring (row 22)
   * - 20
     - Slice B in reset adds about 10 fF to the 62 fF on each preamp output at
       ss_cold, which takes the bandwidth to about 1.9 GHz against the 2 GHz row.
     - serious
     - The preamp is sized once for two latches in both modes.
     - preamp bench with both latches; supply current in both modes
     - open: the interleaved mode is not built
   * - 21
     - The fallen side of the StrongARM resets about 2.5 times slower than the other,
       which couples a differential step onto the preamp outputs while the other
       slice integrates.
     - serious
     - Reset equalisers in the StrongARM, if the kickback row misses with slice B.
     - ilv_kickback at every corner
     - open: the interleaved mode is not built
   * - 22
     - A full-on device in series with every edge of a per-stage starved ring makes
       the top code about 2.5 GHz at ss_cold, and drawn wiring would take it below
       the locked 2.5 GHz.
     - serious
     - Both edges are starved from shared rails, vring and vgnd, each decoupled by a
       MIM capacitor, with a dac leg pair per code and a wide last leg; RING_CLK is a
       plain inverter chain from one stage.
     - ring and ring_top benches on the schematic
     - met on the schematic: top code 2.87 GHz at ss_hot and 2.89 GHz at ss_cold, 2.88 to 2.94 GHz over 20 mismatch samples at ss_cold with no missed latch clock cycle or miscount; RING_CLK 48.0 to 52.2 % and the latch clock 48.1 to 52.7 % over every code and corner, and both within their rows at every crossing since the lower banks' pmos legs were lengthened; the drawn ring is for a later release
   * - 23
     - A level shifter from VDDD into the VDDA clock mux cannot keep the duty, and
       with the supplies parted the ring outran the latch clock.
     - serious
     - The ring, its dac, the burst gate and the divider are on VDDA; CLK_DIV crosses
       to VDDD through a level shifter in the divider, and ARM, SIGN and DOUT cross as
       static-level signals.
     - crossing bench with VDDD at both ends at every corner; test-mode runs with the
       supplies parted
     - met: the 16 crossing rows hold at every corner with VDDD at 1.08 and 1.32 V, and the self-test passes at ss_cold with the supplies parted each way (doc/self_test.rst)
   * - 24
     - CI would take about 290 core-minutes with the interleaved rows, past the
       120-minute limit on a 2-core machine.
     - serious
     - Shorter offset trials, a ring bench that stops each code after six periods,
       the drawn cells simulated with their fingers merged, the self-test's stub as
       LC sections, and each bench's run time in the CI log.
     - a timed whole run on a clean clone
     - met at the bound: the CI run of this release took 28 minutes and 150.0 core-minutes on a clean clone (test mode 37.4, offset 23.2, burst 20.3, ring 20.0, channel 14.5), against 171.5 in the release before. The self-test's stub as LC sections, the core's delay off the step grid and the merged fingers of the drawn cells saved the most (doc/failures.rst); the interleaved rows still need room
   * - 25
     - The burst gate was tuned to the first ring's duty and supply with under 1 %
       of margin.
     - moderate
     - Retune the burst gate for the second ring on VDDA.
     - burst bench at both codes at every corner
     - open at ss_hot: the gate was not retuned after four recorded attempts (doc/failures.rst); its shortest phase is 43.6 % at ss_hot at the top code, where the first fall after ARM's long hold comes late through the clock mux; at the lowest code the phases are 47.7 to 52.1 % at every corner, and ss_cold holds since the ring's legs were changed
   * - 26
     - An nmos side mirrored from the dac gives the dac a DC path, which a top code
       left set in normal mode would turn on.
     - moderate
     - TEST_EN low switches off every dac leg, both rails' switches and the decode;
       the nmos side is a mirror image of the pmos dac, not a current mirror, so it
       has no reference branch.
     - supply-current bench with the top code set and TEST_EN low
     - met: 0.830 mA with the top code set and TEST_EN low, as with code 0
   * - 27
     - At 2.5 Gb/s half a bit after a transition the latch sees about 6.5 mV of the
       10 mV at ss_cold.
     - moderate
     - The interleaved benches print the preamp output difference at each slice's
       sampling instant.
     - ilv_channel's printed figures
     - open: the interleaved mode is not built
   * - 28
     - The first ring's top coarse range ran its upper four codes at bare-stage
       speed, so no code lay between 1.56 and 2.64 GHz at ss_hot.
     - serious
     - Every code has a leg of its own on a thermometer of the fine bits, sized so
       that the codes step evenly up to the top.
     - ring bench, ring_step row at every corner
     - met: the largest step is 10.2 to 11.0 % over the four corners, and 13.7 % at the crossing ff_hot_low (signoff/pending)
