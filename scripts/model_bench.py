# ----------------------------------------------------------------------------
# model_bench.py  block benches, model fit and sweeps, whole-channel checks
# ----------------------------------------------------------------------------
"""Runs at one corner under signoff, in $SIGNOFF_DIR, and prints inl_lsb,
dnl_lsb, fs_error_pct and model_low_code_lsb with the figures behind them.  Any
failed simulation, missing file or unparsed result stops the bench with a
non-zero exit."""
import concurrent.futures
import os
import re
import resource
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure    # noqa: E402
import model_fit  # noqa: E402

ROOT = os.getcwd()
BLOCKS = os.path.join(ROOT, "benches", "model")
SWEEP = os.path.join(ROOT, "build", "stim_model_sweep", "Vstim_model_sweep")
KIT_CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref",
                         "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")

PEDESTAL_CODES = (16, 1023)
NGSPICE_SECONDS = 3600

# V-to-I points
# Held voltages of codes 0, 1, 2, 4 and 8 at 0.667 mV a code, each from the
# idle V-to-I as in SETTLE and each in a deck of its own, because these codes
# may not settle in time and a deck of all five stopped after a point's
# disable (design notes, section 35). The points from 25 mV up share one
# enable (7 s a point at tt against 11 s), every 25 mV to 0.2 V and then on to
# 0.85 V, past full scale at ff.
CODE_VOLTS = 0.667e-3
VTOI_IDLE_POINTS = tuple(code * CODE_VOLTS for code in (0, 1, 2, 4, 8))
VTOI_POINTS = tuple(0.025 * k for k in range(1, 9)) + (0.3, 0.45, 0.6, 0.76, 0.85)

# Three single-thread ngspice runs at a time, the longest first.
WORKERS = 3

# Name in error messages, set by a bench that borrows these runs
BENCH = "model"


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise SystemExit(f"{BENCH}: {name} is not set; run the bench through signoff")
    return value


# ---------------------------------------------------------------------------
# Simulation runs
# ---------------------------------------------------------------------------
def kit_buffer(folder):
    """sg13g2_buf_1 from the kit's netlist, which the channel's logic outputs drive."""
    if not os.path.isfile(KIT_CELLS):
        raise SystemExit(f"{BENCH}: kit netlist missing: {KIT_CELLS}")
    text = open(KIT_CELLS).read()
    found = re.search(r"^\.subckt sg13g2_buf_1 .*?^\.ends.*?$", text, re.S | re.M | re.I)
    if not found:
        raise SystemExit(f"{BENCH}: sg13g2_buf_1 not found in the kit netlist")
    path = os.path.join(folder, "kit_buffer.spice")
    with open(path, "w") as handle:
        handle.write(found.group(0) + "\n")
    return path


def deck_body(path):
    """A bench deck without its title line and final .end."""
    lines = open(path).read().splitlines()
    while lines and lines[-1].strip().lower() in ("", ".end"):
        lines.pop()
    return "\n".join(lines[1:])


def run(name, parts, params, folder, lines=()):
    """Writes one deck from its parts, parameters and extra lines, and runs ngspice in its own folder."""
    here = os.path.join(folder, name)
    os.makedirs(here, exist_ok=True)
    deck = [f"* {name}",
            f".include {environment('SIGNOFF_HEADER')}",
            f".include {environment('SIGNOFF_NETLIST')}"]
    for part in parts:
        deck.append(part if part.startswith(".") else deck_body(part))
    for key, value in params.items():
        deck.append(f".param {key} = {value}")
    deck.extend(lines)
    deck.append(".end")
    with open(os.path.join(here, "run.sp"), "w") as handle:
        handle.write("\n".join(deck) + "\n")
    with open(os.path.join(here, "run.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=here, stdout=log,
                                stderr=subprocess.STDOUT, timeout=NGSPICE_SECONDS)
    text = open(os.path.join(here, "run.log")).read()
    # A failed operating point falls back to a transient one, which can leave
    # the level shifters' latches on either side, so it fails the run, and so
    # does a logic bridge that lost step with the analog run.
    stops = [line for line in text.splitlines()
             if re.search(r"\berror\b|timestep too small|simulation\(s\) aborted|transient op started",
                          line, re.I) or any(slip in line for slip in measure.BRIDGE_SLIPS)]
    if result.returncode != 0 or stops:
        raise SystemExit(f"{BENCH}: {name} failed (exit {result.returncode}): "
                         f"{stops[0] if stops else 'see run.log'}; {here}/run.log")
    return here


def rig_include():
    return f".include {os.path.join(BLOCKS, 'rig.inc')}"


def block(name, folder, params=None, pads=False):
    parts = [rig_include()]
    if pads:
        parts.append(f".include {os.path.join(BLOCKS, 'pads.inc')}")
    return run(name if not params else name + "_" + "_".join(f"{k}{v}" for k, v in params.items()),
               parts + [os.path.join(BLOCKS, name + ".sp")], params or {}, folder)


# ---------------------------------------------------------------------------
# Block benches
# ---------------------------------------------------------------------------
def charging(folder):
    tables = {}
    for cap in (1, 2):
        here = block("charge", folder, {"cap": cap})
        tables[f"charge{cap}"] = model_fit.sweep_table(
            model_fit.read_columns(os.path.join(here, f"charge{cap}.txt"), 2))
    return tables


def holding(folder):
    here = block("hold", folder)
    tables = {f"leak{cap}": model_fit.sweep_table(
        model_fit.read_columns(os.path.join(here, f"leak{cap}.txt"), 2)) for cap in (1, 2)}
    c1 = model_fit.figure(model_fit.read_figures(os.path.join(here, "cap1.txt")), "c1_farad", "hold")
    c2 = model_fit.figure(model_fit.read_figures(os.path.join(here, "cap2.txt")), "c2_farad", "hold")
    return tables, c1, c2


def pedestal_runs(folder):
    """Held voltages and hold times after both loads of each code."""
    runs = []
    for code in PEDESTAL_CODES:
        here = block("pedestal", folder, {"code": code})
        figures = model_fit.read_figures(os.path.join(here, "run.log"))
        t_end = model_fit.figure(figures, "t_end", "pedestal")
        for cap in (1, 2):
            held = model_fit.figure(figures, f"held{cap}", "pedestal")
            t_off = model_fit.figure(figures, f"t_off{cap}", "pedestal")
            runs.append((cap, code, held, t_end - t_off))
    return runs


def pedestals(runs, tables, c1, c2):
    points = {1: [], 2: []}
    capacitance = {1: c1, 2: c2}
    for cap, code, held, hold_s in runs:
        points[cap].append(model_fit.pedestal(code, held, hold_s, tables[f"charge{cap}"],
                                              tables[f"leak{cap}"], capacitance[cap]))
    return {f"pedestal{cap}": model_fit.pedestal_table(points[cap]) for cap in (1, 2)}


def transfer_run(folder, index, voltages, from_idle=1):
    """Held voltage just before each select of C1, and I1 after it."""
    levels = []
    for k, volts in enumerate(voltages):
        levels.append(f"{{{k}*t_point - 0.9u}} {volts:.6e}" if k else f"0 {volts:.6e}")
        levels.append(f"{{{k + 1}*t_point - 1u}} {volts:.6e}")
    lines = ["vpreset preset 0 pwl(" + " ".join(levels) + ")"]
    for k in range(len(voltages)):
        lines.append(f".meas tran v_held{k} find v(xcore.c1) at={{{k}*t_point + t_settle - 50n}}")
        lines.append(f".meas tran i1_{k} avg i(vm_id) from={{{k}*t_point + t_read}} "
                     f"to={{{k}*t_point + t_off - 0.1u}}")
    here = run(f"vtoi{index}", [rig_include(), os.path.join(BLOCKS, "vtoi.sp")],
               {"points": len(voltages), "from_idle": from_idle}, folder, lines)
    figures = model_fit.read_figures(os.path.join(here, "run.log"))
    return [(model_fit.figure(figures, f"v_held{k}", "vtoi"), model_fit.figure(figures, f"i1_{k}", "vtoi"))
            for k in range(len(voltages))]


def ratio_run(folder, high, anodic):
    here = block("ratio", folder, {"high_range": high, "anodic": anodic}, pads=True)
    return model_fit.ratio_tables(model_fit.read_columns(os.path.join(here, "ratio.txt"), 6))


def ratios(runs):
    """Range, sink and anodic ratios from the four ratio sweeps, keyed (high, anodic)."""
    tables = {}
    for high, suffix in ((0, "lo"), (1, "hi")):
        i1, i2, iout = runs[(high, 0)]
        tables[f"ratio_{suffix}"] = model_fit.rising(i1, i2 / i1)
        if high:
            tables["sink"] = model_fit.rising(i2, iout / i2)
        i1, _, iout = runs[(high, 1)]
        tables[f"out_{suffix}"] = model_fit.rising(i1, -iout / i1)
    return tables


# ---------------------------------------------------------------------------
# Whole channel
# ---------------------------------------------------------------------------
def channel_parts(folder, bench):
    """Deck parts of a whole-channel run, with its own copies in its own folder,
    because two channel runs start together."""
    os.makedirs(folder, exist_ok=True)
    channel_text = open(os.path.join(ROOT, "circuits", "stim_channel.sp")).read()
    channel_path = os.path.join(folder, "stim_channel.sp")
    with open(channel_path, "w") as handle:
        handle.write(channel_text.replace("$ROOT", ROOT))
    return [f".include {os.path.join(ROOT, 'circuits', 'stim_analog.sp')}",
            f".include {channel_path}",
            f".include {kit_buffer(folder)}",
            f".include {os.path.join(ROOT, 'benches', 'setting_pins.inc')}",
            f".include {os.path.join(ROOT, 'benches', 'channel_rig.inc')}",
            f".include {os.path.join(ROOT, 'benches', 'cycle_timing.inc')}",
            f".include {os.path.join(ROOT, 'benches', 'step_guard.inc')}",
            os.path.join(BLOCKS, bench)]


def channel(folder):
    """Rated pulse, high range, code 1023, run to the end of CATHODIC."""
    here = run("channel", channel_parts(os.path.join(folder, "channel"), "channel_fs.sp"), {}, folder)
    waves = measure.read_waves(os.path.join(here, "waves.txt"))
    return measure.channel_cathodic(waves)


def channel_low(folder):
    """Codes 1, 4 and 8, high range, T_PHASE 20 and T_GAP 5, in one run."""
    codes = dict(zip(("code_a", "code_b", "code_c"), model_fit.LOW_CODES))
    parts = channel_parts(os.path.join(folder, "channel_low"), "channel_low.sp")
    here = run("channel_low", parts, codes, folder)
    return model_fit.channel_low_codes(model_fit.read_waves(os.path.join(here, "waves.txt")))


# ---------------------------------------------------------------------------
# Model sweep
# ---------------------------------------------------------------------------
def sweep(folder, params, name="sweep", options=("+first=16", "+last=1023")):
    if not os.access(SWEEP, os.X_OK):
        raise SystemExit(f"model: {SWEEP} is missing; run make model")
    path = os.path.join(folder, f"{name}.txt")
    with open(path, "w") as out, open(os.path.join(folder, f"{name}.log"), "w") as log:
        result = subprocess.run([SWEEP, f"+model_params={params}", *options],
                                cwd=folder, stdout=subprocess.PIPE, stderr=log, text=True, timeout=3600)
        lines = [line for line in result.stdout.splitlines() if re.match(r"^\d+ ", line)]
        out.write("\n".join(lines) + "\n")
        log.write(result.stdout)
    if result.returncode != 0:
        raise SystemExit(f"model: the model sweep {name} failed (exit {result.returncode}); "
                         f"{folder}/{name}.log")
    return model_fit.read_sweep(path)


def model_low(folder, params):
    """Model's cathodic current at the low codes, over the whole time the sink is on OUT."""
    codes, currents = sweep(folder, params, "sweep_low",
                            (f"+first={min(model_fit.LOW_CODES)}", f"+last={max(model_fit.LOW_CODES)}",
                             "+phase=20", "+gap=5", "+whole"))
    return {int(code): float(current) for code, current in zip(codes, currents)}


def main():
    started = time.time()
    folder = os.path.join(environment("SIGNOFF_DIR"), "blocks")
    corner = environment("SIGNOFF_CORNER")
    os.makedirs(folder, exist_ok=True)

    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        full_scale = pool.submit(channel, folder)
        low_codes = pool.submit(channel_low, folder)
        points = [pool.submit(transfer_run, folder, 1, VTOI_POINTS[0::2], 0),
                  pool.submit(transfer_run, folder, 2, VTOI_POINTS[1::2], 0)]
        points += [pool.submit(transfer_run, folder, f"0_{k}", (volts,), 1)
                   for k, volts in enumerate(VTOI_IDLE_POINTS)]
        charge = pool.submit(charging, folder)
        hold = pool.submit(holding, folder)
        steps = pool.submit(pedestal_runs, folder)
        sweeps = {(high, anodic): pool.submit(ratio_run, folder, high, anodic)
                  for high in (0, 1) for anodic in (0, 1)}

        tables = {}
        tables.update(charge.result())
        leaks, c1, c2 = hold.result()
        tables.update(leaks)
        tables.update(pedestals(steps.result(), tables, c1, c2))
        transfer = [pair for point in points for pair in point.result()]
        tables["vtoi"] = model_fit.rising([v for v, _ in transfer], [i for _, i in transfer])
        tables.update(ratios({key: job.result() for key, job in sweeps.items()}))
        transistor_fs = full_scale.result()
        transistor_low = low_codes.result()

    params = os.path.join(environment("SIGNOFF_DIR"), "model_params.txt")
    model_fit.write_params(params, c1, c2, tables, [
        f"Channel model parameters at corner {corner}",
        "Generated by scripts/model_bench.py from the block benches in benches/model",
        "(extracted ctdac_core, the other blocks schematic); make model-params copies",
        "the tt set to rtl/stim_model_tt.params."])

    codes, currents = sweep(environment("SIGNOFF_DIR"), params)
    inl, dnl = model_fit.inl_dnl(codes, currents)
    model_fs = float(currents[codes == 1023][0])
    error = model_fit.fs_error_pct(model_fs, transistor_fs)
    model_low_codes = model_low(environment("SIGNOFF_DIR"), params)

    # A code without cathodic current on the transistors leaves
    # model_low_code_lsb unprinted, so its row fails as not measured, while the
    # parameter file and the other figures of this bench stand.
    try:
        low_error, low_worst = model_fit.low_code_error_lsb(model_low_codes, transistor_low)
    except ValueError as problem:
        low_error, low_worst = None, None
        print(f"model: model_low_code_lsb not measured: {problem}", file=sys.stderr)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"inl_lsb = {inl:.4f}")
    print(f"dnl_lsb = {dnl:.4f}")
    print(f"fs_error_pct = {error:.4f}")
    if low_error is not None:
        print(f"model_low_code_lsb = {low_error:.4f}")
        print(f"model_low_code_worst = {low_worst}")
    for code in model_fit.LOW_CODES:
        print(f"model_code{code}_na = {1e9 * model_low_codes[code]:.3f}")
        print(f"channel_code{code}_na = {1e9 * transistor_low[code]:.3f}")
    print(f"model_fs_ua = {1e6 * model_fs:.3f}")
    print(f"channel_fs_ua = {1e6 * transistor_fs:.3f}")
    print(f"c1_pf = {1e12 * c1:.4f}")
    print(f"c2_pf = {1e12 * c2:.4f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")
    print(f"wall_s = {time.time() - started:.0f}")


if __name__ == "__main__":
    main()
