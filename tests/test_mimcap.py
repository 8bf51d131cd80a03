# MIM capacitor placement

import math
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db
import pytest

from wintab import mimcap, tech

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "mimcap"
TOPCELL = "mimtest"
WIRE_GAP = 2.4


def fresh_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(TOPCELL)


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*mimcap.LAYERS[name])))


def to_nm(box):
    return db.Box(box.to_itype(0.001))


def build_pair():
    """Two MIMs side by side, wired in parallel on Metal4 and labelled plus and minus."""
    layout, cell = fresh_layout()
    small = mimcap.place_mim(layout, cell, 0, 0, 5, 5)
    large_x = round(small.footprint.right + 3.0, 3)
    large = mimcap.place_mim(layout, cell, large_x, 0, 15, 15)
    metal4 = layout.layer(*tech.LAYERS["Metal4"])
    pin = layout.layer(*tech.LAYERS["Metal4.pin"])

    # Join the top plates below both footprints
    low = min(small.footprint.bottom, large.footprint.bottom) - WIRE_GAP
    plus = [db.DBox(small.top.left, low - 0.6, small.top.right, small.top.bottom),
            db.DBox(large.top.left, low - 0.6, large.top.right, large.top.bottom),
            db.DBox(small.top.left, low - 0.6, large.top.right, low)]

    # Join the bottom plates above both footprints
    high = max(small.footprint.top, large.footprint.top) + WIRE_GAP
    minus = [db.DBox(small.bottom.left, small.bottom.top, small.bottom.right, high + 0.6),
             db.DBox(large.bottom.left, large.bottom.top, large.bottom.right, high + 0.6),
             db.DBox(small.bottom.left, high, large.bottom.right, high + 0.6)]

    for box in plus + minus:
        cell.shapes(metal4).insert(box)

    # Label both nets on Metal4 pins
    for name, bar in (("plus", plus[2]), ("minus", minus[2])):
        middle = round((bar.left + bar.right) / 2, 2)
        pin_box = db.DBox(middle - 0.5, bar.bottom, middle + 0.5, bar.top)
        cell.shapes(pin).insert(pin_box)
        cell.shapes(pin).insert(db.DText(name, db.DTrans(pin_box.center().x, pin_box.center().y)))
    return layout, cell, small, large


def drc_violations(report):
    """Count the items in a KLayout DRC report, by rule."""
    report = Path(report)
    if not report.is_file():
        raise FileNotFoundError(f"no DRC report at {report}")
    try:
        root = ElementTree.parse(report).getroot()
    except ElementTree.ParseError as error:
        raise ValueError(f"cannot read DRC report {report}: {error}") from error
    if root.tag != "report-database" or root.find("categories") is None:
        raise ValueError(f"{report} is not a KLayout report database")
    counts = {}
    items = root.find("items")
    for item in ([] if items is None else items.findall("item")):
        category = item.findtext("category")
        if not category:
            raise ValueError(f"{report} has an item without a category")
        rule = category.strip("'")
        counts[rule] = counts.get(rule, 0) + 1
    return counts


def run_drc(gds, topcell, run_dir):
    deck = Path(tech.pdk_root()) / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in run_dir.glob("*.lyrdb"):
        old.unlink()
    command = [sys.executable, str(deck), f"--path={gds}", f"--topcell={topcell}",
               f"--run_dir={run_dir}", "--no_density"]
    print("running", " ".join(command), flush=True)
    result = subprocess.run(command, capture_output=True, text=True, timeout=1200)
    (run_dir / "run_drc.out").write_text(result.stdout + result.stderr)
    reports = sorted(run_dir.glob("*.lyrdb"))
    if not reports:
        raise RuntimeError(f"the DRC run wrote no report (exit {result.returncode}), see {run_dir}")
    counts = {}
    for report in reports:
        for rule, count in drc_violations(report).items():
            counts[rule] = counts.get(rule, 0) + count
    return counts


# Argument limits

@pytest.mark.parametrize("w, l", [(1.14, 1.145), (1.145, 1.14), (75, 75)])
def test_at_limits(w, l):
    layout, cell = fresh_layout()
    pins = mimcap.place_mim(layout, cell, 0, 0, w, l)
    assert pins.footprint.width() > w and pins.footprint.height() > l


@pytest.mark.parametrize("w, l, rule", [
    (1.135, 5, "MIM.a"), (5, 1.135, "MIM.a"),
    (1.14, 1.14, "MIM.f"),
    (75.005, 75, "MIM.g"), (75, 75.005, "MIM.g"),
])
def test_just_past_limits(w, l, rule):
    layout, cell = fresh_layout()
    with pytest.raises(mimcap.MimError, match=rule):
        mimcap.place_mim(layout, cell, 0, 0, w, l)


@pytest.mark.parametrize("name, value", [
    ("x", 0.0025), ("y", 1.001), ("w", 5.0025), ("l", 5.001),
    ("w", None), ("l", "5u"), ("x", math.nan), ("y", math.inf), ("w", True),
])
def test_garbled_argument(name, value):
    layout, cell = fresh_layout()
    arguments = {"x": 0, "y": 0, "w": 5, "l": 5, name: value}
    with pytest.raises(mimcap.MimError, match=name):
        mimcap.place_mim(layout, cell, **arguments)


def test_wrong_database_unit():
    layout, cell = fresh_layout()
    layout.dbu = 0.005
    with pytest.raises(mimcap.MimError, match="dbu"):
        mimcap.place_mim(layout, cell, 0, 0, 5, 5)


def test_wrong_technology():
    layout, cell = fresh_layout()
    layout.technology_name = "nokit"
    with pytest.raises(mimcap.MimError, match="technology"):
        mimcap.place_mim(layout, cell, 0, 0, 5, 5)


# Geometry

@pytest.mark.parametrize("w, l", [(1.14, 1.145), (5, 5), (18.2, 18.2), (2, 30), (30, 2)])
def test_pads_and_footprint(w, l):
    layout, cell = fresh_layout()
    pins = mimcap.place_mim(layout, cell, 3.5, -7.25, w, l)
    print(f"{w} x {l} um: footprint {pins.footprint.width():.2f} x {pins.footprint.height():.2f} um")

    # Every shape lies inside the footprint, and the footprint is no larger
    assert cell.dbbox() == pins.footprint

    # The MIM sits where it was asked for
    assert region(layout, cell, "MIM").bbox() == to_nm(db.DBox(3.5, -7.25, 3.5 + w, -7.25 + l))

    # Each pad is Metal4 of at least 0.6 um square, from footprint bottom to top
    metal4 = region(layout, cell, "Metal4")
    for pad in (pins.top, pins.bottom):
        assert pad.width() >= 0.6 and pad.height() >= 0.6
        assert (db.Region(to_nm(pad)) - metal4).is_empty()
        assert pad.bottom == pins.footprint.bottom and pad.top == pins.footprint.top
    assert not pins.top.overlaps(pins.bottom)

    # Both pads carry several Via4
    via4 = region(layout, cell, "Via4")
    for pad in (pins.top, pins.bottom):
        assert via4.interacting(db.Region(to_nm(pad))).count() >= 2
    assert region(layout, cell, "TopVia1").count() == 2


def test_footprint_grows_with_the_strip():
    # Pick the taller of the plate and the TopMetal1 strip, either way round
    short = fresh_layout()
    tall = fresh_layout()
    short_pins = mimcap.place_mim(*short, 0, 0, 5, 1.2)
    tall_pins = mimcap.place_mim(*tall, 0, 0, 5, 5)
    assert short_pins.footprint.top > 1.2 + 0.6
    assert tall_pins.footprint.top == pytest.approx(5 + 0.6)
    assert short_pins.footprint.bottom == tall_pins.footprint.bottom == pytest.approx(-0.6)


def test_one_via_lead_out():
    layout, cell = fresh_layout()
    two = mimcap.place_mim(layout, cell, 0, 0, 7.835, 7.84, full_pads=False)
    layout, cell = fresh_layout()
    one = mimcap.place_mim(layout, cell, 0, 0, 7.835, 7.84, full_pads=False, lead_vias=1)
    print(f"islands {two.island.height():.2f} and {one.island.height():.2f} um tall")
    assert region(layout, cell, "TopVia1").count() == 1
    assert one.island.height() == pytest.approx(0.62)
    assert two.island.height() == pytest.approx(1.46)

    # The strip right of the top plate is TM1.a wide, with the via in its middle
    strip = region(layout, cell, "TopMetal1") & db.Region(to_nm(db.DBox(7.835, -1, 20, 10)))
    assert strip.bbox().height() == 1640
    via = region(layout, cell, "TopVia1").bbox()
    assert via.center().y == strip.bbox().center().y
    assert one.footprint == two.footprint


def test_raised_lead_out():
    layout, cell = fresh_layout()
    low = mimcap.place_mim(layout, cell, 0, 0, 7.835, 7.84, full_pads=False, lead_vias=1)
    layout, cell = fresh_layout()
    high = mimcap.place_mim(layout, cell, 0, 0, 7.835, 7.84, full_pads=False, lead_vias=1, lead_height=2.69)
    print(f"island from {low.island.bottom:.2f} to {high.island.bottom:.2f} um, room {high.lead_room:.2f} um")
    assert high.island.bottom - low.island.bottom == pytest.approx(2.69)
    assert low.lead_room - high.lead_room == pytest.approx(2.69)
    assert high.footprint == low.footprint

    # A strip raised past the top plate's upper edge is refused
    layout, cell = fresh_layout()
    past = round(low.lead_room + 0.005, 3)
    with pytest.raises(mimcap.MimError, match="lead_height"):
        mimcap.place_mim(layout, cell, 0, 0, 7.835, 7.84, lead_vias=1, lead_height=past)


@pytest.mark.parametrize("value", [0, 3, True, 1.5, "1"])
def test_garbled_lead_vias(value):
    layout, cell = fresh_layout()
    with pytest.raises(mimcap.MimError, match="lead_vias"):
        mimcap.place_mim(layout, cell, 0, 0, 5, 5, lead_vias=value)


# DRC report reading

def write_report(path, items):
    body = "".join(f"<item><category>'{rule}'</category><cell>t</cell><values/></item>" for rule in items)
    path.write_text("<?xml version=\"1.0\" encoding=\"utf-8\"?><report-database><categories/>"
                    f"<cells/><items>{body}</items></report-database>")
    return path


def test_report_counts_items(tmp_path):
    report = write_report(tmp_path / "a.lyrdb", ["TM1.b", "M5.b", "TM1.b"])
    assert drc_violations(report) == {"TM1.b": 2, "M5.b": 1}
    assert drc_violations(write_report(tmp_path / "b.lyrdb", [])) == {}


def test_report_missing(tmp_path):
    with pytest.raises(FileNotFoundError):
        drc_violations(tmp_path / "none.lyrdb")


@pytest.mark.parametrize("text", ["<report-database><items>", "<other/>", ""])
def test_report_garbled(tmp_path, text):
    report = tmp_path / "bad.lyrdb"
    report.write_text(text)
    with pytest.raises(ValueError):
        drc_violations(report)


# Kit DRC

def test_pair_is_drc_clean():
    layout, cell, small, large = build_pair()
    print(f"5 um footprint {small.footprint}, 15 um footprint {large.footprint}")
    BUILD.mkdir(parents=True, exist_ok=True)
    gds = BUILD / f"{TOPCELL}.gds"
    layout.write(str(gds))
    print("wrote", gds.relative_to(ROOT), flush=True)
    counts = run_drc(gds, TOPCELL, BUILD / "drc")
    print("DRC violations:", counts or "none")
    assert counts == {}


def test_sizes_are_drc_clean():
    # Cover narrow, flat and minimum MIMs, where the PCell top plate is under TM1.a
    sizes = [(1.14, 1.145), (2, 2), (2.395, 2.4), (5.1, 5.1), (18.2, 18.2), (18.26, 18.26),
             (2, 30), (30, 2), (1.14, 40), (40, 1.14), (75, 75), (12.345, 6.785)]
    layout, cell = fresh_layout()
    x = 0.005
    for w, l in sizes:
        pins = mimcap.place_mim(layout, cell, round(x, 3), 1.235, w, l)
        x = pins.footprint.right + 5.005
    BUILD.mkdir(parents=True, exist_ok=True)
    gds = BUILD / "mimsizes.gds"
    layout.write(str(gds))
    counts = run_drc(gds, TOPCELL, BUILD / "drc_sizes")
    print("DRC violations:", counts or "none")
    assert counts == {}


def test_lead_outs_are_drc_clean():
    # Cover one via, a raised strip and a strip raised as far as it goes
    layout, cell = fresh_layout()
    x = 0.005
    for w, l, height in [(7.835, 7.84, 0), (7.835, 7.84, 2.69), (7.835, 7.84, 5.92), (3.6, 3.6, 0)]:
        pins = mimcap.place_mim(layout, cell, round(x, 3), 1.235, w, l, full_pads=False, lead_vias=1,
                                lead_height=height)
        x = pins.footprint.right + 5.005
    BUILD.mkdir(parents=True, exist_ok=True)
    gds = BUILD / "mimleads.gds"
    layout.write(str(gds))
    counts = run_drc(gds, TOPCELL, BUILD / "drc_leads")
    print("DRC violations:", counts or "none")
    assert counts == {}


def test_drc_sees_a_violation():
    # Place the two MIMs 1 um apart, so TopMetal1 spacing must fail
    layout, cell = fresh_layout()
    first = mimcap.place_mim(layout, cell, 0, 0, 5, 5)
    mimcap.place_mim(layout, cell, round(first.footprint.right + 1.0, 3), 0, 5, 5)
    BUILD.mkdir(parents=True, exist_ok=True)
    gds = BUILD / "mimclash.gds"
    layout.write(str(gds))
    counts = run_drc(gds, TOPCELL, BUILD / "drc_clash")
    print("DRC violations:", counts)
    assert counts.get("TM1.b", 0) > 0
