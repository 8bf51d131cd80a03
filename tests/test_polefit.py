# Pole fit of the ac bench on responses of known poles

import math
import subprocess
import sys

import numpy as np
import pytest

from simulation import ROOT
from wintab.measure import polefit

F0 = 30e6
QUALITY = 1.3


def sweep():
    """The ac bench's sweep, 60 points a decade from 100 kHz to 150 MHz."""
    return 10 ** np.arange(5, math.log10(150e6) + 1e-9, 1 / 60)


def lowpass(frequency, f0=F0, quality=QUALITY, pole=None, zero=None, gain=-1.0):
    s = 1j * frequency / f0
    response = gain / (s * s + s / quality + 1)
    if pole is not None:
        response = response / (1 + 1j * frequency / pole)
    if zero is not None:
        response = response * (1 + 1j * frequency / zero)
    return response


def write(path, frequency, response, header=True):
    lines = [" frequency       response        response"] if header else []
    lines += [f" {f:.8e} {h.real:.8e} {h.imag:.8e}" for f, h in zip(frequency, response)]
    path.write_text("\n".join(lines) + "\n")


def run_script(folder, codes):
    done = subprocess.run([sys.executable, "-m", "wintab.measure.polefit", "--dir", str(folder),
                           "--codes", str(codes)], cwd=ROOT, capture_output=True, text=True)
    print(done.stdout, done.stderr)
    return done


def printed(text, name):
    return [float(line.split("=")[1]) for line in text.splitlines() if line.startswith(f"{name} =")]


def test_second_order_lowpass():
    frequency = sweep()
    figures = polefit.pole_q(frequency, lowpass(frequency))
    print(f"second order: q {figures['q']:.5f}, f0 {figures['f0'] / 1e6:.4f} MHz, q90 {figures['q90']:.5f}")
    assert figures["q"] == pytest.approx(QUALITY, rel=5e-3)
    assert figures["f0"] == pytest.approx(F0, rel=5e-3)
    assert figures["q90"] == pytest.approx(QUALITY, rel=5e-3)
    peak = QUALITY / math.sqrt(1 - 1 / (4 * QUALITY ** 2))
    assert figures["peak_db"] == pytest.approx(20 * math.log10(peak), abs=0.02)


@pytest.mark.parametrize("zero", [None, 4 * F0])
def test_third_order_pair(zero):
    frequency = sweep()
    response = lowpass(frequency, pole=10 * F0, zero=zero)
    figures = polefit.pole_q(frequency, response)
    print(f"pair times a pole at 10 f0, zero {zero}: q {figures['q']:.5f}, q90 {figures['q90']:.5f}")
    assert figures["q"] == pytest.approx(QUALITY, rel=5e-3)
    assert figures["f0"] == pytest.approx(F0, rel=5e-3)
    assert abs(figures["q90"] / QUALITY - 1) > 0.02


def test_no_complex_pair_fails():
    frequency = sweep()
    response = 1 / ((1 + 1j * frequency / 20e6) * (1 + 1j * frequency / 60e6))
    with pytest.raises(polefit.FitError, match="no complex pole pair"):
        polefit.pole_q(frequency, response)


@pytest.mark.parametrize("first, second", [(1.25, 1.35), (1.35, 1.25)])
def test_both_codes_printed_in_either_order(tmp_path, first, second):
    frequency = sweep()
    write(tmp_path / "lowpass0.dat", frequency, lowpass(frequency, quality=first))
    write(tmp_path / "lowpass1.dat", frequency, lowpass(frequency, f0=F0 / 1.07, quality=second))
    done = run_script(tmp_path, 2)
    assert done.returncode == 0
    values = printed(done.stdout, "q")
    assert values == pytest.approx([first, second], rel=5e-3)
    assert printed(done.stdout, "q_least") == pytest.approx([min(first, second)], rel=5e-3)
    assert printed(done.stdout, "q_greatest") == pytest.approx([max(first, second)], rel=5e-3)
    assert printed(done.stdout, "q_greatest_code") == [float(values.index(max(values)))]
    assert printed(done.stdout, "f0_mhz") == pytest.approx([F0 / 1e6, F0 / 1.07e6], rel=5e-3)


def test_missing_file_fails(tmp_path):
    frequency = sweep()
    write(tmp_path / "lowpass0.dat", frequency, lowpass(frequency))
    done = run_script(tmp_path, 2)
    assert done.returncode != 0
    assert "lowpass1.dat: no such file" in done.stderr
    assert printed(done.stdout, "q") == []


@pytest.mark.parametrize("garble", ["text", "columns", "short", "order", "nan"])
def test_garbled_file_fails(tmp_path, garble):
    frequency = sweep()
    response = lowpass(frequency)
    path = tmp_path / "lowpass0.dat"
    write(path, frequency, response)
    lines = path.read_text().splitlines()
    if garble == "text":
        lines[40] = " 1.0e6 oops 2.0"
    elif garble == "columns":
        lines[40] = " ".join(lines[40].split()[:2])
    elif garble == "short":
        lines = lines[:6]
    elif garble == "order":
        lines[40], lines[41] = lines[41], lines[40]
    else:
        lines[40] = " 1.0e6 nan 0.0"
    path.write_text("\n".join(lines) + "\n")
    done = run_script(tmp_path, 1)
    assert done.returncode != 0
    assert printed(done.stdout, "q") == []


def test_sweep_that_never_falls_3db_fails():
    frequency = sweep()[:120]
    with pytest.raises(polefit.FitError, match="never falls 3 dB"):
        polefit.pole_q(frequency, lowpass(frequency, f0=200e6))


def test_poor_fit_fails():
    frequency = sweep()
    response = (lowpass(frequency) * lowpass(frequency, f0=3 * F0, quality=5.0, gain=1.0)
                * lowpass(frequency, f0=1.5 * F0, quality=3.0, gain=1.0))
    with pytest.raises(polefit.FitError, match="rms"):
        polefit.pole_q(frequency, response)


def test_fit_error_limit_edge(monkeypatch):
    frequency = sweep()
    response = lowpass(frequency) * (1 + 0.01 * np.sin(frequency / 3e6))
    _, _, _, error = polefit.fit(frequency, response, polefit.START, 2 * polefit.corner_frequency(frequency, response))
    print(f"rippled response fits to {error * 100:.3f}% rms")
    monkeypatch.setattr(polefit, "ORDERS", ((1, 3),))
    monkeypatch.setattr(polefit, "FIT_ERROR_MAX", error * 1.01)
    assert polefit.pole_q(frequency, response)["q"] == pytest.approx(QUALITY, rel=0.02)
    monkeypatch.setattr(polefit, "FIT_ERROR_MAX", error * 0.99)
    with pytest.raises(polefit.FitError, match="rms"):
        polefit.pole_q(frequency, response)


def section_like(frequency):
    """The pair with an op-amp pair at 8 f0 (Q 0.87), a real pole at 7.5 f0 and a right half-plane
    zero at 7.4 f0, as the fit finds on the section's schematic."""
    s = 1j * frequency / (8 * F0)
    return lowpass(frequency, pole=7.5 * F0) * (1 - 1j * frequency / (7.4 * F0)) / (s * s + s / 0.87 + 1)


def test_order_steps_up_when_three_poles_leave_too_much():
    frequency = sweep()
    response = section_like(frequency)
    _, _, _, error = polefit.fit(frequency, response, polefit.START,
                                 2 * polefit.corner_frequency(frequency, response))
    figures = polefit.pole_q(frequency, response)
    print(f"one zero and three poles leave {error * 100:.3f}%; "
          f"{figures['poles']} poles give q {figures['q']:.5f}, q90 {figures['q90']:.5f}")
    assert error > polefit.FIT_ERROR_MAX
    assert figures["poles"] > 3
    assert figures["q"] == pytest.approx(QUALITY, rel=5e-3)
    assert figures["f0"] == pytest.approx(F0, rel=5e-3)


@pytest.mark.parametrize("shape", ["second", "section"])
def test_magnitude_fit_reads_the_known_pair(shape):
    frequency = sweep()
    response = lowpass(frequency) if shape == "second" else section_like(frequency)
    f0, q = polefit.magnitude_pole_q(frequency, response)
    print(f"{shape}: magnitude fit f0 {f0 / 1e6:.4f} MHz, q {q:.5f}")
    assert q == pytest.approx(QUALITY, rel=5e-3)
    assert f0 == pytest.approx(F0, rel=5e-3)


# Response of the section's schematic at slow, code 0, written by the ac bench
SECTION_SLOW = ROOT / "tests" / "cases" / "section_slow_code0.dat"


def test_second_method_on_the_section():
    frequency, response = polefit.read_response(SECTION_SLOW)
    figures = polefit.pole_q(frequency, response)
    f0, q = polefit.magnitude_pole_q(frequency, response)
    _, denominator, scale, error = polefit.fit(frequency, response, polefit.START, 2 * figures["f3db"], 1, 3)
    _, short = polefit.dominant_pair(denominator, scale)
    print(f"section at slow, code 0: complex fit q {figures['q']:.5f} ({figures['poles']} poles, "
          f"{figures['fit_error'] * 100:.4f}% rms), magnitude fit q {q:.5f}, "
          f"one zero and three poles q {short:.5f} ({error * 100:.2f}% rms), 90 degree reading {figures['q90']:.5f}")
    assert q == pytest.approx(figures["q"], rel=2e-3)
    assert f0 == pytest.approx(figures["f0"], rel=2e-3)
    assert figures["q90"] > figures["q"] + 0.03
