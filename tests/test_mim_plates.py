# Drawn MIM plate check

import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from wintab.blocks import caparray
from wintab.checks import mim_plates
from wintab.checks.mim_plates import PlateError
from wintab.primitives.cmim_array import CmimArray, kit_coefficients

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "mim_plates"


def small_array():
    return CmimArray(name="plates", unit=20e-15, group_a=2, group_b=2, rows=2, columns=2, dummies=False,
                     suffixes=("p", "n"))


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    array = small_array()
    path = tmp_path_factory.mktemp("plates") / "plates.gds"
    array.draw().write(str(path))
    print(f"drew {path} with units of {array.w} x {array.l} um", flush=True)
    return array, path


def edited(source, target, change):
    """Copy a layout with its MIM shapes passed through change(list of boxes)."""
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    top.flatten(-1, True)
    mim = layout.layer(36, 0)
    boxes = sorted((shape.box for shape in top.shapes(mim).each()), key=lambda box: (box.left, box.bottom))
    top.shapes(mim).clear()
    for box in change(boxes):
        top.shapes(mim).insert(box)
    layout.write(str(target))
    return target


# Layout

def test_drawn_array_reads_exact(drawn, capsys):
    array, path = drawn
    assert mim_plates.main([f"x={path}:2:{array.w}:{array.l}"]) == 0
    values = figures_from(capsys.readouterr().out)
    print(values)
    assert values == {"x_plate_area_pct": 0.0, "x_plate_perimeter_pct": 0.0, "x_plate_capacitance_pct": 0.0}


def test_per_side_sums(drawn):
    array, path = drawn
    plates = mim_plates.read_plates(str(path))
    assert set(plates) == {("top_p", "bottom_p"), ("top_n", "bottom_n")}
    for area, perimeter, count in plates.values():
        assert count == 2
        assert area == pytest.approx(2 * array.w * array.l)
        assert perimeter == pytest.approx(4 * (array.w + array.l))


def test_a_removed_plate_is_seen(drawn, tmp_path, capsys):
    array, path = drawn
    target = edited(path, tmp_path / "short.gds", lambda boxes: boxes[1:])
    errors = mim_plates.side_errors(mim_plates.read_plates(str(target)), 2, array.w, array.l,
                                    kit_coefficients())
    print(errors)
    assert sorted(errors[side]["count"] for side in errors) == [1, 2]
    assert min(errors[side]["area_pct"] for side in errors) == pytest.approx(-50)


def test_a_plate_on_no_net_fails(drawn, tmp_path):
    array, path = drawn
    target = edited(path, tmp_path / "stray.gds", lambda boxes: boxes + [db.Box(-90000, -90000, -86000, -86000)])
    with pytest.raises(PlateError, match="no labelled net"):
        mim_plates.read_plates(str(target))


def test_missing_and_garbled_layouts_fail(tmp_path, capsys):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    for path in (tmp_path / "absent.gds", garbled):
        assert mim_plates.main([f"c1={path}:22:7.835:7.84"]) == 1
        assert "error:" in capsys.readouterr().err


def test_an_empty_layout_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("empty")
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    with pytest.raises(PlateError, match="no MIM"):
        mim_plates.read_plates(str(path))


# Netlist

@pytest.fixture(scope="module")
def c1_layout(tmp_path_factory):
    path = tmp_path_factory.mktemp("c1") / "caparray_c1.gds"
    caparray.c1().draw().write(str(path))
    print(f"drew {path}", flush=True)
    return path


def run_netlist(case, layout, capsys):
    code = mim_plates.main(["--netlist", str(CASES / f"{case}.spice"), "--cell", "caparray_c1",
                            f"c1={layout}:22:7.835:7.84"])
    captured = capsys.readouterr()
    print(captured.out, captured.err)
    return code, figures_from(captured.out), captured.err


def figures_from(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_good_netlist(c1_layout, capsys):
    code, values, _ = run_netlist("good", c1_layout, capsys)
    assert code == 0 and values["c1_plate_capacitance_pct"] == 0


@pytest.mark.parametrize("case, inside", [("p_inside_limit", True), ("p_past_limit", False),
                                          ("n_past_limit", False)])
def test_one_wide_unit_against_the_limit(case, inside, c1_layout, capsys):
    # One unit 9.56 um wide adds 0.994% to its side of 22 units, one 9.59 um wide adds 1.011%
    limit = row_limit("cap_c1_plates")
    code, values, _ = run_netlist(case, c1_layout, capsys)
    assert code == 0
    assert (values["c1_plate_capacitance_pct"] <= limit) == inside
    assert values["c1_plate_capacitance_pct"] == pytest.approx(0.994 if inside else 1.011, abs=1e-3)


@pytest.mark.parametrize("case, message", [
    ("crossed", "unexpected nets"), ("garbled_size", "cannot read the size"), ("no_n_side", "no plate on top_n"),
    ("no_subcircuit", "no subcircuit caparray_c1"), ("absent", "no such netlist")])
def test_bad_netlists_fail(case, message, c1_layout, capsys):
    code, values, error = run_netlist(case, c1_layout, capsys)
    assert code == 1 and message in error and not values


def test_netlist_without_cell_fails(capsys):
    assert mim_plates.main(["--netlist", str(CASES / "good.spice"), "c1=x.gds:22:7.835:7.84"]) == 1
    assert "go together" in capsys.readouterr().err


# Worst side and worst source

@pytest.mark.parametrize("first, second, side", [(0.5, -0.8, "n"), (-0.8, 0.5, "p")])
def test_worst_side_in_both_orders(first, second, side):
    errors = {"p": {"capacitance_pct": first}, "n": {"capacitance_pct": second}}
    assert mim_plates.worst(errors, "capacitance_pct") == (side, -0.8)


def test_worse_source_is_reported(c1_layout, capsys):
    # The layout's plates are exact, so a wide unit in the netlist alone must set the figure
    code, values, _ = run_netlist("p_past_limit", c1_layout, capsys)
    assert values["c1_plate_capacitance_pct"] > row_limit("cap_c1_plates")


@pytest.mark.parametrize("text", ["c1=a.gds:22:7.835", "c1=a.gds:0:7.835:7.84", "c1=a.gds:22:-1:7.84", "a.gds"])
def test_garbled_array_arguments_fail(text, capsys):
    assert mim_plates.main([text]) == 1
    assert "error:" in capsys.readouterr().err


def row_limit(name):
    with open(ROOT / "signoff" / "biquad.toml", "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    return next(row["max"] for row in rows if row["name"] == name)
