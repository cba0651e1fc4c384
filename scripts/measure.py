#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# measure.py  figures of the channel benches from their waveforms
# ----------------------------------------------------------------------------
"""Figures of the channel benches.

Each deck writes its waveforms with wrdata (wr_singlescale and wr_vecnames set)
into the run folder, and this script prints its figures as 'name = value'.
Currents are taken as positive when the channel sinks from OUT (cathodic).
Every phase window comes from the sequencer's steering lines as the rig
buffers them, so the figures follow a change of SETTLE or of the phase states.
"""
import math
import os
import sys

import numpy as np

FULL_SCALE_I1_A = 6.82e-6
EDGE_WINDOW_S = 2e-6
PLATEAU_TRIM_S = 5e-6
LOGIC_LEVEL_V = 0.5
SINK_LINE = "v(xrig.xdut.sk_out)"
MIRROR_LINE = "v(xrig.xdut.rm_out)"
ENABLE_LINE = "v(xrig.xdut.en)"
LOAD2_LINE = "v(xrig.xdut.chg2)"
HOLD_NODES = ("v(xrig.xdut.xana.xcore.c1)", "v(xrig.xdut.xana.xcore.c2)")
FOLLOWER_NODE = "v(xrig.xdut.xana.xvi.fb)"
SAMPLE_OFFSET_S = 30e-9
LOW_CODES = (1, 2, 4, 8)
LINE_CODES = (16, 512, 1023)
LINE_TRIM_S = 3e-6
NET_CHARGE_CODES = (1, 4, 8)
BRIDGE_SLIPS = ("XSPICE time is behind vtime", "output scheduled with impossible delay",
                "simulated event is in the past", "requested output in the past")


# ---------------------------------------------------------------------------
# Waveform helpers
# ---------------------------------------------------------------------------
def read_waves(path):
    """Read a wrdata file with one scale column and a header of vector names."""
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if len(header) < 2 or not rows:
        raise ValueError(f"{path}: no header or no data")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path}: unparsed row ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise ValueError(f"{path}: {data.shape} does not match header {header}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite value")
    if np.any(np.diff(data[:, 0]) < 0):
        raise ValueError(f"{path}: time is not increasing")
    return {name.lower(): data[:, k] for k, name in enumerate(header)}


def need(waves, name):
    if name not in waves:
        raise ValueError(f"missing vector {name}")
    return waves[name]


def average(t, y, start, stop):
    if not (t[0] <= start < stop <= t[-1]):
        raise ValueError(f"window {start:.3e} to {stop:.3e} outside the run")
    return integral(t, y, start, stop) / (stop - start)


def integral(t, y, start, stop):
    grid = np.concatenate(([start], t[(t > start) & (t < stop)], [stop]))
    values = np.interp(grid, t, y)
    return float(np.sum(np.diff(grid) * (values[1:] + values[:-1]) / 2))


def crossings(t, y, level, rising):
    """Times where y crosses level in one direction, interpolated."""
    above = y > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    y0, y1 = y[index], y[index + 1]
    return t[index] + (level - y0) / (y1 - y0) * (t[index + 1] - t[index])


def nearest_crossing(t, y, level, rising, near):
    times = crossings(t, y, level, rising)
    if times.size == 0:
        raise ValueError(f"no {'rising' if rising else 'falling'} crossing of {level:.3e}")
    return float(times[np.argmin(np.abs(times - near))])


def setting(waves, name):
    values = need(waves, name)
    return float(values[0])


def iout_of(waves):
    return (need(waves, "v(ret)") - need(waves, "v(out)")) / 1000.0


def ideal_lsb(high_range):
    """Output current of one code step, from the nominal full-scale I1 and the range ratio."""
    return FULL_SCALE_I1_A * (7 + 63 * high_range) / 1023


def expect_current(average_a, ideal_a, label):
    """Fail where a phase carries less than a quarter of its ideal current, or the wrong sign."""
    if not math.copysign(1.0, ideal_a) * average_a >= abs(ideal_a) / 4:
        raise ValueError(f"{label}: no current where one is expected, {1e6 * average_a:.4g} uA "
                         f"against an ideal {1e6 * ideal_a:.4g} uA")


# ---------------------------------------------------------------------------
# Phase windows from the steering lines
# ---------------------------------------------------------------------------
def pulses(t, waves, name):
    """(rise, fall) times of each high pulse of a logic line, at half its high level."""
    line = need(waves, name)
    high = float(np.max(line))
    if high < LOGIC_LEVEL_V:
        return []
    if line[0] > high / 2:
        raise ValueError(f"{name} is high at the start of the run")
    rises = crossings(t, line, high / 2, True)
    falls = crossings(t, line, high / 2, False)
    if rises.size > falls.size:
        raise ValueError(f"{name} rises at {rises[-1]:.4e} s and is still high at the end of the run")
    return list(zip(rises, falls))


def cycles(waves, codes, anodic=True):
    """Cathodic and anodic windows of each cycle, from the steering lines.

    A cycle runs from one rise of BUSY to the next. Its cathodic window is the
    high pulse of the sink line, its anodic window that of the mirror line, and
    each must be there exactly once, the mirror after the sink. With anodic
    false the mirror line is not read, for runs that stop after CATHODIC.
    """
    t = need(waves, "time")
    starts = crossings(t, need(waves, "v(busy)"), LOGIC_LEVEL_V, True)
    if starts.size != len(codes):
        raise ValueError(f"expected {len(codes)} cycles, BUSY rises {starts.size} times")
    lines = [("cathodic", SINK_LINE)] + ([("anodic", MIRROR_LINE)] if anodic else [])
    found = {phase: pulses(t, waves, name) for phase, name in lines}
    ends = list(starts[1:]) + [math.inf]
    windows = []
    for number, (code, begin, end) in enumerate(zip(codes, starts, ends), 1):
        label = f"cycle {number} (code {code:g})"
        window = {}
        for phase, name in lines:
            inside = [pulse for pulse in found[phase] if begin < pulse[0] < end]
            if len(inside) != 1:
                raise ValueError(f"{label}: {name} rises {len(inside)} times, once expected")
            window[phase] = inside[0]
        if anodic and window["anodic"][0] < window["cathodic"][1]:
            raise ValueError(f"{label}: {MIRROR_LINE} rises before {SINK_LINE} falls")
        windows.append(window)
    for phase, name in lines:
        early = [pulse for pulse in found[phase] if pulse[0] <= starts[0]]
        if early:
            raise ValueError(f"{name} rises at {early[0][0]:.4e} s, before the first cycle")
    return windows


def cycle_codes(waves):
    """CODE of each cycle of a run, from the nodes v(pcode1), v(pcode2) and on."""
    codes = []
    while f"v(pcode{len(codes) + 1})" in waves:
        codes.append(setting(waves, f"v(pcode{len(codes) + 1})"))
    if not codes:
        raise ValueError("missing vector v(pcode1)")
    return codes


def single_pulse(waves, anodic=True):
    """Time, current, phase and gap pins and the phase windows of a one-cycle run."""
    t, i = need(waves, "time"), iout_of(waves)
    code = setting(waves, "v(pcode)")
    phase = setting(waves, "v(pphase)") * 1e-6
    gap = setting(waves, "v(pgap)") * 1e-6
    window = cycles(waves, [code], anodic)[0]
    return t, i, phase, gap, window["cathodic"], window.get("anodic")


def plateau(t, i, on, off, trim, label):
    """Average current of a phase window less trim at each end."""
    if off - on <= 2 * trim:
        raise ValueError(f"{label} window of {1e6 * (off - on):.3g} us is too short to average")
    return average(t, i, on + trim, off - trim)


# ---------------------------------------------------------------------------
# Bench figures
# ---------------------------------------------------------------------------
def edge_figures(t, i, edges, plateaus):
    """Peak current near each phase edge and the charge the edges add to each phase.

    edges holds the (on, off) times of each phase's steering line and plateaus
    its mean current. The edge charge of a phase is its charge from
    EDGE_WINDOW_S before its first edge to EDGE_WINDOW_S after its last, less
    the plateau current over the time the path drives OUT, and is signed in the
    sense of the phase (positive: more charge).
    """
    if t[0] > edges[0][0] - EDGE_WINDOW_S or t[-1] < edges[-1][1] + EDGE_WINDOW_S:
        raise ValueError("run does not cover every phase edge")
    peak, ratio, charge, share = 0.0, 0.0, [], []
    for (on, off), level in zip(edges, plateaus):
        for edge in (on, off):
            largest = edge_peak(t, i, [(edge, edge)])
            peak = max(peak, largest)
            ratio = max(ratio, largest / abs(level))
        width = off - on
        extra = phase_charge(t, i, on, off) - level * width
        charge.append(math.copysign(1.0, level) * extra)
        share.append(100 * abs(extra) / abs(level * width))
    return peak, ratio, charge, share


def edge_peak(t, i, edges):
    """Largest OUT current within EDGE_WINDOW_S of any of the phase edges."""
    peak = 0.0
    for edge in (time for pair in edges for time in pair):
        window = (t >= edge - EDGE_WINDOW_S) & (t <= edge + EDGE_WINDOW_S)
        if np.count_nonzero(window) < 3:
            raise ValueError(f"too few points near the edge at {edge:.3e} s")
        peak = max(peak, float(np.max(np.abs(i[window]))))
    return peak


def phase_charge(t, i, on, off):
    """Charge of one phase with its edges, signed as the current."""
    if t[0] > on - EDGE_WINDOW_S or t[-1] < off + EDGE_WINDOW_S:
        raise ValueError(f"run does not cover the phase from {on:.4e} s to {off:.4e} s with its edges")
    return integral(t, i, on - EDGE_WINDOW_S, off + EDGE_WINDOW_S)


def channel_cathodic(waves):
    """Cathodic current of one cycle, over the sink's window less 5 us at each end.

    The run may end after CATHODIC.
    """
    t, i, _, _, (on, off), _ = single_pulse(waves, anodic=False)
    i_cat = plateau(t, i, on, off, PLATEAU_TRIM_S, "cathodic")
    if i_cat <= 0:
        raise ValueError(f"cathodic current has the wrong sign: {i_cat:.3e} A")
    return i_cat


def channel(waves):
    t, i, phase, gap, (cat_on, cat_off), (ano_on, ano_off) = single_pulse(waves)

    i_cat = channel_cathodic(waves)
    i_ano = plateau(t, i, ano_on, ano_off, PLATEAU_TRIM_S, "anodic")
    if i_cat <= 0 or i_ano >= 0:
        raise ValueError(f"phases have the wrong sign: {i_cat:.3e} A then {i_ano:.3e} A")

    # Widths at half current against the pins
    cat_rise = nearest_crossing(t, i, i_cat / 2, True, cat_on)
    cat_fall = nearest_crossing(t, i, i_cat / 2, False, cat_off)
    ano_rise = nearest_crossing(t, i, i_ano / 2, False, ano_on)
    ano_fall = nearest_crossing(t, i, i_ano / 2, True, ano_off)
    errors = [abs(cat_fall - cat_rise - phase), abs(ano_rise - cat_fall - gap), abs(ano_fall - ano_rise - phase)]

    # Edges
    peak, ratio, charge, share = edge_figures(t, i, [(cat_on, cat_off), (ano_on, ano_off)], [i_cat, i_ano])
    figures = {
        "cathodic_ua": 1e6 * i_cat,
        "anodic_ua": -1e6 * i_ano,
        "phase_error_us": 1e6 * max(errors),
        "edge_peak_ua": 1e6 * peak,
        "edge_peak_ratio": ratio,
        "edge_charge_pc": [1e12 * q for q in charge],
        "edge_charge_pct": share,
    }
    figures.update(supply(waves))
    return figures


def supply(waves):
    """Mean VDD current drawn in SETTLE and in each phase, less 1 to 5 us at the edges.

    SETTLE starts where the V-to-I is enabled, and ends where the sink joins OUT.
    """
    t, _, _, _, (cat_on, cat_off), (ano_on, ano_off) = single_pulse(waves)
    drawn = -need(waves, "i(v.xrig.vdd)")
    enables = [rise for rise, _ in pulses(t, waves, ENABLE_LINE) if rise < cat_on]
    if not enables:
        raise ValueError(f"{ENABLE_LINE} does not rise before the cathodic phase")
    windows = {
        "settle": (enables[-1] + 2e-6, cat_on - 1e-6),
        "cathodic": (cat_on + 5e-6, cat_off - 5e-6),
        "gap": (cat_off + 5e-6, ano_on - 1e-6),
        "anodic": (ano_on + 5e-6, ano_off - 5e-6),
    }
    return {f"supply_{name}_ua": 1e6 * average(t, drawn, *window) for name, window in windows.items()}


def balance(waves):
    """Charge of each phase before discharge, and the edge figures of both phases.

    The phases are split in the middle of the gap. Each charge runs from
    EDGE_WINDOW_S before its first edge (cathodic) or to EDGE_WINDOW_S after its
    last (anodic). An asymmetric pulse names its anodic code in v(pcode2) and
    its anodic width with trim, in us, in v(pano). The net charge is also given
    against one LSB of current over T_PHASE, the LSB being the smaller of the
    ideal one and the cathodic current over CODE, so a corner with a low full
    scale is not judged against a larger LSB than it has.
    """
    t, i, phase, _, (cat_on, cat_off), (ano_on, ano_off) = single_pulse(waves)
    code = setting(waves, "v(pcode)")
    code2 = setting(waves, "v(pcode2)") if "v(pcode2)" in waves else code
    lsb = ideal_lsb(setting(waves, "v(phr)"))
    if t[0] > cat_on - EDGE_WINDOW_S or t[-1] < ano_off + EDGE_WINDOW_S:
        raise ValueError("run does not cover both phases with their edges")

    # Charges
    split = (cat_off + ano_on) / 2
    q_cat = integral(t, i, cat_on - EDGE_WINDOW_S, split)
    q_ano = -integral(t, i, split, ano_off + EDGE_WINDOW_S)
    expect_current(q_cat / (cat_off - cat_on), code * lsb, f"code {code:g} cathodic")
    expect_current(-q_ano / (ano_off - ano_on), -code2 * lsb, f"code {code2:g} anodic")
    lsb_net = min(lsb, q_cat / (cat_off - cat_on) / code)
    figures = {
        "mismatch_pct": 100 * abs(q_ano - q_cat) / q_cat,
        "mismatch_signed_pct": 100 * (q_ano - q_cat) / q_cat,
        "net_lsb": abs(q_ano - q_cat) / (lsb_net * phase),
        "cathodic_nc": 1e9 * q_cat,
        "anodic_nc": 1e9 * q_ano,
        "cathodic_us": 1e6 * (cat_off - cat_on),
        "anodic_us": 1e6 * (ano_off - ano_on),
    }

    # Anodic width against its pin and trim, to the nearest clock
    if "v(pano)" in waves:
        wanted = math.floor(15 * setting(waves, "v(pano)") + 0.5) / 15e6
        figures["anodic_width_error_us"] = 1e6 * abs(ano_off - ano_on - wanted)

    # Edge figures
    # The edge charge is taken against each phase's plateau, so a phase too short
    # for one leaves it out, and says so.
    edges = [(cat_on, cat_off), (ano_on, ano_off)]
    shortest = min(off - on for on, off in edges)
    figures["edge_peak_ua"] = 1e6 * edge_peak(t, i, edges)
    if shortest > 2 * PLATEAU_TRIM_S:
        levels = [plateau(t, i, on, off, PLATEAU_TRIM_S, phase)
                  for (on, off), phase in zip(edges, ("cathodic", "anodic"))]
        expect_current(levels[0], code * lsb, f"code {code:g} cathodic plateau")
        expect_current(levels[1], -code2 * lsb, f"code {code2:g} anodic plateau")
        _, _, _, share = edge_figures(t, i, edges, levels)
        figures["edge_charge_cathodic_pct"] = share[0]
        figures["edge_charge_anodic_pct"] = share[1]
        if all(name in waves for name in HOLD_NODES + (FOLLOWER_NODE, LOAD2_LINE)):
            figures.update(balance_split(waves, edges, levels, (q_cat, q_ano), code2 / code))
    else:
        print(f"measure.py balance: edge charge left out, a phase of "
              f"{1e6 * shortest:.3g} us has no plateau "
              f"({2e6 * PLATEAU_TRIM_S:.3g} us of edges are trimmed)", file=sys.stderr)
    return figures


def balance_split(waves, edges, levels, charges, ratio):
    """The signed mismatch split into the stages of the current path, in %.

    coupling is C1's rise while C2 loads, against C1's level in CATHODIC. hold
    is C2's level in ANODIC over C1's in CATHODIC, against the code ratio, and
    holds the coupling with the pedestals, droop and charge sharing. vtoi is
    the V-to-I's own part (M1's source over the held level), path that of the
    range mirror and sink (OUT current over M1's source), and edges that of the
    edges and widths (charge over plateau times width). Each is anodic against
    cathodic, so their sum is close to the signed mismatch.
    """
    t = need(waves, "time")
    (cat_on, cat_off), (ano_on, ano_off) = edges
    c1, c2 = (need(waves, name) for name in HOLD_NODES)
    follower = need(waves, FOLLOWER_NODE)
    cat_window = (cat_on + PLATEAU_TRIM_S, cat_off - PLATEAU_TRIM_S)
    ano_window = (ano_on + PLATEAU_TRIM_S, ano_off - PLATEAU_TRIM_S)
    v1, v2 = average(t, c1, *cat_window), average(t, c2, *ano_window)
    f1, f2 = average(t, follower, *cat_window), average(t, follower, *ano_window)
    if min(v1, v2, f1, f2) <= 0:
        print(f"measure.py balance: split left out, a held level or M1's source is not positive "
              f"({v1:.4g} V, {v2:.4g} V, {f1:.4g} V, {f2:.4g} V)", file=sys.stderr)
        return {}

    # C1 across LOAD2
    loads = [pulse for pulse in pulses(t, waves, LOAD2_LINE) if pulse[1] < cat_on]
    if len(loads) != 1:
        raise ValueError(f"{LOAD2_LINE} rises {len(loads)} times before CATHODIC, once expected")
    rise, fall = loads[0]
    step = float(np.interp(fall - SAMPLE_OFFSET_S, t, c1) - np.interp(rise - SAMPLE_OFFSET_S, t, c1))

    (q_cat, q_ano), (i_cat, i_ano) = charges, levels
    widths = (cat_off - cat_on, ano_off - ano_on)
    return {
        "split_coupling_pct": -100 * step / v1,
        "split_hold_pct": 100 * (v2 / v1 / ratio - 1),
        "split_vtoi_pct": 100 * ((f2 / f1) / (v2 / v1) - 1),
        "split_path_pct": 100 * ((-i_ano / i_cat) / (f2 / f1) - 1),
        "split_edges_pct": 100 * ((q_ano / q_cat) / ((-i_ano * widths[1]) / (i_cat * widths[0])) - 1),
    }


def linearity(waves):
    """Endpoint error at code 512, and the error and net charge of the codes below 16.

    The endpoint line runs through codes 16 and 1023, each averaged over the
    sink's window less 3 us at each end, and its slope is the LSB. The low codes
    are judged as charge: each current, the line's ends included, is averaged
    over its whole window, edges and all. A low code's net charge is anodic less
    cathodic, each phase with its edges, against the charge of one LSB over
    T_PHASE.
    """
    t, i = need(waves, "time"), iout_of(waves)
    codes = cycle_codes(waves)
    low_codes = sorted(int(c) for c in codes if c not in LINE_CODES)
    if (len(set(codes)) != len(codes) or not set(LINE_CODES) <= set(codes)
            or len(low_codes) != len(LOW_CODES) or max(low_codes) >= 16 or min(low_codes) < 1):
        raise ValueError(f"run holds codes {[int(c) for c in codes]}, expected 16, 512, 1023 "
                         f"and {len(LOW_CODES)} codes from 1 to 15")
    net_codes = [code for code in NET_CHARGE_CODES if code in low_codes] or low_codes
    phase = setting(waves, "v(pphase)") * 1e-6
    lsb_ideal = ideal_lsb(setting(waves, "v(phr)"))
    windows = dict(zip((int(c) for c in codes), cycles(waves, codes)))

    # Every phase of every code carries current
    whole, problems = {}, []
    for code, window in windows.items():
        whole[code] = average(t, i, *window["cathodic"])
        for name, value, ideal in (("cathodic", whole[code], code * lsb_ideal),
                                   ("anodic", average(t, i, *window["anodic"]), -code * lsb_ideal)):
            try:
                expect_current(value, ideal, f"code {code} {name}")
            except ValueError as error:
                problems.append(str(error))
    if problems:
        raise ValueError("; ".join(problems))

    # Endpoint line
    # A phase too short for a plateau leaves the endpoint error out, and its
    # net charge is then taken against the line of whole-phase averages.
    lsb_whole = (whole[1023] - whole[16]) / (1023 - 16)
    if lsb_whole <= 0:
        raise ValueError("current does not rise with code")
    width = min(off - on for on, off in (windows[code]["cathodic"] for code in LINE_CODES))
    trimmed = None
    if width > 2 * LINE_TRIM_S:
        trimmed = {code: plateau(t, i, *windows[code]["cathodic"], LINE_TRIM_S, f"code {code} cathodic")
                   for code in LINE_CODES}
        lsb = (trimmed[1023] - trimmed[16]) / (1023 - 16)
        if lsb <= 0:
            raise ValueError("current does not rise with code")
    else:
        lsb = lsb_whole
        print(f"measure.py linearity: endpoint error left out, a phase of {1e6 * width:.3g} us has "
              f"no plateau ({2e6 * LINE_TRIM_S:.3g} us of edges are trimmed)", file=sys.stderr)

    def line_whole(code):
        return whole[16] + lsb_whole * (code - 16)

    # Net charge of one cycle
    net = {}
    for code in net_codes:
        cat_on, cat_off = windows[code]["cathodic"]
        ano_on, ano_off = windows[code]["anodic"]
        if cat_off + EDGE_WINDOW_S > ano_on - EDGE_WINDOW_S:
            raise ValueError(f"code {code}: the gap is too short to part the phases' edges")
        net[code] = -phase_charge(t, i, ano_on, ano_off) - phase_charge(t, i, cat_on, cat_off)

    figures = {}
    if trimmed is not None:
        line = trimmed[16] + lsb * (512 - 16)
        figures["endpoint_error_lsb"] = abs(trimmed[512] - line) / lsb
    figures["low_code_lsb"] = max(abs(whole[code] - line_whole(code)) / lsb_whole for code in low_codes)
    figures["low_code_net_lsb"] = max(abs(q) / (lsb * phase) for q in net.values())
    for code in net_codes:
        figures[f"net_charge_pc_code{code}"] = 1e12 * net[code]
    for code in sorted(whole):
        figures[f"cathodic_ua_code{code}"] = 1e6 * whole[code]
    return figures


def span(v, i, mid, tolerance=0.01):
    """Width of the range of v around mid over which i stays within tolerance of i(mid).

    v must rise monotonically.  Where the current never leaves the band, the
    span runs to the end of the sweep.
    """
    if np.any(np.diff(v) <= 0):
        raise ValueError("sweep is not monotonic")
    if not (v[0] < mid < v[-1]):
        raise ValueError("sweep does not pass through the middle")
    i_mid = float(np.interp(mid, v, i))
    if i_mid == 0:
        raise ValueError("no current at the middle of the sweep")
    bad = np.abs(i / i_mid - 1) > tolerance
    below = np.nonzero(bad & (v < mid))[0]
    above = np.nonzero(bad & (v > mid))[0]
    low = v[below[-1]] if below.size else v[0]
    high = v[above[0]] if above.size else v[-1]
    return float(high - low), i_mid


def compliance(waves):
    t, v, drive = need(waves, "time"), need(waves, "v(out)"), need(waves, "v(drive)")
    i = (drive - v) / 10.0
    mid = setting(waves, "v(pmid)")
    figures = {}
    for phase, start_name, sign in (("cathodic", "v(pcat)", 1), ("anodic", "v(pano)", -1)):
        start = setting(waves, start_name)
        window = (t > start + 5.2e-6) & (t < start + 89.8e-6)
        if np.count_nonzero(window) < 20:
            raise ValueError(f"{phase} sweep has too few points")
        width, i_mid = span(v[window], sign * i[window], mid)
        figures[f"span_{phase}_v"] = width
        figures[f"{phase}_ua"] = 1e6 * i_mid
    return figures


def settle_time(t, i, start, stop, final, band):
    """Time from start until i last leaves final +- band before stop."""
    window = (t >= start) & (t <= stop)
    outside = np.nonzero(np.abs(i[window] - final) > band)[0]
    if outside.size == 0:
        return 0.0
    times = t[window]
    last = outside[-1]
    if last + 1 >= times.size:
        raise ValueError("current has not settled by the end of the phase")
    return float(times[last + 1] - start)


def settle(waves):
    t, i = need(waves, "time"), iout_of(waves)
    codes = cycle_codes(waves)
    high_range = setting(waves, "v(phr)")
    band = 0.5 * ideal_lsb(high_range)
    figures = []
    for window in cycles(waves, codes, anodic=False):
        on, off = window["cathodic"]
        final = average(t, i, off - 4e-6, off - 1e-6)
        rise = nearest_crossing(t, i, final / 2, True, on)
        figures.append(1e6 * settle_time(t, i, rise, off - 1e-6, final, band))
    return {"settle_us": figures}


def startup_time(t, v, start, stop, floor=0.01):
    """Time from start until v stays within 1 % (at least floor) of its final value.

    The final value is the average of the last 10 us before stop, and v must hold
    it for the last 20 us. A node that is already at its final value when its
    supply starts has not started, and fails like one that never settles.
    """
    final = average(t, v, stop - 10e-6, stop)
    band = max(0.01 * abs(final), floor)
    error = np.abs(v - final)
    hold = (t >= stop - 20e-6) & (t <= stop)
    if np.any(error[hold] > band):
        raise ValueError(f"node does not settle to {final:.4g} V by {stop:.3e} s")
    if float(np.interp(start, t, error)) <= band:
        raise ValueError(f"node sits at its final value {final:.4g} V from {start:.3e} s, so it never started")
    window = (t >= start) & (t <= stop)
    times, errors = t[window], error[window]
    last = np.nonzero(errors > band)[0][-1]
    if last + 1 >= errors.size:
        raise ValueError(f"node does not settle to {final:.4g} V by {stop:.3e} s")
    e0, e1 = errors[last], errors[last + 1]
    entry = times[last] + (e0 - band) / (e0 - e1) * (times[last + 1] - times[last])
    return float(entry - start), final


def startup(waves):
    t = need(waves, "time")
    figures = {"glitch_ua": [], "startup_vcasp_us": [], "startup_casc_us": [], "startup_force_us": []}
    finals = {"vcasp": [], "casc": []}
    for tag in ("a", "b"):
        i = (need(waves, f"v(ret_{tag})") - need(waves, f"v(out_{tag})")) / 1000.0
        figures["glitch_ua"].append(1e6 * float(np.max(np.abs(i))))

        # VDD-domain biases, from the VDD ramp to the end of the run
        vdd_start = setting(waves, f"v(pvdd_{tag})")
        vddl_start = setting(waves, f"v(pvddl_{tag})")
        for node in finals:
            time, final = startup_time(t, need(waves, f"{node}_{tag}"), vdd_start, t[-1])
            figures[f"startup_{node}_us"].append(1e6 * time)
            finals[node].append(final)

        # The monitor acts only while VDD is up and VDDL is not, so force is
        # timed from the VDD ramp to the start of the VDDL ramp.
        if vddl_start > vdd_start:
            time, _ = startup_time(t, need(waves, f"force_{tag}"), vdd_start, vddl_start)
            figures["startup_force_us"].append(1e6 * time)

    # Both orders end on the same supplies, so a bias that started in one order
    # only shows up as two final values.
    for node, (first, second) in finals.items():
        if abs(first - second) > max(0.01 * abs(first), 0.01):
            raise ValueError(f"{node} ends at {first:.4g} V and {second:.4g} V in the two orders")
    if not figures["startup_force_us"]:
        raise ValueError("no run ramps VDD before VDDL, so force is not timed")

    # The sink diode carries the standing current of the disabled path last,
    # so its settling sets the wait before the first TRIG. Only the run with
    # VDD first leaves it enough time.
    time, _ = startup_time(t, need(waves, "sink_a"), setting(waves, "v(pvdd_a)"), t[-1])
    figures["startup_sink_us"] = 1e6 * time
    return figures


def wake_cycle(waves):
    """Cathodic current of a cycle from low-power idle against an awake one before it.

    Each current is the average over the sink's window, so the edges, which the
    two cycles share, stay in both. A part whose OTA offset exceeds the held
    voltage of a low code gives no current in either cycle, so no current is
    not an error here.
    """
    t, i = need(waves, "time"), iout_of(waves)
    codes = cycle_codes(waves)
    if len(codes) != 2 or codes[0] != codes[1]:
        raise ValueError(f"expected two cycles of one code, got codes {codes}")
    lsb = ideal_lsb(setting(waves, "v(phr)"))
    awake, woken = (average(t, i, *window["cathodic"]) for window in cycles(waves, codes, anodic=False))
    return {"wake_ua": 1e6 * woken, "awake_ua": 1e6 * awake, "wake_error_lsb": abs(woken - awake) / lsb}


# Bias nodes at the end of low-power idle, each with the least band that
# still means settled. The standing current is read on M1's source, 0.1 mV
# across Rf being 1 nA. The two diode nodes sit in weak inversion, where 1 mV
# is about 3 % of their current. source is the charging source's output,
# which floats up towards VDD while cs_run holds its dump open.
WAKE_NODES = {"vbnc": 0.01, "vcasp": 0.01, "gate": 0.01, "fb": 1e-4, "sink": 1e-3, "diode": 1e-3,
              "source": 0.01}


def wake(waves):
    t = need(waves, "time")
    release = setting(waves, "v(prel)")
    figures = {}
    for node, floor in WAKE_NODES.items():
        time, _ = startup_time(t, need(waves, node), release, t[-1], floor)
        figures[f"wake_{node}_us"] = 1e6 * time
    figures["wake_us"] = max(figures.values())
    return figures


BENCHES = {
    "channel": channel,
    "balance": balance,
    "linearity": linearity,
    "compliance": compliance,
    "settle": settle,
    "startup": startup,
    "wake": wake,
    "wake_cycle": wake_cycle,
}


def format_figures(figures):
    lines = []
    for name, value in figures.items():
        for item in (value if isinstance(value, list) else [value]):
            if not math.isfinite(item):
                raise ValueError(f"{name} is not finite")
            lines.append(f"{name} = {item:.6g}")
    return lines


def bridge_slips(folder):
    """Messages in the run log where the logic bridge lost step with the analog run.

    When a step that the logic has already run past is cut back and then fails,
    the logic runs ahead of the analog time, and every later state edge can
    land early (design notes, section 40).
    """
    with open(os.path.join(folder, "run.log")) as handle:
        text = handle.read()
    return [slip for slip in BRIDGE_SLIPS if slip in text]


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        sys.exit(f"usage: measure.py {{{'|'.join(BENCHES)}}}  (reads waves.txt and run.log in $SIGNOFF_DIR)")
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        slips = bridge_slips(folder)
        if slips:
            raise ValueError(f"the logic bridge lost step with the analog run ('{slips[0]}' in run.log)")
        waves = read_waves(os.path.join(folder, "waves.txt"))
        lines = format_figures(BENCHES[argv[1]](waves))
    except (OSError, ValueError) as error:
        sys.exit(f"measure.py {argv[1]}: {error} (run in {os.path.abspath(folder)})")
    for line in lines:
        print(line)


if __name__ == "__main__":
    main(sys.argv)
