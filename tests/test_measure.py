import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import prbs  # noqa: E402

SUPPLY = 1.2


def write_wrdata(path, time, columns):
    data = np.column_stack([x for column in columns for x in (time, column)])
    np.savetxt(path, data)
    return path


def edge_wave(time, times, levels, rise=20e-12):
    """A signal that moves to levels[k] at times[k] with a linear edge."""
    wave = np.full_like(time, levels[0][0])
    for at, (start, end) in zip(times, levels):
        ramp = np.clip((time - at) / rise, 0, 1)
        wave = np.where(time >= at, start + (end - start) * ramp, wave)
    return wave


def square(time, period, delay, high=0.5):
    phase = ((time - delay) % period) / period
    return np.where((time >= delay) & (phase < high), SUPPLY, 0.0)


def test_crossings_of_a_ramp():
    time = np.linspace(0, 1e-9, 1001)
    wave = np.interp(time, [0, 0.2e-9, 0.6e-9, 1e-9], [0, 0, 1.2, 1.2])
    rising = measure.crossings(time, wave, 0.6, +1)
    assert rising == pytest.approx([0.4e-9], abs=1e-13)
    assert len(measure.crossings(time, wave, 0.6, -1)) == 0


def test_crossings_tell_edges_apart():
    time = np.linspace(0, 2e-9, 2001)
    wave = np.interp(time, [0, 0.5e-9, 0.6e-9, 1.5e-9, 1.7e-9], [0, 0, 1.2, 1.2, 0])
    assert measure.crossings(time, wave, 0.6, +1) == pytest.approx([0.55e-9], abs=1e-13)
    assert measure.crossings(time, wave, 0.6, -1) == pytest.approx([1.6e-9], abs=1e-13)


def channel_record(tmp_path, bits, delay=300e-12, flip=(), amplitude=5e-3, weak=None):
    rate, start = 1.25e9, 2e-9
    unit = 1 / rate
    time = np.arange(0, start + (len(bits) + 1) * unit, 2e-12)
    clock = square(time, unit, start + unit / 2)
    sign = np.zeros_like(time)
    for index, bit in enumerate(bits):
        window = (time >= start + index * unit) & (time < start + (index + 1) * unit)
        level = amplitude if weak is None or index != weak[0] else weak[1]
        sign[window] = level if bit else -level
    decided = [bit ^ (index in flip) for index, bit in enumerate(bits)]
    changes = [start + (index + 0.5) * unit + delay for index in range(len(bits))]
    levels, last = [], decided[0]
    for bit in decided:
        levels.append((SUPPLY * last, SUPPLY * bit))
        last = bit
    dout = edge_wave(time, changes, levels)
    columns = [clock, 0.75 + sign, 0.75 - sign, dout, SUPPLY - dout, np.full_like(time, SUPPLY)]
    return write_wrdata(tmp_path / "channel.txt", time, columns)


def test_channel_counts_no_error_on_a_clean_record(tmp_path):
    bits = prbs.prbs7(40)
    path = channel_record(tmp_path, bits)
    figures = measure.channel(path, 1.25e9, 40, 5, 2e-9)
    assert figures["errors"] == 0
    assert figures["decisions"] == 35
    assert figures["min_input_mv"] == pytest.approx(10.0, rel=1e-6)


def test_channel_counts_each_wrong_decision(tmp_path):
    bits = prbs.prbs7(40)
    path = channel_record(tmp_path, bits, flip={7, 20})
    assert measure.channel(path, 1.25e9, 40, 5, 2e-9)["errors"] == 2


def test_channel_catches_an_inverted_output(tmp_path):
    bits = [1 - bit for bit in prbs.prbs7(40)]
    path = channel_record(tmp_path, bits)
    assert measure.channel(path, 1.25e9, 40, 5, 2e-9)["errors"] == 35


def test_channel_reports_the_smallest_input(tmp_path):
    bits = prbs.prbs7(40)
    path = channel_record(tmp_path, bits, weak=(12, 4.5e-3))
    assert measure.channel(path, 1.25e9, 40, 5, 2e-9)["min_input_mv"] == pytest.approx(9.0, rel=1e-6)
    path = channel_record(tmp_path, bits, weak=(30, 4.0e-3))
    assert measure.channel(path, 1.25e9, 40, 5, 2e-9)["min_input_mv"] == pytest.approx(8.0, rel=1e-6)


def test_channel_counts_a_late_decision_as_wrong(tmp_path):
    bits = prbs.prbs7(40)
    path = channel_record(tmp_path, bits, delay=900e-12)
    assert measure.channel(path, 1.25e9, 40, 5, 2e-9)["errors"] > 0


def delay_record(tmp_path, rise_delay, fall_delay, held_sag=0.0):
    period = 800e-12
    time = np.arange(0, 10 * period, 1e-12)
    clock = square(time, period, 0.5 * period)
    latch_clock = square(time, period, 0.5 * period + 20e-12)
    bits = [0, 1, 0, 1, 1, 1, 1, 0, 0, 0]
    edges = 0.5 * period + 20e-12 + np.arange(10) * period
    setb = np.full_like(time, SUPPLY)
    resetb = np.full_like(time, SUPPLY)
    for at, bit in zip(edges, bits):
        window = (time >= at + 100e-12) & (time < at + period / 2)
        (setb if bit else resetb)[window] = 0.0
    changes, levels, last = [], [], 0
    for index, bit in enumerate(bits):
        if bit != last:
            changes.append(0.5 * period + index * period + (rise_delay if bit else fall_delay))
            levels.append((SUPPLY * last, SUPPLY * bit))
            last = bit
    dout = edge_wave(time, changes, levels, rise=2e-12)
    hold = ((time > 4.2 * period) & (time < 7.2 * period)).astype(float)
    dout = dout - held_sag * hold * (time > 5 * period) * (time < 5.1 * period)
    columns = [clock, latch_clock, setb, resetb, dout, SUPPLY - dout, np.full_like(time, SUPPLY), hold]
    return write_wrdata(tmp_path / "delay.txt", time, columns)


def test_delay_takes_the_worse_edge_in_either_order(tmp_path):
    figures = measure.delay(delay_record(tmp_path, 150e-12, 200e-12), 4)
    assert figures["tcq_ps"] == pytest.approx(201, abs=2)
    assert figures["rise_ps"] == pytest.approx(151, abs=2)
    assert figures["fall_ps"] == pytest.approx(201, abs=2)
    figures = measure.delay(delay_record(tmp_path, 240e-12, 130e-12), 4)
    assert figures["tcq_ps"] == pytest.approx(241, abs=2)
    assert figures["fall_ps"] == pytest.approx(131, abs=2)


def test_delay_splits_the_path(tmp_path):
    figures = measure.delay(delay_record(tmp_path, 150e-12, 200e-12), 4)
    assert figures["mux_ps"] == pytest.approx(20, abs=1)
    assert figures["latch_ps"] == pytest.approx(100, abs=2)
    assert figures["sr_ps"] == pytest.approx(81, abs=3)


def test_delay_reports_a_sagging_held_output(tmp_path):
    assert measure.delay(delay_record(tmp_path, 150e-12, 200e-12), 4)["held_pct"] == pytest.approx(0, abs=0.1)
    figures = measure.delay(delay_record(tmp_path, 150e-12, 200e-12, held_sag=0.24), 4)
    assert figures["held_pct"] == pytest.approx(20, abs=0.5)


def test_delay_wants_every_sign_change(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.delay(delay_record(tmp_path, 150e-12, 200e-12), 6)


def test_missing_or_garbled_records_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.channel(tmp_path / "absent.txt", 1.25e9, 40, 5, 2e-9)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0.1 0 0.2\n1e-12 nan\n")
    with pytest.raises(measure.MeasureError):
        measure.delay(garbled, 2)
    short = tmp_path / "short.txt"
    np.savetxt(short, np.zeros((50, 4)))
    with pytest.raises(measure.MeasureError):
        measure.channel(short, 1.25e9, 40, 5, 2e-9)


def test_command_line_fails_on_a_bad_record(tmp_path, capsys):
    assert measure.main(["delay", str(tmp_path / "absent.txt")]) == 1
    assert "measure:" in capsys.readouterr().err


def test_prbs7_has_its_period_and_balance():
    bits = prbs.prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert max(len(run) for run in "".join(map(str, bits[:127])).replace("0", " ").split()) == 7


def test_delay_skips_the_first_cycles_when_asked(tmp_path):
    path = delay_record(tmp_path, 150e-12, 200e-12)
    assert measure.delay(path, 3, skip=2)["tcq_ps"] == pytest.approx(201, abs=2)
    with pytest.raises(measure.MeasureError):
        measure.delay(path, 4, skip=4)
