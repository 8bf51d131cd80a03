# Loop-gain arithmetic on a known loop

import math
import re
from pathlib import Path

import pytest

from simulation import ROOT, simulate_all

CONFIG = "tests/cases/known_loop/known_loop.toml"
FOLDER = ROOT / "build" / "known_loop"

# Known loop: gm stage with a dominant pole, one non-dominant pole, output resistance
GM, R1, C1 = 10e-3, 100e3, 1.5915e-12
R2, C2 = 1e3, 0.26526e-12
RO = 500.0
RF, RG = 2e3, 2e3
# The gate line of code 7 stretches RG, so the benches' two codes see two known loops
STRETCH = 1.5
GC, RC, CC = 1e-3, 10e3, 0.7958e-12
RC2, CC2 = 1e3, 0.39789e-12
VREF = 0.28 * 1.2

MODEL = f"""* ideal two-pole amplifier
.subckt opamp_oa1 inp inn outp outn vcm ibp ibo vdd vss
g1p 0 xp inp inn {GM}
r1p xp 0 {R1}
c1p xp 0 {C1}
e2p yp 0 xp 0 1
r2p yp zp {R2}
c2p zp 0 {C2}
g1n 0 xn inn inp {GM}
r1n xn 0 {R1}
c1n xn 0 {C1}
e2n yn 0 xn 0 1
r2n yn zn {R2}
c2n zn 0 {C2}
bop op 0 v = {VREF} + v(zp) + v(cz)
bon on 0 v = {VREF} + v(zn) + v(cz)
rop op outp {RO}
ron on outn {RO}
bvs vs 0 v = (v(outp) + v(outn))/2
gc 0 c vcm vs {GC}
rc c 0 {RC}
cc c 0 {CC}
ec cy 0 c 0 1
rc2 cy cz {RC2}
cc2 cz 0 {CC2}
rtail tail vdd 1k
.ends opamp_oa1
"""

CIRCUIT = f"""* known loop for the loop-gain arithmetic
vsup vdd 0 {{vdd}}
vgnd vss 0 0
vref vcm 0 {{0.28*vdd}}
rbp ibp vss 10k
rbo ibo vss 10k
xdut inp inn outp outn vcmx ibp ibo vdd vss opamp_oa1
vcmac vcmx vcm dc 0 ac 0
vbrkp np outp dc 0 ac 0
vbrkn nn outn dc 0 ac 0
ibrkp 0 np dc 0 ac 0
ibrkn 0 nn dc 0 ac 0
vg0 g0 0 0
vg1 g1 0 0
vg2 g2 0 0
vg3 g3 0 0
vg4 g4 0 0
vg5 g5 0 0
vg6 g6 0 0
vg7 g7 0 0
rfp np inn {RF}
brgp inn vcm i = v(inn, vcm)/({RG}*(1 + {STRETCH - 1}*v(g7)/vdd))
rfn nn inp {RF}
brgn inp vcm i = v(inp, vcm)/({RG}*(1 + {STRETCH - 1}*v(g7)/vdd))
"""


def two_pole(gain, first, second):
    """Unity-gain frequency and phase margin of gain/((1+s/first)(1+s/second)), poles in Hz."""
    a, b, c = 1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - gain ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second))
    return unity, margin


def expected(rg=RG):
    load = (RF + rg) / (RF + rg + RO)
    beta = rg / (RF + rg)
    first, second = 1 / (2 * math.pi * R1 * C1), 1 / (2 * math.pi * R2 * C2)
    # Each side's gm stage sees the whole differential input, so the differential gain is 2 gm R1.
    gain = 2 * GM * R1 * load
    f0 = 28.8e6
    gbw = gain / abs(complex(1, f0 / first) * complex(1, f0 / second)) * f0
    ugf, pm = two_pole(gain * beta, first, second)
    cm_first, cm_second = 1 / (2 * math.pi * RC * CC), 1 / (2 * math.pi * RC2 * CC2)
    _, cm_pm = two_pole(GC * RC * load, cm_first, cm_second)
    return {"dc_gain_db": 20 * math.log10(gain), "gbw_mhz": gbw / 1e6, "ugf_mhz": ugf / 1e6,
            "pm_deg": pm, "cm_pm_closed_deg": cm_pm}


def agrees(name, measured, wanted):
    """Angles within 1 degree, everything else within 2 percent."""
    if not all(map(math.isfinite, (measured, wanted))):
        raise ValueError(f"{name}: not a number")
    if name.endswith("_deg"):
        return abs(measured - wanted) <= 1.0
    return abs(measured - wanted) <= 0.02 * abs(wanted)


def control_block(bench):
    text = Path(bench).read_text()
    found = re.search(r"(?ms)^\.control\b.*?^\.endc\b", text)
    if not found:
        raise ValueError(f"{bench} has no control block")
    return found[0]


def test_agrees_limits():
    print("checking the tolerance helper")
    assert agrees("pm_deg", 60.99, 60.0)
    assert not agrees("pm_deg", 61.01, 60.0)
    assert not agrees("pm_deg", 58.99, 60.0)
    assert agrees("gbw_mhz", 101.9, 100.0)
    assert not agrees("gbw_mhz", 102.1, 100.0)
    assert not agrees("gbw_mhz", 97.9, 100.0)
    with pytest.raises(ValueError):
        agrees("gbw_mhz", float("nan"), 100.0)


def test_two_pole_closed_form():
    print("checking the closed form against a direct evaluation")
    unity, margin = two_pole(1000.0, 1e6, 300e6)
    magnitude = 1000.0 / abs(complex(1, unity / 1e6) * complex(1, unity / 300e6))
    assert magnitude == pytest.approx(1.0, rel=1e-9)
    assert 0 < margin < 90


def test_control_block_missing(tmp_path):
    bench = tmp_path / "empty.sp"
    bench.write_text("* no control\n.end\n")
    with pytest.raises(ValueError):
        control_block(bench)


def write_case(bench, circuit):
    FOLDER.mkdir(parents=True, exist_ok=True)
    (FOLDER / "opamp_oa1.spice").write_text(MODEL)
    (FOLDER / "opamp_oa1_cmb.spice").write_text(MODEL_BROKEN)
    (FOLDER / f"{bench}.sp").write_text(circuit + control_block(ROOT / "benches" / f"{bench}.sp") + "\n.end\n")


def test_stretched_loop_differs():
    print("checking that the two codes' known loops differ past the tolerance")
    short, long = expected(), expected(STRETCH * RG)
    assert not agrees("pm_deg", long["pm_deg"], short["pm_deg"])
    assert not agrees("ugf_mhz", long["ugf_mhz"], short["ugf_mhz"])


@pytest.mark.slow
@pytest.mark.parametrize("bench", ["oa1_loop", "oa2_loop"])
def test_loop_bench_on_known_loop(tmp_path, bench):
    print(f"running the control block of {bench} on the known loop, codes 0 and 7")
    write_case(bench, CIRCUIT)
    values = simulate_all(CONFIG, [bench], tmp_path)
    for name in ("dc_gain_db", "gbw_mhz", "ugf_mhz", "pm_deg"):
        measured = values[f"{bench}_{name}"]
        wanted = [expected()[name], expected(STRETCH * RG)[name]]
        print(f"  {name}: measured {measured}, expected {wanted}")
        assert len(measured) == 2, name
        assert all(agrees(name, m, w) for m, w in zip(measured, wanted)), name
    closed = values[f"{bench}_cm_pm_closed_deg"]
    assert len(closed) == 1
    assert agrees("cm_pm_closed_deg", closed[0], expected(STRETCH * RG)["cm_pm_closed_deg"])


# The same loop with the sense node split from the comparator's input; a small load on
# each side keeps the current injection defined, with its pole far above the loop
MODEL_BROKEN = (MODEL.replace(".subckt opamp_oa1 inp inn outp outn vcm ibp ibo vdd vss",
                              ".subckt opamp_oa1_cmb inp inn outp outn vcm ibp ibo vdd vss vs vsg")
                .replace(f"gc 0 c vcm vs {GC}", f"gc 0 c vcm vsg {GC}\ncvsg vsg 0 10f")
                .replace("bvs vs 0 v =", "rvs vsi vs 10\nbvs vsi 0 v =")
                .replace(".ends opamp_oa1", ".ends opamp_oa1_cmb"))

CIRCUIT_BROKEN = (CIRCUIT.replace("xdut inp inn outp outn vcmx ibp ibo vdd vss opamp_oa1",
                                  "xdut inp inn outp outn vcm ibp ibo vdd vss vs vsg opamp_oa1_cmb")
                  .replace("vcmac vcmx vcm dc 0 ac 0\n", "vbrk vsg vs dc 0 ac 0\nibrk 0 vsg dc 0 ac 0\n"))


def test_broken_model_differs():
    assert "gc 0 c vcm vsg" in MODEL_BROKEN and "opamp_oa1_cmb" in CIRCUIT_BROKEN


@pytest.mark.slow
@pytest.mark.parametrize("bench", ["oa1_cmloop", "oa2_cmloop"])
def test_common_mode_bench_on_known_loop(tmp_path, bench):
    print(f"running the control block of {bench} on the known loop")
    write_case(bench, CIRCUIT_BROKEN)
    values = simulate_all(CONFIG, [bench], tmp_path)
    wanted = [expected()["cm_pm_closed_deg"], expected(STRETCH * RG)["cm_pm_closed_deg"]]
    measured = values[f"{bench}_cm_pm_deg"]
    print(f"  cm_pm_deg: measured {measured}, expected {wanted}")
    assert len(measured) == 2
    assert all(agrees("cm_pm_deg", m, w) for m, w in zip(measured, wanted))
