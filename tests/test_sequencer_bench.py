# ----------------------------------------------------------------------------
# test_sequencer_bench.py  figures and errors of the sequencer bench script
# ----------------------------------------------------------------------------
import os
import re
import subprocess

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
SCRIPT = os.path.join("scripts", "sequencer_bench.sh")
FIGURES = ("failures", "unknown_outputs")


def run_script(tmp_path, **extra):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), **extra)
    return subprocess.run(["bash", SCRIPT], cwd=ROOT, env=env, capture_output=True, text=True, timeout=900)


def figure_lines(stdout, name):
    return re.findall(rf"^{name} = (\d+)$", stdout, re.MULTILINE)


# A failure count above zero is a bench result, not an error of the script
def test_figures(tmp_path):
    result = run_script(tmp_path)
    print(result.stdout)
    print(result.stderr)
    assert result.returncode == 0
    for name in FIGURES:
        values = figure_lines(result.stdout, name)
        assert len(values) == 1, f"{name} is printed {len(values)} times"
        assert int(values[0]) >= 0


def test_missing_parameter_file(tmp_path):
    result = run_script(tmp_path, MODEL_PARAMS=str(tmp_path / "missing.params"))
    assert result.returncode != 0
    for name in FIGURES:
        assert not figure_lines(result.stdout, name)
