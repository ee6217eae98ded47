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
ring oscillator clocks the latch, switched rppd legs put 10 mV of either sign on the
line, and a TSPC divider clocks the checking logic.

```
 INP ─┬─ termination ─┬─ preamp ─── strongarm ─── sr_latch ──┬─► DOUT, DOUT_B
 INN ─┘      ▲        │    ▲           ▲                      │
          injector    └─ bias      clock_mux ◄── CLK          │
             ▲ SIGN                    ▲ RING_CLK             │
             │                         │                      │
        (self-test logic) ◄── divider ◄┴── ring ◄── TEST_EN, COARSE, FINE
                  ▲ CLK_DIV                                   │
                  └────────────── DOUT ◄──────────────────────┘
```

Every block is a SPICE subcircuit in cells/, on the kit's sg13_lv devices, rppd
resistors and MIM capacitors, with estimated wire loads. The top cell antslicer only
wires them. The self-test logic is not built yet, so SIGN and CLK_DIV are ports of
the top cell for now (see doc/self_test.rst).

## Ports

| port | direction | function |
|---|---|---|
| INP, INN | input | line, AC-coupled off chip, terminated on chip in 100 ohm |
| CLK | input | sampling clock in normal mode, 1.25 GHz |
| DOUT, DOUT_B | output | decision and its complement; DOUT is high when INP is above INN |
| TEST_EN | input | high selects test mode |
| COARSE1, COARSE0, FINE2, FINE1, FINE0 | input | ring code, static in a test |
| SIGN | input | sign of the injected offset (the self-test logic drives it later) |
| CLK_DIV | output | ring clock divided by four (the self-test logic's clock later) |
| VDDA, VDDD, VSS | supply | 1.08 to 1.32 V each; the comparator path is on VDDA, the ring and divider on VDDD |

## Results

All figures below are from the schematic (transistors with estimated wire loads),
from the run `signoff run signoff/antslicer.toml` of this release, at the corners tt
(1.2 V, 27 C), ss_hot (1.08 V, 125 C), ss_cold (1.08 V, -40 C) and ff_cold (1.32 V,
-40 C). Nothing is drawn or extracted yet, and the model is not built yet. A figure
that misses its limit is listed in signoff/pending.

RESULTS_TABLE

## Using it

The project needs ngspice 45, the IHP SG13G2 kit under $PDK_ROOT, Python 3 with
numpy, scipy, matplotlib and pytest, and the `signoff` command, which judges every
figure against the specification. Only a run whose last line reads SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending.

    make channel    # the whole channel at tt: 200 decisions of a 10 mV PRBS7 at 1.25 GHz
    make test       # unit tests of the measurements, then signoff run on every configuration

`make typical` adds the delay and supply-current benches at tt. One bench at one
corner runs with `signoff sim signoff/antslicer.toml BENCH --corner tt`, for example
BENCH = delay, ring or preamp. .ci/run installs what CI needs and calls `make test`.

## Layout of the project

| path | contents |
|---|---|
| cells/ | one subcircuit a block, and the top cell |
| benches/ | ngspice testbenches, measure.py (figures from their records) and prbs.py (line patterns) |
| tests/ | unit tests of the measurements, the generated line patterns (tests/cases) and planted faults (tests/faults) |
| signoff/ | the limits of the specification, the configuration, and the pending list |
| doc/ | design review, design failures, self-test |
