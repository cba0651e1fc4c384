# ----------------------------------------------------------------------------
# trim_bench.py  trim word search on one mismatch sample
# ----------------------------------------------------------------------------
"""Runs once for each corner and sample under signoff, in $SIGNOFF_DIR.

The untrimmed mismatch at full scale comes from a cycle with short phases,
the trim word from that mismatch, and the trimmed mismatch from the rated
pulse on the same sample, then at 0 C and 3.0 V and at 70 C and 3.6 V. The
range is high unless SIGNOFF_HIGH_RANGE is 0, and SIGNOFF_CODE16 = 1 adds the
rated pulse at code 16, untrimmed and trimmed. The word is set on both
ranges' trim inputs, and the sequencer takes the one of the range it runs. A
failed run, a missing figure or a word outside the trim's range exits
non-zero.
"""
import os
import resource
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure      # noqa: E402
import model_bench  # noqa: E402

model_bench.BENCH = "trim"

BALANCE = os.path.join(model_bench.ROOT, "benches", "balance.sp")
TRIM_MIN, TRIM_MAX = -32, 31
TRIM_STEP = 1 / 1024

# Pulses
# The search runs with the shortest gap and phases of 20 us, as a test would,
# and every trimmed figure at the rated pulse.
SEARCH = {"t_phase": 20, "t_gap": 5, "t_dis": 1}
RATED = {"t_phase": 100, "t_gap": 50, "t_dis": 1}
SUPPLY_POINTS = {"cold_low": (0, 3.0), "hot_high": (70, 3.6)}


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
def balance_body(folder):
    """benches/balance.sp without its includes, which the channel parts replace."""
    lines = [line for line in open(BALANCE).read().splitlines()
             if not line.lower().startswith(".include")]
    path = os.path.join(folder, "balance_body.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def balance(name, folder, settings, point=None):
    """Signed mismatch in % of one balance run, and its anodic width error in us.

    point is (temperature, VDD) in place of the corner's. The lines come after
    the corner's header, and the last .temp and .param of a deck stand.
    """
    here = os.path.join(folder, name)
    parts = model_bench.channel_parts(here, "channel_fs.sp")[:-1] + [balance_body(folder)]
    lines = [] if point is None else [f".temp {point[0]}", f".param vdd = {point[1]}"]
    model_bench.run(name, parts, settings, folder, lines)
    waves = measure.read_waves(os.path.join(here, "waves.txt"))
    figures = measure.balance(waves)
    return figures["mismatch_signed_pct"], figures["anodic_width_error_us"]


# ---------------------------------------------------------------------------
# Trim word
# ---------------------------------------------------------------------------
def trim_word(mismatch_pct):
    """Word that brings the anodic charge nearest the cathodic one.

    The anodic charge scales by 1 + TRIM/1024, so the word is the nearest
    integer to 1024 (cathodic over anodic, less one).
    """
    ratio = 1 + mismatch_pct / 100
    if ratio <= 0:
        raise ValueError(f"untrimmed mismatch of {mismatch_pct:.4g} % leaves no anodic charge")
    word = round((1 / ratio - 1) / TRIM_STEP)
    if not TRIM_MIN <= word <= TRIM_MAX:
        raise ValueError(f"untrimmed mismatch of {mismatch_pct:.4g} % needs TRIM = {word}, "
                         f"outside {TRIM_MIN} to {TRIM_MAX}")
    return word


def main():
    folder = model_bench.environment("SIGNOFF_DIR")
    high_range = int(float(os.environ.get("SIGNOFF_HIGH_RANGE", "1")))
    code16 = float(os.environ.get("SIGNOFF_CODE16", "0")) == 1
    full = {"code": 1023, "high_range": high_range}

    try:
        untrimmed, _ = balance("search", folder, {**full, **SEARCH})
        word = trim_word(untrimmed)
        trimmed, width_error = balance("rated", folder, {**full, **RATED, "trim": word})
        points = {label: balance(label, folder, {**full, **RATED, "trim": word}, point)[0]
                  for label, point in SUPPLY_POINTS.items()}
        low_code = {}
        if code16:
            for label, value in (("untrimmed", 0), ("trimmed", word)):
                low_code[label] = balance(f"code16_{label}", folder,
                                          {"code": 16, "high_range": high_range, **RATED, "trim": value})[0]
    except (OSError, ValueError) as error:
        sys.exit(f"trim: {error}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"high_range = {high_range}")
    print(f"trim_word = {word}")
    print(f"untrimmed_search_signed_pct = {untrimmed:.5f}")
    print(f"trimmed_pct = {abs(trimmed):.5f}")
    print(f"trimmed_signed_pct = {trimmed:.5f}")
    print(f"trimmed_tv_pct = {max(abs(value) for value in points.values()):.5f}")
    for label, value in points.items():
        print(f"trimmed_{label}_signed_pct = {value:.5f}")
    print(f"trimmed_anodic_width_error_us = {width_error:.5f}")
    for label, value in low_code.items():
        print(f"code16_{label}_signed_pct = {value:.5f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")


if __name__ == "__main__":
    main()
