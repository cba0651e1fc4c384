# ----------------------------------------------------------------------------
# test_trim_bench.py  trim word and failures of the trim bench
# ----------------------------------------------------------------------------
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import trim_bench  # noqa: E402


# Trim word
def test_word_lengthens_a_short_anodic_phase():
    # anodic 0.3 % low: 1024 (1/0.997 - 1) = 3.08
    assert trim_bench.trim_word(-0.3) == 3


def test_word_shortens_a_long_anodic_phase():
    # anodic 0.5 % high: 1024 (1/1.005 - 1) = -5.09
    assert trim_bench.trim_word(0.5) == -5


def test_word_of_a_balanced_sample():
    assert trim_bench.trim_word(0.02) == 0


def test_word_at_the_ends_of_its_range():
    # 1024 (1/0.9707 - 1) = 30.9 and 1024 (1/1.0322 - 1) = -31.9
    assert trim_bench.trim_word(-2.93) == 31
    assert trim_bench.trim_word(3.22) == -32


@pytest.mark.parametrize("mismatch", [-3.2, 3.4])
def test_word_out_of_range_fails(mismatch):
    with pytest.raises(ValueError, match="outside -32 to 31"):
        trim_bench.trim_word(mismatch)


def test_no_anodic_charge_fails():
    with pytest.raises(ValueError, match="no anodic charge"):
        trim_bench.trim_word(-100.0)


# Bench failures
def test_bench_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_DIR is not set"):
        trim_bench.main()


def test_failed_run_exits_non_zero(monkeypatch, tmp_path):
    def failed(*_args, **_kwargs):
        raise ValueError("missing vector v(out)")

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(trim_bench, "balance", failed)
    with pytest.raises(SystemExit, match="trim: missing vector"):
        trim_bench.main()


def test_word_outside_range_exits_non_zero(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(trim_bench, "balance", lambda *_args, **_kwargs: (5.0, 0.0))
    with pytest.raises(SystemExit, match="outside -32 to 31"):
        trim_bench.main()


def test_figures_of_a_sample(monkeypatch, tmp_path, capsys):
    # untrimmed -0.3 % gives TRIM = 3; the rated runs give their own figures
    results = {"search": (-0.3, 0.0), "rated": (0.04, 0.00007), "cold_low": (-0.12, 0.0),
               "hot_high": (0.09, 0.0)}
    seen = {}

    def run(name, _folder, settings, point=None):
        seen[name] = (settings, point)
        return results[name]

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(trim_bench, "balance", run)
    trim_bench.main()
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert lines["trim_word"] == "3"
    assert float(lines["trimmed_pct"]) == pytest.approx(0.04)
    assert float(lines["trimmed_tv_pct"]) == pytest.approx(0.12)
    assert seen["search"][0].get("trim", 0) == 0 and seen["search"][0]["t_phase"] == 20
    assert seen["rated"][0]["trim"] == 3 and seen["rated"][0]["t_phase"] == 100
    assert seen["cold_low"][1] == (0, 3.0) and seen["hot_high"][1] == (70, 3.6)


def test_code16_runs_when_asked(monkeypatch, tmp_path, capsys):
    # signoff passes an at value as a number, so 1.0 asks for the code-16 runs
    seen = []

    def run(name, _folder, settings, point=None):
        seen.append((name, settings))
        return (-0.3, 0.0) if name == "search" else (0.01, 0.0)

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CODE16", "1.0")
    monkeypatch.setenv("SIGNOFF_HIGH_RANGE", "0.0")
    monkeypatch.setattr(trim_bench, "balance", run)
    trim_bench.main()
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert lines["high_range"] == "0"
    assert [settings["trim"] for name, settings in seen if name.startswith("code16")] == [0, 3]
    assert all(settings["code"] == 16 for name, settings in seen if name.startswith("code16"))
