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
CLOCK = 1 / 15e6
RAMP = 5e-9
LOGIC = 1.2
SINK = "v(xrig.xdut.sk_out)"
MIRROR = "v(xrig.xdut.rm_out)"
ENABLE = "v(xrig.xdut.en)"
LSB_HIGH = 6.82e-6 * 70 / 1023


class Cycle:
    """One stimulation cycle of the sequencer, and the OUT current it gives.

    The sink drives OUT from one clock into CATHODIC to its end, the mirror
    likewise in ANODIC. settle_us and extra_clocks move every later edge, as a
    code-dependent SETTLE or a longer phase state would. cat_delay holds the
    cathodic current off for that long after the sink line rises.
    """

    def __init__(self, code=1023, busy_at=3.2e-6, phase=100, gap=50, dis=20, i_cat=477e-6, i_ano=-477e-6,
                 cat_width=None, ano_width=None, cat_delay=0.0, settle_us=15, extra_clocks=0, spikes=(),
                 ano_phase=None):
        self.code, self.busy_at, self.phase, self.gap, self.dis = code, busy_at, phase, gap, dis
        self.i_cat, self.i_ano, self.cat_delay, self.spikes = i_cat, i_ano, cat_delay, spikes
        self.settle = busy_at + 1e-6 + (2 * code + 1) * CLOCK
        self.cathodic = self.settle + settle_us * 1e-6
        length = phase * 1e-6 + extra_clocks * CLOCK
        ano_length = (phase if ano_phase is None else ano_phase) * 1e-6 + extra_clocks * CLOCK
        self.anodic = self.cathodic + length + gap * 1e-6
        self.sink = (self.cathodic + CLOCK, self.cathodic + length)
        self.mirror = (self.anodic + CLOCK, self.anodic + ano_length)
        self.cat_current = (self.sink[0] + cat_delay,
                            self.sink[0] + cat_width if cat_width is not None else self.sink[1])
        self.ano_current = (self.mirror[0],
                            self.mirror[0] + ano_width if ano_width is not None else self.mirror[1])
        self.end = self.mirror[1] + dis * 1e-6

    def edges(self):
        """Sink on and off, mirror on and off."""
        return [self.sink[0], self.sink[1], self.mirror[0], self.mirror[1]]


def trapezoid(t, on, off, level):
    return np.interp(t, [on - RAMP, on + RAMP, off - RAMP, off + RAMP], [0.0, level, level, 0.0])


def spike(t, at, peak):
    """Triangle of 40 ns base starting 10 ns after at, 20 ns x peak of charge."""
    return np.interp(t, [at + 10e-9, at + 30e-9, at + 50e-9], [0.0, peak, 0.0])


def channel_waves(cycles, stop, drawn=None, settings=None):
    """The vectors a channel deck writes, for cycles of known current (positive: cathodic).

    Every corner of every piecewise-linear shape is a time point, so the
    measurements' trapezoidal integrals are exact.
    """
    corners = []
    for cycle in cycles:
        for on, off in (cycle.sink, cycle.mirror, cycle.cat_current, cycle.ano_current,
                        (cycle.busy_at, cycle.end), (cycle.settle, cycle.mirror[1])):
            corners += [on - RAMP, on + RAMP, off - RAMP, off + RAMP]
        for index, peak in cycle.spikes:
            at = cycle.edges()[index]
            corners += [at + 10e-9, at + 30e-9, at + 50e-9]
    t = np.union1d(np.arange(0, stop, STEP), [c for c in corners if 0 <= c < stop])
    i = np.zeros_like(t)
    lines = {name: np.zeros_like(t) for name in ("v(busy)", SINK, MIRROR, ENABLE)}
    for cycle in cycles:
        i += trapezoid(t, *cycle.cat_current, cycle.i_cat) + trapezoid(t, *cycle.ano_current, cycle.i_ano)
        for index, peak in cycle.spikes:
            i += spike(t, cycle.edges()[index], peak)
        lines["v(busy)"] += trapezoid(t, cycle.busy_at, cycle.end, LOGIC)
        lines[SINK] += trapezoid(t, *cycle.sink, LOGIC)
        lines[MIRROR] += trapezoid(t, *cycle.mirror, LOGIC)
        lines[ENABLE] += trapezoid(t, cycle.settle, cycle.mirror[1], LOGIC)
    ret = np.full_like(t, 1.65)
    waves = {"time": t, "v(ret)": ret, "v(out)": ret - 1000.0 * i,
             "i(v.xrig.vdd)": -(drawn(t) if drawn is not None else np.full_like(t, 10e-6))}
    waves.update(lines)
    for name, value in (settings or {}).items():
        waves[name] = np.full_like(t, value)
    return waves


def pulse_waves(stop=500e-6, drawn=None, high_range=1, **options):
    """One cycle as the channel and balance decks write it."""
    cycle = Cycle(**options)
    settings = {"v(pcode)": cycle.code, "v(pphase)": cycle.phase, "v(pgap)": cycle.gap, "v(phr)": high_range}
    return channel_waves([cycle], stop, drawn, settings)


def cut(waves, stop):
    keep = waves["time"] < stop
    return {name: values[keep] for name, values in waves.items()}


# Channel
def test_channel_clean_pulse():
    figures = measure.channel(pulse_waves())
    assert figures["cathodic_ua"] == pytest.approx(477, rel=1e-3)
    assert figures["anodic_ua"] == pytest.approx(477, rel=1e-3)
    # each path drives OUT for one clock less than its state
    assert figures["phase_error_us"] == pytest.approx(1e6 * CLOCK, abs=0.005)


def test_channel_long_cathodic_width():
    figures = measure.channel(pulse_waves(cat_width=100.8e-6))
    assert figures["phase_error_us"] == pytest.approx(0.8, abs=0.005)


def test_channel_short_anodic_width():
    figures = measure.channel(pulse_waves(ano_width=99.4e-6))
    assert figures["phase_error_us"] == pytest.approx(0.6, abs=0.005)


def test_channel_follows_moved_edges():
    # a SETTLE of 31 us and phase states two clocks longer: the windows follow the lines
    figures = measure.channel(pulse_waves(settle_us=31, extra_clocks=2, i_cat=400e-6, i_ano=-380e-6))
    assert figures["cathodic_ua"] == pytest.approx(400, rel=1e-4)
    assert figures["anodic_ua"] == pytest.approx(380, rel=1e-4)
    assert figures["phase_error_us"] == pytest.approx(1e6 * CLOCK, abs=0.005)
    assert figures["edge_charge_pc"] == pytest.approx([0, 0], abs=0.01)


def test_channel_late_turn_on_is_in_the_window():
    # current 8 us late, inside the 5 us trim of a window taken from BUSY, is seen
    figures = measure.channel(pulse_waves(cat_delay=8e-6))
    assert figures["phase_error_us"] == pytest.approx(8 + 1e6 * CLOCK, abs=0.005)
    assert figures["cathodic_ua"] == pytest.approx(477 * (100 - 1e6 * CLOCK - 13) / (100 - 1e6 * CLOCK - 10), rel=1e-3)


def test_cathodic_of_a_run_that_ends_after_cathodic():
    waves = cut(pulse_waves(i_cat=430e-6), Cycle().sink[1] + 2e-6)
    assert measure.channel_cathodic(waves) == pytest.approx(430e-6, rel=1e-4)
    del waves[SINK]
    with pytest.raises(ValueError, match="missing vector"):
        measure.channel_cathodic(waves)


def test_supply_by_state():
    # 960 uA in a SETTLE of 9 us, 490 uA and 480 uA in the phases and 20 uA elsewhere, drawn from VDD
    cycle = Cycle(settle_us=9)

    def drawn(t):
        current = np.full_like(t, 20e-6)
        current[(t >= cycle.settle) & (t < cycle.sink[0])] = 960e-6
        current[(t >= cycle.sink[0]) & (t < cycle.sink[1])] = 490e-6
        current[(t >= cycle.mirror[0]) & (t < cycle.mirror[1])] = 480e-6
        return current

    figures = measure.supply(pulse_waves(drawn=drawn, settle_us=9))
    assert figures["supply_settle_ua"] == pytest.approx(960, rel=1e-3)
    assert figures["supply_cathodic_ua"] == pytest.approx(490, rel=1e-3)
    assert figures["supply_gap_ua"] == pytest.approx(20, rel=1e-3)
    assert figures["supply_anodic_ua"] == pytest.approx(480, rel=1e-3)


def test_supply_needs_its_vector():
    waves = pulse_waves()
    del waves["i(v.xrig.vdd)"]
    with pytest.raises(ValueError):
        measure.channel(waves)


def test_supply_needs_the_enable_line():
    waves = pulse_waves()
    del waves[ENABLE]
    with pytest.raises(ValueError, match="en"):
        measure.supply(waves)


def test_channel_swapped_phases_fail():
    with pytest.raises(ValueError):
        measure.channel(pulse_waves(i_cat=-477e-6, i_ano=477e-6))


@pytest.mark.parametrize("line", [SINK, MIRROR, "v(busy)"])
def test_channel_missing_line_fails(line):
    waves = pulse_waves()
    del waves[line]
    with pytest.raises(ValueError, match="missing vector"):
        measure.channel(waves)


@pytest.mark.parametrize("line", [SINK, MIRROR])
def test_channel_line_that_never_rises_fails(line):
    waves = pulse_waves()
    waves[line] = np.zeros_like(waves["time"])
    with pytest.raises(ValueError, match="rises 0 times"):
        measure.channel(waves)


def test_channel_swapped_lines_fail():
    waves = pulse_waves()
    waves[SINK], waves[MIRROR] = waves[MIRROR], waves[SINK]
    with pytest.raises(ValueError):
        measure.channel(waves)


def test_channel_line_high_at_the_end_fails():
    waves = cut(pulse_waves(), Cycle().mirror[1] - 1e-6)
    with pytest.raises(ValueError, match="still high"):
        measure.channel(waves)


# Channel edges
def phase_charge_pc(current):
    return 1e12 * current * (100e-6 - CLOCK)


def test_edges_clean_pulse():
    figures = measure.channel(pulse_waves())
    assert figures["edge_peak_ua"] == pytest.approx(477, rel=1e-3)
    assert figures["edge_peak_ratio"] == pytest.approx(1.0, rel=1e-3)
    assert figures["edge_charge_pc"] == pytest.approx([0, 0], abs=0.01)


def test_edges_cathodic_start_spike():
    figures = measure.channel(pulse_waves(spikes=[(0, 600e-6)]))
    assert figures["edge_peak_ua"] == pytest.approx(1077, rel=1e-3)
    assert figures["edge_peak_ratio"] == pytest.approx(1077 / 477, rel=1e-3)
    assert figures["edge_charge_pc"] == pytest.approx([12.0, 0.0], abs=0.01)
    assert figures["edge_charge_pct"][0] == pytest.approx(100 * 12.0 / phase_charge_pc(477e-6), rel=1e-3)


def test_edges_spike_against_the_phase():
    figures = measure.channel(pulse_waves(spikes=[(0, -600e-6)]))
    assert figures["edge_peak_ua"] == pytest.approx(477, rel=1e-3)
    assert figures["edge_charge_pc"] == pytest.approx([-12.0, 0.0], abs=0.01)


def test_edges_spike_at_anodic_end():
    figures = measure.channel(pulse_waves(spikes=[(3, -600e-6)], i_ano=-400e-6))
    assert figures["edge_peak_ua"] == pytest.approx(600, rel=1e-3)
    assert figures["edge_peak_ratio"] == pytest.approx(600 / 400, rel=1e-3)
    assert figures["edge_charge_pc"] == pytest.approx([0.0, 12.0], abs=0.01)
    assert figures["edge_charge_pct"][1] == pytest.approx(100 * 12.0 / phase_charge_pc(400e-6), rel=1e-3)


def test_edges_worst_either_order():
    first = measure.channel(pulse_waves(spikes=[(0, 300e-6), (3, -900e-6)], i_ano=-400e-6))
    second = measure.channel(pulse_waves(spikes=[(0, 900e-6), (3, -300e-6)], i_ano=-400e-6))
    assert first["edge_peak_ua"] == pytest.approx(900, rel=1e-3)
    assert first["edge_peak_ratio"] == pytest.approx(900 / 400, rel=1e-3)
    assert second["edge_peak_ua"] == pytest.approx(1377, rel=1e-3)
    assert second["edge_peak_ratio"] == pytest.approx(1377 / 477, rel=1e-3)


def test_edges_run_too_short_fails():
    # the run ends 1 us after the mirror's last edge, inside its 2 us edge window
    waves = cut(pulse_waves(), Cycle().mirror[1] + 1e-6)
    with pytest.raises(ValueError):
        measure.channel(waves)


# Balance
LSB_LOW = 6.82e-6 * 7 / 1023
CODE16_LOW = 16 * LSB_LOW


def low_code_pulse(**options):
    """Code 16, low range, at the balance deck's rated timing; the run ends 3 us after ANODIC."""
    options = {"code": 16, "i_cat": CODE16_LOW, "i_ano": -CODE16_LOW, **options}
    return pulse_waves(stop=Cycle(**options).mirror[1] + 3e-6, high_range=0, **options)


def test_balance_known_mismatch_both_orders():
    low_anodic = measure.balance(pulse_waves(i_ano=-0.99 * 477e-6))
    low_cathodic = measure.balance(pulse_waves(i_cat=0.99 * 477e-6))
    assert low_anodic["mismatch_pct"] == pytest.approx(1.0, abs=0.002)
    assert low_cathodic["mismatch_pct"] == pytest.approx(1.0 / 0.99, abs=0.002)
    assert low_anodic["mismatch_signed_pct"] == pytest.approx(-1.0, abs=0.002)
    assert low_cathodic["mismatch_signed_pct"] == pytest.approx(1.0 / 0.99, abs=0.002)


def test_balance_equal_phases():
    figures = measure.balance(low_code_pulse())
    assert figures["mismatch_pct"] < 0.01
    assert figures["edge_peak_ua"] == pytest.approx(1e6 * CODE16_LOW, rel=1e-3)
    assert figures["edge_charge_cathodic_pct"] == pytest.approx(0, abs=0.01)
    assert figures["edge_charge_anodic_pct"] == pytest.approx(0, abs=0.01)


def test_balance_edge_figures_at_low_code():
    # 300 uA spikes (6 pC) against 74.95 pC phases: 8.0 % on the spiked phase only
    phase_pc = 1e12 * CODE16_LOW * (100e-6 - CLOCK)
    cathodic = measure.balance(low_code_pulse(spikes=[(1, 300e-6)]))
    anodic = measure.balance(low_code_pulse(spikes=[(2, -300e-6)]))
    assert cathodic["edge_charge_cathodic_pct"] == pytest.approx(100 * 6.0 / phase_pc, rel=1e-3)
    assert cathodic["edge_charge_anodic_pct"] == pytest.approx(0, abs=0.01)
    assert anodic["edge_charge_cathodic_pct"] == pytest.approx(0, abs=0.01)
    assert anodic["edge_charge_anodic_pct"] == pytest.approx(100 * 6.0 / phase_pc, rel=1e-3)
    assert cathodic["edge_peak_ua"] == pytest.approx(300, rel=1e-3)
    assert cathodic["mismatch_signed_pct"] == pytest.approx(-100 * 6.0 / (phase_pc + 6.0), rel=1e-3)
    assert anodic["mismatch_signed_pct"] == pytest.approx(100 * 6.0 / phase_pc, rel=1e-3)


def test_balance_edge_peak_worst_either_order():
    first = measure.balance(low_code_pulse(spikes=[(0, 100e-6), (3, -250e-6)]))
    second = measure.balance(low_code_pulse(spikes=[(0, 250e-6), (3, -100e-6)]))
    assert first["edge_peak_ua"] == pytest.approx(250, rel=1e-3)
    assert second["edge_peak_ua"] == pytest.approx(250 + 1e6 * CODE16_LOW, rel=1e-3)


@pytest.mark.parametrize("phase", [1, 2, 5, 10])
def test_balance_short_phases_known_mismatch(phase, capsys):
    # 2 % less anodic current; the phases span one clock less than their pins
    waves = pulse_waves(stop=Cycle(phase=phase, gap=5).mirror[1] + 3e-6, phase=phase, gap=5,
                        i_ano=-0.98 * 477e-6)
    figures = measure.balance(waves)
    width = phase * 1e-6 - CLOCK
    assert figures["mismatch_signed_pct"] == pytest.approx(-2.0, abs=0.01)
    assert figures["cathodic_nc"] == pytest.approx(1e9 * 477e-6 * width, rel=1e-3)
    assert "edge_charge_cathodic_pct" not in figures
    assert "no plateau" in capsys.readouterr().err


def test_balance_plateau_figures_from_phases_of_11_us():
    figures = measure.balance(pulse_waves(stop=Cycle(phase=11, gap=5).mirror[1] + 3e-6, phase=11, gap=5))
    assert figures["edge_charge_cathodic_pct"] == pytest.approx(0, abs=0.01)


def test_balance_short_phase_without_current_fails():
    waves = pulse_waves(stop=Cycle(phase=2, gap=5).mirror[1] + 3e-6, phase=2, gap=5, i_ano=-0.1 * 477e-6)
    with pytest.raises(ValueError, match="code 1023 anodic"):
        measure.balance(waves)


def test_balance_no_cathodic_current_fails():
    with pytest.raises(ValueError, match="code 16 cathodic"):
        measure.balance(low_code_pulse(i_cat=0.2 * CODE16_LOW))


def test_balance_missing_mirror_line_fails():
    waves = low_code_pulse()
    del waves[MIRROR]
    with pytest.raises(ValueError, match="missing vector"):
        measure.balance(waves)


def test_balance_run_ends_in_the_anodic_edge_fails():
    waves = cut(low_code_pulse(), Cycle(code=16).mirror[1] + 1e-6)
    with pytest.raises(ValueError):
        measure.balance(waves)


def asym_pulse(code=1020, code2=255, phase=50, ano_phase=200, i_cat=1020 * LSB_HIGH, i_ano=None,
               anodic_us=None, **options):
    """An asymmetric cycle as the balance deck writes it, with CODE_A in v(pcode2)."""
    i_ano = -code2 * LSB_HIGH if i_ano is None else i_ano
    cycle = Cycle(code=code, phase=phase, ano_phase=ano_phase, gap=5, i_cat=i_cat, i_ano=i_ano, **options)
    settings = {"v(pcode)": code, "v(pphase)": phase, "v(pgap)": 5, "v(phr)": 1, "v(pcode2)": code2,
                "v(pano)": ano_phase if anodic_us is None else anodic_us}
    return channel_waves([cycle], cycle.mirror[1] + 3e-6, None, settings)


def test_balance_asymmetric_known_mismatch_both_orders():
    # CODE 1020 for 50 us against CODE_A 255 for 200 us; the windows are one
    # clock short of their pins, so the anodic charge is 200/50 of the width ratio
    widths = (50e-6 - CLOCK, 200e-6 - CLOCK)
    for factor in (0.99, 1.02):
        figures = measure.balance(asym_pulse(i_ano=-factor * 255 * LSB_HIGH))
        expected = factor * 255 * widths[1] / (1020 * widths[0]) - 1
        assert figures["mismatch_signed_pct"] == pytest.approx(100 * expected, rel=1e-3)
        assert figures["anodic_us"] == pytest.approx(1e6 * widths[1], rel=1e-6)


def test_balance_asymmetric_anodic_code_sets_the_expected_current():
    with pytest.raises(ValueError, match="code 255 anodic"):
        measure.balance(asym_pulse(i_ano=-0.2 * 255 * LSB_HIGH))
    figures = measure.balance(asym_pulse(i_ano=-0.8 * 255 * LSB_HIGH))
    assert figures["mismatch_signed_pct"] < -19


def test_balance_net_charge_in_lsb():
    # CODE 4 at 4.3 LSB for 20 us against CODE_A 1 at 1.3 LSB for 80 us. The
    # cathodic current over CODE is larger than the ideal LSB, so the ideal one
    # is the unit; at 0.9 of the ideal current the measured one is.
    lsb = LSB_HIGH
    widths = (20e-6 - CLOCK, 80e-6 - CLOCK)
    for scale in (1.0, 0.9):
        waves = asym_pulse(code=4, code2=1, phase=20, ano_phase=80,
                           i_cat=scale * 4.3 * lsb, i_ano=-scale * 1.3 * lsb)
        figures = measure.balance(waves)
        net = scale * lsb * (1.3 * widths[1] - 4.3 * widths[0])
        unit = min(lsb, scale * 4.3 * lsb / 4)
        assert figures["net_lsb"] == pytest.approx(net / (unit * 20e-6), rel=1e-3)
        if scale == 1.0:
            assert figures["net_lsb"] == pytest.approx((1.3 * widths[1] - 4.3 * widths[0]) / 20e-6, rel=1e-3)


def test_balance_anodic_width_against_its_trimmed_pin():
    # The window is one clock short of 200 us, and 200 (1 + 3/1024) us is
    # 3008.79 clocks, so 3009 clocks are wanted
    plain = measure.balance(asym_pulse())
    trimmed = measure.balance(asym_pulse(anodic_us=200 * (1 + 3 / 1024)))
    assert plain["anodic_width_error_us"] == pytest.approx(1e6 * CLOCK, rel=1e-6)
    assert trimmed["anodic_width_error_us"] == pytest.approx(1e6 * 10 * CLOCK, rel=1e-6)


C1_NODE, C2_NODE = measure.HOLD_NODES


def split_waves(v1=0.68, v2=0.678, rise=1.2e-3, f1=0.68, f2=0.6795, i_ano=None):
    """Rated pulse with the hold nodes, M1's source and LOAD2's line.

    C1 rises by rise while LOAD2 runs, and sits at v1 in CATHODIC; C2 sits at v2
    in ANODIC. M1's source is f1 and f2 in the two phases.
    """
    waves = pulse_waves(stop=Cycle().mirror[1] + 3e-6, i_ano=i_ano if i_ano is not None else -477e-6)
    t, cycle = waves["time"], Cycle()
    load2 = (cycle.settle - 1023 * CLOCK, cycle.settle)
    waves[measure.LOAD2_LINE] = trapezoid(t, *load2, LOGIC)
    c1 = np.interp(t, [0, load2[0] + 1e-6, load2[0] + 2e-6], [v1 - rise, v1 - rise, v1])
    waves[C1_NODE] = c1
    waves[C2_NODE] = np.interp(t, [0, cycle.anodic], [v2, v2])
    waves[measure.FOLLOWER_NODE] = np.interp(t, [0, cycle.anodic - 1e-6, cycle.anodic], [f1, f1, f2])
    return waves


def test_balance_split_known_stages():
    # Anodic current 0.3 % low: the held levels give -0.294 %, the V-to-I
    # +0.0735 %, the path the rest
    figures = measure.balance(split_waves(i_ano=-0.997 * 477e-6))
    assert figures["split_coupling_pct"] == pytest.approx(-100 * 1.2e-3 / 0.68, rel=1e-6)
    assert figures["split_hold_pct"] == pytest.approx(100 * (0.678 / 0.68 - 1), rel=1e-6)
    assert figures["split_vtoi_pct"] == pytest.approx(100 * ((0.6795 / 0.68) / (0.678 / 0.68) - 1), rel=1e-6)
    assert figures["split_path_pct"] == pytest.approx(100 * (0.997 / (0.6795 / 0.68) - 1), rel=1e-4)
    assert figures["split_edges_pct"] == pytest.approx(0, abs=1e-3)
    total = sum(figures[f"split_{name}_pct"] for name in ("hold", "vtoi", "path", "edges"))
    assert total == pytest.approx(figures["mismatch_signed_pct"], abs=2e-3)


def test_balance_split_sign_follows_the_higher_level():
    high = measure.balance(split_waves(v2=0.682))
    low = measure.balance(split_waves(v2=0.678))
    assert high["split_hold_pct"] > 0 > low["split_hold_pct"]


def test_balance_split_left_out_without_its_vectors():
    waves = split_waves()
    del waves[measure.FOLLOWER_NODE]
    assert "split_hold_pct" not in measure.balance(waves)


def test_balance_split_left_out_at_a_level_not_above_zero(capsys):
    figures = measure.balance(split_waves(v2=-0.0004))
    assert "split_hold_pct" not in figures
    assert "split left out" in capsys.readouterr().err


# Linearity
LIN_PHASE = 20


def linearity_cycles(codes=(1, 2, 4, 8, 16, 512, 1023), error_lsb=None, ano_error_lsb=None, delay=None,
                     spikes=None, settle_us=15, phase=LIN_PHASE):
    """Seven cycles at T_PHASE = 20, T_GAP = 5 and T_DIS = 5, each current lsb x code plus its error."""
    error_lsb, ano_error_lsb = error_lsb or {}, ano_error_lsb or {}
    delay, spikes = delay or {}, spikes or {}
    cycles, busy_at = [], 3.2e-6
    for code in codes:
        level = LSB_HIGH * (code + error_lsb.get(code, 0.0))
        ano_level = LSB_HIGH * (code + ano_error_lsb.get(code, error_lsb.get(code, 0.0)))
        cycle = Cycle(code=code, busy_at=busy_at, phase=phase, gap=5, dis=5, i_cat=level, i_ano=-ano_level,
                      cat_delay=delay.get(code, 0.0), settle_us=settle_us, spikes=spikes.get(code, ()))
        cycles.append(cycle)
        busy_at = cycle.end + 6e-6
    return cycles


def linearity_waves(cycles, high_range=1):
    settings = {f"v(pcode{number})": cycle.code for number, cycle in enumerate(cycles, 1)}
    settings.update({"v(pphase)": cycles[0].phase, "v(phr)": high_range})
    return channel_waves(cycles, cycles[-1].end + 3e-6, settings=settings)


def lin(**options):
    return measure.linearity(linearity_waves(linearity_cycles(**options)))


LSB_CHARGE_PC = 1e12 * LSB_HIGH * LIN_PHASE * 1e-6
WINDOW = LIN_PHASE * 1e-6 - CLOCK


@pytest.mark.parametrize("codes", [(1, 2, 4, 8, 16, 512, 1023), (1023, 512, 16, 8, 4, 2, 1)])
def test_linearity_bow_either_order(codes):
    assert lin(codes=codes, error_lsb={512: 1.5})["endpoint_error_lsb"] == pytest.approx(1.5, abs=0.01)
    assert lin(codes=codes, error_lsb={512: -0.7})["endpoint_error_lsb"] == pytest.approx(0.7, abs=0.01)


def test_linearity_other_low_codes():
    codes = (3, 5, 6, 11, 16, 512, 1023)
    figures = measure.linearity(linearity_waves(linearity_cycles(codes=codes, error_lsb={6: 0.4})))
    assert figures["low_code_lsb"] == pytest.approx(0.4, abs=0.01)
    assert figures["cathodic_ua_code11"] == pytest.approx(1e6 * 11 * LSB_HIGH * (1 - CLOCK / 20e-6), rel=1e-2)
    assert sorted(key for key in figures if key.startswith("net_charge")) == [
        "net_charge_pc_code11", "net_charge_pc_code3", "net_charge_pc_code5", "net_charge_pc_code6"]


@pytest.mark.parametrize("phase", [1, 2, 5])
def test_linearity_short_phase_leaves_out_the_endpoint(phase, capsys):
    cycles = linearity_cycles(error_lsb={2: -0.3}, ano_error_lsb={4: 0.25, 2: 0.0}, phase=phase)
    figures = measure.linearity(linearity_waves(cycles))
    assert "endpoint_error_lsb" not in figures
    assert "no plateau" in capsys.readouterr().err
    assert figures["low_code_lsb"] == pytest.approx(0.3, abs=0.01)
    # 0.25 LSB more anodic current over the one clock shorter window
    assert figures["net_charge_pc_code4"] == pytest.approx(0.25 * 1e12 * LSB_HIGH * (phase * 1e-6 - CLOCK),
                                                           rel=0.02)


def test_linearity_phase_of_ten_keeps_the_endpoint():
    figures = measure.linearity(linearity_waves(linearity_cycles(error_lsb={512: 1.2}, phase=10)))
    assert figures["endpoint_error_lsb"] == pytest.approx(1.2, abs=0.01)


def test_linearity_without_a_line_code_fails():
    with pytest.raises(ValueError, match="expected 16, 512, 1023"):
        measure.linearity(linearity_waves(linearity_cycles(codes=(1, 2, 4, 8, 17, 512, 1023))))


def test_linearity_clean():
    figures = lin()
    assert figures["endpoint_error_lsb"] < 0.01
    assert figures["low_code_lsb"] < 0.01
    assert figures["low_code_net_lsb"] < 0.001
    # the window holds the upper half of each 10 ns current ramp
    assert figures["cathodic_ua_code8"] == pytest.approx(8e6 * LSB_HIGH * (1 - RAMP / (2 * WINDOW)), rel=1e-5)


def test_linearity_line_through_its_end_codes():
    # code 16 one LSB high tilts the line, so code 1 sits furthest from it
    figures = lin(error_lsb={16: 1.0})
    lsb = LSB_HIGH * (1023 - 17) / (1023 - 16)
    expected = (LSB_HIGH * 17 - lsb * 15 - LSB_HIGH * 1) / lsb
    assert figures["low_code_lsb"] == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("first, last", [(0.4, -1.2), (1.2, -0.4)])
def test_linearity_low_code_worst_either_order(first, last):
    figures = lin(error_lsb={1: first, 8: last})
    assert figures["low_code_lsb"] == pytest.approx(max(abs(first), abs(last)), abs=0.002)


def test_linearity_low_code_uses_the_whole_window():
    # code 4 off for the first 5 us of its 19.93 us window: no trim hides it
    figures = lin(delay={4: 5e-6})
    assert figures["low_code_lsb"] == pytest.approx(4 * 5e-6 / WINDOW, rel=2e-3)
    assert figures["cathodic_ua_code4"] == pytest.approx(4e6 * LSB_HIGH * (WINDOW - 5e-6) / WINDOW, rel=2e-3)


def test_linearity_net_charge_signs():
    # code 4 anodic 0.5 LSB high, code 8 cathodic 0.25 LSB high (anodic exact)
    figures = lin(ano_error_lsb={4: 0.5, 8: 0.0}, error_lsb={8: 0.25})
    net4 = 0.5 * LSB_HIGH * WINDOW * 1e12
    net8 = -0.25 * LSB_HIGH * WINDOW * 1e12
    assert figures["net_charge_pc_code4"] == pytest.approx(net4, rel=1e-3)
    assert figures["net_charge_pc_code8"] == pytest.approx(net8, rel=1e-3)
    assert figures["net_charge_pc_code1"] == pytest.approx(0, abs=1e-3)
    assert figures["low_code_net_lsb"] == pytest.approx(net4 / LSB_CHARGE_PC, rel=1e-3)


@pytest.mark.parametrize("net1, net8", [(0.3, -0.9), (0.9, -0.3)])
def test_linearity_net_worst_either_order(net1, net8):
    figures = lin(ano_error_lsb={1: net1, 8: 8 + net8}, error_lsb={8: 8})
    worst = max(abs(net1), abs(net8)) * LSB_HIGH * WINDOW * 1e12 / LSB_CHARGE_PC
    assert figures["low_code_net_lsb"] == pytest.approx(worst, rel=1e-3)


def test_linearity_net_charge_holds_the_edges():
    # a 12 pC spike at the sink's first edge of code 1 is cathodic charge
    figures = lin(spikes={1: [(0, 600e-6)]})
    assert figures["net_charge_pc_code1"] == pytest.approx(-12.0, abs=0.01)
    assert figures["low_code_net_lsb"] == pytest.approx(12.0 / LSB_CHARGE_PC, rel=1e-3)


def test_linearity_follows_moved_edges():
    figures = lin(settle_us=27, error_lsb={2: 0.6})
    assert figures["low_code_lsb"] == pytest.approx(0.6, abs=0.002)


def test_linearity_no_current_at_a_code_fails():
    with pytest.raises(ValueError, match="code 2 cathodic"):
        lin(error_lsb={2: -1.6})


def test_linearity_wrong_sign_fails():
    with pytest.raises(ValueError, match="code 1 cathodic"):
        lin(error_lsb={1: -2.0}, ano_error_lsb={1: 0.0})


def test_linearity_no_anodic_current_fails():
    with pytest.raises(ValueError, match="code 8 anodic"):
        lin(ano_error_lsb={8: -8.0})


def test_linearity_missing_cycle_fails():
    cycles = linearity_cycles()
    waves = linearity_waves(cycles[:6])
    waves["v(pcode7)"] = np.full_like(waves["time"], 1023)
    with pytest.raises(ValueError, match="cycles"):
        measure.linearity(waves)


def test_linearity_missing_code_fails():
    waves = linearity_waves(linearity_cycles())
    del waves["v(pcode3)"]
    with pytest.raises(ValueError):
        measure.linearity(waves)


def test_linearity_missing_sink_pulse_fails():
    cycles = linearity_cycles()
    waves = linearity_waves(cycles)
    sink = waves[SINK]
    sink[(waves["time"] > cycles[2].sink[0] - 1e-6) & (waves["time"] < cycles[2].sink[1] + 1e-6)] = 0.0
    with pytest.raises(ValueError, match="cycle 3 \\(code 4\\)"):
        measure.linearity(waves)


@pytest.mark.parametrize("line", [SINK, MIRROR])
def test_linearity_missing_line_fails(line):
    waves = linearity_waves(linearity_cycles())
    del waves[line]
    with pytest.raises(ValueError, match="missing vector"):
        measure.linearity(waves)


def test_linearity_failure_names_the_code_and_folder(tmp_path, monkeypatch, capsys):
    waves = linearity_waves(linearity_cycles(error_lsb={4: -3.5}))
    names = list(waves)
    np.savetxt(tmp_path / "waves.txt", np.column_stack([waves[name] for name in names]),
               header=" ".join(names), comments="")
    (tmp_path / "run.log").write_text("No. of Data Rows : 8125\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        measure.main(["measure.py", "linearity"])
    assert "code 4 cathodic" in str(stop.value)
    assert str(tmp_path) in str(stop.value)
    assert capsys.readouterr().out == ""


def write_run(folder, waves, log):
    names = list(waves)
    np.savetxt(folder / "waves.txt", np.column_stack([waves[name] for name in names]),
               header=" ".join(names), comments="")
    if log is not None:
        (folder / "run.log").write_text(log)


def test_main_prints_figures_of_a_clean_run(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, pulse_waves(), "No. of Data Rows : 2233\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    measure.main(["measure.py", "balance"])
    assert "mismatch_pct = " in capsys.readouterr().out


def test_main_fails_on_a_bridge_slip(tmp_path, monkeypatch, capsys):
    log = ("Instance: a.xrig.xdut.aseq   Message: XSPICE time is behind vtime:\n"
           "XSPICE 4.39017087897752e-05\nCosim  4.443333333333214e-05\n")
    write_run(tmp_path, pulse_waves(), log)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        measure.main(["measure.py", "balance"])
    assert "lost step" in str(stop.value)
    assert capsys.readouterr().out == ""


def test_main_fails_without_its_run_log(tmp_path, monkeypatch):
    write_run(tmp_path, pulse_waves(), None)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        measure.main(["measure.py", "balance"])
    assert "run.log" in str(stop.value)


def settle_waves(taus, settle_us=15):
    """Two cycles, code 16 then code 1023, with exponential turn-on; the run ends 3 us after the second CATHODIC."""
    first = Cycle(code=16, phase=20, gap=5, dis=5, i_cat=16 * LSB_HIGH, i_ano=-16 * LSB_HIGH, settle_us=settle_us)
    second = Cycle(code=1023, busy_at=first.end + 6e-6, phase=20, gap=5, dis=5, settle_us=settle_us)
    stop = second.sink[1] + 3e-6
    waves = channel_waves([first, second], stop, settings={"v(pcode1)": 16, "v(pcode2)": 1023,
                                                           "v(pphase)": 20, "v(phr)": 1})
    t = waves["time"]
    i = (waves["v(ret)"] - waves["v(out)"]) / 1000.0
    for cycle, tau in zip((first, second), taus):
        on, off = cycle.sink
        inside = (t >= on) & (t <= off)
        i[inside] *= 1 - np.exp(-(t[inside] - on) / tau)
    waves["v(out)"] = waves["v(ret)"] - 1000.0 * i
    waves["v(xrig.xdut.rm_out)"] = np.where(t > first.anodic + 1e-6, 0.0, waves["v(xrig.xdut.rm_out)"])
    return waves, first, second


def expected_settle_us(level, tau):
    band = 0.5 * LSB_HIGH
    half = tau * np.log(2)
    return 1e6 * (tau * np.log(level / band) - half)


@pytest.mark.parametrize("taus", [(0.4e-6, 1.2e-6), (1.2e-6, 0.4e-6)])
def test_settle_each_cycle(taus):
    waves, first, second = settle_waves(taus, settle_us=23)
    figures = measure.settle(waves)["settle_us"]
    assert figures[0] == pytest.approx(expected_settle_us(first.i_cat, taus[0]), abs=0.03)
    assert figures[1] == pytest.approx(expected_settle_us(second.i_cat, taus[1]), abs=0.03)


def test_settle_missing_sink_line_fails():
    waves, _, _ = settle_waves((0.4e-6, 0.4e-6))
    del waves[SINK]
    with pytest.raises(ValueError, match="missing vector"):
        measure.settle(waves)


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


# Start-up
START_T = np.arange(0, 300e-6, 0.05e-6)


def settling_node(start, final, tau, t=START_T):
    """A node that rests at 0 V until start, then settles exponentially."""
    return np.where(t < start, 0.0, final * (1 - np.exp(-np.clip(t - start, 0, None) / tau)))


def startup_waves(tau_a=5e-6, tau_b=5e-6, force_tau=3e-6, vcasp_b=1.55, sink_tau=20e-6):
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
    waves["sink_a"] = settling_node(10e-6, 0.45, sink_tau)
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


def test_startup_sink_time():
    # 0.45 V final, so the 10 mV floor sets the band: ln(45) time constants
    figures = measure.startup(startup_waves(sink_tau=20e-6))
    assert figures["startup_sink_us"] == pytest.approx(20 * np.log(45), rel=0.01)


def test_startup_sink_that_never_settles_fails():
    waves = startup_waves()
    waves["sink_a"] = np.clip(START_T - 10e-6, 0, None) * 0.45 / 290e-6
    with pytest.raises(ValueError, match="does not settle"):
        measure.startup(waves)


def test_startup_missing_sink_fails():
    waves = startup_waves()
    del waves["sink_a"]
    with pytest.raises(ValueError, match="sink_a"):
        measure.startup(waves)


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


# Wake from low-power idle
def wake_cycle_waves(first_lsb, second_lsb, codes=(16, 16)):
    """Two cycles of one code with no anodic current, the second from low-power idle."""
    first = Cycle(code=16, phase=20, gap=5, dis=5, i_cat=first_lsb * LSB_HIGH, i_ano=0.0)
    second = Cycle(code=16, busy_at=first.end + 6e-6, phase=20, gap=5, dis=5, i_cat=second_lsb * LSB_HIGH, i_ano=0.0)
    return channel_waves([first, second], second.sink[1] + 3e-6,
                         settings={"v(pcode1)": codes[0], "v(pcode2)": codes[1], "v(phr)": 1})


@pytest.mark.parametrize("first, second", [(16.3, 16.0), (16.0, 16.3)])
def test_wake_cycle_error_either_way(first, second):
    figures = measure.wake_cycle(wake_cycle_waves(first, second))
    assert figures["wake_error_lsb"] == pytest.approx(0.3, abs=0.01)
    assert figures["awake_ua"] == pytest.approx(1e6 * first * LSB_HIGH, rel=1e-3)
    assert figures["wake_ua"] == pytest.approx(1e6 * second * LSB_HIGH, rel=1e-3)


def test_wake_cycle_needs_one_code():
    with pytest.raises(ValueError, match="one code"):
        measure.wake_cycle(wake_cycle_waves(16, 16, codes=(16, 1023)))


def test_wake_cycle_without_current_in_one_cycle():
    # A woken cycle that delivers nothing is 16 LSB from the awake one.
    figures = measure.wake_cycle(wake_cycle_waves(16.0, 0.0))
    assert figures["wake_error_lsb"] == pytest.approx(16.0, abs=0.01)


def test_wake_cycle_missing_sink_line_fails():
    waves = wake_cycle_waves(16, 16)
    del waves[SINK]
    with pytest.raises(ValueError, match="missing vector"):
        measure.wake_cycle(waves)


def wake_waves(taus=None):
    """Every bias node leaves its rail at 5 us and settles with its own time constant."""
    t = START_T
    taus = dict.fromkeys(measure.WAKE_NODES, 5e-6) if taus is None else taus
    finals = {"vbnc": 1.4, "vcasp": 1.55, "gate": 0.45, "fb": 6e-3, "sink": 0.45, "diode": 2.7,
              "source": 0.03}
    waves = {"time": t, "v(prel)": np.full_like(t, 5e-6)}
    for node, final in finals.items():
        waves[node] = settling_node(5e-6, final, taus[node])
    waves["vbnc"] = 3.3 - settling_node(5e-6, 1.9, taus["vbnc"])
    return waves


def test_wake_bands():
    # 1 % of each final value, or the node's floor where that is larger
    figures = measure.wake(wake_waves())
    assert figures["wake_vbnc_us"] == pytest.approx(5 * np.log(1.9 / 0.014), rel=0.01)
    assert figures["wake_vcasp_us"] == pytest.approx(5 * np.log(100), rel=0.01)
    assert figures["wake_gate_us"] == pytest.approx(5 * np.log(45), rel=0.01)
    assert figures["wake_fb_us"] == pytest.approx(5 * np.log(60), rel=0.01)
    assert figures["wake_sink_us"] == pytest.approx(5 * np.log(100), rel=0.01)


@pytest.mark.parametrize("slow", ["vcasp", "fb"])
def test_wake_worst_node(slow):
    taus = dict.fromkeys(measure.WAKE_NODES, 2e-6)
    taus[slow] = 20e-6
    figures = measure.wake(wake_waves(taus))
    assert figures["wake_us"] == pytest.approx(figures[f"wake_{slow}_us"])
    assert figures["wake_us"] > 5 * figures["wake_gate_us"]


def test_wake_needs_every_node():
    waves = wake_waves()
    del waves["fb"]
    with pytest.raises(ValueError):
        measure.wake(waves)


def test_wake_node_that_never_left_its_rail():
    waves = wake_waves()
    waves["vcasp"] = np.full_like(waves["time"], 1.55)
    with pytest.raises(ValueError):
        measure.wake(waves)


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


def test_linearity_low_codes_against_whole_window_line():
    # code 16 off for 2 us moves only its whole-window average, so the low
    # codes are judged against a line that holds the same edge loss
    figures = lin(delay={16: 2e-6})
    whole16 = 16 * LSB_HIGH * (WINDOW - 2e-6) / WINDOW
    lsb = (1023 * LSB_HIGH - whole16) / (1023 - 16)
    expected = abs(LSB_HIGH * 1 - (whole16 - 15 * lsb)) / lsb
    assert figures["low_code_lsb"] == pytest.approx(expected, rel=5e-3)
    assert figures["endpoint_error_lsb"] < 0.01
