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


def bench_waves(t, i, busy_at, code, phase, gap, drawn=None):
    """The vectors of a channel deck for an OUT current i (positive: cathodic).

    drawn is the VDD current taken from the supply, 10 uA unless given."""
    ret = np.full_like(t, 1.65)
    return {
        "time": t,
        "v(ret)": ret,
        "v(out)": ret - 1000.0 * i,
        "v(busy)": np.where(t >= busy_at, 1.2, 0.0),
        "v(pcode)": np.full_like(t, code),
        "v(pphase)": np.full_like(t, phase),
        "v(pgap)": np.full_like(t, gap),
        "i(v.xrig.vdd)": -(drawn if drawn is not None else np.full_like(t, 10e-6)),
    }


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
    return bench_waves(t, i, busy_at, code, phase, gap)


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


def test_supply_by_state():
    # 960 uA in SETTLE, 490 uA in the phases and 20 uA in GAP, drawn from VDD
    busy_at, code, phase, gap = 3.2e-6, 1023, 100, 50
    t = np.arange(0, 500e-6, STEP)
    start = measure.cathodic_start(busy_at, code)
    anodic = start + (phase + gap) * 1e-6
    drawn = np.full_like(t, 20e-6)
    drawn[(t >= start - 15e-6) & (t < start)] = 960e-6
    drawn[(t >= start) & (t < start + phase * 1e-6)] = 490e-6
    drawn[(t >= anodic) & (t < anodic + phase * 1e-6)] = 480e-6
    i = np.where((t >= start) & (t < start + phase * 1e-6), 477e-6, 0.0)
    i = np.where((t >= anodic) & (t < anodic + phase * 1e-6), -477e-6, i)
    figures = measure.supply(bench_waves(t, i, busy_at, code, phase, gap, drawn))
    assert figures["supply_settle_ua"] == pytest.approx(960, rel=1e-3)
    assert figures["supply_cathodic_ua"] == pytest.approx(490, rel=1e-3)
    assert figures["supply_gap_ua"] == pytest.approx(20, rel=1e-3)
    assert figures["supply_anodic_ua"] == pytest.approx(480, rel=1e-3)


def test_supply_needs_its_vector():
    waves = pulse_waves()
    del waves["i(v.xrig.vdd)"]
    with pytest.raises(ValueError):
        measure.channel(waves)


def test_channel_swapped_phases_fail():
    with pytest.raises(ValueError):
        measure.channel(pulse_waves(i_cat=-477e-6, i_ano=477e-6))


# Channel edges
CLOCK = 1 / 15e6


def edge_waves(spikes=(), i_cat=477e-6, i_ano=-477e-6, phase=100, gap=50, code=1023, busy_at=3.2e-6, stop=470e-6):
    """Pulse with 10 ns ramps and triangular spikes (edge index, peak, 40 ns base)."""
    start = measure.cathodic_start(busy_at, code)
    anodic = start + (phase + gap) * 1e-6
    edges = [start + CLOCK, start + phase * 1e-6, anodic + CLOCK, anodic + phase * 1e-6]
    levels = [i_cat, 0.0, i_ano, 0.0]
    corners = [(0.0, 0.0)]
    for edge, level, before in zip(edges, levels, [0.0] + levels[:-1]):
        corners += [(edge - 5e-9, before), (edge + 5e-9, level)]
    corners.append((stop, 0.0))
    ct, ci = np.array(corners).T
    spike_t = []
    for index, peak in spikes:
        spike_t += [edges[index] + 10e-9, edges[index] + 30e-9, edges[index] + 50e-9]
    t = np.union1d(np.arange(0, stop, STEP), np.concatenate((ct, spike_t)))
    i = np.interp(t, ct, ci)
    for index, peak in spikes:
        base = edges[index] + 10e-9
        i += np.interp(t, [base, base + 20e-9, base + 40e-9], [0.0, peak, 0.0])
    return bench_waves(t, i, busy_at, code, phase, gap)


def phase_charge_pc(current):
    return 1e12 * current * (100e-6 - CLOCK)


def test_edges_clean_pulse():
    figures = measure.channel(edge_waves())
    assert figures["edge_peak_ua"] == pytest.approx(477, rel=1e-3)
    assert figures["edge_peak_ratio"] == pytest.approx(1.0, rel=1e-3)
    assert figures["edge_charge_pc"] == pytest.approx([0, 0], abs=0.01)


def test_edges_cathodic_start_spike():
    figures = measure.channel(edge_waves(spikes=[(0, 600e-6)]))
    assert figures["edge_peak_ua"] == pytest.approx(1077, rel=1e-3)
    assert figures["edge_peak_ratio"] == pytest.approx(1077 / 477, rel=1e-3)
    assert figures["edge_charge_pc"] == pytest.approx([12.0, 0.0], abs=0.01)
    assert figures["edge_charge_pct"][0] == pytest.approx(100 * 12.0 / phase_charge_pc(477e-6), rel=1e-3)


def test_edges_spike_against_the_phase():
    figures = measure.channel(edge_waves(spikes=[(0, -600e-6)]))
    assert figures["edge_peak_ua"] == pytest.approx(477, rel=1e-3)
    assert figures["edge_charge_pc"] == pytest.approx([-12.0, 0.0], abs=0.01)


def test_edges_spike_at_anodic_end():
    figures = measure.channel(edge_waves(spikes=[(3, -600e-6)], i_ano=-400e-6))
    assert figures["edge_peak_ua"] == pytest.approx(600, rel=1e-3)
    assert figures["edge_peak_ratio"] == pytest.approx(600 / 400, rel=1e-3)
    assert figures["edge_charge_pc"] == pytest.approx([0.0, 12.0], abs=0.01)
    assert figures["edge_charge_pct"][1] == pytest.approx(100 * 12.0 / phase_charge_pc(400e-6), rel=1e-3)


def test_edges_worst_either_order():
    first = measure.channel(edge_waves(spikes=[(0, 300e-6), (3, -900e-6)], i_ano=-400e-6))
    second = measure.channel(edge_waves(spikes=[(0, 900e-6), (3, -300e-6)], i_ano=-400e-6))
    assert first["edge_peak_ua"] == pytest.approx(900, rel=1e-3)
    assert first["edge_peak_ratio"] == pytest.approx(900 / 400, rel=1e-3)
    assert second["edge_peak_ua"] == pytest.approx(1377, rel=1e-3)
    assert second["edge_peak_ratio"] == pytest.approx(1377 / 477, rel=1e-3)


def test_edges_run_too_short_fails():
    waves = edge_waves()
    cut = waves["time"] < 405e-6
    with pytest.raises(ValueError):
        measure.channel({name: values[cut] for name, values in waves.items()})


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
START_T = np.arange(0, 300e-6, 0.05e-6)


def settling_node(start, final, tau, t=START_T):
    """A node that rests at 0 V until start, then settles exponentially."""
    return np.where(t < start, 0.0, final * (1 - np.exp(-np.clip(t - start, 0, None) / tau)))


def startup_waves(tau_a=5e-6, tau_b=5e-6, force_tau=3e-6, vcasp_b=1.55):
    """Both ramp orders: VDD at 10 us then VDDL at 160 us, and the reverse."""
    t = START_T
    ret = np.full_like(t, 1.65)
    waves = {"time": t, "v(ret_a)": ret, "v(out_a)": ret.copy(), "v(ret_b)": ret, "v(out_b)": ret.copy(),
             "v(pvdd_a)": np.full_like(t, 10e-6), "v(pvddl_a)": np.full_like(t, 160e-6),
             "v(pvdd_b)": np.full_like(t, 160e-6), "v(pvddl_b)": np.full_like(t, 10e-6)}
    waves["vcasp_a"] = settling_node(10e-6, 1.55, tau_a)
    waves["casc_a"] = settling_node(10e-6, 1.28, tau_a)
    waves["vcasp_b"] = settling_node(160e-6, vcasp_b, tau_b)
    waves["casc_b"] = settling_node(160e-6, 1.28, tau_b)
    force_a = settling_node(10e-6, 3.3, force_tau)
    waves["force_a"] = np.where(t < 165e-6, force_a, 0.0)
    waves["force_b"] = np.zeros_like(t)
    return waves


def test_startup_peak_each_order():
    waves = startup_waves()
    waves["v(out_a)"][500] -= 0.3e-3   # 0.3 uA sink in the first order
    waves["v(out_b)"][200] += 0.9e-3   # 0.9 uA source in the second
    assert measure.startup(waves)["glitch_ua"] == pytest.approx([0.3, 0.9], rel=1e-6)


def test_startup_time_exponential():
    t = START_T
    time, final = measure.startup_time(t, settling_node(10e-6, 1.55, 5e-6), 10e-6, t[-1])
    assert final == pytest.approx(1.55, rel=1e-4)
    assert time == pytest.approx(5e-6 * np.log(100), rel=0.01)


def test_startup_time_floor_of_10_mv():
    t = START_T
    time, _ = measure.startup_time(t, settling_node(10e-6, 0.5, 5e-6), 10e-6, t[-1])
    assert time == pytest.approx(5e-6 * np.log(50), rel=0.01)


def test_startup_time_falling_node():
    t = START_T
    v = 3.0 - settling_node(10e-6, 1.7, 4e-6)
    time, final = measure.startup_time(t, v, 10e-6, t[-1])
    assert final == pytest.approx(1.3, rel=1e-4)
    assert time == pytest.approx(4e-6 * np.log(1.7 / 0.013), rel=0.01)


@pytest.mark.parametrize("tau_a, tau_b", [(4e-6, 8e-6), (8e-6, 4e-6)])
def test_startup_each_order(tau_a, tau_b):
    figures = measure.startup(startup_waves(tau_a=tau_a, tau_b=tau_b, force_tau=2e-6))
    assert figures["startup_vcasp_us"] == pytest.approx([1e6 * tau_a * np.log(100), 1e6 * tau_b * np.log(100)], rel=0.01)
    assert figures["startup_casc_us"] == pytest.approx([1e6 * tau_a * np.log(100), 1e6 * tau_b * np.log(100)], rel=0.01)
    assert figures["startup_force_us"] == pytest.approx([2 * np.log(100)], rel=0.01)


def test_startup_node_that_never_settles_fails():
    waves = startup_waves(tau_b=60e-6)
    with pytest.raises(ValueError):
        measure.startup(waves)


def test_startup_node_that_never_starts_fails():
    waves = startup_waves()
    waves["casc_a"] = np.zeros_like(START_T)
    with pytest.raises(ValueError):
        measure.startup(waves)


def test_startup_orders_that_disagree_fail():
    with pytest.raises(ValueError):
        measure.startup(startup_waves(vcasp_b=2.9))


def test_startup_missing_node_fails():
    waves = startup_waves()
    del waves["force_a"]
    with pytest.raises(ValueError):
        measure.startup(waves)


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
