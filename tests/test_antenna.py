# ----------------------------------------------------------------------
# test_antenna.py    Worst antenna ratio from Magic's logs, and failures
# ----------------------------------------------------------------------

import subprocess
import sys

import pytest

from conftest import ROOT

SCALE = "0.001"


def run_antenna(check, debug, scale=SCALE, stage="stage"):
    done = subprocess.run([sys.executable, "-m", "chirlev.antenna", stage, str(check), str(debug), scale],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    return done


def assert_fails(done, words):
    assert done.returncode != 0
    assert done.stdout == ""
    assert words in done.stderr, done.stderr


def reversed_gates(text):
    # Each gate's lines end with its antenna rectangle.
    blocks, block = [], []
    for line in text.splitlines():
        block.append(line)
        if line.startswith("Antenna rect"):
            blocks.append(block)
            block = []
    return "\n".join(line for block in reversed(blocks) for line in block) + "\n"


def test_worst_gate(cases):
    done = run_antenna(cases / "antenna_check.txt", cases / "antenna_debug.txt")
    assert done.returncode == 0, done.stderr
    # 47.6 / 0.4 at a scale of 0.001 is 11.9% of the kit's limit
    assert done.stdout.strip() == ("stage antenna: worst gate in xmhold1n at metal1 contact, 11.9% of its limit, "
                                   "4 gate checks above 0.1%")


def test_worst_gate_in_either_order(tmp_path, cases):
    debug = tmp_path / "debug.log"
    debug.write_text(reversed_gates((cases / "antenna_debug.txt").read_text()))
    assert debug.read_text().splitlines()[0] == "Antenna violation detected at plane metal2"
    assert debug.read_text().count("Effective antenna ratio") == 4
    done = run_antenna(cases / "antenna_check.txt", debug)
    assert done.returncode == 0, done.stderr
    assert "worst gate in xmhold1n at metal1 contact, 11.9% of its limit" in done.stdout


def test_unnamed_gate_can_be_worst(tmp_path, cases):
    debug = tmp_path / "debug.log"
    debug.write_text((cases / "antenna_debug.txt").read_text().replace("ratio 9.0 ", "ratio 90.0 "))
    done = run_antenna(cases / "antenna_check.txt", debug)
    assert done.returncode == 0, done.stderr
    assert "worst gate in an unnamed cell at metal2, 22.5% of its limit" in done.stdout


def test_no_flagged_gate(tmp_path, cases):
    debug = tmp_path / "debug.log"
    debug.write_text("")
    done = run_antenna(cases / "antenna_check.txt", debug)
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == "stage antenna: every gate under 0.1% of its limit"


def test_violation_fails(tmp_path, cases):
    check = tmp_path / "check.log"
    check.write_text((cases / "antenna_check.txt").read_text().replace("0 antenna violations", "2 antenna violations"))
    assert_fails(run_antenna(check, cases / "antenna_debug.txt"), "stage has 2 antenna violations")


@pytest.mark.parametrize("cut", ["antennacheck finished.", "stage: 0 antenna violations under the kit's rules"])
def test_unfinished_check_fails(tmp_path, cases, cut):
    check = tmp_path / "check.log"
    lines = (cases / "antenna_check.txt").read_text().splitlines()
    lines.remove(cut)
    check.write_text("\n".join(lines) + "\n")
    assert_fails(run_antenna(check, cases / "antenna_debug.txt"), "the check log")


def test_other_stage_fails(cases):
    assert_fails(run_antenna(cases / "antenna_check.txt", cases / "antenna_debug.txt", stage="pga"),
                 "no count of violations for pga")


def test_missing_log_fails(tmp_path, cases):
    assert_fails(run_antenna(cases / "antenna_check.txt", tmp_path / "absent.log"), "absent.log is missing")


def test_garbled_ratio_fails(tmp_path, cases):
    debug = tmp_path / "debug.log"
    debug.write_text((cases / "antenna_debug.txt").read_text().replace("47.6 > limit 0.4", "47.6 > lim"))
    assert_fails(run_antenna(cases / "antenna_check.txt", debug), "cannot be read as a gate's ratio")


def test_bad_scale_fails(cases):
    assert_fails(run_antenna(cases / "antenna_check.txt", cases / "antenna_debug.txt", scale="2"),
                 "not between 0 and 1")
