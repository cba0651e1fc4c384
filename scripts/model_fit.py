# ----------------------------------------------------------------------------
# model_fit.py  parameter tables and linearity of the channel model
# ----------------------------------------------------------------------------
"""Turns block-bench results into the model's parameter file, and the model's
currents into INL and DNL.  Every reader raises ValueError on a missing or
garbled input rather than returning a default."""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

CLOCK_HZ = 15e6
TABLES = ("charge1", "charge2", "leak1", "leak2", "pedestal1", "pedestal2",
          "vtoi", "ratio_lo", "ratio_hi", "out_lo", "out_hi", "sink")


# ---------------------------------------------------------------------------
# Readers
# ---------------------------------------------------------------------------
def read_columns(path, columns):
    """Numeric columns of an ngspice wrdata file (x y pairs) as one array."""
    if not os.path.isfile(path):
        raise ValueError(f"{path}: missing")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise ValueError(f"{path}:{number}: not numbers: {line.strip()}")
            if len(values) != columns:
                raise ValueError(f"{path}:{number}: {len(values)} columns, expected {columns}")
            rows.append(values)
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: not finite")
    return data


def read_figures(path):
    """name = value lines, as ngspice prints measurements and echoes."""
    if not os.path.isfile(path):
        raise ValueError(f"{path}: missing")
    figures = {}
    with open(path) as handle:
        for line in handle:
            name, equals, rest = line.partition("=")
            if not equals:
                continue
            name, value = name.strip(), rest.split()
            if not name.isidentifier() or not value:
                continue
            try:
                figures[name] = float(value[0])
            except ValueError:
                continue
    return figures


def figure(figures, name, source):
    if name not in figures or not math.isfinite(figures[name]):
        raise ValueError(f"{source}: no value of {name}")
    return figures[name]


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------
def sweep_table(data):
    """x y columns of a wrdata sweep (x, x, y) as rising rows."""
    x, y = data[:, 0], data[:, -1]
    if np.any(np.diff(x) <= 0):
        raise ValueError("sweep is not rising")
    return [(float(a), float(b)) for a, b in zip(x, y)]


def lookup(table, x):
    """Linear interpolation, held flat beyond the ends, as in the model."""
    xs = [row[0] for row in table]
    ys = [row[1] for row in table]
    return float(np.interp(x, xs, ys))


def charged(v, seconds, charge, capacitance, step=10e-9):
    """Hold voltage after charging for a time, dV/dt = I(V)/C in fixed steps."""
    left = seconds
    while left > 0:
        dt = min(step, left)
        v += lookup(charge, v) * dt / capacitance
        left -= dt
    return v


def drooped(v, seconds, leak, capacitance, step=10e-6):
    left = seconds
    while left > 0:
        dt = min(step, left)
        v -= lookup(leak, v) * dt / capacitance
        left -= dt
    return v


def pedestal(code, held, hold_s, charge, leak, capacitance):
    """Held voltage after a load of code clocks, less the charge integral and droop.

    Returns (voltage before the step, step)."""
    ideal = charged(0.0, code / CLOCK_HZ, charge, capacitance)
    step = held - drooped(ideal, hold_s, leak, capacitance) if hold_s > 0 else held - ideal
    return ideal, step


def pedestal_table(points):
    """Rows (voltage, step) from pedestal() results at two or more codes."""
    rows = sorted(points)
    if len(rows) < 2 or any(b[0] <= a[0] for a, b in zip(rows, rows[1:])):
        raise ValueError("pedestal points must have distinct voltages")
    return rows


def ratio_tables(data, minimum=1e-9):
    """Ratios against current from a ratio sweep (v, I1, v, I2, v, Iout).

    Returns the range ratio I2/I1 and the phase ratio, which is Iout/I2 for the
    cathodic sweep and -Iout/I1 for the anodic one, both against their input."""
    i1, i2, iout = data[:, 1], data[:, 3], data[:, 5]
    keep = i1 > minimum
    if np.count_nonzero(keep) < 2:
        raise ValueError("ratio sweep has too few points with current")
    return i1[keep], i2[keep], iout[keep]


def rising(xs, ys):
    rows = sorted(zip((float(x) for x in xs), (float(y) for y in ys)))
    clean = []
    for x, y in rows:
        if clean and x <= clean[-1][0]:
            continue
        clean.append((x, y))
    if len(clean) < 2:
        raise ValueError("table has fewer than two distinct points")
    return clean


# ---------------------------------------------------------------------------
# Parameter file
# ---------------------------------------------------------------------------
def write_params(path, c1, c2, tables, header):
    missing = [name for name in TABLES if name not in tables]
    if missing:
        raise ValueError(f"tables missing: {', '.join(missing)}")
    for name, value in (("c1", c1), ("c2", c2)):
        if not (1e-12 < value < 1e-9):
            raise ValueError(f"{name} = {value} is out of range")
    with open(path, "w") as handle:
        for line in header:
            handle.write(f"# {line}\n")
        handle.write(f"c1 {c1:.6e}\n")
        handle.write(f"c2 {c2:.6e}\n")
        for name in TABLES:
            rows = tables[name]
            if len(rows) < 2:
                raise ValueError(f"table {name} has fewer than two rows")
            handle.write(f"table {name} {len(rows)}\n")
            for x, y in rows:
                handle.write(f"{x:.9e} {y:.9e}\n")


# ---------------------------------------------------------------------------
# Linearity
# ---------------------------------------------------------------------------
def read_sweep(path):
    """code current lines of the model sweep."""
    data = read_columns(path, 2)
    codes = data[:, 0].astype(int)
    if np.any(np.diff(codes) != 1):
        raise ValueError(f"{path}: codes are not consecutive")
    return codes, data[:, 1]


def inl_dnl(codes, currents, low=16, high=1023):
    """Largest INL and DNL in LSB against the line through codes low and high."""
    codes = np.asarray(codes)
    currents = np.asarray(currents, dtype=float)
    if low not in codes or high not in codes:
        raise ValueError(f"codes {low} and {high} are both needed")
    pick = (codes >= low) & (codes <= high)
    codes, currents = codes[pick], currents[pick]
    if len(codes) != high - low + 1 or np.any(np.diff(codes) != 1):
        raise ValueError("every code from low to high is needed, in order")
    lsb = (currents[-1] - currents[0]) / (high - low)
    if not lsb > 0:
        raise ValueError("current does not rise with code")
    line = currents[0] + lsb * (codes - low)
    inl = (currents - line) / lsb
    dnl = np.diff(currents) / lsb - 1
    return float(np.max(np.abs(inl))), float(np.max(np.abs(dnl)))


def fs_error_pct(model, transistors):
    if not transistors > 0 or not model > 0:
        raise ValueError("full-scale currents must be positive")
    return 100.0 * abs(model - transistors) / transistors


# ---------------------------------------------------------------------------
# Low codes against the whole channel
# ---------------------------------------------------------------------------
HIGH_LSB_A = 6.82e-6 * 70 / 1023
LOW_CODES = (1, 4, 8)


def read_waves(path):
    """wrdata columns under a header of vector names, keyed by lower-case name."""
    try:
        return measure.read_waves(path)
    except OSError:
        raise ValueError(f"{path}: missing") from None


wave = measure.need
edges = measure.crossings


def mean_between(t, y, start, stop):
    grid = np.concatenate(([start], t[(t > start) & (t < stop)], [stop]))
    values = np.interp(grid, t, y)
    return float(np.sum(np.diff(grid) * (values[1:] + values[:-1]) / 2) / (stop - start))


def channel_low_codes(waves, settings=("v(pa)", "v(pb)", "v(pc)")):
    """Cathodic current of each cycle of a run, averaged while its sink is on OUT.

    The window of each cycle runs from the rise to the fall of the sequencer's
    sink steering line after that cycle's BUSY rise. Returns {code: amperes}."""
    t = wave(waves, "time")
    current = (wave(waves, "v(ret)") - wave(waves, "v(out)")) / 1000.0
    sink = wave(waves, "v(xrig.xdut.sk_out)")
    level = wave(waves, "v(plogic)")[0] / 2
    if not level > 0:
        raise ValueError("logic supply level is not positive")
    codes = [int(round(wave(waves, name)[0])) for name in settings]
    starts = edges(t, wave(waves, "v(busy)"), level, True)
    rises = edges(t, sink, level, True)
    falls = edges(t, sink, level, False)

    found = {}
    for k, code in enumerate(codes):
        if k >= len(starts):
            raise ValueError(f"code {code}: its cycle never started")
        end = starts[k + 1] if k + 1 < len(starts) else t[-1]
        on = rises[(rises > starts[k]) & (rises < end)]
        if on.size == 0:
            raise ValueError(f"code {code}: no cathodic phase, the sink never reached OUT")
        off = falls[(falls > on[0]) & (falls < end)]
        if off.size == 0:
            raise ValueError(f"code {code}: the cathodic phase has no end in its cycle")
        found[code] = mean_between(t, current, on[0], off[0])
    return found


def low_code_error_lsb(model, transistors, codes=LOW_CODES, lsb=HIGH_LSB_A):
    """Largest |model - transistors| over the codes, in LSB, and the code where it falls.

    A code at which the transistors sink no current over the phase has nothing
    to compare, so it raises rather than giving a small error."""
    worst, where = -1.0, None
    for code in codes:
        for name, values in (("model", model), ("channel", transistors)):
            if code not in values or not math.isfinite(values[code]):
                raise ValueError(f"code {code}: no {name} current")
        if not transistors[code] > 0:
            raise ValueError(f"code {code}: no cathodic current on the transistors "
                             f"({transistors[code]:.3e} A while the sink was on OUT)")
        if model[code] < 0:
            raise ValueError(f"code {code}: the model's cathodic current is negative")
        error = abs(model[code] - transistors[code]) / lsb
        if error > worst:
            worst, where = error, code
    if where is None:
        raise ValueError("no codes to compare")
    return worst, where
