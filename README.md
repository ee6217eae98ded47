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

| row | limit | tt | ss_hot | ss_cold | ff_cold | status |
|---|---|---|---|---|---|---|
| delay, clock to DOUT (ps) | at most 350, extracted | 176.7 | 298.0 | 300.6 | 115.3 | met on the schematic; layout not drawn yet |
| channel, wrong decisions of a 10 mV PRBS7 at 1.25 GHz | 0 | 0 | 0 | 0 | 0 | met (channel_typical and channel) |
| decisions compared | at least 200 | 205 | 205 | 205 | 205 | met |
| offset sigma, 50 mismatch samples (mV) | at most 4 | 2.86 | | 3.01 | | met |
| input noise, .noise estimate (mV rms) | at most 1.0 | 0.278 (27 C), 0.359 (125 C) | | | | met |
| supply current at 1.25 GHz, test mode off (mA) | at most 1.0 | 0.501 | | | | met |
| ring, lowest code (GHz) | at most 0.6 | 0.359 | 0.226 | 0.243 | 0.551 | met |
| ring, highest code (GHz) | at least 2.5 | 4.28 | 2.64 | 2.60 | 6.63 | met |
| ring, least coarse overlap (%) | at least 1 | 19.6 | 17.3 | 19.3 | 21.1 | met |
| stretch: wrong decisions at 2.5 GHz | 0, extracted | 0 | | | | met on the schematic, gates nothing |
| model delay against extraction (%) | at most 15 | | | | | not built yet |
| logic bench, reset test, slack, routing | | | | | | not built yet |

The project's own rows, from the design review:

| row | bound | tt | ss_hot | ss_cold | ff_cold | status |
|---|---|---|---|---|---|---|
| clock mux delay (ps) | at most 30 | 9.1 | 14.7 | 17.3 | 7.0 | met |
| held output from its rail (% of VDDA) | at most 10 | 5.1 | 4.9 | 5.2 | 6.2 | met |
| smallest input at the sampling instants (mV) | at least 9.5 | 9.93 | 10.47 | 10.35 | 9.39 | open |
| injected offset, both signs (mV) | 9 to 11 | 10.004 | 8.991 | 8.999 | 11.010 | open |
| preamp gain (V/V) | 3 to 5 | 3.99 | 3.04 | 4.07 | 4.95 | met |
| preamp bandwidth, latch load (GHz) | at least 2 | 3.09 | 2.75 | 2.63 | 3.51 | met |
| preamp output common mode (mV) | at least 780 | 851 | 776 | 836 | 906 | open |
| preamp tail Vds - Vdsat, test mode on (mV) | at least 50 | 182 | 97 | 98 | 270 | met |
| divider miscounts at the ring's top code | 0 | 0 | 0 | 0 | 0 | met |
| latch clock duty over every ring code (%) | 45 to 55 | 43.1 to 47.5 | 42.4 to 47.1 | 47.2 to 52.8 | 43.5 to 47.7 | open (lower bound) |
| ring codes that do not start | 0 | 0 | 0 | 0 | 0 | met |

The open rows stand in signoff/pending with their causes.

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
