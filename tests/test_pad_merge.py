# ----------------------------------------------------------------------------
# test_pad_merge.py  merged pad against the kit's analog pad cell
# ----------------------------------------------------------------------------
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
MERGE = os.path.join(ROOT, "scripts", "merge_pad.py")
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
KIT_PADS = os.path.join(KIT, "libs.ref", "sg13g2_io", "spice", "sg13g2_io.spi")
MODELS = os.path.join(KIT, "libs.tech", "ngspice", "models")
OSDI = os.path.join(KIT, "libs.tech", "ngspice", "osdi")

PAD_VOLTS = (0.0, 1.65, 3.3)


def merge(source, target):
    return subprocess.run([sys.executable, MERGE, source, str(target)],
                          capture_output=True, text=True)


def simulate(folder, name, body):
    """Runs one deck at tt, 3.3 V, 27 C in its own folder and returns its log."""
    merged = folder / "merged.sp"
    folder = folder / name
    folder.mkdir()
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\n"
        + "".join(f"osdi {os.path.join(OSDI, name)}\n" for name in ("psp103.osdi", "r3_cmc.osdi")))
    libraries = [("cornerMOShv.lib", "mos_tt"), ("cornerMOSlv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"),
                 ("cornerDIO.lib", "dio_tt")]
    deck = ["* merged pad against the kit's pad"]
    deck += [f".lib {os.path.join(MODELS, name)} {section}" for name, section in libraries]
    deck += [".temp 27", f".include {KIT_PADS}", f".include {merged}",
             ".global sub!", "vsub sub! 0 0", "vdd vdd 0 3.3", body, ".end"]
    (folder / "run.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=600)
    log = result.stdout + result.stderr
    assert result.returncode == 0 and "error" not in log.lower(), log[-2000:]
    return log


def figures(log):
    values = {}
    for line in log.splitlines():
        words = line.replace("=", " ").split()
        if len(words) >= 2 and words[0].startswith(("kit_", "merged_")):
            values[words[0]] = float(words[1])
    return values


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    if not os.path.isfile(KIT_PADS):
        pytest.fail(f"kit pad netlist missing: {KIT_PADS}")
    path = tmp_path_factory.mktemp("pad")
    result = merge(KIT_PADS, path / "merged.sp")
    assert result.returncode == 0, result.stderr
    return path


def test_fingers_are_merged(folder):
    text = (folder / "merged.sp").read_text()
    assert "sg13g2_IOPadAnalog_merged" in text
    devices = [line for line in text.splitlines() if " sg13_hv_" in line]
    assert len(devices) == 4
    assert sum(int(line.split("m=")[1]) for line in devices) == 60


def test_leakage_matches_the_kit_cell(folder):
    lines = []
    for index, volts in enumerate(PAD_VOLTS):
        lines += [f"vk{index} pk{index} 0 {volts}", f"vm{index} pm{index} 0 {volts}",
                  f"xk{index} 0 vdd 0 vdd pk{index} ck{index} sg13g2_IOPadAnalog",
                  f"xm{index} 0 vdd 0 vdd pm{index} cm{index} sg13g2_IOPadAnalog_merged"]
    lines += [".control", "op"]
    for k in range(len(PAD_VOLTS)):
        lines += [f"let kit_{k} = i(vk{k})", f"let merged_{k} = i(vm{k})", f"print kit_{k} merged_{k}"]
    lines += [".endc"]
    values = figures(simulate(folder, "leakage", "\n".join(lines)))
    for k, volts in enumerate(PAD_VOLTS):
        kit, merged = values[f"kit_{k}"], values[f"merged_{k}"]
        assert merged == pytest.approx(kit, rel=1e-2, abs=1e-15), f"pad at {volts} V"
    # The pad leaks a fraction of a nanoampere at mid-supply (0.4 nA at tt, design notes).
    assert 1e-11 < abs(values["kit_1"]) < 1e-8


def test_edge_transient_matches_the_kit_cell(folder):
    step = "pwl(0 0 1u 0 1.001u 3.3 3u 3.3 3.001u 0)"
    body = "\n".join([
        f"vsk sk 0 {step}", f"vsm sm 0 {step}",
        "rk sk pk 1k", "rm sm pm 1k",
        "xk 0 vdd 0 vdd pk ck sg13g2_IOPadAnalog",
        "xm 0 vdd 0 vdd pm cm sg13g2_IOPadAnalog_merged",
        ".control", "tran 0.5n 5u", "wrdata edge.txt v(pk) v(pm)", ".endc"])
    simulate(folder, "edge", body)
    data = np.loadtxt(folder / "edge" / "edge.txt")
    time, kit, merged = data[:, 0], data[:, 1], data[:, 3]
    rising = (time > 1e-6) & (time < 1.02e-6)
    assert np.max(np.abs(merged - kit)) < 1e-3
    # The pad's 0.26 pF behind 1 kOhm leaves the rising edge visibly slow.
    assert np.min(kit[rising]) < 3.0


def test_missing_kit_netlist_fails(tmp_path):
    result = merge(str(tmp_path / "nokit" / "sg13g2_io.spi"), tmp_path / "merged.sp")
    assert result.returncode != 0
    assert not (tmp_path / "merged.sp").exists()


def test_netlist_without_the_pad_fails(tmp_path):
    source = tmp_path / "other.spi"
    source.write_text(".subckt other a b\nR1 a b 1k\n.ends other\n")
    result = merge(str(source), tmp_path / "merged.sp")
    assert result.returncode != 0
    assert "sg13g2_IOPadAnalog" in result.stderr
