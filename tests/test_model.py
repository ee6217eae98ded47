import math
from pathlib import Path
import sys

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import bench, records, slicer, spice  # noqa: E402

SUPPLY = 1.2


def reference(**changes):
    values = dict(gain=4.0, bandwidth=1e15, tau=20e-12, latch_delay=40e-12, swing=0.6,
                  mux_delay=10e-12, sr_delay=50e-12, memory=2e-3, noise=0.2e-3, offset_sigma=2e-3)
    values.update(changes)
    return slicer.Slicer(**values)


# delay equation

def test_delay_against_hand_value():
    # 10 + 40 + 20 ln(0.6 / (4 x 10 mV - 2 mV)) + 50 = 100 + 20 x 2.75934 ps
    assert reference().delay(10e-3) == pytest.approx(155.18687e-12, rel=1e-6)


def test_delay_catches_a_factor_of_two():
    expected = 155.18687e-12
    assert reference(tau=40e-12).delay(10e-3) > 1.3 * expected
    assert reference(gain=8.0).delay(10e-3) < 0.92 * expected
    assert reference(gain=2.0).delay(10e-3) > 1.08 * expected


def test_delay_grows_by_tau_for_each_factor_of_e():
    model = reference(memory=0.0)
    step = model.delay(10e-3 / math.e) - model.delay(10e-3)
    assert step == pytest.approx(20e-12, rel=1e-6)


def test_either_sign_gives_the_same_delay():
    model = reference()
    assert model.delay(-10e-3) == pytest.approx(model.delay(10e-3), rel=1e-12)


def test_negative_or_zero_latch_input_is_rejected():
    model = reference()
    with pytest.raises(slicer.ModelError):
        model.latch_time(-5e-3)
    with pytest.raises(slicer.ModelError):
        model.delay(0.0)
    # less than the memory never resolves
    with pytest.raises(slicer.ModelError):
        model.latch_time(1e-3)


def test_bad_parameters_are_rejected():
    for name, value in [("gain", -4.0), ("tau", 0.0), ("bandwidth", float("nan")), ("noise", -1e-3)]:
        with pytest.raises(slicer.ModelError):
            reference(**{name: value})


# preamp settling

def test_settling_of_a_sharp_step():
    pole, period, sample = 100e-12, 400e-12, 200e-12
    step = slicer.settled_fraction(pole, period, 0.0, sample, "step")
    alternating = slicer.settled_fraction(pole, period, 0.0, sample, "alternating")
    assert step == pytest.approx(1 - 2 * math.exp(-2), rel=1e-9)
    assert alternating == pytest.approx(1 - 2 * math.exp(-2) / (1 + math.exp(-4)), rel=1e-9)


def test_settling_of_a_ramp():
    pole, period, edge, sample = 50e-12, 800e-12, 100e-12, 150e-12
    half = edge / 2
    expected = 1 - (4 * pole / edge) * math.sinh(half / pole) * math.exp(-sample / pole)
    assert slicer.settled_fraction(pole, period, edge, sample, "step") == pytest.approx(expected, rel=1e-9)


def test_settling_rejects_an_unknown_pattern():
    with pytest.raises(slicer.ModelError):
        slicer.settled_fraction(50e-12, 800e-12, 100e-12, 400e-12, "prbs")


# regeneration fit

def synthetic_sweep(tau, fixed, memory, reach=math.inf, swing=0.6):
    inputs = np.array([4, 5, 7, 10, 14, 20, 30, 50, 100, 200, 400]) * 1e-3
    imbalance = inputs if math.isinf(reach) else reach * np.tanh(inputs / reach)
    return inputs, fixed + tau * np.log(swing / (imbalance - memory))


def test_fit_returns_the_known_tau():
    inputs, times = synthetic_sweep(18e-12, 100e-12, 3e-3, 0.15)
    tau, fixed, memory, reach = slicer.fit_regeneration(inputs, times, 0.6)
    assert tau == pytest.approx(18e-12, rel=0.02)
    assert fixed == pytest.approx(100e-12, rel=0.02)
    assert memory == pytest.approx(3e-3, rel=0.02)
    assert reach == pytest.approx(0.15, rel=0.02)


def test_fit_tells_tau_from_twice_tau():
    inputs, times = synthetic_sweep(36e-12, 100e-12, 3e-3, 0.15)
    tau, _, _, _ = slicer.fit_regeneration(inputs, times, 0.6)
    assert tau == pytest.approx(36e-12, rel=0.02)
    assert abs(tau - 18e-12) > 0.5 * 18e-12


def test_fit_of_a_plain_log_law_finds_no_memory_or_limit():
    inputs, times = synthetic_sweep(20e-12, 80e-12, 0.0)
    tau, _, memory, reach = slicer.fit_regeneration(inputs, times, 0.6)
    assert tau == pytest.approx(20e-12, rel=0.02)
    assert abs(memory) < 0.05e-3
    assert reach > 2.0


def test_straight_line_fit():
    inputs, times = synthetic_sweep(20e-12, 80e-12, 0.0)
    tau, fixed, memory, reach = slicer.fit_regeneration(inputs, times, 0.6, memory=False, limit=False)
    assert (tau, fixed) == (pytest.approx(20e-12, rel=1e-6), pytest.approx(80e-12, rel=1e-6))
    assert memory == 0.0 and math.isinf(reach)


def test_fit_rejects_reversed_sweep():
    inputs, times = synthetic_sweep(20e-12, 80e-12, 0.0)
    with pytest.raises(slicer.ModelError):
        slicer.fit_regeneration(inputs, times[::-1], 0.6, memory=False, limit=False)
    with pytest.raises(slicer.ModelError):
        slicer.fit_regeneration(-inputs, times, 0.6)


# error probability

def test_limited_latch_input():
    model = reference(memory=0.0, linear_range=0.1)
    # 100 mV tanh(400 mV / 100 mV) is 99.93 mV
    assert model.latch_time(0.4) == pytest.approx(40e-12 + 20e-12 * math.log(0.6 / 0.099933), rel=1e-4)
    rate = 1.25e9
    needed = model.required_overdrive(rate) * model.gain
    assert model.latch_time(needed) == pytest.approx(0.5 / rate - model.sr_delay, rel=1e-9)


def test_required_overdrive_against_hand_value():
    model = reference()
    # half a period at 1.25 GHz is 400 ps, less t_fixed of 90 ps, over tau of 20 ps
    expected = (0.6 * math.exp(-310 / 20) + 2e-3) / 4
    assert model.required_overdrive(1.25e9) == pytest.approx(expected, rel=1e-9)


def test_offset_counts_against_the_overdrive_for_either_sign():
    model = reference()
    clean = model.overdrive(1.25e9, 10e-3)
    assert model.overdrive(1.25e9, 10e-3, 3e-3) == pytest.approx(clean - 3e-3, rel=1e-9)
    assert model.overdrive(1.25e9, 10e-3, -3e-3) == pytest.approx(clean - 3e-3, rel=1e-9)
    assert model.overdrive(1.25e9, -10e-3) == pytest.approx(clean, rel=1e-9)


def test_error_probability_at_seven_sigma():
    model = reference(bandwidth=1e15)
    overdrive = model.overdrive(1.25e9, 10e-3)
    tail = slicer.stats.norm.isf(1e-12)
    quiet = reference(noise=overdrive / tail)
    assert quiet.error_probability(1.25e9, 10e-3) == pytest.approx(1e-12, rel=1e-6)


def test_fastest_clock_meets_the_target_there():
    model = reference(bandwidth=3e9)
    rate = model.fastest_clock(10e-3)
    assert 0.1e9 < rate < 4e9
    assert model.error_probability(0.99 * rate, 10e-3) < 1e-12 < model.error_probability(1.01 * rate, 10e-3)
    assert model.fastest_clock(10e-3, offset=3 * model.offset_sigma) < rate


def test_fastest_clock_is_zero_when_the_offset_takes_the_input():
    assert reference().fastest_clock(10e-3, offset=10e-3) == 0.0


def test_pair_offset_from_the_coefficient():
    # 3.9 mV um over sqrt(17.6 um2), times sqrt(2) for a pair
    assert slicer.pair_offset(70.4, 0.25, 3.9e-3) == pytest.approx(1.3147e-3, rel=1e-4)


# decisions read from a record

def channel_record(pattern, delay_rise, delay_fall, reverse=False):
    time = np.arange(0, pattern.stop, 1e-12)
    clock = np.zeros_like(time)
    dout = np.zeros_like(time)
    level = 0.0
    for index, instant in enumerate(pattern.clock_instants()):
        clock = np.where((time >= instant) & (time < instant + pattern.period / 2), SUPPLY, clock)
        sign = 1 if pattern.levels[index] > 0 else -1
        if reverse:
            sign = -sign
        change = instant + (delay_rise if sign > 0 else delay_fall)
        level = SUPPLY if sign > 0 else 0.0
        dout = np.where(time >= change, level, dout)
    bit = np.clip(((time - pattern.start) // pattern.period).astype(int), 0, len(pattern.levels) - 1)
    difference = np.asarray(pattern.levels)[bit]
    waves = {"clk": clock, "latch_clk": np.roll(clock, 10), "setb": np.full_like(time, SUPPLY),
             "resetb": np.full_like(time, SUPPLY), "dout": dout, "dout_b": SUPPLY - dout,
             "vdda": np.full_like(time, SUPPLY), "inp": difference / 2, "inn": -difference / 2,
             "outp": 2 * difference, "outn": -2 * difference}
    return time, waves


@pytest.mark.parametrize("rise, fall", [(150e-12, 120e-12), (120e-12, 150e-12)])
def test_channel_delay_takes_the_worse_edge(rise, fall):
    pattern = records.stepped([2e-3, 10e-3])
    time, waves = channel_record(pattern, rise, fall)
    measured = bench.channel_delays(time, waves, pattern)
    assert measured["delay"] == pytest.approx([150e-12, 150e-12], abs=2e-12)
    assert measured["pins"] == pytest.approx([2e-3, 10e-3], rel=1e-6)


@pytest.mark.parametrize("rise, fall", [(150e-12, 120e-12), (120e-12, 150e-12)])
def test_latch_step_takes_the_slower_decision(rise, fall):
    amplitudes = [2e-3, 5e-3, 10e-3, 20e-3, 50e-3]
    pattern = records.stepped(amplitudes)
    time, waves = channel_record(pattern, rise, fall)
    steps = bench.latch_steps(time, waves, pattern, amplitudes)
    assert steps["decision"] == pytest.approx([140e-12] * 5, abs=2e-12)
    assert steps["inputs"] == pytest.approx(4 * np.array(amplitudes), rel=1e-6)
    assert steps["unresolved"] == []


def test_latch_step_not_followed_is_left_out():
    amplitudes = [2e-3, 5e-3, 10e-3, 20e-3, 50e-3, 100e-3]
    pattern = records.stepped(amplitudes)
    time, waves = channel_record(pattern, 150e-12, 150e-12)
    # hold DOUT through the first step, as a latch whose memory keeps its decision
    held = time < pattern.start + (pattern.measured[0][-1] + 1) * pattern.period
    waves["dout"] = np.where(held, SUPPLY, waves["dout"])
    steps = bench.latch_steps(time, waves, pattern, amplitudes)
    assert steps["unresolved"] == [2e-3]
    assert len(steps["inputs"]) == 5


def test_reversed_output_is_a_failure():
    pattern = records.stepped([2e-3, 10e-3])
    time, waves = channel_record(pattern, 150e-12, 150e-12, reverse=True)
    with pytest.raises(spice.SimulationError):
        bench.channel_delays(time, waves, pattern)


def test_stepped_pattern_alternates_and_measures_later_bits():
    pattern = records.stepped([1e-3, 5e-3], bits_each=3, lead=2)
    assert pattern.levels == [1e-3, -1e-3, 1e-3, -1e-3, 1e-3, -5e-3, 5e-3, -5e-3]
    assert pattern.measured == [[3, 4], [6, 7]]
    assert pattern.source().startswith("vpattern pattern 0 dc 0 ac 1 pwl(")


# ngspice output

def test_figures_are_read():
    text = "noise\ngain = 3.96\nbw_ghz = 2.61\n"
    assert spice.figures(text, ["gain", "bw_ghz"]) == {"gain": 3.96, "bw_ghz": 2.61}


@pytest.mark.parametrize("text", ["gain = 3.96\n", "gain = 3.96\nbw_ghz = 2.6x\n", "gain = 3.96\nbw_ghz = nan\n",
                                  "gain = 3.96\nbw_ghz = $&bw_ghz\n", ""])
def test_missing_or_garbled_figures_raise(text):
    with pytest.raises(spice.SimulationError):
        spice.figures(text, ["gain", "bw_ghz"])


def test_error_lines_are_found():
    assert spice.failures("Error: measure  gain  (FIND) : out of interval\n")
    assert spice.failures("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n")
    assert not spice.failures("Note: Simulation executed from .control section\n")


def test_missing_or_short_record_raises(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.load(tmp_path / "absent.txt", ["clk"])
    short = tmp_path / "short.txt"
    short.write_text("0 1 0 2\n1e-12 1 1e-12 2\n")
    with pytest.raises(spice.SimulationError):
        spice.load(short, ["clk", "dout"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(f"{k}e-12 1 {k}e-12 x" for k in range(20)))
    with pytest.raises(spice.SimulationError):
        spice.load(garbled, ["clk", "dout"])


def test_deck_placeholders_must_all_be_filled(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.write_deck("latch.sp", tmp_path, {"header": "h", "netlist": "n"})


def test_a_failing_deck_raises(tmp_path):
    good = tmp_path / "good.sp"
    good.write_text("divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nlet half = v(b)\n"
                    "echo \"half = $&half\"\n.endc\n.end\n")
    assert spice.run(good, ["half"]) == {"half": pytest.approx(0.5)}
    bad = tmp_path / "bad.sp"
    bad.write_text("divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nlet half = v(nowhere)\n"
                   "echo \"half = $&half\"\n.endc\n.end\n")
    with pytest.raises(spice.SimulationError):
        spice.run(bad, ["half"])


def test_bench_outside_signoff_exits_non_zero(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main() == 1
