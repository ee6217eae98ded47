import importlib.util
import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "layout" / "rules.py"
spec = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METALS = {"M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0), "TM2": (134, 0)}


def write(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("probe")
    for (number, datatype), (x1, y1, x2, y2) in shapes:
        cell.shapes(layout.layer(number, datatype)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return str(path)


def violations(tmp_path, shapes):
    counts = rules.check(write(tmp_path / "probe.gds", shapes))
    return {rule: count for (cell, rule), count in counts.items() if count}


def tie(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03))]


# LU.b, the N+ square's far corner at the distance given
@pytest.mark.parametrize("far, expected", [(19.9, {}), (20.1, {"LU.b": 1})])
def test_tie_distance_along_x(tmp_path, far, expected):
    shapes = tie(0, 0, 1, 1) + [(ACTIV, (1 + far - 0.3, 0.2, 1 + far, 0.5))]
    assert violations(tmp_path, shapes) == expected


@pytest.mark.parametrize("far, expected", [(19.9, {}), (20.1, {"LU.b": 1})])
def test_tie_distance_along_y(tmp_path, far, expected):
    shapes = tie(0, 0, 1, 1) + [(ACTIV, (0.2, 1 + far - 0.3, 0.5, 1 + far))]
    assert violations(tmp_path, shapes) == expected


@pytest.mark.parametrize("offset, expected", [(14.0, {}), (14.3, {"LU.b": 1})])
def test_tie_distance_is_euclidean(tmp_path, offset, expected):
    # the corner at 19.8 um passes and the one at 20.2 um fails, which a square reach would not see
    shapes = tie(0, 0, 1, 1) + [(ACTIV, (1 + offset - 0.3, 1 + offset - 0.3, 1 + offset, 1 + offset))]
    assert violations(tmp_path, shapes) == expected


def test_every_part_of_long_n_active(tmp_path):
    shapes = tie(0, 0, 1, 1) + [(ACTIV, (3, 0, 25, 0.5))]
    assert violations(tmp_path, shapes) == {"LU.b": 1}


def test_n_active_in_nwell_needs_no_tie(tmp_path):
    shapes = tie(0, 0, 1, 1) + [(ACTIV, (50, 0, 51, 1)), (NWELL, (49, -1, 52, 2))]
    assert violations(tmp_path, shapes) == {}


def test_p_active_in_nwell_is_no_tie(tmp_path):
    shapes = tie(0, 0, 1, 1) + [(NWELL, (-1, -1, 2, 2)), (ACTIV, (5, 0, 6, 1))]
    assert violations(tmp_path, shapes) == {"LU.b": 1}


def test_n_active_without_tie(tmp_path):
    assert violations(tmp_path, [(ACTIV, (0, 0, 1, 1))]) == {"LU.b": 1}


def test_p_active_alone_passes(tmp_path):
    assert violations(tmp_path, tie(0, 0, 1, 1)) == {}


# wide-metal spacing: a wide line and a narrow neighbour whose run is the neighbour's length
def pair(metal, width, run, space):
    layer = METALS[metal]
    length = run + 2
    neighbour = max(0.2, space)
    return [(layer, (0, 0, length, width)), (layer, (1, width + space, 1 + run, width + space + neighbour))]


CASES = [
    # metal, rule, wide width, run threshold, least space
    ("M1", "M1.e", 0.3, 1.0, 0.22),
    ("M2", "M2.e", 0.39, 1.0, 0.24),
    ("M3", "M3.e", 0.39, 1.0, 0.24),
    ("M4", "M4.e", 0.39, 1.0, 0.24),
    ("M5", "M5.e", 0.39, 1.0, 0.24),
    ("M1", "M1.f", 10.0, 10.0, 0.6),
    ("M2", "M2.f", 10.0, 10.0, 0.6),
    ("M3", "M3.f", 10.0, 10.0, 0.6),
    ("M4", "M4.f", 10.0, 10.0, 0.6),
    ("M5", "M5.f", 10.0, 10.0, 0.6),
    ("TM2", "TM2.bR", 5.0, 50.0, 5.0),
]


@pytest.mark.parametrize("metal, rule, width, run, space", CASES)
def test_wide_metal_fails_below_space(tmp_path, metal, rule, width, run, space):
    found = violations(tmp_path, pair(metal, width + 0.01, run + 0.01, space - 0.01))
    assert set(found) == {rule}


@pytest.mark.parametrize("metal, rule, width, run, space", CASES)
def test_wide_metal_passes_above_space(tmp_path, metal, rule, width, run, space):
    assert violations(tmp_path, pair(metal, width + 0.01, run + 0.01, space + 0.01)) == {}


@pytest.mark.parametrize("metal, rule, width, run, space", CASES)
def test_narrow_line_needs_no_wide_space(tmp_path, metal, rule, width, run, space):
    assert rule not in violations(tmp_path, pair(metal, width - 0.01, run + 0.01, space - 0.01))


@pytest.mark.parametrize("metal, rule, width, run, space", CASES)
def test_short_run_needs_no_wide_space(tmp_path, metal, rule, width, run, space):
    assert rule not in violations(tmp_path, pair(metal, width + 0.01, run - 0.01, space - 0.01))


def test_metal1_and_metal2_bounds_differ(tmp_path):
    # 0.23 um beside a 0.4 um line is legal on Metal1 and not on Metal2
    assert violations(tmp_path, pair("M1", 0.4, 2, 0.23)) == {}
    assert violations(tmp_path, pair("M2", 0.4, 2, 0.23)) == {"M2.e": 1}
    # a 0.35 um line is wide on Metal1 only
    assert violations(tmp_path, pair("M1", 0.35, 2, 0.21)) == {"M1.e": 1}
    assert violations(tmp_path, pair("M2", 0.35, 2, 0.21)) == {}


# the script itself
def run(*paths):
    return subprocess.run([sys.executable, str(SCRIPT), *paths], capture_output=True, text=True)


def test_script_passes_clean_layout(tmp_path):
    result = run(write(tmp_path / "clean.gds", tie(0, 0, 1, 1) + [(ACTIV, (3, 0, 4, 1))]))
    assert result.returncode == 0
    assert "probe LU.b: 0 violations" in result.stdout
    assert "probe TM2.bR: 0 violations" in result.stdout


def test_script_fails_on_violation(tmp_path):
    result = run(write(tmp_path / "far.gds", tie(0, 0, 1, 1) + [(ACTIV, (30, 0, 31, 1))]))
    assert result.returncode != 0
    assert "probe LU.b: 1 violations" in result.stdout


def test_script_fails_on_missing_gds(tmp_path):
    result = run(str(tmp_path / "absent.gds"))
    assert result.returncode != 0
    assert "no such file" in result.stdout


def test_script_fails_on_unreadable_gds(tmp_path):
    path = tmp_path / "garbage.gds"
    path.write_bytes(b"this is no stream file\n" * 10)
    result = run(str(path))
    assert result.returncode != 0
    assert "unreadable" in result.stdout


def test_script_fails_on_empty_gds(tmp_path):
    result = run(write(tmp_path / "empty.gds", []))
    assert result.returncode != 0
    assert "no shapes" in result.stdout


def test_script_fails_on_one_bad_file_of_several(tmp_path):
    clean = write(tmp_path / "clean.gds", tie(0, 0, 1, 1))
    result = run(clean, str(tmp_path / "absent.gds"))
    assert result.returncode != 0


def test_script_needs_a_file():
    assert run().returncode != 0
