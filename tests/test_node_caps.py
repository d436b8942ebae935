"""Node capacitance check of the extracted ring"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "node_caps"
sys.path.insert(0, str(ROOT / "layout"))

import node_caps  # noqa: E402


def check(name):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "node_caps.py"), str(CASES / f"{name}.spice")],
                          capture_output=True, text=True)


def test_known_spread_passes():
    result = check("alike")
    assert result.returncode == 0, result.stdout
    assert "ring nodes: spread 0.700 fF (n2 to n1), ok" in result.stdout
    assert "oa/ob: spread 0.500 fF" in result.stdout


def test_coupling_counts_on_both_nodes():
    totals = node_caps.node_capacitances((CASES / "alike.spice").read_text())
    assert totals["n0"] == pytest.approx(50.8e-15)
    assert totals["n1"] == pytest.approx(50.9e-15)


@pytest.mark.parametrize("name", ["wide_high", "wide_low"])
def test_spread_over_a_femtofarad_fails_either_way(name):
    result = check(name)
    assert result.returncode == 1
    assert "ring nodes: spread" in result.stdout and "FAIL" in result.stdout


@pytest.mark.parametrize("name", ["missing", "garbled", "absent"])
def test_unreadable_netlist_fails(name):
    result = check(name)
    assert result.returncode == 1
    assert "node_caps: FAIL" in result.stdout
