# Bias start-up bench on a stand-in bias cell

import math
import tomllib

import pytest

from simulation import ROOT, simulate_all

CONFIG = "tests/cases/bias_known/bias_known.toml"

# The bench's two runs: ramp, settled window and stop time
RUNS = {"1us": (1e-6, (28e-6, 30e-6), 30e-6), "100us": (100e-6, (128e-6, 130e-6), 130e-6)}
BAND = 0.05

# Stand-in: every output starts at 99.5% of the ramp, ibp2 rings with damping 0.5
START = 0.995
DAMPING = 0.5
WOBBLE_PERIOD = 1e-6
RSU = 50e3
VDD = 1.2

# Largest time step of each run, from tran 10n and tran 50n
STEP = {"1us": 10e-9, "100us": 50e-9}


def case(name):
    corners = tomllib.loads((ROOT / CONFIG).read_text())["corner"]
    return next(corner for corner in corners if corner["name"] == name)["params"]


def limit(row):
    rows = tomllib.loads((ROOT / "signoff/biquad.toml").read_text())["spec"]
    return next(spec for spec in rows if spec["name"] == row)["max"]


def lag(t, start, tau):
    return 0.0 if t <= start else 1 - math.exp(-(t - start) / tau)


def ring(t, start, tau):
    if t <= start:
        return 0.0
    elapsed = (t - start) / tau
    damped = math.sqrt(1 - DAMPING ** 2)
    return 1 - math.exp(-DAMPING * elapsed) * (math.cos(damped * elapsed)
                                               + DAMPING / damped * math.sin(damped * elapsed))


def outputs(params, ramp):
    """Each output's shape over time, as a fraction of its current."""
    start = START * ramp
    second, tau = (ring, params["tau_ring"]) if params["ring"] else (lag, params["tau_p2"])
    return {
        "ibp1": lambda t: lag(t, start, params["tau_p1"]) * (
            1 + params["wobble"] * math.sin(2 * math.pi * t / WOBBLE_PERIOD)),
        "ibp2": lambda t: second(t, start, tau),
        "ibo1": lambda t: lag(t, start, params["tau_o1"]),
        "ibo2": lambda t: lag(t, start, params["tau_o2"]),
    }


def mean(shape, low, high, points=2001):
    width = (high - low) / (points - 1)
    total = sum(shape(low + k * width) for k in range(points)) - (shape(low) + shape(high)) / 2
    return total * width / (high - low)


def last_out(shape, run, grid=1e-9):
    """Last time at which shape is more than 5% from its mean over the settled window."""
    _, window, stop = RUNS[run]
    settled = mean(shape, *window)
    if settled == 0:
        return stop
    steps = round(stop / grid)
    for k in range(steps, -1, -1):
        if abs(shape(k * grid) / settled - 1) > BAND:
            return k * grid
    return 0.0


def first_in(shape, run, grid=1e-9):
    """First time at which shape comes within 5% of its settled mean, a swapped edge."""
    _, window, stop = RUNS[run]
    settled = mean(shape, *window)
    for k in range(round(stop / grid) + 1):
        if abs(shape(k * grid) / settled - 1) <= BAND:
            return k * grid
    return stop


def settle_us(params, run):
    ramp = RUNS[run][0]
    return max(last_out(shape, run) for shape in outputs(params, ramp).values()) * 1e6


def startup_ua(params, run):
    """Mean start-up current over the settled window, floor plus a decaying part."""
    low, high = RUNS[run][1]
    tau = params["su_tau"]
    decay = tau / (high - low) * (math.exp(-low / tau) - math.exp(-high / tau))
    return params["su_floor_ua"] + params["su_decay_ua"] * decay


def settles_as(measured, wanted, run):
    """Within two of the run's largest time steps."""
    if not all(map(math.isfinite, (measured, wanted))):
        raise ValueError("not a number")
    return abs(measured - wanted) <= 2 * STEP[run] * 1e6


def figures(tmp_path, corner, variant="whole"):
    print(f"running bias_startup on the stand-in at {corner} ({variant})")
    return simulate_all(CONFIG, ["bias_startup"], tmp_path, corner=corner, defines=[f"variant={variant}"])


# Helpers and the cases' settings

def test_last_out_matches_closed_form():
    print("checking the scan against tau*ln(20) after the start")
    for tau in (0.3e-6, 1.2e-6):
        shape = lambda t: lag(t, 0.995e-6, tau)
        assert last_out(shape, "1us") == pytest.approx(0.995e-6 + tau * math.log(20), abs=2e-9)


def test_settles_as_limits():
    assert settles_as(4.60, 4.581, "1us")
    assert not settles_as(4.60, 4.579, "1us")
    assert settles_as(103.0, 103.099, "100us")
    assert not settles_as(103.0, 103.101, "100us")
    with pytest.raises(ValueError):
        settles_as(float("nan"), 4.6, "1us")


def test_case_settings():
    print("checking that each case tells the errors it is meant to catch")
    base = case("tt")
    assert settle_us(base, "1us") == pytest.approx(0.995 + 1.2 * math.log(20), abs=2e-3)
    assert settle_us(case("tt_reversed"), "1us") == pytest.approx(settle_us(base, "1us"), abs=2e-3)

    # One output alone reads far less in one order or the other
    only_first = last_out(outputs(case("tt_reversed"), 1e-6)["ibp1"], "1us") * 1e6
    assert settle_us(case("tt_reversed"), "1us") - only_first > 1.0

    # The ringing output enters the band well before it last leaves it
    ringing = outputs(case("tt_ring"), 1e-6)["ibp2"]
    assert last_out(ringing, "1us") - first_in(ringing, "1us") > 1e-6

    # The cases straddle each row, and by more than the tolerance
    for run, row in (("1us", "bias_start_1us"), ("100us", "bias_start_100us")):
        past, inside = settle_us(case("tt_past"), run), settle_us(case("tt_inside"), run)
        print(f"  {row}: past {past:.3f}, inside {inside:.3f}, limit {limit(row)}")
        assert past - 2 * STEP[run] * 1e6 > limit(row) > inside + 2 * STEP[run] * 1e6
    past, inside = startup_ua(case("tt_past"), "100us"), startup_ua(case("tt_inside"), "100us")
    assert 1.02 * limit("bias_startup_branch") < past < 1.05 * limit("bias_startup_branch")
    assert 0.95 * limit("bias_startup_branch") < inside < 0.98 * limit("bias_startup_branch")

    # A start-up read from the other run would differ many times over
    assert startup_ua(base, "1us") > 10 * startup_ua(base, "100us")


# Known cases on the bench

def check_known(values, params):
    for run in RUNS:
        measured, wanted = values[f"settle_{run}"][0], settle_us(params, run)
        print(f"  settle after the {run} ramp: measured {measured:.4f} us, expected {wanted:.4f} us")
        assert settles_as(measured, wanted, run), run
        measured, wanted = values[f"startup_{run}"][0], startup_ua(params, run)
        print(f"  start-up branch after the {run} ramp: measured {measured:.5g} uA, expected {wanted:.5g} uA")
        assert measured == pytest.approx(wanted, rel=5e-3), run

    ibp = sorted(values["ibp"])
    ibo = sorted(values["ibo"])
    print(f"  ibp {ibp} uA, ibo {ibo} uA, idd {values['idd']} uA, vcm/vdd {values['vcm']}")
    assert ibp == pytest.approx(sorted([params["ibp1_ua"], params["ibp2_ua"]]), rel=1e-3)
    assert ibo == pytest.approx(sorted([params["ibo1_ua"], params["ibo2_ua"]]), rel=1e-3)
    assert values["ibp_100us"][0] == pytest.approx(params["ibp1_ua"], rel=1e-3)
    assert values["ibo_100us"][0] == pytest.approx(params["ibo1_ua"], rel=1e-3)

    # Stand-in supply: 72k over 28k for vcm and 30k across the supply
    assert values["idd"][0] == pytest.approx(VDD / 100e3 * 1e6 + VDD / 30e3 * 1e6, rel=1e-3)
    assert values["vcm"][0] == pytest.approx(0.28, abs=1e-4)
    assert values["startup_gate"][0] == pytest.approx(250.0, abs=0.1)


@pytest.mark.slow
@pytest.mark.parametrize("corner", ["tt", "tt_reversed", "tt_ring"])
def test_known_settling(tmp_path, corner):
    check_known(figures(tmp_path, corner), case(corner))


@pytest.mark.slow
def test_limit_edges(tmp_path):
    print("cases just past and just inside the settling and start-up rows")
    past, inside = figures(tmp_path / "past", "tt_past"), figures(tmp_path / "inside", "tt_inside")
    check_known(past, case("tt_past"))
    check_known(inside, case("tt_inside"))
    for run, row in (("1us", "bias_start_1us"), ("100us", "bias_start_100us")):
        assert past[f"settle_{run}"][0] > limit(row) > inside[f"settle_{run}"][0]
    assert past["startup_100us"][0] > limit("bias_startup_branch") > inside["startup_100us"][0]


# Outputs that never settle, and a cell without its start-up branch

@pytest.mark.slow
def test_wobbling_output_reads_near_the_stop(tmp_path):
    values = figures(tmp_path, "tt_wobble")
    for run, row in (("1us", "bias_start_1us"), ("100us", "bias_start_100us")):
        measured, wanted = values[f"settle_{run}"][0], settle_us(case("tt_wobble"), run)
        stop = RUNS[run][2] * 1e6
        print(f"  {run}: measured {measured:.4f} us, expected {wanted:.4f} us, stop {stop} us")
        assert settles_as(measured, wanted, run)
        assert stop - WOBBLE_PERIOD * 1e6 < measured <= stop
        assert measured > limit(row)


@pytest.mark.slow
def test_dead_output_reads_the_stop(tmp_path):
    values = figures(tmp_path, "tt_dead")
    print(f"  settle {values['settle_1us']}, {values['settle_100us']} us, ibp {values['ibp']} uA")
    assert values["settle_1us"][0] == pytest.approx(RUNS["1us"][2] * 1e6, abs=1e-6)
    assert values["settle_100us"][0] == pytest.approx(RUNS["100us"][2] * 1e6, abs=1e-6)
    assert min(values["ibp"]) < 1e-3


@pytest.mark.slow
def test_missing_startup_branch_fails(tmp_path):
    with pytest.raises(RuntimeError):
        figures(tmp_path, "tt", variant="nosud")


@pytest.mark.slow
def test_missing_cell_fails(tmp_path):
    with pytest.raises(RuntimeError):
        figures(tmp_path, "tt", variant="absent")
