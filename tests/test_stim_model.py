# ----------------------------------------------------------------------------
# test_stim_model.py  channel model against known answers and bad files
# ----------------------------------------------------------------------------
import os
import shutil
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
NOMINAL = os.path.join(ROOT, "tests", "cases", "model_params_nominal.txt")
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "verilog")


@pytest.fixture(scope="module")
def sweep(tmp_path_factory):
    assert shutil.which("iverilog"), "iverilog is missing"
    binary = tmp_path_factory.mktemp("model") / "sweep.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-gno-specify", "-s", "stim_model_sweep", "-o", str(binary),
         os.path.join(ROOT, "rtl", "sim", "stim_model_sweep.sv"),
         os.path.join(ROOT, "rtl", "sequencer.sv"),
         os.path.join(ROOT, "rtl", "stim_model.sv"),
         os.path.join(KIT, "sg13g2_stdcell.v"), os.path.join(KIT, "sg13g2_udp.v")],
        check=True, capture_output=True, text=True)
    return binary


def run(binary, params, *args):
    return subprocess.run(["vvp", "-n", str(binary), f"+model_params={params}", *args],
                          capture_output=True, text=True, timeout=300)


def currents(result):
    rows = [line.split() for line in result.stdout.splitlines() if line[:1].isdigit()]
    return {int(code): float(value) for code, value in rows}


def test_full_scale_of_the_nominal_set(sweep):
    # 250 nA for 1023 clocks on 25 pF, less the 1 mV pedestal, is 0.68100 V.
    # The nominal V-to-I gives (V - 1 mV) / 100 kOhm, times 70 and the 1:1 sink.
    # C1 droops by 1 to 5 pA for about 200 us, under 0.04 mV.
    result = run(sweep, NOMINAL, "+first=1023", "+last=1023")
    assert result.returncode == 0, result.stdout + result.stderr
    held = 250e-9 * 1023 / 15e6 / 25e-12 - 1e-3
    expected = (held - 1e-3) / 100e3 * 70
    assert currents(result)[1023] == pytest.approx(expected, rel=1e-3)


def test_low_range_is_a_tenth(sweep):
    high = currents(run(sweep, NOMINAL, "+first=512", "+last=512"))[512]
    low = currents(run(sweep, NOMINAL, "+first=512", "+last=512", "+low"))[512]
    assert low == pytest.approx(high / 10, rel=1e-6)


def test_current_rises_with_code(sweep):
    result = run(sweep, NOMINAL, "+first=100", "+last=102", "+phase=20", "+gap=5")
    values = currents(result)
    step = 250e-9 / 15e6 / 25e-12 / 100e3 * 70
    assert values[101] - values[100] == pytest.approx(step, rel=0.01)
    assert values[102] - values[101] == pytest.approx(step, rel=0.01)


def test_missing_file_stops(sweep, tmp_path):
    missing = tmp_path / "none.params"
    result = run(sweep, missing, "+first=16", "+last=16")
    assert result.returncode != 0
    assert str(missing) in result.stdout + result.stderr
    assert not currents(result)


@pytest.mark.parametrize("change", [
    ("table sink 2\n1e-9  1.0\n1e-3  1.0\n", ""),                  # a table left out
    ("c1 25e-12\n", "c1 abc\n"),                                  # a value garbled
    ("0.4   249.8e-9\n", "0.4   249.8e-9 0.5\n"),                 # a row with three numbers
    ("0.851 8.5e-6\n", "0.0005 8.5e-6\n"),                        # x not rising
    ("table vtoi 3\n", "table vtoi 4\n"),                          # a row short
])
def test_garbled_file_stops(sweep, tmp_path, change):
    text = open(NOMINAL).read()
    assert change[0] in text
    path = tmp_path / "bad.params"
    path.write_text(text.replace(change[0], change[1], 1))
    result = run(sweep, path, "+first=16", "+last=16")
    assert result.returncode != 0
    assert str(path) in result.stdout + result.stderr
    assert not currents(result)


def low_code_set(tmp_path):
    """The nominal set without pedestals and with V-to-I points near 0 V."""
    text = open(NOMINAL).read()
    for old, new in (("0.0   -1e-3\n0.85  -1e-3\n", "0.0   0.0\n0.85  0.0\n"),
                     ("table vtoi 3\n0.0   0.0\n0.001 0.0\n",
                      "table vtoi 4\n0.0    0.0\n0.0005 1e-9\n0.001  11e-9\n")):
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "low.params"
    path.write_text(text)
    return path


def test_code_one_follows_the_table(sweep, tmp_path):
    # Code 1 holds 250 nA for one clock on 25 pF, 0.6667 mV, which reads
    # 1 nA + 0.1667/0.5 of 10 nA between the points at 0.5 mV and 1 mV.
    result = run(sweep, low_code_set(tmp_path), "+first=1", "+last=1", "+phase=20", "+gap=5", "+whole")
    assert result.returncode == 0, result.stdout + result.stderr
    held = 250e-9 / 15e6 / 25e-12
    i1 = 1e-9 + (held - 0.5e-3) / 0.5e-3 * 10e-9
    assert currents(result)[1] == pytest.approx(70 * i1, rel=0.01)


def test_whole_phase_matches_the_samples(sweep):
    # The nominal current is flat through the phase, so both windows read alike.
    sampled = currents(run(sweep, NOMINAL, "+first=300", "+last=300", "+phase=20", "+gap=5"))[300]
    whole = currents(run(sweep, NOMINAL, "+first=300", "+last=300", "+phase=20", "+gap=5", "+whole"))[300]
    assert whole == pytest.approx(sampled, rel=1e-4)
