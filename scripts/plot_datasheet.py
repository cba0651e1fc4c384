#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_datasheet.py  datasheet curves and table from a sign-off run
# ----------------------------------------------------------------------------
"""Reads one sign-off run folder (build/signoff/stim after `make signoff`),
draws the datasheet's curves into doc/ and rewrites the tables in
doc/datasheet.rst between their marker lines.  `plot_datasheet.py pulse
WAVES.txt OUT.png` draws the rated pulse of one channel run alone.
`plot_datasheet.py transfer-low FOLDER OUT.png TABLE.txt` draws the transfer
at codes 0 to 32 from the runs of `make transfer-low`, and
`plot_datasheet.py transfer-low-run` prints the figures of one such run as
its bench's post script."""
import re
import csv
import glob
import os
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import model_fit  # noqa: E402

CORNERS = ("tt", "ss", "ff")


def figure(width=6.0, height=2.6, rows=1):
    return plt.subplots(rows, 1, figsize=(width, height), dpi=100, sharex=True)


def dress(axes, xlabel, ylabel, title=None, legend=True):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    if title:
        axes.set_title(title, fontsize=9)
    if legend:
        axes.legend(fontsize=8)
    axes.grid(True, linewidth=0.3)


def finish(fig, path, source):
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    print(f"{path} written from {source}")


# ---------------------------------------------------------------------------
# Curves
# ---------------------------------------------------------------------------
def model_sweeps(run):
    sweeps = {}
    for corner in CORNERS:
        path = os.path.join(run, "spec", "model", corner, "sweep.txt")
        sweeps[corner] = model_fit.read_sweep(path)
    return sweeps


def transfer(sweeps, out):
    fig, axes = figure()
    for corner, (codes, currents) in sweeps.items():
        axes.plot(codes, currents * 1e6, linewidth=1.0, label=corner)
    dress(axes, "CODE", "cathodic current (uA)", "High range, model")
    finish(fig, out, "the model sweeps")


def linearity(sweeps, out):
    fig, (top, bottom) = figure(height=4.0, rows=2)
    for corner, (codes, currents) in sweeps.items():
        lsb = (currents[-1] - currents[0]) / (codes[-1] - codes[0])
        line = currents[0] + lsb * (codes - codes[0])
        top.plot(codes, (currents - line) / lsb, linewidth=1.0, label=corner)
        bottom.plot(codes[1:], np.diff(currents) / lsb - 1, linewidth=0.6, label=corner)
    dress(top, "", "INL (LSB)", "High range, model, line through codes 16 and 1023")
    dress(bottom, "CODE", "DNL (LSB)", legend=False)
    finish(fig, out, "the model sweeps")


def pulse(run, out):
    pulse_of(os.path.join(run, "spec", "channel", "tt", "waves.txt"), out)


def pulse_of(path, out, title="Rated pulse, code 1023, high range"):
    waves = measure.read_waves(path)
    fig, axes = figure()
    axes.plot(measure.need(waves, "time") * 1e6, measure.iout_of(waves) * 1e6, linewidth=1.0)
    dress(axes, "time (us)", "cathodic current (uA)", title, legend=False)
    finish(fig, out, path)


def asymmetric_pulse(run, out):
    """The asym_balance row's run at tt."""
    found = glob.glob(os.path.join(run, "spec", "balance", "tt_asym_1*code_a_255*t_phase_50", "waves.txt"))
    if len(found) != 1:
        raise SystemExit(f"plot_datasheet.py: {len(found)} asymmetric balance runs at tt in {run}, one expected")
    pulse_of(found[0], out, "CODE 1020 for 50 us, CODE_A 255 for 200 us, high range, tt")


def trim_samples(run):
    """Untrimmed (short phases) and trimmed mismatch of each sample of the trim bench, in %.

    Returns the sample numbers and one array for each of untrimmed, trimmed,
    cold_low and hot_high, signed.
    """
    names = ("untrimmed_search_signed_pct", "trimmed_signed_pct",
             "trimmed_cold_low_signed_pct", "trimmed_hot_high_signed_pct")
    logs = glob.glob(os.path.join(run, "spec", "trim", "tt_sample_*", "command.log"))
    if not logs:
        raise ValueError(f"no trim samples under {run}")
    samples, values = [], []
    for path in logs:
        figures = {}
        for line in open(path).read().splitlines():
            match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
            if match:
                figures[match.group(1)] = match.group(2)
        try:
            values.append([float(figures[name]) for name in names])
        except (KeyError, ValueError) as error:
            raise ValueError(f"{path}: no figure {error}") from None
        samples.append(int(re.search(r"tt_sample_(\d+)", path).group(1)))
    order = np.argsort(samples)
    table = np.array(values)[order]
    return np.array(samples)[order], table[:, 0], table[:, 1], table[:, 2], table[:, 3]


def trim(run, out):
    samples, untrimmed, trimmed, cold, hot = trim_samples(run)
    fig, axes = figure()
    axes.plot(samples, untrimmed, "o", label="untrimmed, 20 us phases")
    axes.plot(samples, trimmed, "s", label="trimmed, rated pulse")
    axes.plot(samples, cold, "v", markersize=4, label="trimmed, 0 C and 3.0 V")
    axes.plot(samples, hot, "^", markersize=4, label="trimmed, 70 C and 3.6 V")
    axes.axhline(0, color="black", linewidth=0.5)
    dress(axes, "sample", "anodic less cathodic (%)", "Full scale, high range, tt, one word a sample")
    finish(fig, out, "the trim runs")


def supply(run, out):
    fig, axes = figure()
    for corner in CORNERS:
        path = os.path.join(run, "spec", "channel", corner, "waves.txt")
        waves = measure.read_waves(path)
        axes.plot(measure.need(waves, "time") * 1e6, -measure.need(waves, "i(v.xrig.vdd)") * 1e6,
                  linewidth=0.8, label=corner)
    dress(axes, "time (us)", "VDD current (uA)", "Rated pulse, code 1023, high range")
    finish(fig, out, "the channel runs")


def compliance(run, out):
    path = os.path.join(run, "spec", "compliance", "ss", "waves.txt")
    waves = measure.read_waves(path)
    t, v = measure.need(waves, "time"), measure.need(waves, "v(out)")
    i = (measure.need(waves, "v(drive)") - v) / 10.0
    fig, axes = figure()
    for phase, name, sign in (("cathodic", "v(pcat)", 1), ("anodic", "v(pano)", -1)):
        start = measure.setting(waves, name)
        window = (t > start + 5.2e-6) & (t < start + 89.8e-6)
        axes.plot(v[window], sign * i[window] * 1e6, linewidth=1.0, label=phase)
    dress(axes, "OUT (V)", "phase current (uA)", "Code 1023, high range, ss, 3.0 V, 0 C")
    finish(fig, out, path)


# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------
VIEWS = {
    "model": "model",
    "sequencer": "RTL",
    "sequencer_flow": "routed layout",
    "idle": "schematic, extracted core, kit-cell logic",
}


def rows_of(config):
    rows = []
    for path in config:
        with open(path, "rb") as handle:
            rows.extend(tomllib.load(handle).get("spec", []))
    return rows


def characteristics(run, config):
    """(row, parameter, limit, unit, tt, ss, ff, view, bench) of every row with a value."""
    values = {}
    with open(os.path.join(run, "spec", "values.csv")) as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0]
            values.setdefault(record["row"], {}).setdefault(corner, []).append(float(record["value"]))
    lines = []
    for row in rows_of(config):
        if row["name"] not in values:
            continue
        high = "max" in row
        worst = max if high else min
        limit = f"at most {row['max']}" if high else f"at least {row['min']}"
        if "max" in row and "min" in row:
            worst = max
            limit = f"{row['min']} to {row['max']}"
        per_corner = values[row["name"]]
        cells = []
        for corner in CORNERS:
            found = per_corner.get(corner)
            cells.append(f"{worst(found):.4g}" if found else "")
        bench = row["figure"].split(".")[0]
        view = VIEWS.get(bench, "schematic, extracted core")
        stretch = " (stretch)" if row.get("stretch") else ""
        lines.append((row["name"], row["about"] + stretch, limit, row.get("unit", ""), *cells, view, bench))
    return lines


def table(run, config):
    return rst_table(("Row", "Parameter", "Limit", "Unit", "tt", "ss", "ff", "View", "Bench"),
                     characteristics(run, config))


def printed(path, names):
    figures = model_fit.read_figures(path)
    return [model_fit.figure(figures, name, path) for name in names]


def supply_table(run):
    states = ("settle", "cathodic", "gap", "anodic")
    currents = {corner: printed(os.path.join(run, "spec", "channel", corner, "post.log"),
                                [f"supply_{state}_ua" for state in states]) for corner in CORNERS}
    idle = printed(os.path.join(run, "spec", "idle", "tt", "run.log"), ["power_uw", "analog_uw", "logic_uw"])
    low = printed(os.path.join(run, "spec", "idle", "tt_lp_1", "run.log"), ["power_uw", "analog_uw", "logic_uw"])
    header = ("Quantity", "Unit", "tt", "ss", "ff")
    lines = [(f"VDD current in {state.upper()}", "uA", *(f"{currents[c][k]:.1f}" for c in CORNERS))
             for k, state in enumerate(states)]
    lines.append(("Idle power, VDD and VDDL", "uW", f"{idle[0]:.2f}", "", ""))
    lines.append(("Idle power, VDDL (logic)", "uW", f"{idle[2]:.2f}", "", ""))
    lines.append(("Low-power idle, VDD and VDDL", "uW", f"{low[0]:.2f}", "", ""))
    lines.append(("Low-power idle, VDDL (logic)", "uW", f"{low[2]:.2f}", "", ""))
    return rst_table(header, lines)


def rst_table(header, lines):
    widths = [max(len(str(line[k])) for line in lines + [header]) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(f"{cell:<{width}}" for cell, width in zip(header, widths)).rstrip(), rule]
    for line in lines:
        text.append("  ".join(f"{cell:<{width}}" for cell, width in zip(line, widths)).rstrip())
    text.append(rule)
    return text


def rewrite(path, name, lines):
    begin, end = f".. begin {name}", f".. end {name}"
    text = open(path).read().split("\n")
    if begin not in text or end not in text:
        raise SystemExit(f"{path}: marker lines of {name} missing")
    first, last = text.index(begin), text.index(end)
    text = text[:first + 1] + [""] + lines + [""] + text[last:]
    with open(path, "w") as handle:
        handle.write("\n".join(text))
    print(f"{path}: {name} rewritten")


# ---------------------------------------------------------------------------
# Transfer at the low codes
# ---------------------------------------------------------------------------
TRANSFER_LOW_CODES = tuple(range(33))
LOW_TABLE_CODES = (0, 1, 2, 4, 8, 16, 32)
RANGES = ((0, "Low range"), (1, "High range"))


def low_code_run(waves, stopped=False):
    """Range, currents by code and code 0's largest current of one transfer_low run.

    A code above 0 gives its cathodic current averaged over the sink line's
    whole window, edges included. Code 0 runs no phase, so the sink line must
    stay low through its cycle, and it gives its mean current and largest
    |OUT current| from its BUSY rise to the next one (or to the end of the
    run). The largest current is None in a run without code 0.
    """
    t, i = measure.need(waves, "time"), measure.iout_of(waves)
    high_range = measure.setting(waves, "v(phr)")
    if high_range not in (0, 1):
        raise ValueError(f"range setting {high_range:g} is neither 0 nor 1")
    count = measure.setting(waves, "v(pcycles)")
    if count != int(count) or not 1 <= count <= 7:
        raise ValueError(f"cycle count {count:g} is not 1 to 7")
    codes = [measure.setting(waves, f"v(pcode{slot})") for slot in range(1, int(count) + 1)]
    if any(code != int(code) or code < 0 for code in codes) or len(set(codes)) != len(codes):
        raise ValueError(f"codes {codes} are not distinct whole numbers")
    codes = [int(code) for code in codes]

    starts = measure.crossings(t, measure.need(waves, "v(busy)"), measure.LOGIC_LEVEL_V, True)
    if stopped:
        # The cycle in which the run stopped and every later one are lost
        if starts.size < 1:
            raise ValueError("the run stopped before its first cycle")
        t_end = starts[-1]
        keep = t <= t_end
        t, i = t[keep], i[keep]
        waves = {name: values[keep] for name, values in waves.items()}
        codes, starts = codes[:starts.size - 1], starts[:-1]
    elif starts.size != len(codes):
        raise ValueError(f"expected {len(codes)} cycles, BUSY rises {starts.size} times")
    sink = measure.pulses(t, waves, measure.SINK_LINE)
    if sink and sink[0][0] <= starts[0]:
        raise ValueError(f"{measure.SINK_LINE} rises at {sink[0][0]:.4e} s, before the first cycle")

    lsb = measure.ideal_lsb(high_range)
    currents, peak = {}, None
    ends = list(starts[1:]) + [t[-1]]
    for code, begin, end in zip(codes, starts, ends):
        inside = [pulse for pulse in sink if begin < pulse[0] < end]
        if code == 0:
            if inside:
                raise ValueError(f"code 0: {measure.SINK_LINE} rises at {inside[0][0]:.4e} s")
            window = (t >= begin) & (t <= end)
            currents[code] = measure.average(t, i, begin, end)
            peak = float(np.max(np.abs(i[window])))
            continue
        if len(inside) != 1:
            raise ValueError(f"code {code}: {measure.SINK_LINE} rises {len(inside)} times, once expected")
        currents[code] = measure.average(t, i, *inside[0])
        measure.expect_current(currents[code], code * lsb, f"code {code} cathodic")
    return int(high_range), currents, peak


def low_code_figures(waves):
    """Figures of one run in LSB of the range's ideal step, for its run log."""
    high_range, currents, peak = low_code_run(waves)
    lsb = measure.ideal_lsb(high_range)
    figures = {}
    if peak is not None:
        figures["peak_lsb_code0"] = peak / lsb
    for code, current in currents.items():
        figures[f"mean_lsb_code{code}" if code == 0 else f"cathodic_lsb_code{code}"] = current / lsb
    return figures


def low_code_transfer(folder):
    """Currents and code 0's largest current by corner and range, from `make transfer-low`.

    Runs are the folders FOLDER/spec/transfer_low/CORNER_*, and each range at
    each corner must hold every code from 0 to 32 exactly once.
    """
    runs = sorted(glob.glob(os.path.join(folder, "spec", "transfer_low", "*", "")))
    currents = {corner: {high_range: {} for high_range, _ in RANGES} for corner in CORNERS}
    peaks = {corner: {} for corner in CORNERS}
    stops = []
    for run in runs:
        corner = os.path.basename(os.path.dirname(run)).split("_")[0]
        if corner not in currents:
            raise ValueError(f"{run}: not a run at {', '.join(CORNERS)}")
        path = os.path.join(run, "waves.txt")
        waves = measure.read_waves(path)
        log = os.path.join(run, "run.log")
        stopped = os.path.isfile(log) and "timestep too small" in open(log, errors="replace").read().lower()
        try:
            high_range, found, peak = low_code_run(waves, stopped)
        except ValueError as error:
            raise ValueError(f"{path}: {error}") from None
        if stopped:
            first = int(measure.setting(waves, "v(pcode1)"))
            count = int(measure.setting(waves, "v(pcycles)"))
            lost = [first + slot for slot in range(count) if first + slot not in found]
            stops.append(f"{corner}, {RANGES[high_range][1].lower()}: codes {lost} lost, "
                         f"run stopped with 'timestep too small' ({log})")
            for code in lost:
                currents[corner][high_range][code] = float("nan")
        repeated = sorted(set(found) & set(currents[corner][high_range]))
        if repeated:
            raise ValueError(f"{path}: codes {repeated} already measured at {corner}")
        currents[corner][high_range].update(found)
        if peak is not None:
            peaks[corner][high_range] = peak
    for corner in CORNERS:
        for high_range, name in RANGES:
            missing = sorted(set(TRANSFER_LOW_CODES) - set(currents[corner][high_range]))
            if missing:
                raise ValueError(f"{corner}, {name.lower()}: codes {missing} not measured under {folder}")
    return currents, peaks, stops


def transfer_low(currents, out):
    fig, panels = plt.subplots(1, 2, figsize=(6.0, 2.6), dpi=100, sharey=True)
    codes = np.array(TRANSFER_LOW_CODES)
    for axes, (high_range, name) in zip(panels, RANGES):
        lsb = measure.ideal_lsb(high_range)
        axes.plot(codes[[0, -1]], codes[[0, -1]], color="0.6", linewidth=0.6, linestyle="--", label="ideal")
        for corner in CORNERS:
            axes.plot(codes, [currents[corner][high_range][code] / lsb for code in codes], linewidth=1.0,
                      marker=".", markersize=3, label=corner)
        dress(axes, "CODE", "cathodic current (LSB)" if high_range == 0 else "",
              f"{name}, LSB {1e9 * lsb:.3g} nA", legend=high_range == 0)
    finish(fig, out, "the transfer_low runs")


def transfer_low_table(currents, peaks):
    header = ("Code", *(f"{name.split()[0]} {corner}" for _, name in RANGES for corner in CORNERS))
    lines = []
    for label, code in (("0, largest", None), ("0, mean", 0), *((str(code), code) for code in LOW_TABLE_CODES[1:])):
        cells = []
        for high_range, _ in RANGES:
            lsb = measure.ideal_lsb(high_range)
            for corner in CORNERS:
                if code is None and high_range not in peaks[corner]:
                    cells.append("stopped")
                    continue
                value = (peaks[corner][high_range] if code is None else currents[corner][high_range][code]) / lsb
                if np.isnan(value):
                    cells.append("stopped")
                else:
                    cells.append(f"{value:.3f}" if code else f"{value:.3g}")
        lines.append((label, *cells))
    return rst_table(header, lines)


def write_transfer_low_table(currents, peaks, path, source):
    text = ["Transfer at the low codes, in LSB of 46.7 nA (low range) and 467 nA (high range),",
            f"from {source}. A code above 0 is the cathodic current averaged over its",
            "whole phase window. Code 0 runs no phase, and its figures are the largest",
            "|OUT current| and the mean current from its BUSY rise to the next cycle's.", ""]
    with open(path, "w") as handle:
        handle.write("\n".join(text + transfer_low_table(currents, peaks)) + "\n")
    print(f"{path} written from {source}")


def main(argv):
    if len(argv) == 4 and argv[1] == "pulse":
        pulse_of(argv[2], argv[3])
        return
    if len(argv) == 5 and argv[1] == "transfer-low":
        currents, peaks, stops = low_code_transfer(argv[2])
        transfer_low(currents, argv[3])
        write_transfer_low_table(currents, peaks, argv[4], f"the transfer_low runs under {argv[2]}")
        if stops:
            # The plot and table show the lost codes as gaps, and the target fails.
            sys.exit("plot_datasheet.py: " + "; ".join(stops))
        return
    if len(argv) == 2 and argv[1] == "transfer-low-run":
        folder = os.environ.get("SIGNOFF_DIR", ".")
        slips = measure.bridge_slips(folder)
        if slips:
            sys.exit(f"plot_datasheet.py: the logic bridge lost step ('{slips[0]}' in {folder}/run.log)")
        figures = low_code_figures(measure.read_waves(os.path.join(folder, "waves.txt")))
        print("\n".join(measure.format_figures(figures)))
        return
    run = argv[1] if len(argv) > 1 else "build/signoff/stim"
    sweeps = model_sweeps(run)
    transfer(sweeps, "doc/transfer.png")
    linearity(sweeps, "doc/linearity.png")
    pulse(run, "doc/pulse.png")
    supply(run, "doc/supply.png")
    compliance(run, "doc/compliance.png")
    asymmetric_pulse(run, "doc/asym_pulse.png")
    trim(run, "doc/trim.png")
    rewrite("doc/datasheet.rst", "characteristics",
            table(run, ["signoff/stim.limits.toml", "signoff/stim.toml"]))
    rewrite("doc/datasheet.rst", "supply", supply_table(run))


if __name__ == "__main__":
    main(sys.argv)
