# ----------------------------------------------------------------------------
# test_model_fit.py  known answers and bad input for the model fit
# ----------------------------------------------------------------------------
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import model_fit  # noqa: E402


def write(path, text):
    path.write_text(text)
    return str(path)


# ---------------------------------------------------------------------------
# Linearity
# ---------------------------------------------------------------------------
def test_inl_of_a_bow():
    # A parabola through both end points peaks at 2 LSB in the middle.
    codes = np.arange(16, 1024)
    x = (codes - 16) / 1007
    lsb = 467e-9
    currents = 16 * lsb + lsb * (codes - 16) + 8 * lsb * x * (1 - x)
    inl, dnl = model_fit.inl_dnl(codes, currents)
    line_lsb = (currents[-1] - currents[0]) / 1007
    assert inl == pytest.approx(2 * lsb / line_lsb, rel=1e-3)
    assert dnl == pytest.approx(8 / 1007, rel=0.01)


def test_dnl_of_one_wide_step():
    codes = np.arange(16, 1024)
    currents = codes * 1e-6
    currents[codes >= 500] += 0.6e-6
    inl, dnl = model_fit.inl_dnl(codes, currents)
    lsb = (currents[-1] - currents[0]) / 1007
    assert dnl == pytest.approx(1.6e-6 / lsb - 1, rel=1e-6)
    assert 0.2 < inl < 0.4


def test_inl_sign_does_not_matter():
    codes = np.arange(16, 1024)
    up = codes * 1e-6
    down = codes * 1e-6
    up[codes == 600] += 0.5e-6
    down[codes == 600] -= 0.5e-6
    assert model_fit.inl_dnl(codes, up)[0] == pytest.approx(model_fit.inl_dnl(codes, down)[0])


def test_inl_needs_every_code():
    codes = np.arange(16, 1024)
    with pytest.raises(ValueError):
        model_fit.inl_dnl(np.delete(codes, 300), np.delete(codes * 1e-6, 300))
    with pytest.raises(ValueError):
        model_fit.inl_dnl(codes[1:], codes[1:] * 1e-6)


def test_inl_needs_rising_current():
    codes = np.arange(16, 1024)
    with pytest.raises(ValueError):
        model_fit.inl_dnl(codes, -codes * 1e-6)


def test_fs_error_both_orders():
    assert model_fit.fs_error_pct(101.0, 100.0) == pytest.approx(1.0)
    assert model_fit.fs_error_pct(99.0, 100.0) == pytest.approx(1.0)
    assert model_fit.fs_error_pct(200.0, 100.0) == pytest.approx(100.0)
    with pytest.raises(ValueError):
        model_fit.fs_error_pct(100.0, 0.0)


# ---------------------------------------------------------------------------
# Hold voltage and pedestal
# ---------------------------------------------------------------------------
def test_charge_integral_of_a_constant_source():
    table = [(0.0, 250e-9), (1.0, 250e-9)]
    v = model_fit.charged(0.0, 1023 / 15e6, table, 25e-12)
    assert v == pytest.approx(250e-9 * 1023 / 15e6 / 25e-12, rel=1e-9)


def test_charge_integral_of_a_falling_source():
    # I = I0 (1 - V/V0) charges as V0 (1 - exp(-t I0 / (C V0))).
    table = [(x, 250e-9 * (1 - x / 10.0)) for x in np.linspace(0, 1, 101)]
    t = 1023 / 15e6
    v = model_fit.charged(0.0, t, table, 25e-12, step=1e-9)
    assert v == pytest.approx(10.0 * (1 - np.exp(-t * 250e-9 / (25e-12 * 10.0))), rel=1e-4)


def test_pedestal_sign():
    table = [(0.0, 250e-9), (1.0, 250e-9)]
    leak = [(0.0, 0.0), (1.0, 0.0)]
    ideal = 250e-9 * 1023 / 15e6 / 25e-12
    v, low = model_fit.pedestal(1023, ideal - 1e-3, 1e-6, table, leak, 25e-12)
    assert v == pytest.approx(ideal)
    assert low == pytest.approx(-1e-3, abs=1e-9)
    _, high = model_fit.pedestal(1023, ideal + 2e-3, 1e-6, table, leak, 25e-12)
    assert high == pytest.approx(2e-3, abs=1e-9)


def test_pedestal_takes_droop_out():
    table = [(0.0, 250e-9), (1.0, 250e-9)]
    leak = [(0.0, 25e-12), (1.0, 25e-12)]
    ideal = 250e-9 * 1023 / 15e6 / 25e-12
    # 25 pA on 25 pF for 100 us is 0.1 mV of droop, not pedestal
    _, step = model_fit.pedestal(1023, ideal - 0.1e-3, 100e-6, table, leak, 25e-12)
    assert step == pytest.approx(0.0, abs=1e-9)


def test_pedestal_table_needs_distinct_points():
    with pytest.raises(ValueError):
        model_fit.pedestal_table([(0.5, 1e-3)])
    with pytest.raises(ValueError):
        model_fit.pedestal_table([(0.5, 1e-3), (0.5, 2e-3)])
    assert model_fit.pedestal_table([(0.6, 2e-3), (0.01, 1e-3)]) == [(0.01, 1e-3), (0.6, 2e-3)]


# ---------------------------------------------------------------------------
# Ratios
# ---------------------------------------------------------------------------
def test_ratio_columns():
    v = np.linspace(0.01, 0.8, 5)
    i1 = v / 100e3
    data = np.column_stack([v, i1, v, 70 * i1, v, 69.3 * i1])
    x, i2, iout = model_fit.ratio_tables(data)
    assert np.allclose(i2 / x, 70.0)
    assert np.allclose(iout / i2, 0.99)


def test_ratio_drops_points_without_current():
    v = np.array([0.0, 0.001, 0.1, 0.2])
    i1 = np.array([-1e-12, 1e-12, 1e-6, 2e-6])
    data = np.column_stack([v, i1, v, 7 * i1, v, 7 * i1])
    x, _, _ = model_fit.ratio_tables(data)
    assert list(x) == [1e-6, 2e-6]


# ---------------------------------------------------------------------------
# Files
# ---------------------------------------------------------------------------
def test_read_columns(tmp_path):
    path = write(tmp_path / "sweep.txt", "0.0 1e-7\n0.5 2e-7\n")
    assert model_fit.read_columns(path, 2)[1, 1] == pytest.approx(2e-7)


@pytest.mark.parametrize("text", ["", "0.0 1e-7\n", "0.0 1e-7\n0.5 abc\n", "0.0 1e-7\n0.5 2e-7 3\n",
                                  "0.0 1e-7\n0.5 nan\n"])
def test_read_columns_garbled(tmp_path, text):
    with pytest.raises(ValueError):
        model_fit.read_columns(write(tmp_path / "bad.txt", text), 2)


def test_read_columns_missing(tmp_path):
    with pytest.raises(ValueError):
        model_fit.read_columns(str(tmp_path / "none.txt"), 2)


def test_figures(tmp_path):
    path = write(tmp_path / "run.log", "noise line\nheld1               =  6.730298e-01\nt_end = 1e-4 at x\n"
                 "i1                  =  5.191972e-08 from=  1.600000e-05 to=  2.591954e-05\n")
    figures = model_fit.read_figures(path)
    assert figures["held1"] == pytest.approx(0.6730298)
    assert figures["i1"] == pytest.approx(5.191972e-08)
    assert model_fit.figure(figures, "t_end", "log") == pytest.approx(1e-4)
    with pytest.raises(ValueError):
        model_fit.figure(figures, "held2", "log")


def test_sweep_must_rise():
    with pytest.raises(ValueError):
        model_fit.sweep_table(np.array([[0.5, 1.0], [0.0, 2.0]]))


def test_parameter_file_round_trip(tmp_path):
    tables = {name: [(0.0, 1.0), (1.0, 2.0)] for name in model_fit.TABLES}
    path = str(tmp_path / "params.txt")
    model_fit.write_params(path, 25e-12, 25.1e-12, tables, ["test set"])
    text = open(path).read()
    assert text.startswith("# test set\nc1 2.500000e-11\nc2 2.510000e-11\n")
    assert text.count("table ") == len(model_fit.TABLES)


def test_parameter_file_refuses_gaps(tmp_path):
    tables = {name: [(0.0, 1.0), (1.0, 2.0)] for name in model_fit.TABLES}
    del tables["sink"]
    with pytest.raises(ValueError):
        model_fit.write_params(str(tmp_path / "p.txt"), 25e-12, 25e-12, tables, [])
    tables["sink"] = [(0.0, 1.0), (1.0, 2.0)]
    with pytest.raises(ValueError):
        model_fit.write_params(str(tmp_path / "p.txt"), 0.0, 25e-12, tables, [])


def test_sweep_file(tmp_path):
    path = write(tmp_path / "sweep.txt", "16 1e-6\n17 2e-6\n18 3e-6\n")
    codes, currents = model_fit.read_sweep(path)
    assert list(codes) == [16, 17, 18]
    with pytest.raises(ValueError):
        model_fit.read_sweep(write(tmp_path / "gap.txt", "16 1e-6\n18 3e-6\n"))


# ---------------------------------------------------------------------------
# Low codes against the whole channel
# ---------------------------------------------------------------------------
def low_code_waves(levels, windows, drop=None):
    """Three cycles on a 10 ns grid: BUSY from each start, the sink on OUT over its
    window, OUT pulled below RET by 1 kOhm times the cycle's level while the sink
    is on, and 1 nA of the wrong sign everywhere else."""
    t = np.arange(0, 300e-6, 10e-9)
    busy = np.zeros_like(t)
    sink = np.zeros_like(t)
    current = np.full_like(t, -1e-9)
    for k, (start, (on, off)) in enumerate(zip((3e-6, 103e-6, 203e-6), windows)):
        busy[(t >= start) & (t < start + 80e-6)] = 1.2
        if k == drop:
            continue
        inside = (t >= on) & (t < off)
        sink[inside] = 1.2
        current[inside] = levels[k]
    ret = np.full_like(t, 1.65)
    return {"time": t, "v(ret)": ret, "v(out)": ret - 1000.0 * current, "v(busy)": busy,
            "v(xrig.xdut.sk_out)": sink, "v(pa)": np.full_like(t, 1.0), "v(pb)": np.full_like(t, 4.0),
            "v(pc)": np.full_like(t, 8.0), "v(plogic)": np.full_like(t, 1.2)}


WINDOWS = ((20e-6, 40e-6), (121e-6, 141e-6), (230e-6, 250e-6))


def test_low_codes_known_answer():
    found = model_fit.channel_low_codes(low_code_waves((0.3e-9, 1.9e-6, 3.8e-6), WINDOWS))
    assert sorted(found) == [1, 4, 8]
    assert found[1] == pytest.approx(0.3e-9, rel=0.01)
    assert found[4] == pytest.approx(1.9e-6, rel=1e-3)
    assert found[8] == pytest.approx(3.8e-6, rel=1e-3)


def test_low_codes_follow_the_sink_not_a_fixed_delay():
    # The second cycle's sink reaches OUT 12 us later than the first's.
    late = ((20e-6, 40e-6), (133e-6, 153e-6), (230e-6, 250e-6))
    found = model_fit.channel_low_codes(low_code_waves((1e-6, 2e-6, 3e-6), late))
    assert found[4] == pytest.approx(2e-6, rel=1e-3)


def test_low_codes_missing_phase_names_the_code():
    with pytest.raises(ValueError, match="code 4"):
        model_fit.channel_low_codes(low_code_waves((1e-6, 2e-6, 3e-6), WINDOWS, drop=1))


def test_low_codes_keep_the_sign():
    found = model_fit.channel_low_codes(low_code_waves((-26e-9, 2e-6, 3e-6), WINDOWS))
    assert found[1] == pytest.approx(-26e-9, rel=1e-3)


def test_low_codes_run_cut_short():
    waves = low_code_waves((1e-6, 2e-6, 3e-6), WINDOWS)
    cut = waves["time"] < 240e-6
    with pytest.raises(ValueError, match="code 8"):
        model_fit.channel_low_codes({name: values[cut] for name, values in waves.items()})


def test_low_codes_missing_vector():
    waves = low_code_waves((1e-6, 2e-6, 3e-6), WINDOWS)
    del waves["v(xrig.xdut.sk_out)"]
    with pytest.raises(ValueError):
        model_fit.channel_low_codes(waves)


def test_low_code_error_known_answer():
    lsb = 6.82e-6 * 70 / 1023
    model = {1: 1.0 * lsb, 4: 4.0 * lsb, 8: 8.0 * lsb}
    channel = {1: 0.4 * lsb, 4: 3.9 * lsb, 8: 8.2 * lsb}
    worst, code = model_fit.low_code_error_lsb(model, channel)
    assert worst == pytest.approx(0.6)
    assert code == 1


def test_low_code_error_both_orders():
    lsb = model_fit.HIGH_LSB_A
    low = {1: lsb, 4: 4 * lsb, 8: 8 * lsb}
    high = {1: lsb, 4: 4 * lsb, 8: 10.5 * lsb}
    assert model_fit.low_code_error_lsb(low, high) == pytest.approx((2.5, 8))
    assert model_fit.low_code_error_lsb(high, low) == pytest.approx((2.5, 8))
    first = {1: 4 * lsb, 4: 4 * lsb, 8: 9 * lsb}
    assert model_fit.low_code_error_lsb(first, low) == pytest.approx((3.0, 1))
    assert model_fit.low_code_error_lsb(low, first) == pytest.approx((3.0, 1))


def test_low_code_error_needs_cathodic_current():
    lsb = model_fit.HIGH_LSB_A
    model = {1: lsb, 4: 4 * lsb, 8: 8 * lsb}
    for channel, code in (({1: lsb, 4: 0.0, 8: 8 * lsb}, "code 4"),
                          ({1: -26e-9, 4: 4 * lsb, 8: 8 * lsb}, "code 1")):
        with pytest.raises(ValueError, match=code):
            model_fit.low_code_error_lsb(model, channel)
    with pytest.raises(ValueError, match="code 8"):
        model_fit.low_code_error_lsb({1: lsb, 4: 4 * lsb, 8: -1e-9}, model)


def test_low_code_error_missing_input():
    lsb = model_fit.HIGH_LSB_A
    full = {1: lsb, 4: 4 * lsb, 8: 8 * lsb}
    with pytest.raises(ValueError, match="code 4"):
        model_fit.low_code_error_lsb({1: lsb, 8: 8 * lsb}, full)
    with pytest.raises(ValueError, match="code 8"):
        model_fit.low_code_error_lsb(full, {1: lsb, 4: 4 * lsb, 8: float("nan")})


def test_waves_file(tmp_path):
    path = write(tmp_path / "waves.txt", "time v(out) V(BUSY)\n0 1.6 0\n1e-6 1.5 1.2\n")
    waves = model_fit.read_waves(path)
    assert waves["v(busy)"][1] == pytest.approx(1.2)
    for text in ("time v(out)\n0 1.6\n1e-6 abc\n", "time v(out)\n0 1.6 2\n1e-6 1.5 2\n", ""):
        with pytest.raises(ValueError):
            model_fit.read_waves(write(tmp_path / "bad.txt", text))
    with pytest.raises(ValueError):
        model_fit.read_waves(str(tmp_path / "none.txt"))
