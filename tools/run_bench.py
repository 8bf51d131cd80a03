#!/usr/bin/env python3
# Bench runner for design work

import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "biquad.limits.toml"
MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                   r"Unable to open input file|^Too (few|many) parameters for subcircuit", re.M)
FAILED = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)|^(\w+) *= +failed *$", re.I | re.M)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)


class BenchError(RuntimeError):
    pass


def corners(path=LIMITS):
    table = tomllib.loads(Path(path).read_text())
    return {row["name"]: row for row in table.get("corner", [])}


def header(corner, pdk_root):
    folder = f"{pdk_root}/{MODELS}"
    return [f".lib {folder}/cornerMOSlv.lib mos_{corner['process']}",
            f".lib {folder}/cornerRES.lib res_{corner['res']}",
            f".lib {folder}/cornerCAP.lib cap_{corner['cap']}",
            f".temp {corner['temp']}"]


def compose(deck_text, corner, netlist, pdk_root):
    lines = deck_text.splitlines()
    if not lines or lines[0].startswith("."):
        raise BenchError("the deck has no title line")
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    for line in body:
        if re.match(r"\s*\.lib\s", line, re.I):
            raise BenchError(f"the deck loads models of its own: {line.strip()}")
    return "\n".join([lines[0], *header(corner, pdk_root), f'.include "{netlist}"', *body,
                      f".param vdd={corner['vdd']}", ".end", ""])


def figures(log):
    """The 'name = number' lines of a log, after its errors and failed measures are ruled out."""
    errors = [line.strip() for line in log.splitlines() if ERROR.search(line)]
    if errors:
        raise BenchError("ngspice: " + "; ".join(errors[:3]))
    failed = [next(filter(None, match.groups())) for match in FAILED.finditer(log)]
    if failed:
        raise BenchError("failed measure: " + ", ".join(failed))
    if "Doing analysis at TEMP" not in log and "No. of Data Rows" not in log:
        raise BenchError("the deck ran no analysis")
    found = {}
    for name, value in FIGURE.findall(log):
        found[name.lower()] = float(value)
    return found


def run(bench, corner_name, netlist, out=None, limits=LIMITS):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    table = corners(limits)
    if corner_name not in table:
        raise BenchError(f"unknown corner {corner_name}; known: {', '.join(table)}")
    bench, netlist = Path(bench).resolve(), Path(netlist).resolve()
    for path in (bench, netlist):
        if not path.is_file():
            raise BenchError(f"no file {path}")

    folder = Path(out) if out else ROOT / "build" / "run" / f"{bench.stem}_{netlist.stem}_{corner_name}"
    folder.mkdir(parents=True, exist_ok=True)
    init = Path(pdk_root, "ihp-sg13g2/libs.tech/ngspice/.spiceinit").read_text()
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n" + init)
    deck = folder / "deck.sp"
    deck.write_text(compose(bench.read_text(), table[corner_name], netlist, pdk_root))

    env = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env, capture_output=True, text=True, timeout=1800)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode}; see {folder / 'run.log'}")
    return figures(log)


def main():
    parser = argparse.ArgumentParser(description="Run one bench deck at one corner and print its figures.")
    parser.add_argument("bench")
    parser.add_argument("corner")
    parser.add_argument("netlist")
    parser.add_argument("--out", help="run folder (default build/run/BENCH_NETLIST_CORNER)")
    args = parser.parse_args()
    print(f"running {args.bench} at {args.corner} with {args.netlist}", file=sys.stderr)
    try:
        values = run(args.bench, args.corner, args.netlist, args.out)
    except (BenchError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
