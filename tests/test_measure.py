# ----------------------------------------------------------------------------
# test_measure.py  known answers for the bench measurements
# ----------------------------------------------------------------------------
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import measure  # noqa: E402

STEP = 20e-9


def pulse_waves(code=1023, phase=100, gap=50, i_cat=477e-6, i_ano=-477e-6,
                cat_width=None, ano_width=None, busy_at=3.2e-6):
    """A clean biphasic pulse as the channel bench would write it."""
    t = np.arange(0, 500e-6, STEP)
    start = measure.cathodic_start(busy_at, code)
    cat_end = start + (cat_width if cat_width is not None else phase * 1e-6)
    ano_start = start + (phase + gap) * 1e-6
    ano_end = ano_start + (ano_width if ano_width is not None else phase * 1e-6)
    i = np.where((t >= start) & (t < cat_end), i_cat, 0.0)
    i = np.where((t >= ano_start) & (t < ano_end), i_ano, i)
    ret = np.full_like(t, 1.65)
    return {
        "time": t,
        "v(ret)": ret,
        "v(out)": ret - 1000.0 * i,
        "v(busy)": np.where(t >= busy_at, 1.2, 0.0),
        "v(pcode)": np.full_like(t, code),
        "v(pphase)": np.full_like(t, phase),
        "v(pgap)": np.full_like(t, gap),
    }


# Channel
def test_channel_clean_pulse():
    figures = measure.channel(pulse_waves())
    assert figures["cathodic_ua"] == pytest.approx(477, rel=1e-3)
    assert figures["anodic_ua"] == pytest.approx(477, rel=1e-3)
    assert figures["phase_error_us"] < 0.05


def test_channel_long_cathodic_width():
    figures = measure.channel(pulse_waves(cat_width=100.8e-6))
    assert figures["phase_error_us"] == pytest.approx(0.8, abs=0.05)


def test_channel_short_anodic_width():
    figures = measure.channel(pulse_waves(ano_width=99.4e-6))
    assert figures["phase_error_us"] == pytest.approx(0.6, abs=0.05)


def test_channel_swapped_phases_fail():
    with pytest.raises(ValueError):
        measure.channel(pulse_waves(i_cat=-477e-6, i_ano=477e-6))


# Balance
def test_balance_known_mismatch_both_orders():
    low_anodic = measure.balance(pulse_waves(i_ano=-0.99 * 477e-6))
    low_cathodic = measure.balance(pulse_waves(i_cat=0.99 * 477e-6))
    assert low_anodic["mismatch_pct"] == pytest.approx(1.0, abs=0.02)
    assert low_cathodic["mismatch_pct"] == pytest.approx(1.0 / 0.99, abs=0.02)


def test_balance_equal_phases():
    assert measure.balance(pulse_waves())["mismatch_pct"] < 0.01


# Linearity
def linearity_waves(codes, bow_lsb):
    lsb = 0.467e-6
    phase = 20
    t = np.arange(0, 700e-6, STEP)
    i = np.zeros_like(t)
    busy = np.zeros_like(t)
    rise = 3.2e-6
    for code in codes:
        start = measure.cathodic_start(rise, code)
        level = lsb * code + (bow_lsb * lsb if code == 512 else 0.0)
        i = np.where((t >= start) & (t < start + phase * 1e-6), level, i)
        busy = np.where((t >= rise) & (t < start + 2 * phase * 1e-6 + 10e-6), 1.2, busy)
        rise = start + 2 * phase * 1e-6 + 20e-6
    ret = np.full_like(t, 1.65)
    waves = {"time": t, "v(ret)": ret, "v(out)": ret - 1000.0 * i, "v(busy)": busy,
             "v(pphase)": np.full_like(t, phase)}
    for name, code in zip(("v(pa)", "v(pb)", "v(pc)"), codes):
        waves[name] = np.full_like(t, code)
    return waves


@pytest.mark.parametrize("codes", [(16, 512, 1023), (1023, 512, 16)])
def test_linearity_bow_either_order(codes):
    assert measure.linearity(linearity_waves(codes, 1.5))["endpoint_error_lsb"] == pytest.approx(1.5, abs=0.02)
    assert measure.linearity(linearity_waves(codes, -0.7))["endpoint_error_lsb"] == pytest.approx(0.7, abs=0.02)


# Compliance
def test_span_flat_middle():
    v = np.linspace(0, 3.0, 3001)
    i = np.where(v < 0.6, 400e-6 * v / 0.6, 400e-6)
    i = np.where(v > 2.9, 400e-6 * (1 - (v - 2.9)), i)
    width, i_mid = measure.span(v, i, 1.5)
    assert i_mid == pytest.approx(400e-6)
    assert width == pytest.approx(2.91 - 0.594, abs=0.005)


def test_span_rejects_falling_sweep():
    v = np.linspace(3.0, 0, 100)
    with pytest.raises(ValueError):
        measure.span(v, np.ones_like(v), 1.5)


# Settling
def test_settle_exponential():
    t = np.arange(0, 20e-6, 1e-9)
    final, tau = 477e-6, 0.5e-6
    i = np.where(t < 1e-6, 0.0, final * (1 - np.exp(-(t - 1e-6) / tau)))
    band = 0.01 * final
    expected = tau * np.log(100)
    assert measure.settle_time(t, i, 1e-6, 19e-6, final, band) == pytest.approx(expected, rel=0.01)


# Start-up
def test_startup_peak_each_order():
    t = np.linspace(0, 1e-3, 1001)
    ret = np.full_like(t, 1.65)
    out_a = ret.copy()
    out_a[500] -= 0.3e-3   # 0.3 uA sink in the first order
    out_b = ret.copy()
    out_b[200] += 0.9e-3   # 0.9 uA source in the second
    waves = {"time": t, "v(ret_a)": ret, "v(out_a)": out_a, "v(ret_b)": ret, "v(out_b)": out_b}
    assert measure.startup(waves)["glitch_ua"] == pytest.approx([0.3, 0.9], rel=1e-6)


# Input files
def test_read_waves_missing_file(tmp_path):
    with pytest.raises(OSError):
        measure.read_waves(str(tmp_path / "none.txt"))


def test_read_waves_garbled_row(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" time v(out)\n 0 1\n 1e-9 abc\n")
    with pytest.raises(ValueError):
        measure.read_waves(str(path))


def test_read_waves_short_row(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" time v(out) v(ret)\n 0 1 2\n 1e-9 1\n")
    with pytest.raises(ValueError):
        measure.read_waves(str(path))


def test_missing_vector_fails():
    waves = pulse_waves()
    del waves["v(busy)"]
    with pytest.raises(ValueError):
        measure.channel(waves)
