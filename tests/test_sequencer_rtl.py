# ----------------------------------------------------------------------------
# test_sequencer_rtl.py  runs the sequencer smoke bench in Icarus
# ----------------------------------------------------------------------------
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "verilog")


def test_sequencer_smoke(tmp_path):
    assert shutil.which("iverilog"), "iverilog is missing"
    binary = tmp_path / "smoke.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-gno-specify", "-s", "sequencer_smoke_tb", "-o", str(binary),
         os.path.join(ROOT, "tests", "cases", "sequencer_smoke_tb.sv"),
         os.path.join(ROOT, "rtl", "sequencer.sv"),
         os.path.join(KIT, "sg13g2_stdcell.v"), os.path.join(KIT, "sg13g2_udp.v")],
        check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True, timeout=300)
    print(result.stdout)
    assert "FAIL" not in result.stdout
    assert "7 passed, 0 failed" in result.stdout


def test_wake_length_matches_the_benches():
    # The decks place triggers and step guards from cycle_timing.inc's wake_us,
    # so it must equal the sequencer's WAKE_US.
    rtl = open(os.path.join(ROOT, "rtl", "sequencer.sv")).read()
    timing = open(os.path.join(ROOT, "benches", "cycle_timing.inc")).read()
    rtl_us = re.findall(r"localparam int WAKE_US\s*=\s*(\d+);", rtl)
    deck_us = re.findall(r"^\.param wake_us\s*=\s*(\d+)\s*$", timing, re.M)
    assert len(rtl_us) == 1 and len(deck_us) == 1
    assert rtl_us == deck_us
    assert 1 <= int(rtl_us[0]) <= 255
