#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# measure.py  figures of the channel benches from their waveforms
# ----------------------------------------------------------------------------
"""Figures of the channel benches.

Each deck writes its waveforms with wrdata (wr_singlescale and wr_vecnames set)
into the run folder, and this script prints its figures as 'name = value'.
Currents are taken as positive when the channel sinks from OUT (cathodic).
"""
import math
import os
import sys

import numpy as np

CLOCK_HZ = 15e6
RESET_S = 1e-6
SETTLE_S = 15e-6
FULL_SCALE_I1_A = 6.82e-6
EDGE_WINDOW_S = 2e-6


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


def first_rise(t, y, level, after=None):
    times = crossings(t, y, level, True)
    if after is not None:
        times = times[times >= after]
    if times.size == 0:
        raise ValueError(f"no rise through {level}")
    return float(times[0])


def setting(waves, name):
    values = need(waves, name)
    return float(values[0])


def cathodic_start(busy_rise, code):
    """Nominal start of CATHODIC from the rise of BUSY."""
    return busy_rise + RESET_S + (2 * code + 1) / CLOCK_HZ + SETTLE_S


def iout_of(waves):
    return (need(waves, "v(ret)") - need(waves, "v(out)")) / 1000.0


def single_pulse(waves):
    """Time, current, phase and gap widths and the nominal cathodic start of one cycle."""
    t, i = need(waves, "time"), iout_of(waves)
    code = setting(waves, "v(pcode)")
    phase = setting(waves, "v(pphase)") * 1e-6
    gap = setting(waves, "v(pgap)") * 1e-6
    start = cathodic_start(first_rise(t, need(waves, "v(busy)"), 0.5), code)
    return t, i, phase, gap, start


# ---------------------------------------------------------------------------
# Bench figures
# ---------------------------------------------------------------------------
def edge_figures(t, i, edges, plateaus, width):
    """Peak current near each phase edge and the charge the edges add to each phase.

    edges holds the nominal (on, off) times of each phase and plateaus its mean
    current.  The edge charge of a phase is its charge from EDGE_WINDOW_S before
    its first edge to EDGE_WINDOW_S after its last, less the plateau current times
    width, and is signed in the sense of the phase (positive: more charge).
    """
    if t[0] > edges[0][0] - EDGE_WINDOW_S or t[-1] < edges[-1][1] + EDGE_WINDOW_S:
        raise ValueError("run does not cover every phase edge")
    peak, ratio, charge, share = 0.0, 0.0, [], []
    for (on, off), plateau in zip(edges, plateaus):
        for edge in (on, off):
            window = (t >= edge - EDGE_WINDOW_S) & (t <= edge + EDGE_WINDOW_S)
            if np.count_nonzero(window) < 3:
                raise ValueError(f"too few points near the edge at {edge:.3e} s")
            largest = float(np.max(np.abs(i[window])))
            peak = max(peak, largest)
            ratio = max(ratio, largest / abs(plateau))
        extra = integral(t, i, on - EDGE_WINDOW_S, off + EDGE_WINDOW_S) - plateau * width
        charge.append(math.copysign(1.0, plateau) * extra)
        share.append(100 * abs(extra) / abs(plateau * width))
    return peak, ratio, charge, share


def channel_cathodic(waves):
    """Cathodic current of one cycle, over the phase less 5 us at each end."""
    t, i, phase, gap, start = single_pulse(waves)
    if t[-1] < start + phase - 5e-6:
        raise ValueError("run ends before the cathodic window")
    i_cat = average(t, i, start + 5e-6, start + phase - 5e-6)
    if i_cat <= 0:
        raise ValueError(f"cathodic current has the wrong sign: {i_cat:.3e} A")
    return i_cat


def channel(waves):
    t, i, phase, gap, start = single_pulse(waves)
    anodic = start + phase + gap

    i_cat = channel_cathodic(waves)
    i_ano = average(t, i, anodic + 5e-6, anodic + phase - 5e-6)
    if i_cat <= 0 or i_ano >= 0:
        raise ValueError(f"phases have the wrong sign: {i_cat:.3e} A then {i_ano:.3e} A")

    cat_on = nearest_crossing(t, i, i_cat / 2, True, start)
    cat_off = nearest_crossing(t, i, i_cat / 2, False, start + phase)
    ano_on = nearest_crossing(t, i, i_ano / 2, False, anodic)
    ano_off = nearest_crossing(t, i, i_ano / 2, True, anodic + phase)
    errors = [abs(cat_off - cat_on - phase), abs(ano_on - cat_off - gap), abs(ano_off - ano_on - phase)]

    # Edges
    # Each path reaches OUT from the second clock of its phase, so a phase
    # drives OUT for one clock less than its state.
    peak, ratio, charge, share = edge_figures(
        t, i, [(start, start + phase), (anodic, anodic + phase)], [i_cat, i_ano],
        phase - 1 / CLOCK_HZ)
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
    """Mean VDD current drawn in SETTLE and in each phase, less 1 to 5 us at the edges."""
    t, _, phase, gap, start = single_pulse(waves)
    drawn = -need(waves, "i(v.xrig.vdd)")
    anodic = start + phase + gap
    windows = {
        "settle": (start - SETTLE_S + 2e-6, start - 1e-6),
        "cathodic": (start + 5e-6, start + phase - 5e-6),
        "gap": (start + phase + 5e-6, anodic - 1e-6),
        "anodic": (anodic + 5e-6, anodic + phase - 5e-6),
    }
    return {f"supply_{name}_ua": 1e6 * average(t, drawn, *window) for name, window in windows.items()}


def balance(waves):
    t, i, phase, gap, start = single_pulse(waves)
    split = start + phase + gap / 2
    stop = min(t[-1], start + 2 * phase + gap + 2e-6)
    if stop < start + 2 * phase + gap:
        raise ValueError("run ends before the anodic phase does")
    q_cat = integral(t, i, start - 2e-6, split)
    q_ano = -integral(t, i, split, stop)
    if q_cat <= 0 or q_ano <= 0:
        raise ValueError(f"phase charges have the wrong sign: {q_cat:.3e} C, {q_ano:.3e} C")
    return {
        "mismatch_pct": 100 * abs(q_ano - q_cat) / q_cat,
        "cathodic_nc": 1e9 * q_cat,
        "anodic_nc": 1e9 * q_ano,
    }


def linearity(waves):
    t, i = need(waves, "time"), iout_of(waves)
    codes = [setting(waves, name) for name in ("v(pa)", "v(pb)", "v(pc)")]
    phase = setting(waves, "v(pphase)") * 1e-6
    rises = crossings(t, need(waves, "v(busy)"), 0.5, True)
    if rises.size != 3:
        raise ValueError(f"expected three cycles, found {rises.size}")
    currents = {}
    for code, rise in zip(codes, rises):
        start = cathodic_start(rise, code)
        currents[code] = average(t, i, start + 3e-6, start + phase - 3e-6)
    low, middle, high = sorted(currents)
    lsb = (currents[high] - currents[low]) / (high - low)
    if lsb <= 0:
        raise ValueError("current does not rise with code")
    line = currents[low] + lsb * (middle - low)
    return {
        "endpoint_error_lsb": abs(currents[middle] - line) / lsb,
        "low_code_ua": 1e6 * currents[low],
        "middle_code_ua": 1e6 * currents[middle],
        "high_code_ua": 1e6 * currents[high],
    }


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
    codes = [setting(waves, name) for name in ("v(pa)", "v(pb)")]
    phase = setting(waves, "v(pphase)") * 1e-6
    high_range = setting(waves, "v(phr)")
    band = 0.5 * FULL_SCALE_I1_A * (7 + 63 * high_range) / 1023
    rises = crossings(t, need(waves, "v(busy)"), 0.5, True)
    if rises.size != len(codes):
        raise ValueError(f"expected {len(codes)} cycles, found {rises.size}")
    figures = []
    for code, rise in zip(codes, rises):
        start = cathodic_start(rise, code)
        final = average(t, i, start + phase - 4e-6, start + phase - 1e-6)
        on = nearest_crossing(t, i, final / 2, True, start)
        figures.append(1e6 * settle_time(t, i, on, start + phase - 1e-6, final, band))
    return {"settle_us": figures}


def startup_time(t, v, start, stop):
    """Time from start until v stays within 1 % (at least 10 mV) of its final value.

    The final value is the average of the last 10 us before stop, and v must hold
    it for the last 20 us. A node that is already at its final value when its
    supply starts has not started, and fails like one that never settles.
    """
    final = average(t, v, stop - 10e-6, stop)
    band = max(0.01 * abs(final), 0.01)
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
    return figures


BENCHES = {
    "channel": channel,
    "balance": balance,
    "linearity": linearity,
    "compliance": compliance,
    "settle": settle,
    "startup": startup,
}


def format_figures(figures):
    lines = []
    for name, value in figures.items():
        for item in (value if isinstance(value, list) else [value]):
            if not math.isfinite(item):
                raise ValueError(f"{name} is not finite")
            lines.append(f"{name} = {item:.6g}")
    return lines


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        sys.exit(f"usage: measure.py {{{'|'.join(BENCHES)}}}  (reads waves.txt in $SIGNOFF_DIR)")
    folder = os.environ.get("SIGNOFF_DIR", ".")
    waves = read_waves(os.path.join(folder, "waves.txt"))
    for line in format_figures(BENCHES[argv[1]](waves)):
        print(line)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (OSError, ValueError) as error:
        sys.exit(f"measure.py: {error}")
