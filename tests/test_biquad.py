# Section netlist

import re

import pytest

from wintab import units
from wintab.blocks import biquad


@pytest.fixture(scope="module")
def section():
    return biquad.Biquad()


def instances(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            fields = line.split()
            found[fields[0]] = fields[1:]
    return found


def test_ports(section):
    text = section.spice()
    assert f".subckt biquad {' '.join(biquad.PORTS)}" in text
    assert text.rstrip().endswith(".ends biquad")


def test_banks_and_the_crossed_feedback(section):
    parts = instances(section.spice())
    print("bank connections:", {name: parts[name][:2] for name in parts if name.startswith("XR") and "L" not in name})
    assert parts["XR1p"][:2] == ["inp", "s1p"] and parts["XR1n"][:2] == ["inn", "s1n"]
    assert parts["XRQp"][:2] == ["bpp", "s1p"] and parts["XRQn"][:2] == ["bpn", "s1n"]
    assert parts["XR3p"][:2] == ["lpn", "s1p"] and parts["XR3n"][:2] == ["lpp", "s1n"]
    assert parts["XR2p"][:2] == ["bpp", "s2p"] and parts["XR2n"][:2] == ["bpn", "s2n"]
    assert sum(1 for fields in parts.values() if fields[-1] == "bank") == 8


def test_integrators_close_on_the_inverting_inputs(section):
    parts = instances(section.spice())
    assert parts["Xoa1"][:4] == ["s1n", "s1p", "bpp", "bpn"]
    assert parts["Xoa2"][:4] == ["s2n", "s2p", "lpp", "lpn"]
    assert parts["XC1"][:4] == ["s1p", "l1p", "s1n", "l1n"]
    assert parts["XC2"][:4] == ["s2p", "l2p", "s2n", "l2n"]


def test_only_cells_and_kit_devices_without_multiplier(section):
    cells = {cell.name for cell in section.cells()}
    for line in section.spice().splitlines():
        if line.startswith("X"):
            assert line.split()[-1] in cells or re.search(r"\brppd\b", line), line
            assert not re.search(r"\bm\s*=", line), line


def test_a_port_mismatch_raises():
    with pytest.raises(ValueError, match="missing"):
        biquad._instance("Xbad", {"inp": "a"}, biquad.bias.bias())


@pytest.mark.parametrize("field, value", [
    ("lead1_length", 0.49e-6), ("lead2_length", 50.1e-6), ("lead1_width", "wide"), ("lead2_width", None)])
def test_bad_leads_raise(field, value):
    with pytest.raises(units.QuantityError, match=field):
        biquad.Biquad(**{field: value})
