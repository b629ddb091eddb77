# ----------------------------------------------------------------------
# test_nodeset.py    Nodesets written from a solved operating point
# ----------------------------------------------------------------------

import subprocess

import pytest

from conftest import CASES, ROOT

SCRIPT = ROOT / "benches" / "nodeset.awk"
NODES  = (CASES / "nodeset_nodes.ic").read_text()
DECK   = (CASES / "nodeset_deck.sp").read_text()


def run_awk(folder, nodes=NODES, deck=DECK):
    (folder / "nodes.ic").write_text(nodes)
    (folder / "deck.sp").write_text(deck)
    return subprocess.run(["awk", "-f", str(SCRIPT), "nodes.ic", "deck.sp"], cwd=folder, capture_output=True,
                          text=True, timeout=30)


def nodesets(folder):
    lines = (folder / "nodeset.sp").read_text().splitlines()
    return {line.split()[1].split("=")[0]: float(line.split("=")[1]) for line in lines if line.startswith(".nodeset")}


def test_nodesets_hold_only_the_nodes_newton_needs(tmp_path):
    done = run_awk(tmp_path)
    assert done.returncode == 0, done.stderr
    assert nodesets(tmp_path) == {"v(ibias)": pytest.approx(0.754286), "v(xdut.midp)": pytest.approx(0.348509),
                                  "v(xdut.xbiquad.xota1_tail)": pytest.approx(1.3876),
                                  "v(xdut.xbiquad.xint1_x1)": pytest.approx(0.65)}


def test_deck_keeps_its_lines_with_nodesets_before_end(tmp_path):
    assert run_awk(tmp_path).returncode == 0
    deck = DECK.splitlines()
    written = (tmp_path / "nodeset.sp").read_text().splitlines()
    assert [line for line in written if not line.startswith(".nodeset")] == deck
    assert written[-1] == ".end"
    assert all(line.startswith(".nodeset") for line in written[len(deck) - 1:-1])


def test_rail_margin_follows_the_supply(tmp_path):
    # at 1.71 V a tail at 1.6 V lies within 0.2 V of the supply and is left out
    nodes = NODES.replace("v(vdd) = 1.8", "v(vdd) = 1.71").replace("xota1_tail) = 1.3876", "xota1_tail) = 1.6")
    assert run_awk(tmp_path, nodes=nodes).returncode == 0
    assert "v(xdut.xbiquad.xota1_tail)" not in nodesets(tmp_path)
    assert "v(xdut.midp)" in nodesets(tmp_path)


def test_missing_supply_fails(tmp_path):
    done = run_awk(tmp_path, nodes=NODES.replace(".ic v(vdd) = 1.8\n", ""))
    assert done.returncode != 0
    assert "no supply voltage" in done.stderr


def test_deck_without_end_fails(tmp_path):
    done = run_awk(tmp_path, deck=DECK.replace(".end\n", ""))
    assert done.returncode != 0
    assert "no .end line" in done.stderr


def test_garbled_node_file_fails(tmp_path):
    done = run_awk(tmp_path, nodes="* Intermediate Transient Solution\nv(vdd) 1.8 garbled\n")
    assert done.returncode != 0
