# ----------------------------------------------------------------------------
# test_cpu_by_bench.py  core-seconds by bench from run folders
# ----------------------------------------------------------------------------
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import cpu_by_bench  # noqa: E402


def make_run(root, bench, run, log_text, log_name="run.log", start_name="run.sp", wall=None):
    folder = root / bench / run
    folder.mkdir(parents=True)
    (folder / start_name).write_text("* deck\n")
    log = folder / log_name
    log.write_text(log_text)
    if wall is not None:
        start = os.path.getmtime(folder / start_name)
        os.utime(log, (start + wall, start + wall))
    return folder


def test_wall_time_sums_over_runs(tmp_path):
    make_run(tmp_path, "balance", "tt", "mismatch_pct = 0.4\n", wall=12.5)
    make_run(tmp_path, "balance", "ss", "mismatch_pct = 0.5\n", wall=30.0)
    make_run(tmp_path, "loop", "tt", "phase_margin_deg = 80\n", wall=3.5)
    table = cpu_by_bench.by_bench(str(tmp_path))
    assert table["balance"][:1] == (2,) and table["balance"][1] == pytest.approx(42.5, abs=0.01)
    assert table["loop"][1] == pytest.approx(3.5, abs=0.01)


def test_command_cpu_and_wall(tmp_path):
    make_run(tmp_path, "model", "tt", "inl_lsb = 0.1\ncpu_s = 540\n", log_name="command.log",
             start_name="command.log.cmd")
    make_run(tmp_path, "droop", "ff", "droop_mv = 0.05\n", wall=20.0)
    table = cpu_by_bench.by_bench(str(tmp_path))
    assert table["model"] == (1, 540.0, "cpu_s")
    assert table["droop"][1] == pytest.approx(20.0, abs=0.01)
    assert table["droop"][2] == "wall"


def test_missing_folder_fails(tmp_path):
    with pytest.raises(ValueError, match="no such run folder"):
        cpu_by_bench.by_bench(str(tmp_path / "absent"))


def test_run_without_log_fails(tmp_path):
    (tmp_path / "channel" / "tt").mkdir(parents=True)
    with pytest.raises(ValueError, match="no run.log or command.log"):
        cpu_by_bench.by_bench(str(tmp_path))


def test_empty_tree_fails(tmp_path):
    with pytest.raises(ValueError, match="no bench runs"):
        cpu_by_bench.by_bench(str(tmp_path))
