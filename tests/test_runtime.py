import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import runtime  # noqa: E402


def run(folder, seconds, log="run"):
    folder.mkdir(parents=True, exist_ok=True)
    start = folder / f"{log}.log.cmd"
    end = folder / f"{log}.log"
    start.write_text("ngspice -b run.sp\n")
    end.write_text("done\n")
    os.utime(start, (1000.0, 1000.0))
    os.utime(end, (1000.0 + seconds, 1000.0 + seconds))


def test_benches_summed(tmp_path):
    run(tmp_path / "spec" / "offset" / "tt_sample_1", 30)
    run(tmp_path / "spec" / "offset" / "tt_sample_2", 90)
    run(tmp_path / "spec" / "model" / "tt", 600, log="command")
    totals = runtime.by_bench(tmp_path)
    assert totals == {"spec/offset": [2, 120.0], "spec/model": [1, 600.0]}


def test_post_script_counts_with_its_run(tmp_path):
    run(tmp_path / "spec" / "channel" / "tt", 300)
    run(tmp_path / "spec" / "channel" / "tt", 6, log="post")
    assert runtime.by_bench(tmp_path) == {"spec/channel": [1, 306.0]}


def test_run_without_its_log_is_left_out(tmp_path):
    run(tmp_path / "spec" / "delay" / "tt", 60)
    (tmp_path / "spec" / "delay" / "tt" / "run.log").unlink()
    assert runtime.by_bench(tmp_path) == {}


def test_printed_largest_first(tmp_path, capsys):
    run(tmp_path / "spec" / "ring" / "tt", 120)
    run(tmp_path / "spec" / "delay" / "tt", 600)
    runtime.main([str(tmp_path)])
    lines = capsys.readouterr().out.splitlines()
    assert lines[2].split() == ["spec/delay", "1", "10.0"]
    assert lines[3].split() == ["spec/ring", "1", "2.0"]
    assert lines[4].split() == ["all", "2", "12.0"]


def test_missing_folder_fails(tmp_path):
    with pytest.raises(SystemExit) as stop:
        runtime.main([str(tmp_path / "absent")])
    assert stop.value.code != 0


def test_folder_without_runs_fails(tmp_path):
    with pytest.raises(SystemExit) as stop:
        runtime.main([str(tmp_path)])
    assert stop.value.code != 0
