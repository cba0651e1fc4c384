# ----------------------------------------------------------------------------
# model_bench.py  block benches, model fit, model sweep, full-scale check
# ----------------------------------------------------------------------------
"""Runs at one corner under signoff, in $SIGNOFF_DIR, and prints inl_lsb,
dnl_lsb and fs_error_pct with the figures behind them.  Any failed simulation,
missing file or unparsed result stops the bench with a non-zero exit."""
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
VTOI_POINTS = (0.0, 0.005, 0.03, 0.15, 0.45, 0.85)
NGSPICE_SECONDS = 3600

# Three single-thread ngspice runs at a time, the whole channel first, so the
# bench takes about as long as its channel run once the cores are free.
WORKERS = 3


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise SystemExit(f"model: {name} is not set; run the bench through signoff")
    return value


# ---------------------------------------------------------------------------
# Simulation runs
# ---------------------------------------------------------------------------
def kit_buffer(folder):
    """sg13g2_buf_1 from the kit's netlist, which the channel's logic outputs drive."""
    if not os.path.isfile(KIT_CELLS):
        raise SystemExit(f"model: kit netlist missing: {KIT_CELLS}")
    text = open(KIT_CELLS).read()
    found = re.search(r"^\.subckt sg13g2_buf_1 .*?^\.ends.*?$", text, re.S | re.M | re.I)
    if not found:
        raise SystemExit("model: sg13g2_buf_1 not found in the kit netlist")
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


def run(name, parts, params, folder):
    """Writes one deck from its parts and parameters and runs ngspice in its own folder."""
    here = os.path.join(folder, name)
    os.makedirs(here, exist_ok=True)
    deck = [f"* {name}",
            f".include {environment('SIGNOFF_HEADER')}",
            f".include {environment('SIGNOFF_NETLIST')}"]
    for part in parts:
        deck.append(part if part.startswith(".") else deck_body(part))
    for key, value in params.items():
        deck.append(f".param {key} = {value}")
    deck.append(".end")
    with open(os.path.join(here, "run.sp"), "w") as handle:
        handle.write("\n".join(deck) + "\n")
    with open(os.path.join(here, "run.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=here, stdout=log,
                                stderr=subprocess.STDOUT, timeout=NGSPICE_SECONDS)
    text = open(os.path.join(here, "run.log")).read()
    # A failed operating point falls back to a transient one, which can leave
    # the level shifters' latches on either side, so it fails the run.
    stops = [line for line in text.splitlines()
             if re.search(r"\berror\b|timestep too small|simulation\(s\) aborted|transient op started",
                          line, re.I)]
    if result.returncode != 0 or stops:
        raise SystemExit(f"model: {name} failed (exit {result.returncode}): "
                         f"{stops[0] if stops else 'see run.log'}; {here}/run.log")
    return here


def rig_include():
    return f".include {os.path.join(BLOCKS, 'rig.inc')}"


def block(name, folder, params=None):
    return run(name if not params else name + "_" + "_".join(f"{k}{v}" for k, v in params.items()),
               [rig_include(), os.path.join(BLOCKS, name + ".sp")], params or {}, folder)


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


def transfer_point(folder, v_start):
    """Held voltage just before the select, and I1 settled after it."""
    here = block("vtoi", folder, {"v_start": v_start})
    figures = model_fit.read_figures(os.path.join(here, "run.log"))
    return model_fit.figure(figures, "v_held", "vtoi"), model_fit.figure(figures, "i1", "vtoi")


def ratio_run(folder, high, anodic):
    here = block("ratio", folder, {"high_range": high, "anodic": anodic})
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
# Whole channel at full scale
# ---------------------------------------------------------------------------
def channel(folder):
    """Rated pulse, high range, code 1023, run to the end of CATHODIC."""
    channel_text = open(os.path.join(ROOT, "circuits", "stim_channel.sp")).read()
    channel_path = os.path.join(folder, "stim_channel.sp")
    with open(channel_path, "w") as handle:
        handle.write(channel_text.replace("$ROOT", ROOT))
    parts = [f".include {os.path.join(ROOT, 'circuits', 'stim_analog.sp')}",
             f".include {channel_path}",
             f".include {kit_buffer(folder)}",
             f".include {os.path.join(ROOT, 'benches', 'setting_pins.inc')}",
             f".include {os.path.join(ROOT, 'benches', 'channel_rig.inc')}",
             os.path.join(BLOCKS, "channel_fs.sp")]
    here = run("channel", parts, {}, folder)
    waves = measure.read_waves(os.path.join(here, "waves.txt"))
    return measure.channel_cathodic(waves)


# ---------------------------------------------------------------------------
# Model sweep
# ---------------------------------------------------------------------------
def sweep(folder, params):
    if not os.access(SWEEP, os.X_OK):
        raise SystemExit(f"model: {SWEEP} is missing; run make model")
    path = os.path.join(folder, "sweep.txt")
    with open(path, "w") as out, open(os.path.join(folder, "sweep.log"), "w") as log:
        result = subprocess.run([SWEEP, f"+model_params={params}", "+first=16", "+last=1023"],
                                cwd=folder, stdout=subprocess.PIPE, stderr=log, text=True, timeout=3600)
        lines = [line for line in result.stdout.splitlines() if re.match(r"^\d+ ", line)]
        out.write("\n".join(lines) + "\n")
        log.write(result.stdout)
    if result.returncode != 0:
        raise SystemExit(f"model: the model sweep failed (exit {result.returncode}); {folder}/sweep.log")
    return model_fit.read_sweep(path)


def main():
    started = time.time()
    folder = os.path.join(environment("SIGNOFF_DIR"), "blocks")
    corner = environment("SIGNOFF_CORNER")
    os.makedirs(folder, exist_ok=True)

    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        full_scale = pool.submit(channel, folder)
        charge = pool.submit(charging, folder)
        hold = pool.submit(holding, folder)
        steps = pool.submit(pedestal_runs, folder)
        points = [pool.submit(transfer_point, folder, v) for v in VTOI_POINTS]
        sweeps = {(high, anodic): pool.submit(ratio_run, folder, high, anodic)
                  for high in (0, 1) for anodic in (0, 1)}

        tables = {}
        tables.update(charge.result())
        leaks, c1, c2 = hold.result()
        tables.update(leaks)
        tables.update(pedestals(steps.result(), tables, c1, c2))
        transfer = [point.result() for point in points]
        tables["vtoi"] = model_fit.rising([v for v, _ in transfer], [i for _, i in transfer])
        tables.update(ratios({key: job.result() for key, job in sweeps.items()}))
        transistor_fs = full_scale.result()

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

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"inl_lsb = {inl:.4f}")
    print(f"dnl_lsb = {dnl:.4f}")
    print(f"fs_error_pct = {error:.4f}")
    print(f"model_fs_ua = {1e6 * model_fs:.3f}")
    print(f"channel_fs_ua = {1e6 * transistor_fs:.3f}")
    print(f"c1_pf = {1e12 * c1:.4f}")
    print(f"c2_pf = {1e12 * c2:.4f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")
    print(f"wall_s = {time.time() - started:.0f}")


if __name__ == "__main__":
    main()
