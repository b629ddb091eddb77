# ----------------------------------------------------------------------
# test_fingers.py    Joined fingers of an extracted cell, and failures
# ----------------------------------------------------------------------

import subprocess
import sys

import pytest

from conftest import ROOT

# X0, X2 and X4 of the case are one transistor. On tail they carry
# 2.9 + 2.9 + 1100 um2 and 20.58 + 20.58 + 7.5 um, and on outp 1.45 + 1.45
# + 0.5 um2 and 10.29 + 10.29 + 3 um, shared out over three.
PAIR_JOINED = ("X0 tail inp outp tail sky130_fd_pr__pfet_01v8 "
               "ad=368.6 pd=16.22 as=1.13333 ps=7.86 w=10 l=1 m=3 mult=3")
DUMMY_JOINED = ("X7 vss vss vss vss sky130_fd_pr__nfet_01v8 "
                "ad=1.5 pd=7.5 as=1.5 ps=7.5 w=2 l=1 m=2 mult=2")


def run_fingers(source, target):
    return subprocess.run([sys.executable, "-m", "chirlev.fingers", str(source), str(target)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def joined_lines(tmp_path, text):
    source, target = tmp_path / "cell.spice", tmp_path / "joined.spice"
    source.write_text(text)
    done = run_fingers(source, target)
    assert done.returncode == 0, done.stderr
    return done.stdout, target.read_text().splitlines()


def assert_fails(tmp_path, text, words):
    source, target = tmp_path / "cell.spice", tmp_path / "joined.spice"
    source.write_text(text)
    done = run_fingers(source, target)
    assert done.returncode != 0
    assert done.stdout == ""
    assert not target.exists()
    assert len(done.stderr.strip().splitlines()) == 1
    assert words in done.stderr, done.stderr


def device_lines(text):
    return [line for line in text.splitlines() if line.startswith("X")]


# ----------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------
def test_fingers_joined(tmp_path, cases):
    stdout, lines = joined_lines(tmp_path, (cases / "fingers_extracted.spice").read_text())
    assert stdout.strip() == "joined.spice: 7 fingers joined into 4 transistors"
    assert lines[0].startswith("* Written by chirlev.fingers from cell.spice")
    assert lines[1:3] == ["* pair, extracted by Magic", ".subckt pair inp inn outp tail vdd vss"]
    assert lines[3] == PAIR_JOINED
    assert lines[6] == DUMMY_JOINED
    assert lines[-1] == ".ends pair"


def test_other_fingers_kept(tmp_path, cases):
    _, lines = joined_lines(tmp_path, (cases / "fingers_extracted.spice").read_text())
    # Another gate net and another width are transistors of their own.
    assert lines[4] == "X5 tail inn outp tail sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.58 as=1.45 ps=10.29 w=10 l=1"
    assert lines[5] == "X6 tail inp outp tail sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.58 as=1.45 ps=10.29 w=5 l=1"
    assert "X1 vss vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10" in lines
    assert "X3 net_1 outp vss sky130_fd_pr__res_high_po_0p35 l=25.01" in lines
    assert lines[-3:-1] == ["Cw0 inp inn 1.5e-16", "Cw1 outp tail 2.25e-15"]
    assert sum(line.startswith("X") for line in lines) == 6


def test_fingers_in_reverse_order(tmp_path, cases):
    text = (cases / "fingers_extracted.spice").read_text()
    devices = device_lines(text)
    reordered = text.replace("\n".join(devices), "\n".join(reversed(devices)))
    assert device_lines(reordered)[0].startswith("X8 ")
    _, lines = joined_lines(tmp_path, reordered)
    assert ("X4 tail inp outp tail sky130_fd_pr__pfet_01v8 "
            "ad=368.6 pd=16.22 as=1.13333 ps=7.86 w=10 l=1 m=3 mult=3") in lines
    assert "X8 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1.5 pd=7.5 as=1.5 ps=7.5 w=2 l=1 m=2 mult=2" in lines


def test_first_finger_turned(tmp_path, cases):
    # With X2 first the joined drain is outp, so the two junctions change places.
    text = (cases / "fingers_extracted.spice").read_text()
    x2 = next(line for line in device_lines(text) if line.startswith("X2 "))
    turned = text.replace(x2 + "\n", "").replace(".subckt pair inp inn outp tail vdd vss\n",
                                                 ".subckt pair inp inn outp tail vdd vss\n" + x2 + "\n")
    _, lines = joined_lines(tmp_path, turned)
    assert lines[3] == ("X2 outp inp tail tail sky130_fd_pr__pfet_01v8 "
                        "ad=1.13333 pd=7.86 as=368.6 ps=16.22 w=10 l=1 m=3 mult=3")


def test_blank_lines_kept(tmp_path, cases):
    text = (cases / "fingers_extracted.spice").read_text().replace("Cw0", "\nCw0")
    _, lines = joined_lines(tmp_path, text)
    assert lines[-4:-2] == ["", "Cw0 inp inn 1.5e-16"]


def test_single_finger_unchanged(tmp_path):
    text = (".subckt one a b\n"
            "X9 a b a b sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=3 ps=4 w=1 l=0.15\n"
            ".ends one\n")
    stdout, lines = joined_lines(tmp_path, text)
    assert stdout.strip() == "joined.spice: 1 fingers joined into 1 transistors"
    assert lines[1:] == text.splitlines()


# ----------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------
def test_missing_netlist(tmp_path):
    done = run_fingers(tmp_path / "absent.spice", tmp_path / "joined.spice")
    assert done.returncode != 0
    assert "absent.spice is missing" in done.stderr


@pytest.mark.parametrize("edit, words", [
    (("as=1.45 ps=10.29 w=10 l=1\nX1", "ps=10.29 w=10 l=1\nX1"), "gives no as"),
    (("ad=1.1k", "ad=1.1x"), "gives ad as '1.1x'"),
    (("ad=1.1k", "ad=1.1k m=2"), "already a multiple device"),
    (("X5 tail inn", "X5 tail inn outp tail sky130_fd_pr__pfet_01v8 w=10\n+ l=1\nX55 tail inn"), "continues a line"),
    ((".ends pair", ".ends pair\n.subckt other a\n.ends other"), "2 subcircuits"),
    (("X3 net_1 outp vss sky130_fd_pr__res_high_po_0p35", "X3 net_1 outp vss res_unknown"), "names no device"),
    (("X7 vss vss vss vss", "X7 vss vss vss"), "not a transistor with four nets"),
    (("as=0 ps=0 w=2 l=1", "as=0 ps=0 w=2 w=2 l=1"), "not one parameter"),
])
def test_garbled_netlist(tmp_path, cases, edit, words):
    text = (cases / "fingers_extracted.spice").read_text()
    assert edit[0] in text
    assert_fails(tmp_path, text.replace(edit[0], edit[1], 1), words)


def test_netlist_without_transistors(tmp_path):
    assert_fails(tmp_path, ".subckt caps a b\nX1 a b sky130_fd_pr__cap_mim_m3_1 l=10 w=10\n.ends caps\n",
                 "holds no transistor")


def test_usage(tmp_path):
    done = subprocess.run([sys.executable, "-m", "chirlev.fingers", str(tmp_path / "only.spice")],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "usage" in done.stderr
