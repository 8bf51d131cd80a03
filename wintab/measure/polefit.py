# Pole Q of the section's lowpass response

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

START = 100e3
SPAN = 2.0
ORDERS = ((1, 3), (2, 4), (3, 5))
ITERATIONS = 30
FIT_ERROR_MAX = 1e-3
POINTS_MIN = 12


class FitError(ValueError):
    pass


def read_response(path):
    """Frequency and complex response from an ngspice wrdata file of one complex vector."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no such file")
    frequency, values = [], []
    header = True
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith(("*", "#")):
            continue

        # Skip the vector names of wr_vecnames ahead of the first row
        if header and not _numeric(fields[0]):
            header = False
            continue
        header = False
        if len(fields) != 3 or not all(_numeric(field) for field in fields):
            raise FitError(f"{path}:{number}: expected frequency, real and imaginary part, got {line!r}")
        f, real, imag = (float(field) for field in fields)
        if not all(math.isfinite(value) for value in (f, real, imag)):
            raise FitError(f"{path}:{number}: value is not finite")
        frequency.append(f)
        values.append(complex(real, imag))
    if len(frequency) < POINTS_MIN:
        raise FitError(f"{path}: {len(frequency)} points, at least {POINTS_MIN} needed")
    frequency = np.array(frequency)
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise FitError(f"{path}: frequencies do not rise")
    return frequency, np.array(values)


def _numeric(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def corner_frequency(frequency, response, start=START):
    """First frequency above start where the gain has fallen 3.01 dB from its value at start."""
    gain = np.abs(response)
    reference = np.interp(math.log(start), np.log(frequency), gain)
    if frequency[0] > start * 1.001 or reference <= 0:
        raise FitError(f"the sweep does not reach down to {start:g} Hz")
    level = reference / math.sqrt(2)
    for index in range(1, len(frequency)):
        if frequency[index] <= start:
            continue
        if gain[index - 1] >= level > gain[index]:
            low, high = math.log(frequency[index - 1]), math.log(frequency[index])
            share = (gain[index - 1] - level) / (gain[index - 1] - gain[index])
            return math.exp(low + share * (high - low))
    raise FitError("the gain never falls 3 dB in the sweep")


def ninety_degree_reading(frequency, response, start=START):
    """Gain where the phase has moved 90 degrees from start, over the gain at start."""
    phase = np.unwrap(np.angle(response))
    reference = np.interp(math.log(start), np.log(frequency), phase)
    moved = np.abs(phase - reference)
    gain = np.abs(response)
    base = np.interp(math.log(start), np.log(frequency), gain)
    for index in range(1, len(frequency)):
        if frequency[index] <= start:
            continue
        if moved[index - 1] < math.pi / 2 <= moved[index]:
            share = (math.pi / 2 - moved[index - 1]) / (moved[index] - moved[index - 1])
            return (gain[index - 1] + share * (gain[index] - gain[index - 1])) / base
    raise FitError("the phase never moves 90 degrees in the sweep")


def fit(frequency, response, low, high, zeros=1, poles=3, iterations=ITERATIONS):
    """Rational fit N(s)/D(s) with D(0) = 1, by Sanathanan-Koerner iteration on relative error.

    Returns the numerator and denominator coefficients in rising powers of s/(2 pi scale),
    the scale in Hz and the rms relative error of the fit."""
    chosen = (frequency >= low * 0.999) & (frequency <= high * 1.001)
    if chosen.sum() < zeros + poles + 3:
        raise FitError(f"{int(chosen.sum())} points between {low:g} and {high:g} Hz, too few for the fit")
    scale = high
    s = 1j * frequency[chosen] / scale
    h = response[chosen]
    if np.any(h == 0):
        raise FitError("the response is zero inside the fitted band")

    # Columns for b0..bm, then a1..an, with D = 1 + a1 s + ... + an s^n
    numerator_columns = np.stack([s ** k for k in range(zeros + 1)], axis=1)
    denominator_columns = np.stack([-h * s ** k for k in range(1, poles + 1)], axis=1)
    matrix = np.concatenate([numerator_columns, denominator_columns], axis=1)
    weight = 1 / np.abs(h)
    previous = np.ones_like(h)
    coefficients = None
    for _ in range(iterations):
        scaled = weight / np.abs(previous)
        rows = matrix * scaled[:, None]
        target = h * scaled
        stacked = np.concatenate([rows.real, rows.imag])
        goal = np.concatenate([target.real, target.imag])
        solution, *_ = np.linalg.lstsq(stacked, goal, rcond=None)
        if not np.all(np.isfinite(solution)):
            raise FitError("the fit did not converge")
        current = 1 + sum(solution[zeros + k] * s ** k for k in range(1, poles + 1))
        if coefficients is not None and np.max(np.abs(solution - coefficients)) < 1e-12:
            coefficients = solution
            previous = current
            break
        coefficients = solution
        previous = current
    numerator = coefficients[:zeros + 1]
    denominator = np.concatenate([[1.0], coefficients[zeros + 1:]])
    model = np.polyval(numerator[::-1], s) / np.polyval(denominator[::-1], s)
    error = float(np.sqrt(np.mean(np.abs(model / h - 1) ** 2)))
    return numerator, denominator, scale, error


def dominant_pair(denominator, scale):
    """f0 in Hz and Q of the complex pole pair nearest the origin."""
    roots = np.roots(denominator[::-1]) * scale
    pairs = [root for root in roots if root.imag > 1e-6 * abs(root)]
    if not pairs:
        raise FitError("the fitted response has no complex pole pair")
    pole = min(pairs, key=abs)
    if pole.real >= 0:
        raise FitError("the dominant pole pair is not in the left half-plane")
    return abs(pole), abs(pole) / (-2 * pole.real)


def pole_q(frequency, response, start=START, span=SPAN):
    """Q and f0 of the dominant pole pair, with f-3dB, the fit error and the record readings.

    The fit takes the lowest order of ORDERS that leaves less than FIT_ERROR_MAX rms, because a
    fit short of the response's order biases the pair (one zero and three poles leave 1.6% on the
    section at slow, code 0, and read its Q 0.014 low)."""
    f3db = corner_frequency(frequency, response, start)
    tried = []
    for zeros, poles in ORDERS:
        _, denominator, scale, error = fit(frequency, response, start, span * f3db, zeros, poles)
        tried.append(f"{zeros}/{poles}: {error * 100:.3g}%")
        if error <= FIT_ERROR_MAX:
            break
    else:
        raise FitError(f"no fit leaves less than {FIT_ERROR_MAX * 100:g}% rms ({', '.join(tried)})")
    f0, q = dominant_pair(denominator, scale)
    gain = np.abs(response)
    base = np.interp(math.log(start), np.log(frequency), gain)
    return {"q": q, "f0": f0, "f3db": f3db, "fit_error": error, "poles": poles,
            "q90": ninety_degree_reading(frequency, response, start),
            "peak_db": 20 * math.log10(float(np.max(gain)) / base)}


def magnitude_pole_q(frequency, response, start=START, span=SPAN, zeros=2, poles=4,
                     iterations=ITERATIONS):
    """f0 and Q of the dominant pole pair from the magnitude alone, a check on the complex fit.

    |H|^2 is fitted as A(x)/B(x) in x = (f/scale)^2, and the poles are the left half-plane roots
    of B(-s^2)."""
    f3db = corner_frequency(frequency, response, start)
    high = span * f3db
    chosen = (frequency >= start * 0.999) & (frequency <= high * 1.001)
    if chosen.sum() < zeros + poles + 3:
        raise FitError("too few points for the magnitude fit")
    x = (frequency[chosen] / high) ** 2
    power = np.abs(response[chosen]) ** 2
    matrix = np.concatenate([np.stack([x ** k for k in range(zeros + 1)], axis=1),
                             np.stack([-power * x ** k for k in range(1, poles + 1)], axis=1)], axis=1)
    previous = np.ones_like(x)
    for _ in range(iterations):
        scaled = 1 / (power * np.abs(previous))
        solution, *_ = np.linalg.lstsq(matrix * scaled[:, None], power * scaled, rcond=None)
        if not np.all(np.isfinite(solution)):
            raise FitError("the magnitude fit did not converge")
        previous = 1 + sum(solution[zeros + k] * x ** k for k in range(1, poles + 1))
    denominator = np.concatenate([[1.0], solution[zeros + 1:]])
    roots = [-np.sqrt(-complex(root)) for root in np.roots(denominator[::-1])]
    roots = [root if root.real < 0 else -root for root in roots]
    pairs = [root for root in roots if abs(root.imag) > 1e-6 * abs(root)]
    if not pairs:
        raise FitError("the magnitude fit has no complex pole pair")
    pole = min(pairs, key=abs) * high
    return abs(pole), abs(pole) / (-2 * pole.real)


def measure(folder, codes, stem="lowpass"):
    """Figures of every code, in code order, from stem0.dat to stem{codes-1}.dat in folder."""
    if codes < 1:
        raise FitError("no code to measure")
    return [pole_q(*read_response(Path(folder) / f"{stem}{code}.dat")) for code in range(codes)]


def extremes(figures, key="q"):
    """The least and the greatest value of key over the codes, with the code of each."""
    if not figures:
        raise FitError("no figures")
    pairs = [(row[key], code) for code, row in enumerate(figures)]
    return min(pairs), max(pairs)


def main(argv=None):
    parser = argparse.ArgumentParser(description="pole Q of each code's lowpass response")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--codes", type=int, default=8)
    parser.add_argument("--stem", default="lowpass")
    arguments = parser.parse_args(argv)
    try:
        figures = measure(arguments.dir, arguments.codes, arguments.stem)
        (least, least_code), (greatest, greatest_code) = extremes(figures)
    except FitError as error:
        print(f"polefit: {error}", file=sys.stderr)
        return 1

    # Print one line of figures per code, then the extremes for the record
    for code, row in enumerate(figures):
        print(f"fit code {code}")
        print(f"q = {row['q']:.5f}")
        print(f"f0_mhz = {row['f0'] / 1e6:.4f}")
        print(f"fit_error_pct = {row['fit_error'] * 100:.5f}")
        print(f"fit_poles = {row['poles']}")
    print(f"q_least = {least:.5f}")
    print(f"q_least_code = {least_code}")
    print(f"q_greatest = {greatest:.5f}")
    print(f"q_greatest_code = {greatest_code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
