# ----------------------------------------------------------------------------
# test_plot_datasheet.py  datasheet tables from a sign-off run
# ----------------------------------------------------------------------------
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import plot_datasheet  # noqa: E402

LIMITS = """
[[spec]]
name   = "gain"
figure = "loop.gain_db"
min    = 80
unit   = "dB"
about  = "Loop gain"

[[spec]]
name   = "error"
figure = "model.fs_error_pct"
max    = 1.0
unit   = "%"
about  = "Full-scale error"
"""


def run_folder(tmp_path, records):
    spec = tmp_path / "run" / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(
        f"{row},{where},{value},x,schematic\n" for row, where, value in records))
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    return str(tmp_path / "run"), [str(limits)]


def cells(lines, about):
    return next(line for line in lines if line.startswith(about)).split()


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_each_corner_either_order(tmp_path, order):
    records = [("gain", "tt code=16", 91.0), ("gain", "tt code=1023", 85.0), ("gain", "ff", 99.0),
               ("error", "ss", 0.2), ("error", "ss sample 2", 0.7)][::order]
    run, config = run_folder(tmp_path, records)
    rows = {row[0]: row for row in plot_datasheet.characteristics(run, config)}
    assert rows["gain"][1:7] == ("Loop gain", "at least 80", "dB", "85", "", "99")
    assert rows["error"][1:7] == ("Full-scale error", "at most 1.0", "%", "", "0.7", "")
    assert rows["error"][7:] == ("model", "model")
    assert rows["gain"][7:] == ("schematic, extracted core", "loop")


def test_rows_without_values_are_left_out(tmp_path):
    run, config = run_folder(tmp_path, [("error", "ff", 0.3)])
    rows = [row[0] for row in plot_datasheet.characteristics(run, config)]
    assert rows == ["error"]


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        plot_datasheet.table(str(tmp_path), [])


def test_supply_table(tmp_path):
    for corner, scale in (("tt", 1.0), ("ss", 0.8), ("ff", 1.2)):
        folder = tmp_path / "spec" / "channel" / corner
        folder.mkdir(parents=True)
        folder.joinpath("post.log").write_text("".join(
            f"supply_{state}_ua = {value * scale}\n"
            for state, value in (("settle", 960), ("cathodic", 490), ("gap", 20), ("anodic", 480))))
    idle = tmp_path / "spec" / "idle" / "tt"
    idle.mkdir(parents=True)
    idle.joinpath("run.log").write_text("power_uw = 18.0\nanalog_uw = 15.2\nlogic_uw = 2.8\n")
    low = tmp_path / "spec" / "idle" / "tt_lp_1"
    low.mkdir(parents=True)
    low.joinpath("run.log").write_text("power_uw = 6.5\nanalog_uw = 2.9\nlogic_uw = 3.6\n")
    lines = plot_datasheet.supply_table(str(tmp_path))
    settle = cells(lines, "VDD current in SETTLE")
    assert settle[-3:] == ["960.0", "768.0", "1152.0"]
    assert cells(lines, "Idle power, VDDL")[-1] == "2.80"
    assert cells(lines, "Low-power idle, VDD and VDDL")[-1] == "6.50"
    assert cells(lines, "Low-power idle, VDDL")[-1] == "3.60"


def test_supply_table_needs_every_figure(tmp_path):
    for corner in ("tt", "ss", "ff"):
        folder = tmp_path / "spec" / "channel" / corner
        folder.mkdir(parents=True)
        folder.joinpath("post.log").write_text("supply_settle_ua = 960\n")
    with pytest.raises(ValueError):
        plot_datasheet.supply_table(str(tmp_path))


# ---------------------------------------------------------------------------
# Transfer at the low codes
# ---------------------------------------------------------------------------
LSB = {0: 6.82e-6 * 7 / 1023, 1: 6.82e-6 * 70 / 1023}
STEP = 0.25e-6
SLOT = 40e-6
COLUMNS = ["time", "v(out)", "v(ret)", "v(busy)", "v(xrig.xdut.sk_out)",
           *(f"v(pcode{slot})" for slot in range(1, 8)), "v(pcycles)", "v(pphase)", "v(phr)"]


def low_code_lsb(code, high_range):
    """Current of a code in LSB, a little off the ideal and unequal in the two ranges."""
    return 0.95 * code + 0.02 + 0.01 * high_range


def run_text(codes, high_range, spikes=((3e-6, 2e-10),), current=low_code_lsb, sink_at_zero=False, count=None,
             idle=3e-11):
    t = np.arange(0, 3e-6 + len(codes) * SLOT + 2e-6, STEP)
    busy, sink, i = np.zeros_like(t), np.zeros_like(t), np.zeros_like(t)
    for slot, code in enumerate(codes):
        start = 3e-6 + slot * SLOT
        if code == 0:
            busy[(t >= start) & (t < start + 6e-6)] = 1.2
            i[(t >= start - 1e-6) & (t < start + SLOT + 1e-6)] = idle
            for offset, value in spikes:
                i[np.argmin(np.abs(t - start - offset))] = value
            if sink_at_zero:
                sink[(t >= start + 2e-6) & (t < start + 4e-6)] = 3.3
            continue
        busy[(t >= start) & (t < start + 35e-6)] = 1.2
        sink[(t >= start + 5e-6) & (t < start + 25e-6)] = 3.3
        i[(t >= start + 4e-6) & (t < start + 26e-6)] = current(code, high_range) * LSB[high_range]
    spare = list(range(codes[-1] + 1, codes[-1] + 1 + 7 - len(codes)))
    settings = [*codes, *spare, count or len(codes), 20, high_range]
    rows = [" ".join(f"{value:.15e}" for value in (time, 1.65 - 1000 * current_a, 1.65, b, s, *settings))
            for time, current_a, b, s in zip(t, i, busy, sink)]
    return " ".join(COLUMNS) + "\n" + "\n".join(rows) + "\n"


def write_run(path, text):
    path.mkdir(parents=True)
    path.joinpath("waves.txt").write_text(text)
    return plot_datasheet.measure.read_waves(str(path / "waves.txt"))


def transfer_folder(tmp_path, skip=None):
    for corner in plot_datasheet.CORNERS:
        for high_range in (0, 1):
            for first in (0, 7, 14, 21, 28):
                if (corner, high_range, first) == skip:
                    continue
                codes = list(range(first, min(first + 7, 33)))
                folder = tmp_path / "spec" / "transfer_low" / f"{corner}_first_{first}_high_range_{high_range}"
                write_run(folder, run_text(codes, high_range))
    return str(tmp_path)


@pytest.mark.parametrize("high_range", [0, 1])
def test_low_code_run_known_answer(tmp_path, high_range):
    waves = write_run(tmp_path / "run", run_text(list(range(7)), high_range))
    found, currents, peak = plot_datasheet.low_code_run(waves)
    assert found == high_range
    assert sorted(currents) == list(range(7))
    for code in range(1, 7):
        assert currents[code] / LSB[high_range] == pytest.approx(low_code_lsb(code, high_range), rel=1e-6)
    assert peak == pytest.approx(2e-10, rel=1e-9, abs=0)

    # Idle level plus the spike's triangle over the 40 us from one BUSY rise to the next,
    # within a sample of the window
    assert currents[0] - 3e-11 == pytest.approx((2e-10 - 3e-11) * STEP / SLOT, rel=0.01, abs=0)


def test_run_without_code_zero_has_no_peak(tmp_path):
    waves = write_run(tmp_path / "run", run_text(list(range(7, 14)), 1))
    assert plot_datasheet.low_code_run(waves)[2] is None


@pytest.mark.parametrize("spikes", [((2e-6, 2e-10), (4e-6, -5e-10)), ((2e-6, -2e-10), (4e-6, 5e-10))])
def test_code_zero_takes_largest_magnitude_either_sign(tmp_path, spikes):
    waves = write_run(tmp_path / "run", run_text([0, 1, 2], 0, spikes=spikes))
    assert plot_datasheet.low_code_run(waves)[2] == pytest.approx(5e-10, rel=1e-9, abs=0)


def test_code_zero_fails_when_sink_line_rises(tmp_path):
    waves = write_run(tmp_path / "run", run_text([0, 1, 2], 1, sink_at_zero=True))
    with pytest.raises(ValueError, match="code 0"):
        plot_datasheet.low_code_run(waves)


@pytest.mark.parametrize("level", [0.0, -1.0])
def test_code_without_current_fails_naming_it(tmp_path, level):
    def current(code, high_range):
        return level if code == 10 else low_code_lsb(code, high_range)
    waves = write_run(tmp_path / "run", run_text(list(range(7, 14)), 0, current=current))
    with pytest.raises(ValueError, match="code 10 cathodic"):
        plot_datasheet.low_code_run(waves)


def test_run_figures_are_in_lsb(tmp_path):
    waves = write_run(tmp_path / "run", run_text(list(range(28, 33)), 1))
    figures = plot_datasheet.low_code_figures(waves)
    assert sorted(figures) == sorted(f"cathodic_lsb_code{code}" for code in range(28, 33))
    assert figures["cathodic_lsb_code32"] == pytest.approx(low_code_lsb(32, 1), rel=1e-6)
    waves = write_run(tmp_path / "first", run_text(list(range(7)), 0))
    figures = plot_datasheet.low_code_figures(waves)
    assert figures["peak_lsb_code0"] == pytest.approx(2e-10 / LSB[0], rel=1e-9, abs=0)
    assert figures["mean_lsb_code0"] == pytest.approx(3.1e-11 / LSB[0], rel=0.01, abs=0)
    assert "cathodic_lsb_code0" not in figures


def test_run_without_cycle_count_fails(tmp_path):
    text = run_text([0, 1], 0).replace("v(pcycles)", "v(pcount)")
    waves = write_run(tmp_path / "run", text)
    with pytest.raises(ValueError, match="v\\(pcycles\\)"):
        plot_datasheet.low_code_run(waves)


def test_run_with_missing_cycle_fails(tmp_path):
    waves = write_run(tmp_path / "run", run_text([0, 1, 2], 0, count=4))
    with pytest.raises(ValueError, match="expected 4 cycles"):
        plot_datasheet.low_code_run(waves)


def test_garbled_run_fails(tmp_path):
    folder = transfer_folder(tmp_path)
    waves = tmp_path / "spec" / "transfer_low" / "ss_first_21_high_range_1" / "waves.txt"
    lines = waves.read_text().split("\n")
    lines[40] = lines[40].replace("e", "x", 1)
    waves.write_text("\n".join(lines))
    with pytest.raises(ValueError, match="ss_first_21_high_range_1/waves.txt: unparsed"):
        plot_datasheet.low_code_transfer(folder)


def test_transfer_folder_and_table(tmp_path):
    currents, peaks, stops = plot_datasheet.low_code_transfer(transfer_folder(tmp_path))
    assert stops == []
    assert sorted(currents["ss"][1]) == list(range(33))
    assert currents["ff"][0][32] / LSB[0] == pytest.approx(low_code_lsb(32, 0), rel=1e-6)
    assert peaks["tt"][1] == pytest.approx(2e-10, rel=1e-9, abs=0)
    lines = plot_datasheet.transfer_low_table(currents, peaks)
    assert cells(lines, "Code") == ["Code", "Low", "tt", "Low", "ss", "Low", "ff", "High", "tt", "High", "ss", "High", "ff"]
    assert cells(lines, "8 ")[1:] == ["7.620"] * 3 + ["7.630"] * 3
    assert cells(lines, "0, largest")[2:] == [f"{2e-10 / LSB[0]:.3g}"] * 3 + [f"{2e-10 / LSB[1]:.3g}"] * 3
    means = [float(cell) for cell in cells(lines, "0, mean")[2:]]
    assert means == pytest.approx([3.1e-11 / LSB[0]] * 3 + [3.1e-11 / LSB[1]] * 3, rel=0.01, abs=0)
    out = tmp_path / "transfer_low.png"
    plot_datasheet.transfer_low(currents, str(out))
    assert out.stat().st_size > 1000


def test_transfer_folder_missing_run_fails_naming_codes(tmp_path):
    folder = transfer_folder(tmp_path, skip=("ss", 1, 14))
    with pytest.raises(ValueError, match="ss, high range: codes \\[14, 15, 16, 17, 18, 19, 20\\]"):
        plot_datasheet.low_code_transfer(folder)


def test_transfer_folder_repeated_code_fails(tmp_path):
    folder = transfer_folder(tmp_path)
    write_run(tmp_path / "spec" / "transfer_low" / "tt_first_3_high_range_0", run_text([3, 4], 0))
    with pytest.raises(ValueError, match="codes \\[3, 4\\] already measured at tt"):
        plot_datasheet.low_code_transfer(folder)


def test_transfer_folder_run_without_waves_fails(tmp_path):
    folder = transfer_folder(tmp_path)
    (tmp_path / "spec" / "transfer_low" / "ff_first_0_high_range_0" / "waves.txt").unlink()
    with pytest.raises(FileNotFoundError):
        plot_datasheet.low_code_transfer(folder)


def test_transfer_folder_empty_fails(tmp_path):
    with pytest.raises(ValueError, match="tt, low range: codes \\[0, 1, 2,"):
        plot_datasheet.low_code_transfer(str(tmp_path))


def test_transfer_folder_unknown_corner_fails(tmp_path):
    folder = transfer_folder(tmp_path)
    write_run(tmp_path / "spec" / "transfer_low" / "sf_first_0_high_range_0", run_text([0, 1], 0))
    with pytest.raises(ValueError, match="sf_first_0_high_range_0"):
        plot_datasheet.low_code_transfer(folder)


def stopped_run(tmp_path, corner, first, high_range, keep_cycles):
    """A run of seven codes that stopped in cycle keep_cycles + 1, with its log."""
    codes = list(range(first, first + 7))
    text = run_text(codes, high_range)
    lines = text.split("\n")
    cut = 1 + int((3e-6 + keep_cycles * SLOT + 10e-6) / STEP)
    folder = tmp_path / "spec" / "transfer_low" / f"{corner}_first_{first}_high_range_{high_range}"
    (folder / "waves.txt").write_text("\n".join(lines[:cut]) + "\n")
    (folder / "run.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 1e-4\n")


def test_stopped_run_keeps_its_complete_cycles(tmp_path):
    folder = transfer_folder(tmp_path)
    stopped_run(tmp_path, "tt", 14, 0, keep_cycles=1)
    currents, peaks, stops = plot_datasheet.low_code_transfer(folder)
    assert currents["tt"][0][14] / LSB[0] == pytest.approx(low_code_lsb(14, 0), rel=1e-6)
    assert all(np.isnan(currents["tt"][0][code]) for code in range(15, 21))
    assert stops == [f"tt, low range: codes {list(range(15, 21))} lost, run stopped with 'timestep too small' "
                     f"({tmp_path}/spec/transfer_low/tt_first_14_high_range_0/run.log)"]
    lines = plot_datasheet.transfer_low_table(currents, peaks)
    assert cells(lines, "16 ")[1] == "stopped"
    out = tmp_path / "transfer_low.png"
    plot_datasheet.transfer_low(currents, str(out))
    assert out.stat().st_size > 1000


def test_stopped_run_fails_the_target(tmp_path):
    folder = transfer_folder(tmp_path)
    stopped_run(tmp_path, "ss", 21, 1, keep_cycles=3)
    with pytest.raises(SystemExit, match="codes \\[24, 25, 26, 27\\] lost"):
        plot_datasheet.main(["plot_datasheet.py", "transfer-low", folder, str(tmp_path / "t.png"),
                             str(tmp_path / "t.txt")])
    assert (tmp_path / "t.png").stat().st_size > 1000
    assert "stopped" in (tmp_path / "t.txt").read_text()


def test_run_cut_short_without_a_stop_fails(tmp_path):
    folder = transfer_folder(tmp_path)
    stopped_run(tmp_path, "ff", 7, 0, keep_cycles=2)
    (tmp_path / "spec" / "transfer_low" / "ff_first_7_high_range_0" / "run.log").write_text("no stop\n")
    with pytest.raises(ValueError, match="ff_first_7_high_range_0"):
        plot_datasheet.low_code_transfer(folder)


# Trim samples
TRIM_NAMES = ("untrimmed_search_signed_pct", "trimmed_signed_pct",
              "trimmed_cold_low_signed_pct", "trimmed_hot_high_signed_pct")


def trim_folder(tmp_path, samples):
    for number, values in samples.items():
        folder = tmp_path / "spec" / "trim" / f"tt_sample_{number}"
        folder.mkdir(parents=True)
        lines = ["trim_word = 3"] + [f"{name} = {value}" for name, value in zip(TRIM_NAMES, values)]
        (folder / "command.log").write_text("\n".join(lines) + "\n")
    return str(tmp_path)


def test_trim_samples_in_sample_order(tmp_path):
    run = trim_folder(tmp_path, {10: (0.3, -0.02, 0.05, -0.07), 2: (-0.4, 0.01, -0.03, 0.04)})
    samples, untrimmed, trimmed, cold, hot = plot_datasheet.trim_samples(run)
    assert list(samples) == [2, 10]
    assert list(untrimmed) == [-0.4, 0.3]
    assert list(trimmed) == [0.01, -0.02]
    assert list(cold) == [-0.03, 0.05] and list(hot) == [0.04, -0.07]


def test_trim_sample_without_a_figure_fails(tmp_path):
    run = trim_folder(tmp_path, {1: (0.3, -0.02, 0.05)})
    with pytest.raises(ValueError, match="trimmed_hot_high_signed_pct"):
        plot_datasheet.trim_samples(run)


def test_trim_sample_with_a_garbled_figure_fails(tmp_path):
    run = trim_folder(tmp_path, {1: (0.3, "nan%", 0.05, 0.1)})
    with pytest.raises(ValueError, match="sample_1"):
        plot_datasheet.trim_samples(run)


def test_no_trim_samples_fails(tmp_path):
    with pytest.raises(ValueError, match="no trim samples"):
        plot_datasheet.trim_samples(str(tmp_path))
