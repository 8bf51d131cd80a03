# Net capacitance report on small netlists of known sums

import subprocess
import sys

import pytest

from simulation import ROOT
from wintab.measure import netcap
from wintab.primitives.cmim_array import kit_coefficients, model_capacitance

CASES = ROOT / "tests" / "cases" / "netcap"
FIXTURES = ROOT / "tests" / "fixtures" / "netcap"


def run(*arguments):
    done = subprocess.run([sys.executable, "-m", "wintab.measure.netcap", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)
    print(done.stdout, done.stderr)
    return done


def figures(text):
    values = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            assert name not in values, f"{name} printed twice"
            values[name] = float(value)
    return values


def test_threshold_either_side_of_one_femtofarad():
    done = run(CASES / "threshold.spice", "--nets", "a")
    assert done.returncode == 0
    values = figures(done.stdout)

    # Check the pair written in both orders is one coupling, just past the threshold
    assert values["a_to_b_ff"] == pytest.approx(1.01, abs=1e-4)
    assert "a_to_c_ff" not in values
    assert values["a_ground_ff"] == pytest.approx(2.0, abs=1e-4)
    assert values["a_vdd_ff"] == pytest.approx(0.5, abs=1e-4)

    # Check the total still holds the coupling under the threshold
    assert values["a_total_ff"] == pytest.approx(0.6 + 0.41 + 0.99 + 2 + 0.5, abs=1e-4)


def test_threshold_can_be_moved():
    done = run(CASES / "threshold.spice", "--nets", "a", "--least", "0.9f")
    assert done.returncode == 0
    values = figures(done.stdout)
    assert values["a_to_c_ff"] == pytest.approx(0.99, abs=1e-4)
    assert values["a_to_b_ff"] == pytest.approx(1.01, abs=1e-4)


def test_pieces_folded_and_inner_capacitor_skipped():
    done = run(CASES / "pieces.spice", "--nets", "s1p", "s1n")
    assert done.returncode == 0
    values = figures(done.stdout)

    # The expected s1p, written out from the case file: pieces s1p, s1p__1 and s1p__2, C4 lies inside the net
    ground = 2.5 + 1.5
    vdd = 0.25
    to_s1n = 0.8 + 0.7
    to_out = 2.0
    assert values["s1p_ground_ff"] == pytest.approx(ground, abs=1e-4)
    assert values["s1p_vdd_ff"] == pytest.approx(vdd, abs=1e-4)
    assert values["s1p_to_s1n_ff"] == pytest.approx(to_s1n, abs=1e-4)
    assert values["s1p_to_out_ff"] == pytest.approx(to_out, abs=1e-4)
    assert values["s1p_total_ff"] == pytest.approx(ground + vdd + to_s1n + to_out, abs=1e-4)

    # Sum s1n the same way, with ground reached through vss, untied_substrate and 0
    assert values["s1n_ground_ff"] == pytest.approx(3 + 1 + 0.5, abs=1e-4)
    assert values["s1n_total_ff"] == pytest.approx(3 + 1 + 0.5 + 0.8 + 0.7, abs=1e-4)
    assert values["s1_mismatch_ff"] == pytest.approx(7.75 - 6.0, abs=1e-4)

    # Check the MIM is printed apart from the total
    assert values["s1p_mim_ff"] == pytest.approx(model_capacitance(10, 10, kit_coefficients()) * 1e15, rel=1e-6)
    assert "s1n_mim_ff" not in values


@pytest.mark.parametrize("order", [("s2p", "s2n"), ("s2n", "s2p")])
def test_mismatch_does_not_depend_on_order(order):
    done = run(CASES / "unequal.spice", "--nets", *order)
    assert done.returncode == 0
    values = figures(done.stdout)

    # The expected sums of both nodes, written out from the case file
    s2p = 4.125 + 1.5 + 0.5 + 0.375 + 0.25 + 0.2
    s2n = 3.25 + 1.5 + 0.75 + 0.25
    assert values["s2p_total_ff"] == pytest.approx(s2p, abs=1e-4)
    assert values["s2n_total_ff"] == pytest.approx(s2n, abs=1e-4)
    assert values["s2_mismatch_ff"] == pytest.approx(s2p - s2n, abs=1e-4)
    assert values["s2p_to_lpp_ff"] == pytest.approx(2.0, abs=1e-4)


def test_netlist_option_as_a_bench_command():
    done = run("--netlist", CASES / "unequal.spice", "--nets", "s2p", "s2n")
    assert done.returncode == 0
    assert figures(done.stdout)["s2_mismatch_ff"] == pytest.approx(1.2, abs=1e-4)


def test_real_extraction_excerpt():
    done = run(FIXTURES / "opamp_oa1_rc_excerpt.spice", "--nets", "inp")
    assert done.returncode == 0
    values = figures(done.stdout)

    # The expected inp, written out from the excerpt: pieces inp__label0xt0 and inp__label0xt1
    ground = 2.9458e-16 + 2.9458e-16
    vdd = 1.20833e-16 + 1.20833e-16
    tail = 6.29148e-15 + 6.29148e-15
    rest = (2 * 2.59103e-16 + 2.1e-18 + 1.4275e-18 + 2.525e-19 + 2.1e-18 + 2.897e-17 + 9.6455e-17
            + 5.089e-17 + 2.36697e-15 + 5.9485e-16 + 1.5115e-17)
    assert values["inp_ground_ff"] == pytest.approx(ground * 1e15, abs=1e-4)
    assert values["inp_vdd_ff"] == pytest.approx(vdd * 1e15, abs=1e-4)
    assert values["inp_to_tail_ff"] == pytest.approx(tail * 1e15, abs=1e-4)
    assert values["inp_to_xa_ff"] == pytest.approx(2.36697, abs=1e-4)
    assert "inp_to_inn_ff" not in values
    assert values["inp_total_ff"] == pytest.approx((ground + vdd + tail + rest) * 1e15, abs=1e-4)
    assert "inp_mim_ff" not in values


@pytest.mark.parametrize("text, value", [
    ("2.5f", 2.5e-15), ("0.0015p", 1.5e-15), ("3n", 3e-9), ("4u", 4e-6), ("5m", 5e-3), ("6k", 6e3),
    ("7meg", 7e6), ("8MEG", 8e6), ("1e15", 1e15), ("800e-18", 8e-16), ("0.7E-15", 7e-16), (".5", 0.5),
    ("2e-3p", 2e-15), ("-1f", -1e-15)])
def test_spice_values(text, value):
    assert netcap.spice_value(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["2.5.1f", "f", "1e", "1x", "1ff", "", "nan", "1e999"])
def test_garbled_values_fail(text):
    with pytest.raises(ValueError):
        netcap.spice_value(text)


@pytest.mark.parametrize("arguments, message", [
    ((CASES / "absent.spice", "--nets", "s1p"), "no such netlist"),
    ((CASES / "garbled.spice", "--nets", "s1p", "s1n"), "cannot read the capacitance"),
    ((CASES / "unequal.spice", "--nets", "s1p", "s2p"), "net s1p does not occur"),
    ((CASES / "no_capacitors.spice", "--nets", "s1p"), "holds no capacitor"),
    ((CASES / "crossed.spice", "--nets", "s1p"), "joins nets s1p and s1n"),
    ((CASES / "hierarchical.spice", "--nets", "s1p"), "name one with --cell"),
    ((CASES / "hierarchical.spice", "--cell", "outer", "--nets", "s1p"), "not flat"),
    ((CASES / "unequal.spice", "--nets", "vss"), "is a supply"),
])
def test_failures_exit_non_zero(arguments, message):
    done = run(*arguments)
    assert done.returncode != 0
    assert message in done.stderr
    assert " = " not in done.stdout


def test_garbled_value_raises():
    with pytest.raises(netcap.NetcapError, match="cannot read the capacitance"):
        netcap.read_netlist(CASES / "garbled.spice")
