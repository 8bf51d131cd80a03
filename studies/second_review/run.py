#!/usr/bin/env python3
"""Second review studies at one corner"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
LIMITS = ROOT / "signoff" / "primitives.limits.toml"
MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
DECKS = ("bank_taps.sp", "vcm_loading.sp")
CODES = range(8)
VARIANTS = ("plain", "return", "buffer")
ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|"
                   r"unable to open|undefined parameter|no such command|failed!?\s*$|=\s*failed", re.I | re.M)
FIGURE = re.compile(r"^\s*([a-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)\s*$", re.I | re.M)


class StudyError(RuntimeError):
    pass


def corners(path=LIMITS):
    table = tomllib.loads(Path(path).read_text())
    return {row["name"]: row for row in table.get("corner", [])}


def tap_limit(path=LIMITS):
    table = tomllib.loads(Path(path).read_text())
    for row in table.get("spec", []):
        if row.get("name") == "rppd_taps":
            return float(row["max"])
    raise StudyError(f"no rppd_taps row in {path}")


def corner_lib(corner, pdk_root):
    folder = f"{pdk_root}/{MODELS}"
    return "\n".join([f"* corner {corner['name']}",
                      f".lib {folder}/cornerMOSlv.lib mos_{corner['process']}",
                      f".lib {folder}/cornerRES.lib res_{corner['res']}",
                      f".lib {folder}/cornerCAP.lib cap_{corner['cap']}",
                      f".temp {corner['temp']}",
                      f".param vdd={corner['vdd']}", ""])


def figures(log):
    errors = [match.group(0).strip() for match in ERROR.finditer(log)]
    if errors:
        raise StudyError("ngspice: " + "; ".join(errors[:3]))
    if "No. of Data Rows" not in log:
        raise StudyError("the deck ran no analysis")
    found = {}
    for name, value in FIGURE.findall(log):
        number = float(value)
        if not math.isfinite(number):
            raise StudyError(f"{name} is not a finite number")
        found[name.lower()] = number
    return found


def need(found, names):
    missing = [name for name in names if name not in found]
    if missing:
        raise StudyError("missing figures: " + ", ".join(missing))
    return [found[name] for name in names]


def tap_errors(resistances, units):
    """Relative error of R_k/R_0 against N_k/N_0, in percent, for every code."""
    if len(resistances) != len(units) or len(units) < 2:
        raise StudyError("resistances and unit counts do not pair up")
    for value in (*resistances, *units):
        if not value > 0:
            raise StudyError(f"non-positive resistance or unit count: {value}")
    for count in units:
        if count != round(count):
            raise StudyError(f"unit count {count} is not a whole number")
    return [100 * ((resistance / resistances[0]) / (count / units[0]) - 1)
            for resistance, count in zip(resistances, units)]


def worst(errors):
    code = max(range(len(errors)), key=lambda index: abs(errors[index]))
    return code, errors[code]


def run_deck(deck, folder):
    shutil.copy(HERE / deck, folder / deck)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    (folder / deck).with_suffix(".log").write_text(log)
    if result.returncode != 0:
        raise StudyError(f"ngspice exited with {result.returncode} on {deck}")
    return figures(log)


def report_bank(found, limit):
    switch, unit = need(found, ["r_switch", "r_unit"])
    units = need(found, [f"units_{code}" for code in CODES])
    equal = need(found, [f"r_equal_{code}" for code in CODES])
    scaled = need(found, [f"r_scaled_{code}" for code in CODES])
    equal_errors, scaled_errors = tap_errors(equal, units), tap_errors(scaled, units)

    print(f"  switch 10 um / 0.13 um  {switch:8.1f} ohm")
    print(f"  rppd unit 1 um x 0.5 um {unit:8.1f} ohm")
    print(f"  R_0 from {units[0]:.0f} units and the switch {units[0] * unit + switch:8.1f} ohm, "
          f"string {equal[0]:8.1f} ohm")
    print("  code  units  R equal  R scaled  error equal %  error scaled %")
    for code in CODES:
        print(f"  {code:4d}  {units[code]:5.0f}  {equal[code]:7.1f}  {scaled[code]:8.1f}"
              f"  {equal_errors[code]:13.3f}  {scaled_errors[code]:14.3f}")
    for name, errors in (("equal", equal_errors), ("scaled", scaled_errors)):
        code, error = worst(errors)
        verdict = "meets" if abs(error) <= limit else "fails"
        print(f"  tap_error_{name}_pct = {abs(error):.3f}  (code {code}, limit {limit} %, {verdict})")


def report_vcm(found):
    (current,) = need(found, ["divider_current"])
    print(f"  divider current {current * 1e6:.2f} uA")
    print("  variant  vcm at 0 V  at -15 mV  at +15 mV  shift per mV of offset")
    for variant in VARIANTS:
        zero, low, high, shift = need(found, [f"{variant}_{name}" for name in ("zero", "low", "high", "shift")])
        print(f"  {variant:7s}  {zero:9.4f}  {low:9.4f}  {high:9.4f}  {shift:8.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner")
    args = parser.parse_args(argv)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise StudyError("PDK_ROOT is not set")
    table = corners()
    if args.corner not in table:
        raise StudyError(f"unknown corner {args.corner}; known: {', '.join(table)}")
    corner = table[args.corner]

    # Lay out the run folder
    folder = ROOT / "build" / "run" / "second_review" / args.corner
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    (folder / "corner.lib").write_text(corner_lib(corner, pdk_root))
    print(f"corner {args.corner}: mos {corner['process']}, res {corner['res']}, "
          f"{corner['vdd']} V, {corner['temp']} C, in {folder.relative_to(ROOT)}", flush=True)

    # Run both decks
    results = {}
    for deck in DECKS:
        print(f"running {deck}", flush=True)
        results[deck] = run_deck(deck, folder)

    print("bank_taps")
    report_bank(results["bank_taps.sp"], tap_limit())
    print("vcm_loading")
    report_vcm(results["vcm_loading.sp"])


if __name__ == "__main__":
    try:
        main()
    except (StudyError, subprocess.TimeoutExpired, OSError) as error:
        sys.exit(f"error: {error}")
