"""gm/ID tables and sizing"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wintab.gmid import (  # noqa: E402
    CORNERS, GENERATOR, KINDS, LENGTHS, PEAK_SHARE, TABLE_FOLDER, load_table, run_ngspice, size,
    table_name,
)


def simulate(sizing, folder):
    sign = 1 if sizing.kind == "nmos" else -1
    device = f"sg13_lv_{sizing.kind}"
    instance = f"@n.xm1.n{device}"
    settings = load_table(sizing.kind, sizing.corner, sizing.l).settings
    deck = f"""* sized {device} at {sizing.corner}
.lib cornerMOSlv.lib {settings['lib']}
.temp {settings['temp']}
vd d 0 {sign * sizing.vds}
vg g 0 {sign * sizing.vgs:.6f}
XM1 d g 0 0 {device} w={sizing.w}u l={sizing.l}u ng={sizing.fingers}
.control
op
print abs({instance}[ids]) abs({instance}[gm]) abs(i(vd)) abs({instance}[sid])
.endc
.end
"""
    log = run_ngspice(deck, folder, "sized")
    values = {}
    for line in log.splitlines():
        name, separator, value = line.partition(" = ")
        if separator and name.startswith("abs("):
            values[name.strip()] = float(value)
    return {"id": values[f"abs({instance}[ids])"], "gm": values[f"abs({instance}[gm])"],
            "terminal_id": values["abs(i(vd))"], "sid": values[f"abs({instance}[sid])"]}


def copy_table(folder, kind="nmos", corner="tt", l=0.5, edit=None):
    source = TABLE_FOLDER / table_name(kind, corner, l)
    lines = source.read_text().splitlines()
    if edit:
        lines = edit(lines)
    (folder / source.name).write_text("\n".join(lines) + "\n")


# Simulated devices

@pytest.mark.parametrize("kind, corner, l, gm, drain", [
    ("pmos", "tt", 0.5, 2.5e-3, 150e-6),
    ("nmos", "tt", 1.0, 2.0e-3, 120e-6),
    ("pmos", "slow", 0.5, 2.7e-3, 150e-6),
])
def test_sized_device_meets_request(kind, corner, l, gm, drain, tmp_path):
    sizing = size(kind, corner, l, gm=gm, id=drain)
    print(f"{kind} {corner} L={l} um: W={sizing.w} um ng={sizing.fingers} VGS={sizing.vgs:.4f} V, simulating")
    simulated = simulate(sizing, tmp_path)
    print(f"{kind}: ID {simulated['id'] * 1e6:.2f} uA (terminal {simulated['terminal_id'] * 1e6:.2f} uA), "
          f"gm {simulated['gm'] * 1e3:.4f} mS")
    assert simulated["id"] == pytest.approx(drain, rel=0.05)
    assert simulated["terminal_id"] == pytest.approx(drain, rel=0.05)
    assert simulated["gm"] == pytest.approx(gm, rel=0.05)
    assert simulated["sid"] / simulated["gm"] ** 2 == pytest.approx(sizing.sv_white, rel=0.05)


# Sizing arithmetic

def test_two_of_three_agree():
    by_current = size("nmos", "tt", 0.5, gm=2e-3, id=150e-6)
    by_ratio = size("nmos", "tt", 0.5, id=150e-6, gm_id=2e-3 / 150e-6)
    by_gm = size("nmos", "tt", 0.5, gm=2e-3, gm_id=2e-3 / 150e-6)
    assert by_current == by_ratio == by_gm
    assert by_current.w == pytest.approx(by_current.fingers * round(by_current.w / by_current.fingers, 2))
    assert by_current.w / by_current.fingers <= 5.0
    assert by_current.gm / by_current.id == pytest.approx(by_current.gm_id)


def test_noise_falls_with_width():
    narrow = size("nmos", "tt", 0.5, id=100e-6, gm_id=15)
    wide = size("nmos", "tt", 0.5, id=200e-6, gm_id=15)
    assert wide.w == pytest.approx(2 * narrow.w, rel=0.01)
    assert wide.sv_white == pytest.approx(narrow.sv_white / 2, rel=0.01)
    assert wide.sv_flicker == pytest.approx(narrow.sv_flicker / 2, rel=0.01)
    assert wide.cgg == pytest.approx(2 * narrow.cgg, rel=0.01)


def test_wider_for_higher_gm_id():
    weak = size("pmos", "slow", 0.5, gm=2.7e-3, gm_id=20)
    strong = size("pmos", "slow", 0.5, gm=2.7e-3, gm_id=10)
    assert weak.w > strong.w
    assert weak.vgs < strong.vgs


@pytest.mark.parametrize("arguments", [{"gm": 1e-3}, {"gm": 1e-3, "id": 1e-4, "gm_id": 10}, {}])
def test_not_two_arguments_raise(arguments):
    with pytest.raises(ValueError, match="exactly two"):
        size("nmos", "tt", 0.5, **arguments)


@pytest.mark.parametrize("value", [0.0, -1e-3, float("nan"), float("inf")])
def test_bad_gm_raises(value):
    with pytest.raises(ValueError, match="gm ="):
        size("nmos", "tt", 0.5, gm=value, gm_id=10)


def test_width_below_minimum_raises():
    with pytest.raises(ValueError, match="minimum"):
        size("nmos", "tt", 0.5, id=1e-9, gm_id=5)


# Table range

@pytest.mark.parametrize("l", [0.13, 0.5])
def test_range_ends(l):
    table = load_table("nmos", "tt", l)
    gm_id = table.columns["gm"] / table.columns["id"]
    low, high = table.gm_id_range
    assert high == pytest.approx(PEAK_SHARE * gm_id.max())
    assert low == pytest.approx(gm_id[table.branch].min())
    print(f"nmos tt L={l}: peak at {table.columns['vgs'][table.branch.start]:.2f} V, "
          f"range {low:.2f} to {high:.2f} /V")


@pytest.mark.parametrize("kind", KINDS)
def test_just_past_range_raises(kind):
    low, high = load_table(kind, "tt", 0.5).gm_id_range
    size(kind, "tt", 0.5, gm=1e-3, gm_id=high * 0.999)
    size(kind, "tt", 0.5, gm=1e-3, gm_id=low * 1.001)
    with pytest.raises(ValueError, match="gm_id = .* outside"):
        size(kind, "tt", 0.5, gm=1e-3, gm_id=high * 1.001)
    with pytest.raises(ValueError, match="gm_id = .* outside"):
        size(kind, "tt", 0.5, gm=1e-3, gm_id=low * 0.999)


# Bad names and files

def test_unknown_kind_raises():
    with pytest.raises(ValueError, match="kind = 'nokit'"):
        size("nokit", "tt", 0.5, gm=1e-3, id=1e-4)


def test_unknown_corner_raises():
    with pytest.raises(ValueError, match="corner = 'nokit'"):
        size("nmos", "nokit", 0.5, gm=1e-3, id=1e-4)


def test_untabulated_length_raises():
    with pytest.raises(ValueError, match="l = 0.4 um"):
        size("nmos", "tt", 0.4, gm=1e-3, id=1e-4)


def test_missing_table_raises(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        size("nmos", "tt", 0.5, gm=1e-3, id=1e-4, folder=tmp_path)


def test_garbled_value_raises(tmp_path):
    copy_table(tmp_path, edit=lambda lines: lines[:20] + [lines[20].replace(",", ",x", 1)] + lines[21:])
    with pytest.raises(ValueError, match="line 21 is not numeric"):
        load_table("nmos", "tt", 0.5, folder=tmp_path)


def test_short_row_raises(tmp_path):
    copy_table(tmp_path, edit=lambda lines: lines[:30] + [lines[30].rsplit(",", 1)[0]] + lines[31:])
    with pytest.raises(ValueError, match="line 31 has 7 fields"):
        load_table("nmos", "tt", 0.5, folder=tmp_path)


def test_negative_value_raises(tmp_path):
    copy_table(tmp_path, edit=lambda lines: lines[:30] + [lines[30].replace(",", ",-", 1)] + lines[31:])
    with pytest.raises(ValueError, match="line 31 .* positive"):
        load_table("nmos", "tt", 0.5, folder=tmp_path)


def test_missing_column_raises(tmp_path):
    copy_table(tmp_path, edit=lambda lines: [line.replace("gds", "gdx") for line in lines])
    with pytest.raises(ValueError, match="column 'gds'"):
        load_table("nmos", "tt", 0.5, folder=tmp_path)


def test_foreign_header_raises(tmp_path):
    copy_table(tmp_path, edit=lambda lines: ["# written by hand"] + lines[1:])
    with pytest.raises(ValueError, match="settings line"):
        load_table("nmos", "tt", 0.5, folder=tmp_path)


def test_table_under_wrong_name_raises(tmp_path):
    source = TABLE_FOLDER / table_name("pmos", "tt", 0.5)
    (tmp_path / table_name("nmos", "tt", 0.5)).write_text(source.read_text())
    with pytest.raises(ValueError, match="holds pmos tt"):
        load_table("nmos", "tt", 0.5, folder=tmp_path)


def test_empty_table_raises(tmp_path):
    (tmp_path / table_name("nmos", "tt", 0.5)).write_text("")
    with pytest.raises(ValueError, match="empty"):
        load_table("nmos", "tt", 0.5, folder=tmp_path)


# ngspice runner

def test_runner_raises_on_fatal_error(tmp_path):
    deck = "* bad kit section\n.lib cornerMOSlv.lib mos_nokit\nvd d 0 0.6\n.control\nop\n.endc\n.end\n"
    with pytest.raises(RuntimeError, match="exit 1"):
        run_ngspice(deck, tmp_path)


def test_runner_raises_on_error_line(tmp_path):
    deck = ("* unknown parameter\n.lib cornerMOSlv.lib mos_tt\nvd d 0 0.6\n"
            "XM1 d d 0 0 sg13_lv_nmos w=1u l=0.13u\n.control\nop\n"
            "let x = @n.xm1.nsg13_lv_nmos[nokit]\n.endc\n.end\n")
    with pytest.raises(RuntimeError, match="exit 0.*Error"):
        run_ngspice(deck, tmp_path)


def test_runner_raises_on_missing_vector(tmp_path):
    deck = "* unknown vector\nvd d 0 0.6\nrd d 0 1k\n.control\nop\nprint v(nowhere)\n.endc\n.end\n"
    with pytest.raises(RuntimeError, match="not available"):
        run_ngspice(deck, tmp_path)


def test_runner_passes_clean_deck(tmp_path):
    deck = "* divider\nvd d 0 1\nra d m 1k\nrb m 0 1k\n.control\nop\nprint v(m)\n.endc\n.end\n"
    assert "v(m) = 5.000000e-01" in run_ngspice(deck, tmp_path)


# Tables on disk

def test_tables_come_from_generator():
    for kind in KINDS:
        for corner in CORNERS:
            for l in LENGTHS:
                path = TABLE_FOLDER / table_name(kind, corner, l)
                first = path.read_text().splitlines()[0]
                assert first.startswith(f"# generated by {GENERATOR}:"), path.name
                table = load_table(kind, corner, l)
                assert 60 <= len(table.columns["vgs"]) <= 80, path.name
    print(f"{len(KINDS) * len(CORNERS) * len(LENGTHS)} tables carry the generator header")
