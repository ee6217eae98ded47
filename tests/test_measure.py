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
    path = channel_record(tmp_path, bits, weak=(12, 5.4e-3))
    figures = measure.channel(path, 1.25e9, 40, 5, 2e-9)
    assert figures["max_input_mv"] == pytest.approx(10.8, rel=1e-6)
    assert figures["min_input_mv"] == pytest.approx(10.0, rel=1e-6)


def test_channel_counts_a_late_decision_as_wrong(tmp_path):
    bits = prbs.prbs7(40)
    path = channel_record(tmp_path, bits, delay=900e-12)
    assert measure.channel(path, 1.25e9, 40, 5, 2e-9)["errors"] > 0


def delay_record(tmp_path, rise_delay, fall_delay, held_sag=0.0, inputs=None):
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
    # the line carries 10 mV, or the given amplitude a cycle, of the sign of the next bit
    amplitude = np.full(len(bits), 10e-3) if inputs is None else np.asarray(inputs)
    difference = np.zeros_like(time)
    for index, (bit, level) in enumerate(zip(bits, amplitude)):
        window = (time >= index * period) & (time < (index + 1) * period)
        difference[window] = level if bit else -level
    columns = [clock, latch_clock, setb, resetb, dout, SUPPLY - dout, np.full_like(time, SUPPLY), hold,
               0.75 + difference / 2, 0.75 - difference / 2]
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


def test_delay_reports_the_input_at_the_sampling_instants(tmp_path):
    figures = measure.delay(delay_record(tmp_path, 150e-12, 200e-12), 4)
    assert figures["input_min_mv"] == pytest.approx(10.0, rel=1e-6)
    assert figures["input_max_mv"] == pytest.approx(10.0, rel=1e-6)
    levels = [10e-3] * 10
    levels[3], levels[6] = 9.5e-3, 10.8e-3
    figures = measure.delay(delay_record(tmp_path, 150e-12, 200e-12, inputs=levels), 4)
    assert figures["input_min_mv"] == pytest.approx(9.5, rel=1e-6)
    assert figures["input_max_mv"] == pytest.approx(10.8, rel=1e-6)
    levels[3], levels[6] = 10.8e-3, 9.5e-3
    figures = measure.delay(delay_record(tmp_path, 150e-12, 200e-12, inputs=levels), 4)
    assert figures["input_min_mv"] == pytest.approx(9.5, rel=1e-6)
    assert figures["input_max_mv"] == pytest.approx(10.8, rel=1e-6)


def test_delay_fails_a_missed_sign_change(tmp_path):
    figures = measure.delay(delay_record(tmp_path, 150e-12, 200e-12), 6)
    assert figures["missed_edges"] == 2
    assert figures["tcq_ps"] == pytest.approx(800, abs=1)


def test_delay_fails_an_output_that_never_falls(tmp_path):
    record = delay_record(tmp_path, 150e-12, 200e-12)
    data = np.loadtxt(record)
    stuck = np.maximum(data[:, 9], SUPPLY * (data[:, 0] > 1.5 * 800e-12))
    data[:, 9], data[:, 11] = stuck, SUPPLY - stuck
    np.savetxt(record, data)
    figures = measure.delay(record, 2)
    assert figures["fall_ps"] == pytest.approx(800, abs=1)
    assert figures["tcq_ps"] == pytest.approx(800, abs=1)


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
    late = measure.delay(path, 4, skip=4)
    assert late["missed_edges"] >= 1
    assert late["tcq_ps"] == pytest.approx(800, abs=1)


def divider_record(tmp_path, ring_period, count_every, cycles=20):
    time = np.arange(0, cycles * 4 * ring_period + 5e-9, 2e-12)
    ring = square(time, ring_period, 1e-9)
    divided = square(time, count_every * ring_period, 1e-9 + 20e-12)
    return write_wrdata(tmp_path / "divider.txt", time, [ring, divided, np.full_like(time, SUPPLY), np.full_like(time, SUPPLY)])


def test_divider_counts_four_ring_cycles(tmp_path):
    path = divider_record(tmp_path, 200e-12, 4)
    figures = measure.divider(path, 2e-9, 8)
    assert figures["errors"] == 0
    assert figures["ring_ghz"] == pytest.approx(5.0, rel=1e-3)


def test_divider_catches_a_divide_by_two(tmp_path):
    path = divider_record(tmp_path, 200e-12, 2)
    figures = measure.divider(path, 2e-9, 8)
    assert figures["errors"] == figures["cycles"]


def test_divider_wants_enough_cycles(tmp_path):
    path = divider_record(tmp_path, 200e-12, 4, cycles=4)
    with pytest.raises(measure.MeasureError):
        measure.divider(path, 2e-9, 8)


def ring_folder(tmp_path, periods, duty=0.5, stopped_ua=0.0, dead=(), ring_duty=0.5):
    """One record a code: a ring clock of the given period and a latch clock of the given duty."""
    for code, period in enumerate(periods):
        time = np.arange(0, 24e-9, 2e-12)
        if code in dead:
            ring = np.full_like(time, SUPPLY)
            latch = np.full_like(time, SUPPLY)
        else:
            ring = square(time, period, 2e-9, high=ring_duty)
            latch = square(time, period, 2.05e-9, high=duty)
        current = np.where(time < 2e-9, -stopped_ua * 1e-6, -300e-6)
        write_wrdata(tmp_path / f"ring_{code}.txt", time,
                     [ring, latch, current, np.full_like(time, SUPPLY), np.full_like(time, SUPPLY)])
    return tmp_path


def coarse_periods(ranges):
    """Periods for four coarse codes of eight fine codes, each spanning (low, high) in GHz."""
    return [1e-9 / f for low, high in ranges for f in np.linspace(low, high, 8)]


def test_ring_range_and_overlap(tmp_path):
    folder = ring_folder(tmp_path, coarse_periods([(0.4, 0.8), (0.6, 1.4), (1.2, 2.4), (2.2, 4.0)]))
    figures = measure.ring(folder, 10e-9)
    assert figures["fmin_ghz"] == pytest.approx(0.4, rel=2e-3)
    assert figures["fmax_ghz"] == pytest.approx(4.0, rel=2e-3)
    assert figures["overlap_pct"] == pytest.approx(100 * (2.4 - 2.2) / 2.2, abs=0.5)


def test_ring_overlap_takes_the_least_pair_in_either_order(tmp_path):
    folder = ring_folder(tmp_path, coarse_periods([(0.4, 0.8), (0.76, 1.4), (1.2, 2.4), (2.0, 4.0)]))
    figures = measure.ring(folder, 10e-9)
    assert figures["overlap_pct"] == pytest.approx(100 * (0.8 - 0.76) / 0.76, abs=0.5)
    assert figures["dead_codes"] == 0
    assert figures["duty_min_pct"] == pytest.approx(50, abs=1)


def test_ring_overlap_goes_negative_on_a_gap(tmp_path):
    folder = ring_folder(tmp_path, coarse_periods([(0.4, 0.8), (1.0, 1.4), (1.2, 2.4), (2.0, 4.0)]))
    figures = measure.ring(folder, 10e-9)
    assert figures["overlap_pct"] == pytest.approx(100 * (0.8 - 1.0) / 1.0, abs=0.5)


def test_ring_counts_dead_codes_and_stopped_current(tmp_path):
    folder = ring_folder(tmp_path, coarse_periods([(0.4, 0.8), (0.7, 1.4), (1.2, 2.4), (2.0, 4.0)]),
                         stopped_ua=3.0, dead=(0, 31))
    figures = measure.ring(folder, 10e-9)
    assert figures["dead_codes"] == 2
    assert figures["stopped_ua"] == pytest.approx(3.0, rel=1e-3)
    assert figures["fmin_ghz"] > 0.4
    assert figures["overlap_pct"] == -100.0


def test_ring_duty_of_a_skewed_clock(tmp_path):
    folder = ring_folder(tmp_path, coarse_periods([(0.4, 0.8), (0.7, 1.4), (1.2, 2.4), (2.0, 4.0)]), duty=0.7)
    figures = measure.ring(folder, 10e-9)
    assert figures["duty_max_pct"] == pytest.approx(70, abs=1.5)
    assert figures["duty_min_pct"] == pytest.approx(70, abs=1.5)


def test_ring_fails_on_a_missing_code(tmp_path):
    folder = ring_folder(tmp_path, coarse_periods([(0.4, 0.8), (0.7, 1.4), (1.2, 2.4), (2.0, 4.0)]))
    (folder / "ring_17.txt").unlink()
    with pytest.raises(measure.MeasureError):
        measure.ring(folder, 10e-9)


def ring_top_record(tmp_path, period, latch_low=0.0, count_every=4, stop_after=None):
    time = np.arange(0, 16e-9, 1e-12)
    ring = square(time, period, 2e-9)
    latch = np.where(square(time, period, 2.02e-9) > 0, SUPPLY, latch_low)
    if stop_after is not None:
        latch = np.where(time > stop_after, SUPPLY, latch)
    divided = square(time, count_every * period, 2.01e-9)
    return write_wrdata(tmp_path / "ring_top.txt", time,
                        [ring, latch, divided, np.full_like(time, SUPPLY), np.full_like(time, SUPPLY)])


def test_ring_top_frequency_and_a_clean_clock(tmp_path):
    figures = measure.ring_top(ring_top_record(tmp_path, 1 / 2.6e9), 6e-9, 10)
    assert figures["fmax_ghz"] == pytest.approx(2.6, rel=2e-3)
    assert figures["latch_misses"] == 0
    assert figures["divider_errors"] == 0
    assert measure.ring_top(ring_top_record(tmp_path, 1 / 1.3e9), 6e-9, 10)["fmax_ghz"] == pytest.approx(1.3, rel=2e-3)


def test_ring_top_catches_a_latch_clock_that_only_wobbles(tmp_path):
    figures = measure.ring_top(ring_top_record(tmp_path, 1 / 2.6e9, latch_low=0.5), 6e-9, 10)
    assert figures["latch_misses"] in (24, 25)
    figures = measure.ring_top(ring_top_record(tmp_path, 1 / 2.6e9, stop_after=11e-9), 6e-9, 10)
    assert 10 <= figures["latch_misses"] <= 14


def test_ring_top_catches_a_divide_by_two(tmp_path):
    figures = measure.ring_top(ring_top_record(tmp_path, 1 / 2.6e9, count_every=2), 6e-9, 10)
    assert figures["divider_errors"] > 5


def test_ring_top_wants_enough_edges(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.ring_top(ring_top_record(tmp_path, 1 / 0.5e9), 6e-9, 10)
    with pytest.raises(measure.MeasureError):
        measure.ring_top(tmp_path / "absent.txt", 6e-9, 10)


def burst_record(path, period=400e-12, low=0.5, passed=1, runt=None, weak=None, swap=False,
                 step=1 / 9, falls=10):
    """Ring clock, ARM falls stepping through the ring phase, and the latch clock's burst.

    Each burst starts at the third ring rise after ARM falls and passes `passed` ring
    periods, with the low phase `low` of a period, then the latch clock is held low
    until 1.5 periods after ARM rises.
    """
    cycle = (9 + step) * period
    start = 5 * period + 0.3 * period
    end = start + falls * cycle
    time = np.arange(0, end, period / 400)
    ring = square(time, period, 0.0)
    arm = np.full_like(time, SUPPLY)
    changes, levels = [], []
    for index in range(falls):
        fall = start + index * cycle
        rise = fall + 5.5 * period
        arm[(time >= fall) & (time < rise)] = 0.0
        first = (np.floor(fall / period) + 3) * period
        for count in range(passed):
            begin = first + count * period
            changes += [begin, begin + low * period]
            levels += [(SUPPLY, 0.0), (0.0, SUPPLY)]
        changes.append(first + passed * period)
        levels.append((SUPPLY, 0.0))
        changes.append(rise + 1.5 * period)
        levels.append((0.0, SUPPLY))
    latch = edge_wave(time, changes, levels, rise=period / 40)
    if runt is not None:
        # a short high pulse in the first held-low stretch
        at = (np.floor(start / period) + 3 + passed) * period + 0.5 * period
        latch = np.where((time >= at) & (time < at + runt), SUPPLY, latch)
    if weak is not None:
        # the first passed high phase reaches only this share of the supply
        first = (np.floor(start / period) + 3) * period
        window = (time >= first + low * period) & (time < first + 1.05 * period)
        latch = np.where(window, np.minimum(latch, weak * SUPPLY), latch)
    if swap:
        latch = SUPPLY - latch
    supply = np.full_like(time, SUPPLY)
    return write_wrdata(path, time, [arm, latch, ring, supply, supply])


def burst_folder(tmp_path, **top):
    burst_record(tmp_path / "burst_low.txt", period=2.8e-9)
    burst_record(tmp_path / "burst_top.txt", **top)
    return tmp_path


def test_burst_of_one_period(tmp_path):
    figures = measure.burst(burst_folder(tmp_path), 10)
    assert figures["phases_min_pct"] == pytest.approx(50, abs=0.5)
    assert figures["phases_max_pct"] == pytest.approx(50, abs=0.5)
    assert figures["extra_phases"] == 0
    assert figures["missing_phases"] == 0
    assert figures["falls"] == 10
    assert figures["arrival_gap_pct"] == pytest.approx(100 / 9, abs=0.5)
    assert figures["hold_periods"] == pytest.approx(1.5, abs=0.05)
    assert figures["rate_ghz"] == pytest.approx(2.5, rel=1e-3)
    assert figures["low_ghz"] == pytest.approx(1 / 2.8, rel=1e-3)


def test_burst_counts_an_extra_period(tmp_path):
    figures = measure.burst(burst_folder(tmp_path, passed=2), 10)
    assert figures["extra_phases"] == 20
    assert figures["missing_phases"] == 0


def test_burst_of_half_rate_phases(tmp_path):
    figures = measure.burst(burst_folder(tmp_path, period=800e-12), 10)
    assert figures["top_min_pct"] == pytest.approx(50, abs=0.5)
    assert figures["rate_ghz"] == pytest.approx(1.25, rel=1e-3)


def test_burst_reports_a_short_phase(tmp_path):
    figures = measure.burst(burst_folder(tmp_path, low=0.4), 10)
    assert figures["phases_min_pct"] == pytest.approx(40, abs=0.5)
    assert figures["phases_max_pct"] == pytest.approx(60, abs=0.5)
    assert figures["top_min_pct"] == pytest.approx(40, abs=0.5)
    assert figures["low_min_pct"] == pytest.approx(50, abs=0.5)


def test_burst_counts_a_runt(tmp_path):
    figures = measure.burst(burst_folder(tmp_path, runt=40e-12), 10)
    # the held low is cut in two: the stretch before the runt and the runt itself
    assert figures["extra_phases"] == 2
    assert figures["missing_phases"] == 0
    figures = measure.burst(burst_folder(tmp_path, weak=0.7), 10)
    assert figures["extra_phases"] == 1
    assert figures["missing_phases"] == 1


def test_burst_catches_a_swapped_clock(tmp_path):
    figures = measure.burst(burst_folder(tmp_path, swap=True), 10)
    assert figures["hold_periods"] == 99
    assert figures["missing_phases"] >= 10


def test_burst_fails_a_code_that_passes_no_phase(tmp_path):
    figures = measure.burst(burst_folder(tmp_path, passed=0), 10)
    assert figures["phases_min_pct"] == 0
    assert figures["phases_max_pct"] == 100
    assert figures["low_min_pct"] == pytest.approx(50, abs=0.5)
    assert figures["missing_phases"] == 20


def test_burst_catches_a_gap_in_the_arrival_phases(tmp_path):
    figures = measure.burst(burst_folder(tmp_path, step=0.02), 10)
    assert figures["arrival_gap_pct"] == pytest.approx(82, abs=1)


def test_burst_fails_a_missing_or_short_record(tmp_path):
    burst_record(tmp_path / "burst_low.txt")
    with pytest.raises(measure.MeasureError):
        measure.burst(tmp_path, 10)
    burst_record(tmp_path / "burst_top.txt", falls=6)
    with pytest.raises(measure.MeasureError):
        measure.burst(tmp_path, 10)
    assert measure.main(["burst", str(tmp_path)]) == 1


def crossing_record(tmp_path, analog=1.32, logic=1.08, top_count=4, duty_skew=0.0, wrong_capture=None,
                    armb_low=0.0, positive=1.0, switch_low=0.0, static=1e-9, stop=11e-9, length=13.5e-9):
    """A crossing record with VDDA and VDDD parted and every figure known.

    The ring runs at 3.33 GHz and the top-rate ring at 6.67 GHz from 0.5 ns, the latter
    stopping at stop. q2b has 45 % duty, and CLK_DIV rises 100 ps (60 ps at the top rate)
    after q2b and falls 160 ps (90 ps) after it, so its duty is 50 % unless skewed.
    """
    time = np.arange(0, length, 1e-12)
    start, cycle = 0.5e-9, 1.2e-9

    def divided(period, count, rise, fall, duty, level, until=None):
        phase = np.mod(time - start - 20e-12, count * period)
        q2b = np.where((time > start) & (phase < 0.45 * count * period), analog, 0.0)
        clk = np.where((time > start) & (phase >= rise) & (phase < 0.45 * count * period + fall + duty), level, 0.0)
        if until is not None:
            q2b = np.where(time < until, q2b, 0.0)
            clk = np.where(time < until, clk, 0.0)
        return q2b, clk

    ring = np.where(time > start, square(time, 300e-12, start) / SUPPLY * analog, 0.0)
    q2b, clk_div = divided(300e-12, 4, 100e-12, 160e-12, duty_skew, logic)
    ring_top = np.where(time < stop, square(time, 150e-12, start) / SUPPLY * analog, 0.0)
    q2b_top, clk_div_top = divided(150e-12, top_count, 60e-12, 90e-12, 0.0, logic, until=stop)
    i_shift = np.where(time > stop + 0.3e-9, -static, -1e-4)

    # arm flips at every CLK_DIV rise, dout is launched 200 ps after one and sampled on the next
    edges = measure.crossings(time, clk_div, logic / 2, +1)
    count = np.searchsorted(edges, time)
    arm = np.where(count % 2 == 1, logic, 0.0)
    armb = np.where(arm > 0, armb_low * analog, analog)
    launched = np.searchsorted(edges + 200e-12, time)
    dout = np.where(launched % 2 == 1, analog, 0.0)
    sampled = np.searchsorted(edges + 150e-12, time)
    values = np.array([k % 2 == 1 for k in range(len(edges) + 2)])
    if wrong_capture is not None:
        values[wrong_capture] = ~values[wrong_capture]
    dout_sampled = np.where(values[np.maximum(sampled - 1, 0)] & (sampled > 0), logic, 0.0)

    # sign: high from 3 ns for 2.4 ns, then low, twice over
    high = (np.mod(time - 3e-9, 4.8e-9) < 2.4e-9) & (time >= 3e-9)
    sign = np.where(high, logic, 0.0)
    law = 10e-3 * analog / 1.2
    difference = np.where(high, positive * law, -law)
    inp, inn = 0.75 + difference / 2, 0.75 - difference / 2
    source_inp_b = np.where(high, switch_low * analog, analog)
    sink_inn = np.where(high, analog, 0.0)
    source_inn_b = np.where(high, analog, 0.0)
    sink_inp = np.where(high, 0.0, analog)

    columns = [ring, q2b, clk_div, dout, dout_sampled, arm, armb, sign, inp, inn,
               source_inp_b, source_inn_b, sink_inp, sink_inn, ring_top, q2b_top, clk_div_top,
               i_shift, np.full_like(time, analog), np.full_like(time, logic)]
    return write_wrdata(tmp_path / "crossing.txt", time, columns)


def test_crossing_of_a_clean_record(tmp_path):
    figures = measure.crossing(crossing_record(tmp_path), 2.5e-9, 6)
    assert figures["rate_ghz"] == pytest.approx(3.333, rel=1e-3)
    assert figures["top_ghz"] == pytest.approx(6.667, rel=1e-3)
    assert figures["clk_div_errors"] == 0
    assert figures["clk_div_cycles"] >= 8
    assert figures["shifter_ps"] == pytest.approx(100, abs=2)
    assert figures["shifter_fall_ps"] == pytest.approx(160, abs=2)
    assert figures["shifter_min_ps"] == pytest.approx(60, abs=2)
    assert figures["duty_min_pct"] == pytest.approx(50, abs=0.3)
    assert figures["duty_max_pct"] == pytest.approx(50, abs=0.3)
    assert figures["clk_div_low_pct"] == pytest.approx(0, abs=0.1)
    assert figures["clk_div_high_pct"] == pytest.approx(100, abs=0.1)
    assert figures["shifter_static_na"] == pytest.approx(1.0)
    assert figures["arm_low_pct"] == pytest.approx(0, abs=0.1)
    assert figures["arm_high_pct"] == pytest.approx(100, abs=0.1)
    assert figures["dout_wrong"] == 0
    assert figures["dout_captures"] >= 8
    assert figures["sign_positive_law_pct"] == pytest.approx(0, abs=0.05)
    assert figures["sign_negative_law_pct"] == pytest.approx(0, abs=0.05)
    assert figures["switch_low_pct"] == pytest.approx(0, abs=0.1)
    assert figures["switch_high_pct"] == pytest.approx(100, abs=0.1)


@pytest.mark.parametrize("fault, figure, value", [
    ({"duty_skew": 120e-12}, "duty_max_pct", 60),
    ({"wrong_capture": 6}, "dout_wrong", 1),
    ({"armb_low": 0.2}, "arm_low_pct", 20),
    ({"positive": 0.97}, "sign_positive_law_pct", 3),
    ({"positive": -1.0}, "sign_positive_law_pct", 200),
    ({"switch_low": 0.15}, "switch_low_pct", 15),
    ({"static": 65e-9}, "shifter_static_na", 65),
])
def test_crossing_catches_a_failing_crossing(tmp_path, fault, figure, value):
    figures = measure.crossing(crossing_record(tmp_path, **fault), 2.5e-9, 6)
    assert figures[figure] == pytest.approx(value, rel=0.02, abs=0.2)


def test_crossing_counts_a_divide_by_two_at_the_top_rate(tmp_path):
    figures = measure.crossing(crossing_record(tmp_path, top_count=2), 2.5e-9, 6)
    assert figures["top_errors"] == figures["top_cycles"] > 10
    assert figures["clk_div_errors"] == figures["top_errors"]


def test_crossing_times_an_inverted_clock_as_late(tmp_path):
    """A CLK_DIV in antiphase to q2b is half a CLK_DIV period late, not early."""
    path = crossing_record(tmp_path)
    data = np.loadtxt(path)
    data[:, 5] = np.where(data[:, 5] > 0.5, 0.0, 1.08)
    np.savetxt(path, data)
    figures = measure.crossing(path, 2.5e-9, 6)
    assert figures["shifter_ps"] > 500


def test_crossing_fails_a_short_or_idle_record(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.crossing(crossing_record(tmp_path, stop=12.5e-9), 2.5e-9, 6)
    with pytest.raises(measure.MeasureError):
        measure.crossing(crossing_record(tmp_path, length=9e-9, stop=7e-9), 2.5e-9, 6)
    path = crossing_record(tmp_path)
    data = np.loadtxt(path)
    data[:, 7] = 0.0
    np.savetxt(path, data)
    with pytest.raises(measure.MeasureError):
        measure.crossing(path, 2.5e-9, 6)
    assert measure.main(["crossing", str(tmp_path / "absent.txt")]) == 1


def test_ring_clock_duty_apart_from_the_latch_clock(tmp_path):
    folder = ring_folder(tmp_path, coarse_periods([(0.4, 0.8), (0.7, 1.4), (1.2, 2.4), (2.0, 4.0)]),
                         duty=0.5, ring_duty=0.44)
    figures = measure.ring(folder, 10e-9)
    assert figures["ring_clk_duty_min_pct"] == pytest.approx(44, abs=1)
    assert figures["ring_clk_duty_max_pct"] == pytest.approx(44, abs=1)
    assert figures["duty_min_pct"] == pytest.approx(50, abs=1)


def test_ring_step_over_the_sorted_codes(tmp_path):
    # 1.0 to 1.4 GHz within a coarse range, the other codes far from it: the
    # widest step in the window is 1.4 to 2.0 GHz, 42.9 %
    folder = ring_folder(tmp_path, coarse_periods([(0.4, 0.8), (0.7, 1.4), (2.0, 2.4), (2.6, 4.0)]))
    figures = measure.ring(folder, 10e-9)
    assert figures["step_max_pct"] == pytest.approx(100 * (2.0 / 1.4 - 1), abs=0.5)


def test_largest_step_counts_the_steps_across_either_end():
    frequencies = np.array([0.5, 0.58, 0.62, 0.68, 2.3, 2.45, 2.9]) * 1e9
    # 0.68 to 2.3 dominates; without it the step across 2.5 GHz, 2.45 to 2.9, is the largest
    assert measure.largest_step(frequencies, 0.6e9, 2.5e9) == pytest.approx(100 * (2.3 / 0.68 - 1))
    assert measure.largest_step(np.array([2.3, 2.45, 2.9]) * 1e9,
                                0.6e9, 2.5e9) == pytest.approx(100 * (2.9 / 2.45 - 1))
    assert measure.largest_step(np.array([0.5, 0.62, 0.66]) * 1e9, 0.6e9, 2.5e9) == pytest.approx(24)


def test_largest_step_fails_with_no_code_in_the_window():
    with pytest.raises(measure.MeasureError):
        measure.largest_step(np.array([3.0, 3.2, 3.4]) * 1e9, 0.6e9, 2.5e9)
