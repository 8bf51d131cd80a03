# Primitive and bank benches on ideal cells of known values

import pytest

from simulation import ROOT, simulate_all

CONFIG = "tests/cases/bench_known/bench_known.toml"
FOLDER = ROOT / "build" / "bench_known"
COUNTS = (42, 45, 48, 51, 54, 57, 61, 65)
WIDTHS = (15.48, 14.44, 13.54, 12.74, 12.04, 11.4, 10.66, 10.0)

# Kit segments and the 10 um switch at tt, as the bank bench measures them alone
BASE = 807.6
STEP3 = 173.25
STEP4 = 230.87
SWITCH = 131.58
STRINGS = [3 * BASE + STEP3 * min(code, 5) + STEP4 * max(code - 5, 0) for code in range(8)]

SWITCH_MODEL = ".model closed sw vt=0.5 vh=0.1 ron=1e-3 roff=1e12"


def rppd_array(errors):
    lines = [".subckt rppd_array top sum g0 g1 g2 g3 g4 g5 g6 g7 vss", SWITCH_MODEL]
    for tap, count in enumerate(COUNTS):
        lines.append(f"r{tap} top t{tap} {100 * count * (1 + errors.get(tap, 0.0)):.6f}")
        lines.append(f"s{tap} t{tap} sum g{tap} vss closed")
    return "\n".join(lines + [".ends rppd_array", ""])


def cmim_array(first, second):
    return "\n".join([
        ".subckt cmim_array top_a bottom_a top_b bottom_b vss",
        f"ca top_a bottom_a {22 * 93.4e-15 * (1 + first):.6e}",
        f"cb top_b bottom_b {13 * 93.4e-15 * (1 + second):.6e}",
        "cpa top_a vss 50f", "cpb bottom_b vss 70f", "cab bottom_a top_b 5f",
        ".ends cmim_array", ""])


def mirror(error):
    return "\n".join([
        ".subckt mirror in out vss",
        "rin in vss 20k",
        f"gout out vss in vss {4 * (1 + error) / 20e3:.9e}",
        ".ends mirror", ""])


# Kit MIM units at tt from the model, 1.5 fF/um2 and 40 aF/um of perimeter
UNITS = {"caparray_c1": (22, 1.5 * 7.835 * 7.84 + 0.08 * (7.835 + 7.84)),
         "caparray_c2": (13, 1.5 * 7.835 * 7.84 + 0.08 * (7.835 + 7.84))}


def capacitor_array(name, positive, negative):
    count, unit = UNITS[name]
    return "\n".join([
        f".subckt {name} top_p bottom_p top_n bottom_n vss",
        f"cp top_p bottom_p {count * unit * (1 + positive) * 1e-15:.9e}",
        f"cn top_n bottom_n {count * unit * (1 + negative) * 1e-15:.9e}",
        "cpv bottom_p vss 80f", "cnv top_n vss 30f",
        f".ends {name}", ""])


def resistance(code, errors):
    return (STRINGS[code] + SWITCH * 10 / WIDTHS[code]) * (1 + errors.get(code, 0.0))


def bank(errors):
    lines = [".subckt bank top sum g0 g1 g2 g3 g4 g5 g6 g7 vss", SWITCH_MODEL]
    for code in range(8):
        lines.append(f"r{code} top t{code} {resistance(code, errors):.6f}")
        lines.append(f"s{code} t{code} sum g{code} vss closed")
    return "\n".join(lines + [".ends bank", ""])


def decoder(leak=None):
    """Ideal one-hot decoder; leak = (code, share) also lifts the line after the selected one."""
    lines = [".subckt decoder b0 b1 b2 g0 g1 g2 g3 g4 g5 g6 g7 vdd vss",
             "bcode code 0 v = (v(b0) > 0.5*v(vdd)) + 2*(v(b1) > 0.5*v(vdd)) + 4*(v(b2) > 0.5*v(vdd))",
             "rcode code 0 1meg"]
    for code in range(8):
        extra = ""
        if leak and leak[0] == (code - 1) % 8:
            extra = f" + {leak[1]}*v(vdd)*(abs(v(code) - {leak[0]}) < 0.5)"
        lines.append(f"bg{code} g{code} vss v = v(vdd)*(abs(v(code) - {code}) < 0.5){extra}")
    return "\n".join(lines + [".ends decoder", ""])


def write_cells(variant, errors=None, capacitors=(0.0, 0.0), gain=0.0, sides=None, leak=None):
    errors = errors or {}
    sides = sides or {}
    FOLDER.mkdir(parents=True, exist_ok=True)
    texts = {"rppd_array": rppd_array(errors), "cmim_array": cmim_array(*capacitors),
             "mirror": mirror(gain), "bank": bank(errors), "decoder": decoder(leak)}
    for name in UNITS:
        texts[name] = capacitor_array(name, *sides.get(name, (0.0, 0.0)))
    for cell, text in texts.items():
        (FOLDER / f"{cell}_{variant}.spice").write_text(text)


def run(tmp_path, variant, errors=None, capacitors=(0.0, 0.0), gain=0.0):
    write_cells(variant, errors, capacitors, gain)
    return simulate_all(CONFIG, ["rarray", "carray", "mirror", "bank"], tmp_path, defines=[f"variant={variant}"])


def nearest(errors):
    values = [resistance(code, errors) for code in range(8)]
    steps = [b / a for a, b in zip(values, values[1:])]
    return 100 * max((step - 1) / (step + 1) for step in steps)


@pytest.mark.slow
@pytest.mark.parametrize("variant, errors", [
    ("first", {3: -0.012, 5: 0.009}), ("second", {3: 0.009, 5: -0.012})])
def test_worst_tap_and_ladder_error_in_either_order(tmp_path, variant, errors):
    values = run(tmp_path, variant, errors)
    print(f"{variant}: tap {values['tap_error']}, ladder {values['b_ladder']}, nearest {values['b_nearest']}, "
          f"base {values['b_base']}, switch {values['b_switch']}")
    assert values["tap_error"][0] == pytest.approx(1.2, abs=1e-4)
    assert values["b_ladder"][0] == pytest.approx(1.2, abs=0.05)
    assert values["b_nearest"][0] == pytest.approx(nearest(errors), abs=1e-3)
    assert values["b_base"][0] == pytest.approx(BASE, rel=1e-4)
    assert values["b_switch"][0] == pytest.approx(SWITCH, rel=1e-4)


@pytest.mark.slow
@pytest.mark.parametrize("variant, leak, margin", [
    ("clean", None, 100.0), ("inside", (2, 0.09), 91.0), ("outside", (6, 0.11), 89.0)])
def test_decoder_margin_takes_the_worst_code(tmp_path, variant, leak, margin):
    write_cells(variant, leak=leak)
    values = simulate_all(CONFIG, ["decoder"], tmp_path, defines=[f"variant={variant}"])
    print(f"{variant}: margin {values['b_margin']} with leak {leak}")
    assert values["b_margin"][0] == pytest.approx(margin, abs=1e-3)


@pytest.mark.slow
@pytest.mark.parametrize("variant, capacitors, gain", [
    ("low", (0.003, 0.0), -0.005), ("high", (0.0, 0.003), 0.005)])
def test_capacitor_ratio_and_mirror_error(tmp_path, variant, capacitors, gain):
    values = run(tmp_path, variant, capacitors=capacitors, gain=gain)
    wanted = abs((1 + capacitors[0]) / (1 + capacitors[1]) - 1) * 100
    print(f"{variant}: C_A {values['c_a']} fF, C_B {values['c_b']} fF, ratio error {values['c_ratio']} "
          f"(expected {wanted:.4f}), mirror {values['m_ratio']}")
    assert values["c_a"][0] == pytest.approx(22 * 93.4 * (1 + capacitors[0]), rel=1e-6)
    assert values["c_b"][0] == pytest.approx(13 * 93.4 * (1 + capacitors[1]), rel=1e-6)
    assert values["c_ratio"][0] == pytest.approx(wanted, abs=1e-4)
    assert values["m_ratio"][0] == pytest.approx(0.5, abs=1e-4)


@pytest.mark.slow
def test_an_open_tap_fails_the_row(tmp_path):
    write_cells("open")
    broken = rppd_array({}).replace("s4 t4 sum g4 vss closed\n", "")
    (FOLDER / "rppd_array_open.spice").write_text(broken)
    values = simulate_all(CONFIG, ["rarray"], tmp_path, defines=["variant=open"])
    print("figures with tap 4 open:", values)
    assert "tap_error" not in values or values["tap_error"][0] > 1e3


@pytest.mark.slow
def test_a_missing_decoder_line_fails_the_row(tmp_path):
    write_cells("noline")
    broken = decoder().replace("bg5 g5 vss", "bg5 g5x vss")
    (FOLDER / "decoder_noline.spice").write_text(broken)
    try:
        values = simulate_all(CONFIG, ["decoder"], tmp_path, defines=["variant=noline"])
    except RuntimeError as error:
        print(f"the run with line 5 left open failed: {error}")
        return
    print("figures with line 5 left open:", values)
    assert values["b_margin"][0] < 90.0


def worse_side_pct(positive, negative):
    return 100 * max(abs(positive), abs(negative))


@pytest.mark.slow
@pytest.mark.parametrize("variant, sides", [
    ("p_worse", {"caparray_c1": (0.011, -0.008), "caparray_c2": (-0.004, 0.002)}),
    ("n_worse", {"caparray_c1": (-0.008, 0.011), "caparray_c2": (0.002, -0.004)})])
def test_capacitor_arrays_take_the_worse_side(tmp_path, variant, sides):
    write_cells(variant, sides=sides)
    values = simulate_all(CONFIG, ["caparray"], tmp_path, defines=[f"variant={variant}"])
    print(f"{variant}: {values}")
    assert values["cap_unit"][0] == pytest.approx(UNITS["caparray_c1"][1], rel=1e-6)
    assert values["cap_c1"][0] == pytest.approx(worse_side_pct(*sides["caparray_c1"]), abs=1e-4)
    assert values["cap_c2"][0] == pytest.approx(worse_side_pct(*sides["caparray_c2"]), abs=1e-4)
    q = [abs(((1 + c1) / (1 + c2)) ** 0.5 - 1) for c1, c2 in zip(sides["caparray_c1"], sides["caparray_c2"])]
    assert values["cap_q"][0] == pytest.approx(100 * max(q), abs=1e-4)
    positive, negative = sides["caparray_c1"]
    assert values["cap_c1_mismatch"][0] == pytest.approx(100 * abs((1 + positive) / (1 + negative) - 1), abs=1e-4)
