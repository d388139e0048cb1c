"""Tests of the coupling symmetry measurement on hand-written netlists"""
import os
import subprocess
import sys

import pytest

from measure import coupling_symmetry

CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def figures_of(name):
    couplings = coupling_symmetry.read_couplings(os.path.join(CASES, name), "ota_core")
    return coupling_symmetry.report(coupling_symmetry.compare(couplings))


def run(name):
    return subprocess.run([sys.executable, "-m", "measure.coupling_symmetry", os.path.join(CASES, name)],
                          cwd=ROOT, capture_output=True, text=True)


def test_equal_twins_give_zero():
    figures = figures_of("coupling_equal.spice")
    assert figures["max_difference_ff"] == pytest.approx(0.0, abs=1e-9)
    assert all(value == pytest.approx(0.0, abs=1e-9) for value in figures.values())


def test_values_and_names():
    couplings = coupling_symmetry.read_couplings(os.path.join(CASES, "coupling_equal.spice"), "ota_core")
    assert couplings[("sensep", "vocm")] == pytest.approx(2.2e-15)
    assert couplings[("vss", "xota_boostn")] == pytest.approx(8.6e-15)
    assert coupling_symmetry.twin("xota_xboostp_sidea") == "xota_xboostn_sidea"
    assert coupling_symmetry.twin("vbp") == "vbp"


def test_offset_names_pair_and_third_net():
    result = run("coupling_fold_worse.spice")
    print(result.stdout)
    assert result.returncode == 0
    assert "max_difference_ff = 0.4\n" in result.stdout
    assert "xp_xn_difference_ff = 0.3\n" in result.stdout
    assert "worst pair foldp/foldn against xota_xboostp_sidea" in result.stdout


@pytest.mark.parametrize("name, worst, pair, third, other, other_value", [
    ("coupling_fold_worse.spice", 0.4, "foldp_foldn", "foldp/foldn against xota_xboostp_sidea", "xp_xn", 0.3),
    ("coupling_xp_worse.spice", 0.4, "xp_xn", "xp/xn against outn", "foldp_foldn", 0.3),
])
def test_larger_difference_wins_in_both_orders(name, worst, pair, third, other, other_value):
    figures = figures_of(name)
    assert figures["max_difference_ff"] == pytest.approx(worst, abs=1e-6)
    assert figures[f"{pair}_difference_ff"] == pytest.approx(worst, abs=1e-6)
    assert figures[f"{other}_difference_ff"] == pytest.approx(other_value, abs=1e-6)
    assert f"worst pair {third}" in run(name).stdout


@pytest.mark.parametrize("name, message", [
    ("coupling_missing_net.spice", "net sensen is missing"),
    ("coupling_no_capacitors.spice", "no coupling capacitor"),
    ("coupling_garbled.spice", "cannot read capacitance"),
    ("coupling_absent.spice", "no netlist"),
])
def test_bad_netlist_fails(name, message):
    result = run(name)
    print(result.stderr)
    assert result.returncode != 0
    assert message in result.stderr
    assert "max_difference_ff" not in result.stdout


def test_missing_environment_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_NETLIST"}
    result = subprocess.run([sys.executable, "-m", "measure.coupling_symmetry"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_NETLIST" in result.stderr
