# antslicer

antslicer is the data slicer of a 1000BASE-X and SGMII receiver on IHP SG13G2. A
continuously biased NMOS pair with rppd loads amplifies the terminated line by about
four ahead of a StrongARM latch, whose outputs set a NAND SR latch. The
preamplifier keeps the latch's kickback off the line, divides the latch's offset and
noise by its gain, and holds the latch inputs near 0.85 V, so the latch starts with
overdrive even on slow, cold silicon. The channel resolves 10 mV within 350 ps when
clocked at 1.25 GHz, from 1.08 to 1.32 V and from -40 to 125 C.

A self-test lets a production tester find the highest clock rate at which the slicer
still decides correctly, with slow instruments only. In test mode a current-starved
ring oscillator clocks the latch one decision at a time through a burst gate,
switched rppd legs put 10 mV of either sign on the line, and SystemVerilog logic on
the ring clock divided by four checks 32 decisions against the signs applied. The
ring starves both its edges from two shared rails centred on half VDDA, and each of
its 32 codes has a leg of its own, so the codes step by at most 12 % from 0.6 to
2.5 GHz and the self-test places the slicer's highest rate within one step.

```
 INP ─┬─ termination ─┬─ preamp ─── strongarm ─── sr_latch ──┬─► DOUT, DOUT_B
 INN ─┘      ▲        │    ▲           ▲                      │
          injector    └─ bias      clock_mux ◄── CLK          │
             ▲ SIGN                    ▲                      │
             │                       burst ◄── ARM            │
             │                         ▲ RING_CLK             │
           bist (logic) ◄── divider ◄──┴── ring ◄── TEST_EN, COARSE, FINE
             │    ▲ CLK_DIV                                    │
             │    └──────────── DOUT (retimed) ◄───────────────┘
             └─► BIST_DONE, BIST_PASS, RING_MON
```

Every analog block is a SPICE subcircuit in cells/, on the kit's sg13_lv devices,
rppd resistors and MIM capacitors. The preamp, the StrongARM latch and the SR latch
are drawn in KLayout from the kit's PCells (layout/), and every bench simulates them
extracted. The benches of the top configuration take Magic's extraction with the
parallel fingers of each device merged into one instance with m (`make simulated`),
which keeps every net and capacitance and cuts the drawn cells from 143 devices to
29 for the simulator. The other blocks stay schematics with estimated wire loads, and the top
cell antslicer only wires the blocks and holds the estimated loads of the routes
between them. The self-test logic is rtl/bist.sv, synthesised, placed and routed
with the kit's standard cells by the stock OpenROAD flow (flow/). In the decks its
three boundary flip-flops are the kit's cells as transistors (cells/bist.spice), and
the rest of it is either the Icarus model of the logic through ngspice's d_cosim
(the test-mode run) or its reset levels (every deck in normal mode, where
BIST_RST_N is low). The datasheet is doc/datasheet.rst.

## Ports

| port | direction | function |
|---|---|---|
| INP, INN | input | line, AC-coupled off chip, terminated on chip in 100 ohm |
| CLK | input | sampling clock in normal mode, 1.25 GHz |
| DOUT, DOUT_B | output | decision and its complement; DOUT is high when INP is above INN |
| TEST_EN | input | high selects test mode |
| COARSE1, COARSE0, FINE2, FINE1, FINE0 | input | ring code, static in a test |
| BIST_RST_N | input | low holds the self-test logic in reset; released at least 10 us after TEST_EN rises |
| BIST_DONE, BIST_PASS | output | static flags of the self-test |
| RING_MON | output | ring clock divided by 256 |
| VDDA, VDDD, VSS | supply | 1.08 to 1.32 V each; the comparator path, ring, burst gate and divider are on VDDA, the logic on VDDD |

## Results

The figures below come from the CI run of this release (`signoff run
signoff/antslicer.toml` on a clean clone), at the corners tt (1.2 V, 27 C), ss_hot
(1.08 V, 125 C), ss_cold (1.08 V, -40 C) and ff_cold (1.32 V, -40 C). In every bench
the preamp, StrongARM and SR latch are their extracted layouts (capacitance only,
fingers merged),
and the termination, injector, bias, clock mux, ring, burst gate and divider are
schematics with estimated wire loads. signoff prints such a row as met "on the
schematic", because not every block of the deck is drawn. The model row compares
the Python model, built from its own block decks at each corner, with the
extracted channel (doc/model.rst). A figure that misses its limit is listed in
signoff/pending.

| row | limit | tt | ss_hot | ss_cold | ff_cold | status |
|---|---|---|---|---|---|---|
| delay, clock to DOUT (ps) | at most 350 | 153.5 | 266.3 | 267.7 | 97.7 | met, core cells extracted |
| channel, wrong decisions of a 10 mV PRBS7 at 1.25 GHz | 0 | 0 | 0 | 0 | 0 | met (channel_typical and channel) |
| decisions compared | at least 200 | 205 | 205 | 205 | 205 | met |
| offset sigma, 50 mismatch samples (mV) | at most 4 | 2.08 | | 2.12 | | met |
| input noise, .noise estimate (mV rms) | at most 1.0 | 0.176 (27 C), 0.225 (125 C) | | | | met |
| supply current at 1.25 GHz, test mode off (mA) | at most 1.0 | 0.830 | | | | met |
| ring, lowest code (GHz) | at most 0.6 | 0.365 | 0.209 | 0.230 | 0.570 | met |
| ring, highest code (GHz) | at least 2.5 | 4.54 | 2.87 | 2.89 | 6.79 | met |
| ring, least coarse overlap (%) | at least 1 | 31.6 | 31.8 | 32.9 | 32.6 | met |
| stretch: wrong decisions at 2.5 GHz | 0 | 0 | | | | met, gates nothing |
| model delay against extraction, 2 to 100 mV (%) | at most 15 | 2.41 | 1.95 | 3.40 | 3.05 | met |
| logic bench failures, reset test unknown outputs | 0 | 0, 0 | | | | met, Icarus |
| setup and hold slack at 1.2 ns, 5 % derate, level shifter in the clock path (ns) | at least 0 | 0.005 (slow), 0.065 (fast) | | | | met, routed |
| routing violations | 0 | 0 | | | | met |

The project's own rows, from the design review:

| row | bound | tt | ss_hot | ss_cold | ff_cold | status |
|---|---|---|---|---|---|---|
| clock mux delay (ps) | at most 30 | 10.2 | 16.3 | 18.7 | 7.8 | met |
| held output from its rail (% of VDDA) | at most 10 | 4.6 | 4.5 | 4.8 | 4.5 | met |
| input at the channel's sampling instants (mV) | 9.5 to 10.5 | 9.93 to 10.06 | 9.92 to 10.06 | 9.92 to 10.06 | 9.93 to 10.06 | met |
| input at the delay bench's sampling instants (mV) | 9.9 to 10.1 | 9.97 to 10.01 | 9.97 to 10.01 | 9.97 to 10.01 | 9.97 to 10.03 | met |
| injected offset, both signs (mV) | 9.5 to 10.5 at tt | 10.004 | | | | met |
| injected offset from 10 mV x VDDA / 1.2 V (%) | at most 2 | 0.04 | 0.10 | 0.01 | 0.09 | met |
| the same, 20 mismatch samples (%) | at most 3 | 0.22 | | | | met |
| preamp gain (V/V) | 3 to 5 | 3.96 | 3.05 | 4.06 | 4.90 | met |
| preamp bandwidth, latch load (GHz) | at least 2 | 2.61 | 2.31 | 2.20 | 2.95 | met |
| preamp output common mode (mV) | at least 780 | 875 | 798 | 854 | 933 | met |
| preamp tail Vds - Vdsat, test mode on (mV) | at least 50 | 182 | 99 | 92 | 268 | met |
| divider miscounts at the ring's top code | 0 | 0 | 0 | 0 | 0 | met |
| supply current with the ring's top code set, test mode off (mA) | at most 1.0 | 0.830 | | | | met |
| latch clock duty over every ring code (%) | 45 to 55 | 48.6 to 51.5 | 49.9 to 52.7 | 49.2 to 52.6 | 48.1 to 52.7 | met |
| RING_CLK duty over every ring code (%) | 47 to 53 | 48.8 to 52.0 | 48.2 to 50.6 | 48.0 to 52.0 | 48.1 to 52.2 | met |
| largest step between code frequencies, all codes sorted, 0.6 to 2.5 GHz (%) | at most 12 | 10.2 | 10.5 | 11.0 | 10.4 | met |
| stretch: highest code on the schematic (GHz) | at least 2.8 | | 2.87 | 2.89 | | met, gates nothing |
| ring codes that do not start | 0 | 0 | 0 | 0 | 0 | met |
| top code, 20 mismatch samples: frequency (GHz) | at least 2.5 (stretch 2.7) | | | 2.88 | | met |
| top code, 20 mismatch samples: latch clock and divider | no miss | | | no miss | | met |
| burst gate phases, lowest and top self-test code (%) | 45 to 55 | 47.8 to 52.0 | 43.6* to 51.0 | 45.2 to 50.2 | 47.6 to 52.1 | open at ss_hot |
| burst gate extra and missing phases, ten ARM falls a code | 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | met |
| burst gate, ARM's rise to the latch clock held high (ring periods) | at most 3 | 1.48 | 2.00 | 2.02 | 0.93 | met |
| supply crossings with VDDD at 1.08 and 1.32 V: CLK_DIV counts, duty 45 to 55 %, levels within 10 % of VDDD; ARM, SIGN and DOUT at full levels; 16 rows | as each row | met | met | met | met | met |
| level shifter delay into the logic's clock pin, both VDDD ends (ps) | 55 to 180 | 92 to 98 | 146 to 165 | 148 to 172 | 61 to 65 | met |
| self-test at code 24, 2 cm open stub: BIST_DONE, BIST_PASS | high | high, high (2.31 GHz) | high, high (1.46 GHz) | | | met |
| self-test sampling margin (ps) | at least 0 | 1683 | 2624 | | | met |
| self-test, DOUT held after its sampling edge (ps) | at least 100 | 6966 | 11058 | | | met |
| RING_MON period over the ring period | 255 to 257 | 256.0 | 256.0 | | | met |
| injected difference at the evaluating edges (mV) | at least 8.5 | 9.98 | 8.98 | | | met |
| self-test at the top code, where the channel errs: BIST_DONE, BIST_PASS | high, low | | high, low (2.89 GHz) | | | met |
| the same run, DOUT held after its sampling edge (ps) | at least 100 | | 1288 | | | met |
| wrong decisions at 2.5 GHz, below that rate | at least 1 | | 107 | | | met |

A figure marked with an asterisk misses its bound. The open rows stand in signoff/pending with their causes and the attempts made. Five planted faults are caught in CI: two circuit slips whose rows fail (short
strips in the undrawn injector, caught by injected_positive_law, and the preamp
loads drawn at half their length, caught by preamp_gain, which also moves the
model's gain), two StrongARM slips caught by its LVS (an uncrossed pair in its
layout and a diode-connected cross pair in its schematic), and a compare against
the previous sign in the logic, caught by the logic bench.

The drawn cells each have a configuration of kind analog with one row on the cell
alone, from `signoff run signoff/CELL.toml` of this release on the extracted layout
as Magic writes it, a device a finger.
Each passes the kit's DRC and LVS, and the project's own check of the latch-up tie
distance and the wide-metal spacing (`make rules`) finds nothing.

| cell | area (um2) | row | bound | worst | where |
|---|---|---|---|---|---|
| preamp | 1722 | gain at 10 MHz, latch load (V/V) | 3 to 5 | 3.05 and 4.90 | ss_hot, ff_cold |
| strongarm | 218 | decision time, 30 mV from the preamp (ps) | at most 180 | 109.6 | ss_hot |
| sr_latch | 133 | worse DOUT edge from a falling latch output (ps) | at most 100 | 75.5 | ss_cold |

The layouts are in doc/preamp.png, doc/strongarm.png and doc/sr_latch.png. Each
block's shortest bench was also run once at the crossings of the ranges (fast and
hot at 1.08 V, passives against transistors, VDDA and VDDD at opposite ends), as
recorded in doc/crossings.rst.

## Using it

The project needs ngspice 45 with Icarus Verilog's libvvp bridge (ivlng) for
d_cosim, Icarus Verilog, Yosys and OpenROAD with the OpenROAD flow scripts in
$FLOW_HOME, the IHP SG13G2 kit under $PDK_ROOT, KLayout, Magic and Netgen, Python 3
with numpy, scipy, matplotlib, pytest and klayout, and the
`signoff` command, which judges every figure against the specification. Only a run
whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item stands in signoff/pending.

The top cell, cells/antslicer.spice, includes cells/bist.spice as
$ROOT/cells/bist.spice, so ngspice needs ROOT set to the project's root, as signoff
sets it for the benches.

    make channel    # the whole channel at tt: 200 decisions of a 10 mV PRBS7 at 1.25 GHz
    make layout     # the drawn cells' GDS under build/gds
    make simulated  # their extracted netlists with fingers merged, as the top-level benches take them
    make test       # unit tests, the layout rule check, then signoff run on every configuration
    make crossings  # each block's shortest bench at the crossings of the ranges, outside CI
    make logic      # the self-test logic's testbench in Icarus (make reset-test, make flow)
    make datasheet  # the datasheet's curves, from the last whole run
    make test-mode-sweep test-mode-long-stub test-mode-parted test-mode-legs  # self-test runs outside CI, recorded in doc/self_test.rst

`make typical` adds the delay and supply-current benches at tt. One bench at one
corner runs with `signoff sim signoff/antslicer.toml BENCH --corner tt`, for example
BENCH = delay, ring, preamp or model, after `make simulated cosim`. The model
testbench takes about one minute of one core a corner. .ci/run installs what CI needs and calls `make test`, which
prints the run time of each bench after each configuration's run
(benches/runtime.py); .ci/run then prints the whole run's wall time and
core-minutes.

## Layout of the project

| path | contents |
|---|---|
| cells/ | one subcircuit a block, and the top cell |
| layout/ | a KLayout script a drawn cell, the rule check (rules.py), the finger merge of the extracted netlists (merge_fingers.py) and the snapshot script |
| benches/ | ngspice testbenches, measure.py (figures from their records), prbs.py (line patterns), runtime.py (run time of each bench) and crossings.toml (the crossing corners) |
| model/ | the Python model of delay and error probability, its command testbench (bench.py) and its ngspice decks (model/decks) |
| rtl/ | the self-test logic, rtl/bist.sv |
| flow/ | the OpenROAD flow script, its configuration and constraints |
| tests/ | unit tests of the measurements, the model, the rule check and the finger merge, the logic's Icarus testbenches (tests/logic), the generated line patterns (tests/cases) and planted faults (tests/faults) |
| signoff/ | the limits of the specification, the configuration, one configuration a drawn cell, and the pending list |
| doc/ | datasheet, design review, design failures, crossings, self-test, model, layout pictures and the datasheet's curves with their script (plots.py) |
