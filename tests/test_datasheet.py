"""Tests of scripts/datasheet.py's electrical table on a made-up sign-off folder (tests/cases/datasheet/)."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import datasheet  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "datasheet")


def table():
    lines, missing = datasheet.electrical_table(datasheet.read_limits(), datasheet.read_values(CASE), "test",
                                                CASE)
    rows = {ln.split("`")[1]: [c.strip() for c in ln.split(" | ")] for ln in lines[2:]}
    return rows, missing


def test_worst_of_samples_and_model_label():
    rows, _ = table()
    dnl = rows["dnl"]
    assert dnl[2] == "0.44 (worst of 2)"              # tt: the larger |DNL| of two samples
    assert dnl[3] == "0.61 (unmet)"                   # ss_cold: over 0.5 LSB
    assert dnl[4] == "not run" and dnl[5] == "not run"
    assert dnl[-1].startswith("model")                # the model bench's figure is labelled model


def test_min_row_and_netlist_label():
    rows, _ = table()
    s = rows["sine_sndr"]
    assert s[2] == "36.79" and s[3] == "33.5 (unmet)"
    assert s[-1] == "extracted |"                     # signoff says schematic; the run's cells hold stage 1's extraction
    assert rows["active_power"][-1] == "extracted |"  # signoff's word "layout"
    assert rows["ota_dc_gain"][-1] == "schematic |"   # no extracted cell in its runs


def test_row_at_one_corner_and_missing_list():
    rows, missing = table()
    p = rows["active_power"]
    assert p[2] == "37.2" and p[3] == "-"             # active_power names tt alone
    assert "ramp_missing_codes at tt" in missing
    assert "active_power at tt" not in missing


def test_missing_folder_fails():
    assert datasheet.main(["--signoff", os.path.join(CASE, "nothing"), "--stage1", CASE, "--run", "test",
                           "--out", os.devnull, "--plots", "/tmp/laufold-ds-test"]) == 2


def test_sigma_row_corner_and_command_label():
    rows, missing = table()
    assert rows["cmp_offset_stage1"][2] == "1.36"     # where "tt, sigma of 30 samples" is read as tt
    assert "cmp_offset_stage1 at tt" not in missing
    assert rows["logic_failures"][-1] == "RTL and gates |"   # signoff's "configured" for a command bench
