# Bench figures from signoff sim, for tests

import csv
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def have_signoff():
    return shutil.which("signoff") is not None and shutil.which("ngspice") is not None


def simulate_all(config, benches, out, corner="tt", defines=(), at=()):
    """Run benches of config on the schematic; return {row: [values in printed order]} from values.csv."""
    if not have_signoff():
        raise RuntimeError("signoff or ngspice is not on PATH")
    command = ["signoff", "sim", str(config), *benches, "--schematic", "--corner", corner, "--out", str(out)]
    for define in defines:
        command += ["-D", define]
    for setting in at:
        command += ["--at", setting]
    print("running", " ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=900)
    print(done.stdout[-3000:], done.stderr[-2000:], flush=True)
    table = Path(out) / "spec" / "values.csv"
    if done.returncode != 0 or not table.is_file():
        raise RuntimeError(f"signoff sim failed (exit {done.returncode}); no {table}")
    with open(table, newline="") as handle:
        rows = list(csv.DictReader(handle))
    values = {}
    where = " ".join([corner, *at])
    for row in rows:
        if row.get("where") != where:
            continue
        values.setdefault(row["row"], []).append(float(row["value"]))
    return values


def simulate(config, benches, out, corner="tt", defines=(), at=()):
    """As simulate_all, for rows that print one value."""
    values = simulate_all(config, benches, out, corner, defines, at)
    single = {}
    for name, found in values.items():
        if len(found) != 1:
            raise RuntimeError(f"row {name} has {len(found)} values, expected one")
        single[name] = found[0]
    return single
