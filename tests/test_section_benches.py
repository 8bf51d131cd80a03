# Section benches on an ideal lowpass of known f0 and Q

import math
import tomllib

import pytest

from simulation import ROOT, simulate_all

CONFIG = "tests/cases/section_known/section_known.toml"
FOLDER = ROOT / "build" / "section_known"
STEP = 1.07
QUALITY = 1.3

MODEL = """* ideal second-order lowpass with a 7% code ladder
.subckt biquad inp inn lpp lpn bpp bpn b0 b1 b2 vcm vdd vss
.param fzero={fzero} quality={quality} sense={sense} cubic={cubic} supply={supply} shift={shift}
bcode code 0 v = (v(b0) > 0.5*v(vdd)) + 2*(v(b1) > 0.5*v(vdd)) + 4*(v(b2) > 0.5*v(vdd))
rcode code 0 1meg noisy=0
bomega omega 0 v = 2*pi*fzero*pow({step}, -v(code))/1e9
romega omega 0 1meg noisy=0

* input noise from one open resistor, growing with the code
rnoise hiss 0 {noise}

* bandpass and lowpass states on 1 pF, omega scaled by 1e-9
cbp bp 0 1p
clp lp 0 1p
rbp bp 0 1e12 noisy=0
rlp lp 0 1e12 noisy=0
bbp 0 bp i = 1e-3*v(omega)*(v(inp) - v(inn) + (1 + v(code))*v(hiss) - v(lp)) - 1e-3*v(omega)/quality*v(bp)
blp 0 lp i = 1e-3*v(omega)*v(bp)

* outputs about vcm plus a common-mode shift, with a cubic term and supply feedthrough on the positive side
blpp lpp vcm v = 0.5*sense*(v(lp) + cubic*v(lp)*v(lp)*v(lp)) + supply*v(vdd) + shift
blpn lpn vcm v = -0.5*sense*(v(lp) + cubic*v(lp)*v(lp)*v(lp)) + shift
ebpp bpp vcm bp 0 {{0.5*sense}}
ebpn bpn vcm bp 0 {{-0.5*sense}}

* vcm divider and a fixed load
rtop vdd vcm 100k noisy=0
rbottom vcm vss 38.9k noisy=0
iload vdd vss {load}

* summing nodes, bias lines and the inner nodes that the benches' .nodeset names
rs1p s1p vcm 1k noisy=0
rs1n s1n vcm 1k noisy=0
rs2p s2p vcm 1k noisy=0
rs2n s2n vcm 1k noisy=0
ribp1 ibp1 vss 1k noisy=0
ribp2 ibp2 vss 1k noisy=0
ribo1 ibo1 vss 1k noisy=0
ribo2 ibo2 vss 1k noisy=0
xbias vss biasnodes
xoa1 vss opampnodes
xoa2 vss opampnodes
xdec vss decodernodes
.ends biquad

.subckt biasnodes vss
rtail tail vss 1k noisy=0
rpref pref vss 1k noisy=0
rsense sense vss 1k noisy=0
rnbo nbo vss 1k noisy=0
rob ob vss 1k noisy=0
.ends biasnodes

.subckt opampnodes vss
rxa xa vss 1k noisy=0
rxb xb vss 1k noisy=0
rcmc cmc vss 1k noisy=0
rcmr cmr vss 1k noisy=0
.ends opampnodes

.subckt decodernodes vss
rd0a d0a vss 1k noisy=0
rd0b d0b vss 1k noisy=0
rd1a d1a vss 1k noisy=0
rd1b d1b vss 1k noisy=0
rd2a d2a vss 1k noisy=0
rd2b d2b vss 1k noisy=0
rd3a d3a vss 1k noisy=0
rd3b d3b vss 1k noisy=0
rd4a d4a vss 1k noisy=0
rd4b d4b vss 1k noisy=0
rd5a d5a vss 1k noisy=0
rd5b d5b vss 1k noisy=0
rd6a d6a vss 1k noisy=0
rd6b d6b vss 1k noisy=0
rd7a d7a vss 1k noisy=0
rd7b d7b vss 1k noisy=0
.ends decodernodes
"""


def corner_ratio(quality):
    """f-3dB over f0 of a second-order lowpass."""
    a = 1 - 1 / (2 * quality ** 2)
    return math.sqrt(a + math.sqrt(a * a + 1))


def write_model(name, fzero=34e6, sense=1, cubic=0.0, supply=0.0, noise=10e3, load=1.5e-3, shift=0.0):
    FOLDER.mkdir(parents=True, exist_ok=True)
    text = MODEL.format(fzero=fzero, quality=QUALITY, sense=sense, step=STEP, cubic=cubic,
                        supply=supply, noise=noise, load=load, shift=shift)
    (FOLDER / f"{name}.spice").write_text(text)


def run(tmp_path, benches, name, **model):
    write_model(name, **model)
    return simulate_all(CONFIG, benches, tmp_path, defines=[f"model={name}"])


def run_ac(tmp_path, name, fzero, sense=1):
    return run(tmp_path, ["ac"], name, fzero=fzero, sense=sense)


def zero_for(f3db_code, code):
    """The f0 at code 0 that puts the given code's f-3dB where asked."""
    return f3db_code * STEP ** code / corner_ratio(QUALITY)


def test_corner_ratio_hand_value():
    print("f-3dB of a Q = 1.3 lowpass is 1.3882 times f0")
    assert corner_ratio(1.3) == pytest.approx(1.3882, abs=1e-4)
    assert corner_ratio(1 / math.sqrt(2)) == pytest.approx(1.0)


@pytest.mark.slow
def test_ac_reads_every_code(tmp_path):
    values = run_ac(tmp_path, "nominal", 34e6)
    expected = [34e6 / STEP ** code * corner_ratio(QUALITY) / 1e6 for code in range(8)]
    print("f-3dB by code:", values["f3db"], "expected", expected)
    print("f0 by code:", values["f0"], "pole Q:", values["q"], "90 degree reading:", values["q90"])
    assert len(values["f3db"]) == 8 and len(values["f0"]) == 8
    for measured, wanted in zip(values["f3db"], expected):
        assert measured == pytest.approx(wanted, rel=3e-3)
    assert values["f0"] == pytest.approx([34.0 / STEP ** code for code in range(8)], rel=3e-3)

    # signoff keeps one line for equal values, so eight equal Q may come back as one
    for measured in values["q"] + values["q90"]:
        assert measured == pytest.approx(QUALITY, rel=5e-3)
    assert values["in_window"] == [1.0]


@pytest.mark.slow
def test_q_reading_whatever_the_output_sense(tmp_path):
    values = run_ac(tmp_path, "flipped", 34e6, sense=-1)
    print("Q with the outputs swapped:", values["q"])
    for measured in values["q"]:
        assert measured == pytest.approx(QUALITY, rel=5e-3)


@pytest.mark.slow
@pytest.mark.parametrize("name, code, offset, inside", [
    ("low_end_past", 7, 1.052, 0), ("low_end_inside", 7, 1.048, 1),
    ("high_end_past", 0, 0.948, 0), ("high_end_inside", 0, 0.952, 1)])
def test_window_edges(tmp_path, name, code, offset, inside):
    values = run_ac(tmp_path, name, zero_for(40e6 * offset, code))
    print(f"{name}: nearest code {code} at {100 * (offset - 1):+.1f}%, in_window {values['in_window']}")
    assert values["in_window"] == [float(inside)]


@pytest.mark.slow
def test_no_crossing_in_the_sweep_gives_no_figure(tmp_path):
    with pytest.raises((RuntimeError, KeyError)):
        values = run_ac(tmp_path, "out_of_sweep", 300e6)
        print("figures from a response with no -3 dB point in the sweep:", values)
        values["f3db"]


def third_harmonic_dbc(amplitude, cubic):
    """HD3 of y = x + cubic x^3 for x = amplitude sin(wt)."""
    fundamental = amplitude + 0.75 * cubic * amplitude ** 3
    return 20 * math.log10(0.25 * cubic * amplitude ** 3 / fundamental)


def thermal_noise(resistance, celsius=27.0):
    return math.sqrt(4 * 1.380649e-23 * (273.15 + celsius) * resistance)


@pytest.mark.slow
def test_thd_against_a_known_cubic(tmp_path):
    values = run(tmp_path, ["thd"], "cubic", cubic=1.0)
    wanted = third_harmonic_dbc(0.2, 1.0)
    print(f"thd_dbc {values['thd']} and thd_nearest_dbc {values['thd_nearest']}, expected {wanted:.2f} dBc")
    assert values["thd"][0] == pytest.approx(wanted, abs=0.3)
    assert values["thd_nearest"] == values["thd"]
    assert values["out_vppd"][0] == pytest.approx(0.4 * 1.03, rel=0.02)


@pytest.mark.slow
def test_thd_needs_a_tuned_code(tmp_path):
    values = run(tmp_path, ["thd"], "untuned_cubic", fzero=zero_for(40e6 * 1.06, 7), cubic=1.0)
    print("figures with no code within 5% of 40 MHz:", values)
    assert "thd" not in values
    assert values["thd_nearest"][0] == pytest.approx(third_harmonic_dbc(0.2, 1.0), abs=0.3)


@pytest.mark.slow
def test_noise_at_every_code(tmp_path):
    values = run(tmp_path, ["noise"], "noisy", noise=10e3)
    wanted = [thermal_noise(10e3) * 1e9 * (1 + code) for code in range(8)]
    print("vn_nv by code:", values["noise"], "expected", wanted)
    assert values["noise"] == pytest.approx(wanted, rel=1e-3)


@pytest.mark.slow
def test_supply_current_and_rejection(tmp_path):
    values = run(tmp_path, ["op", "psrr"], "supply", supply=0.01, load=1.5e-3)
    current = 1.5 + 1.2 / (100e3 + 38.9e3) * 1e3
    print(f"idd_ma {values['idd']}, expected {current:.4f}; psrr_db {values['psrr']}, expected 40")
    assert values["idd"][0] == pytest.approx(current, rel=1e-3)
    assert values["psrr"][0] == pytest.approx(40.0, abs=0.05)


def out_cm_limits():
    """The loop_out_cm row's bounds in mV, from the section's configuration."""
    with open(ROOT / "signoff" / "biquad.toml", "rb") as handle:
        rows = [row for row in tomllib.load(handle)["spec"] if row["name"] == "loop_out_cm"]
    if len(rows) != 1:
        raise RuntimeError(f"{len(rows)} rows named loop_out_cm")
    return rows[0]["min"], rows[0]["max"]


@pytest.mark.slow
@pytest.mark.parametrize("name, side, step", [
    ("cm_under_min", 0, -1.0), ("cm_over_min", 0, 1.0), ("cm_under_max", 1, -1.0), ("cm_over_max", 1, 1.0)])
def test_output_common_mode_at_each_limit(tmp_path, name, side, step):
    bounds = out_cm_limits()
    shift_mv = bounds[side] + step
    values = run(tmp_path, ["op"], name, shift=shift_mv / 1e3)
    inside = bounds[0] <= values["out_cm"][0] <= bounds[1]
    print(f"{name}: out_cm_mv {values['out_cm']}, shifted {shift_mv:+.1f} mV, inside {bounds}: {inside}")
    assert values["out_cm"][0] == pytest.approx(shift_mv, abs=0.01)
    assert inside == (step * (1 if side == 0 else -1) > 0)
