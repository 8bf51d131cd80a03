# Loop recovery bench on stand-in op-amps

import csv
import math
import subprocess
import tomllib
from pathlib import Path

import pytest

from wintab.blocks import caparray

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "tests/cases/loop_recovery_known.toml"
VALUES = ROOT / "build/signoff/loop_recovery_known.sim.loop_recovery/spec/values.csv"
ARRAYS = ROOT / "build" / "loop_recovery_known"
CASES = ["tt", "tt_long", "tt_offset", "tt_past", "tt_inside"]

WINDOW = 0.02
RAMP = 1e-6
STOP_US = 8.0
LIMIT_US = 5.0


def case(name):
    corners = tomllib.loads((ROOT / CONFIG).read_text())["corner"]
    row = next(corner for corner in corners if corner["name"] == name)
    return row["vdd"], row["params"]["relax_tau"], row["params"]["relax_offset"]


def forced_us(vdd, tau, offset):
    """Outputs released from VDD relax toward vcm plus an offset with time constant tau."""
    if abs(offset) >= WINDOW:
        return STOP_US
    return tau * math.log((vdd - 0.28 * vdd - offset) / (WINDOW - offset)) * 1e6


def ramp_us(vdd, tau, offset):
    """Outputs from 0 lag vcm by slope*tau during the ramp, then relax after it."""
    if abs(offset) >= WINDOW:
        return STOP_US
    slope = 0.28 * vdd / RAMP
    lag = slope * tau * (1 - math.exp(-RAMP / tau))
    if lag <= WINDOW:
        return 0.0
    return (RAMP + tau * math.log(lag / WINDOW)) * 1e6


def recover_forced_us(vdd, tau, offset):
    """Time to within the window of the state at the stop time, offset included."""
    step = vdd - 0.28 * vdd - offset
    return -tau * math.log(WINDOW / step + math.exp(-STOP_US * 1e-6 / tau)) * 1e6


def read_values(path):
    """Figures of values.csv by (row, corner); a missing file or a garbled value raises."""
    table = {}
    with open(path, newline="") as handle:
        for line in csv.DictReader(handle):
            value = float(line["value"])
            if not math.isfinite(value):
                raise ValueError(f"{line['row']} at {line['where']}: not a number")
            table[line["row"], line["where"]] = value
    if not table:
        raise ValueError(f"{path} holds no figures")
    return table


def figure(table, row, where):
    if (row, where) not in table:
        raise KeyError(f"no {row} at {where}")
    return table[row, where]


def close(measured, wanted):
    return abs(measured - wanted) <= 0.02 * abs(wanted)


@pytest.fixture(scope="module")
def values():
    print(f"writing the capacitor arrays under {ARRAYS.relative_to(ROOT)}")
    ARRAYS.mkdir(parents=True, exist_ok=True)
    for array in (caparray.c1(), caparray.c2()):
        (ARRAYS / f"{array.name}.spice").write_text(array.spice())
    print(f"running signoff sim on {CONFIG} at {', '.join(CASES)}")
    VALUES.unlink(missing_ok=True)
    run = subprocess.run(["signoff", "sim", "-j", "2", CONFIG, "loop_recovery", "--schematic",
                          "--corner", ",".join(CASES)], cwd=ROOT, capture_output=True, text=True)
    print(run.stdout)
    # Exit 1 only says that some case misses a row, which two cases must.
    assert run.returncode in (0, 1), run.stdout + run.stderr
    return read_values(VALUES)


def test_case_settings():
    print("checking the cases against their intended settling times")
    assert 1.9 < forced_us(*case("tt")) < 2.1
    assert ramp_us(*case("tt")) > forced_us(*case("tt"))
    assert forced_us(*case("tt_long")) > ramp_us(*case("tt_long"))
    assert forced_us(*case("tt_past")) == pytest.approx(5.1, abs=0.01)
    assert forced_us(*case("tt_inside")) == pytest.approx(4.9, abs=0.01)
    assert forced_us(*case("tt_offset")) == STOP_US


def test_close_limits():
    assert close(2.039, 2.0)
    assert not close(2.041, 2.0)
    assert not close(1.959, 2.0)


def test_read_values(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nsettle,tt,2.07,us,schematic\n")
    assert figure(read_values(path), "settle", "tt") == pytest.approx(2.07)
    with pytest.raises(KeyError):
        figure(read_values(path), "settle", "tt_long")


def test_read_values_missing(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_values(tmp_path / "absent.csv")


def test_read_values_garbled(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nsettle,tt,failed,us,schematic\n")
    with pytest.raises(ValueError):
        read_values(path)
    path.write_text("row,where,value,unit,netlist\nsettle,tt,nan,us,schematic\n")
    with pytest.raises(ValueError):
        read_values(path)
    path.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(ValueError):
        read_values(path)


@pytest.mark.slow
def test_known_settling(values):
    print("known case, the ramp settles last")
    force, ramp, worst = (figure(values, row, "tt") for row in ("settle_force", "settle_ramp", "settle"))
    print(f"  force {force} us, ramp {ramp} us, worst {worst} us")
    assert close(force, forced_us(*case("tt")))
    assert close(ramp, ramp_us(*case("tt")))
    assert worst == ramp


@pytest.mark.slow
def test_worst_forced_last(values):
    print("long case, the forced outputs settle last")
    force, ramp, worst = (figure(values, row, "tt_long") for row in ("settle_force", "settle_ramp", "settle"))
    print(f"  force {force} us, ramp {ramp} us, worst {worst} us")
    assert close(force, forced_us(*case("tt_long")))
    assert close(ramp, ramp_us(*case("tt_long")))
    assert worst == force


@pytest.mark.slow
def test_never_settles(values):
    print("offset case, every figure reads the stop time")
    for row in ("settle_force", "settle_ramp", "settle"):
        assert figure(values, row, "tt_offset") == pytest.approx(STOP_US, abs=1e-9)
    recover = figure(values, "recover_force", "tt_offset")
    print(f"  recovery to the end state {recover} us")
    assert close(recover, recover_forced_us(*case("tt_offset")))


@pytest.mark.slow
def test_limit_edges(values):
    print("cases just past and just inside the 5 us row")
    past, inside = figure(values, "settle", "tt_past"), figure(values, "settle", "tt_inside")
    print(f"  past {past} us, inside {inside} us")
    assert close(past, forced_us(*case("tt_past"))) and past > LIMIT_US
    assert close(inside, forced_us(*case("tt_inside"))) and inside < LIMIT_US
    assert close(figure(values, "recover_force", "tt_past"), recover_forced_us(*case("tt_past")))
