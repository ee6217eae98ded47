import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

SUPPLY = 1.2
RING = 400e-12
DIVIDED = 4 * RING
START = 4e-9


def square(time, period, delay):
    phase = ((time - delay) % period) / period
    return np.where((time >= delay) & (phase < 0.5), SUPPLY, 0.0)


def self_test_record(path, settle=1.0e-9, checks=30, passed=True, done=True, polarity=1.0):
    """A run of checks five CLK_DIV cycles long, with DOUT following SIGN after settle."""
    stop = START + (5 * checks + 2) * DIVIDED
    time = np.arange(0, stop, 5e-12)
    ring = square(time, RING, START)
    divided = square(time, DIVIDED, START)
    monitor = square(time, 256 * RING, START)
    arm = np.zeros_like(time)
    sign = np.zeros_like(time)
    dout = np.zeros_like(time)
    latch = np.zeros_like(time)
    level = 0
    for check in range(checks):
        e0 = START + 5 * check * DIVIDED + 50e-12
        e1, e3 = e0 + DIVIDED, e0 + 3 * DIVIDED
        arm[(time >= e0) & (time < e3)] = SUPPLY
        level = 1 - level
        sign[time >= e1] = SUPPLY * level
        dout[time >= e3 + settle] = SUPPLY * level
        latch[(time >= e3 + 1.5 * RING) & (time < e3 + 2 * RING)] = SUPPLY
    difference = polarity * 5e-3 * np.where(sign > 0, 1.0, -1.0)
    inp, inn = 0.75 + difference / 2, 0.75 - difference / 2
    flag_done = np.full_like(time, SUPPLY / 2 if done else 0.0)
    flag_pass = np.full_like(time, SUPPLY / 2 if passed else 0.0)
    logic = np.full_like(time, SUPPLY)
    columns = [ring, latch, divided, arm, sign, dout, inp, inn, flag_done, flag_pass, monitor, logic, logic]
    data = np.column_stack([x for column in columns for x in (time, column)])
    np.savetxt(path, data)
    return path


def test_good_run(tmp_path):
    figures = measure.test_mode(self_test_record(tmp_path / "run.txt"), 6e-9)
    assert figures["done"] == 1 and figures["pass"] == 1
    assert figures["ring_ghz"] == pytest.approx(2.5, rel=1e-3)
    assert figures["ring_mon_ratio"] == pytest.approx(256, rel=1e-3)
    assert figures["margin_ps"] == pytest.approx(2 * 1600 - 50 - 1000, abs=10)
    assert figures["margin_periods"] == pytest.approx(2150 / 400, rel=1e-2)
    assert figures["min_input_mv"] == pytest.approx(5.0, rel=1e-3)
    assert figures["checks"] == 30
    assert figures["changed_checks"] == 30
    assert figures["hold_ps"] == pytest.approx(3 * 1600 + 50 + 1000, abs=10)


def test_slow_dout_halves_the_margin(tmp_path):
    figures = measure.test_mode(self_test_record(tmp_path / "run.txt", settle=2.0e-9), 6e-9)
    assert figures["margin_ps"] == pytest.approx(1150, abs=10)


def test_late_decision_shortens_the_hold(tmp_path):
    figures = measure.test_mode(self_test_record(tmp_path / "run.txt", settle=4e-9, passed=False), 6e-9)
    assert figures["hold_ps"] == pytest.approx(4000 + 3 * 1600 + 50 - 5 * 1600, abs=10)


def test_failed_run(tmp_path):
    figures = measure.test_mode(self_test_record(tmp_path / "run.txt", passed=False), 6e-9)
    assert figures["done"] == 1 and figures["pass"] == 0


def test_unresolved_decisions_leave_no_margin(tmp_path):
    figures = measure.test_mode(self_test_record(tmp_path / "run.txt", settle=4e-9, passed=False), 6e-9)
    assert figures["changed_checks"] == 0
    assert "margin_ps" not in figures


def test_pass_without_done_is_no_pass(tmp_path):
    figures = measure.test_mode(self_test_record(tmp_path / "run.txt", done=False), 6e-9)
    assert figures["done"] == 0 and figures["pass"] == 0


def test_swapped_line(tmp_path):
    figures = measure.test_mode(self_test_record(tmp_path / "run.txt", polarity=-1.0), 6e-9)
    assert figures["min_input_mv"] == pytest.approx(-5.0, rel=1e-3)


def test_missing_record(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.test_mode(tmp_path / "absent.txt", 6e-9)


def test_garbled_record(tmp_path):
    path = tmp_path / "run.txt"
    np.savetxt(path, np.ones((50, 7)))
    with pytest.raises(measure.MeasureError):
        measure.test_mode(path, 6e-9)
