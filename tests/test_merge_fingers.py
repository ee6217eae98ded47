import importlib.util
import pathlib

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "layout" / "merge_fingers.py"
spec = importlib.util.spec_from_file_location("merge_fingers", SCRIPT)
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

EXTRACTED = """* probe, extracted by Magic
.subckt probe a b g vdd vss
X0 a g b vss sg13_lv_nmos ad=0.4p pd=2u as=0.8p ps=4u w=2u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=0.2p pd=1u as=0.6p ps=3u w=2u l=0.13u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=0.4p pd=2u as=0.8p ps=4u w=2u l=0.2u pre_layout=0
X3 vss vss vss vss sg13_lv_nmos ad=0.4p pd=2u as=9p ps=40u w=2u l=0.13u pre_layout=0
X4 a g b vdd sg13_lv_pmos ad=0.4p pd=2u as=0.8p ps=4u w=2u l=0.13u pre_layout=0
X5 vdd a vss rppd l=8.1u w=2u b=0
Cw0 a b 1.5e-16
.ends
"""


def exactly(number):
    return pytest.approx(number, rel=1e-9, abs=0)


def devices(text):
    return {line.split()[0]: line.split() for line in merge_fingers.merge(text.splitlines()) if line.startswith("X")}


def params(words):
    return dict(word.split("=", 1) for word in words[6:])


def test_reversed_fingers_merge_with_their_junctions_swapped():
    merged = devices(EXTRACTED)
    assert merged["X0"][1:6] == ["a", "g", "b", "vss", "sg13_lv_nmos"]
    values = params(merged["X0"])
    assert values["m"] == "2"
    assert values["w"] == "2u" and values["l"] == "0.13u"
    # drain a: 0.4p from X0 and 0.6p from X1, whose source is on a
    assert float(values["ad"]) == exactly(0.5e-12)
    assert float(values["as"]) == exactly(0.5e-12)
    assert float(values["pd"]) == exactly(2.5e-6)
    assert float(values["ps"]) == exactly(2.5e-6)


def test_other_length_bulk_or_model_stays_apart():
    merged = devices(EXTRACTED)
    assert params(merged["X2"])["l"] == "0.2u" and params(merged["X2"])["m"] == "1"
    assert merged["X4"][5] == "sg13_lv_pmos" and params(merged["X4"])["m"] == "1"


def test_shorted_dummy_dropped_and_the_rest_kept():
    lines = merge_fingers.merge(EXTRACTED.splitlines())
    assert not any(line.startswith("X3 ") for line in lines)
    assert "X5 vdd a vss rppd l=8.1u w=2u b=0" in lines
    assert "Cw0 a b 1.5e-16" in lines
    assert lines[1].startswith(".subckt probe") and lines[-1] == ".ends"


def test_junction_area_and_perimeter_kept():
    merged = devices(EXTRACTED)
    values = params(merged["X0"])
    assert int(values["m"]) * (float(values["ad"]) + float(values["as"])) == exactly(2.0e-12)
    assert int(values["m"]) * (float(values["pd"]) + float(values["ps"])) == exactly(10e-6)


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge(EXTRACTED.replace("ad=0.2p", "ad=0.2q").splitlines())


def test_device_already_multiplied_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge(EXTRACTED.replace("pre_layout=0\nX1", "pre_layout=0 m=2\nX1").splitlines())


def test_missing_junction_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge(EXTRACTED.replace("as=0.6p ", "").splitlines())


def test_file_without_subcircuit_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text("* nothing\n")
    with pytest.raises(SystemExit):
        merge_fingers.main([str(source), str(tmp_path / "out.spice")])
