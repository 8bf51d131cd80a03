# Bench runner

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import run_bench  # noqa: E402

CORNER = {"name": "slow", "process": "ss", "vdd": 1.08, "temp": 125, "res": "wcs", "cap": "wcs"}
GOOD_LOG = "Doing analysis at TEMP = 125.000000 and TNOM = 27.000000\npm_deg = 6.2e+01\ngbw_mhz = 7.0e+02\n"


def test_figures_read():
    print("reading a clean log")
    values = run_bench.figures(GOOD_LOG)
    assert values["pm_deg"] == pytest.approx(62.0)
    assert values["gbw_mhz"] == pytest.approx(700.0)


def test_figures_error_line():
    with pytest.raises(run_bench.BenchError, match="no such vector"):
        run_bench.figures(GOOD_LOG + "Error: no such vector tdm\n")


def test_figures_failed_measure():
    with pytest.raises(run_bench.BenchError, match="ugf"):
        run_bench.figures(GOOD_LOG + " meas ac ugf when tdm_db=0 fall=1 failed!\n")


def test_figures_no_analysis():
    with pytest.raises(run_bench.BenchError, match="no analysis"):
        run_bench.figures("pm_deg = 62\n")


def test_compose_order():
    print("assembling a deck for the slow corner")
    text = run_bench.compose("* title\nvsup vdd 0 {vdd}\n.end\n", CORNER, "/net/opamp.sp", "/kit")
    lines = text.splitlines()
    assert lines[0] == "* title"
    assert lines[1] == ".lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss"
    assert ".lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs" in lines
    assert ".temp 125" in lines
    assert lines.index('.include "/net/opamp.sp"') < lines.index("vsup vdd 0 {vdd}") < lines.index(".param vdd=1.08")
    assert lines.count(".end") == 1


def test_compose_without_title():
    with pytest.raises(run_bench.BenchError, match="title"):
        run_bench.compose(".param vdd=1.2\n", CORNER, "n.sp", "/kit")


def test_compose_own_models():
    with pytest.raises(run_bench.BenchError, match="models"):
        run_bench.compose("* title\n.lib cornerMOSlv.lib mos_tt\n", CORNER, "n.sp", "/kit")


def test_unknown_corner(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    bench = tmp_path / "bench.sp"
    bench.write_text("* title\n")
    with pytest.raises(run_bench.BenchError, match="unknown corner"):
        run_bench.run(bench, "nokit_corner", bench)


def test_missing_netlist(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    bench = tmp_path / "bench.sp"
    bench.write_text("* title\n")
    with pytest.raises(run_bench.BenchError, match="no file"):
        run_bench.run(bench, "tt", tmp_path / "absent.sp")


def test_corners_table():
    table = run_bench.corners()
    assert table["fast"]["process"] == "ff"
    assert table["slow"]["vdd"] == pytest.approx(1.08)
