# ----------------------------------------------------------------------------
# test_plot_datasheet.py  datasheet tables from a sign-off run
# ----------------------------------------------------------------------------
import os
import sys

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
    lines = plot_datasheet.supply_table(str(tmp_path))
    settle = cells(lines, "VDD current in SETTLE")
    assert settle[-3:] == ["960.0", "768.0", "1152.0"]
    assert cells(lines, "Idle power, VDDL")[-1] == "2.80"


def test_supply_table_needs_every_figure(tmp_path):
    for corner in ("tt", "ss", "ff"):
        folder = tmp_path / "spec" / "channel" / corner
        folder.mkdir(parents=True)
        folder.joinpath("post.log").write_text("supply_settle_ua = 960\n")
    with pytest.raises(ValueError):
        plot_datasheet.supply_table(str(tmp_path))
