#!/usr/bin/env python3
"""Production trim and hold across supply, temperature and load."""

import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model.plateaus import (  # noqa: E402
    SWEEP_POINTS,
    TEMPS,
    TRIM_LOAD,
    TRIM_RAIL,
    TRIM_TEMP,
    BenchError,
    describe,
    run_plateaus,
    signoff_paths,
    sweep_point,
    trim_step,
)
from model.trim import TARGET_V  # noqa: E402

TRIM_SCRIPT = os.path.join(ROOT, "model", "trim.py")


def worst_point(points, target=TARGET_V):
    """Label and output of the point farthest from the target; a tie goes to the first."""
    if not points:
        raise BenchError("no sweep points")
    worst = points[0]
    for point in points[1:]:
        if abs(point[1] - target) > abs(worst[1] - target):
            worst = point
    return worst


def worst_error_pct(values, target=TARGET_V):
    """Largest output error in percent of the target."""
    if not values:
        raise BenchError("no sweep points")
    return max(abs(v - target) for v in values) / target * 100.0


def production_trim(work, name, arguments, vout):
    """Output lines and exit status of the production trim script on one measurement."""
    path = os.path.join(work, f"{name}.txt")
    with open(path, "w") as handle:
        handle.write(f"# VOUT in volts at {TRIM_TEMP} C, {TRIM_RAIL} V, {TRIM_LOAD * 1e3:g} mA\n{vout:.9f}\n")
    result = subprocess.run([sys.executable, TRIM_SCRIPT, *arguments, path], capture_output=True, text=True)
    for line in (result.stdout + result.stderr).splitlines():
        print(f"  trim.py {arguments[0]}: {line}", flush=True)
    return result.stdout.splitlines(), result.returncode


def field(lines, key):
    for line in lines:
        name, _, value = line.partition(" = ")
        if name == key:
            return value
    raise BenchError(f"the production trim script printed no '{key} = '")


def main():
    header, netlist, work = signoff_paths()

    # measure the output at code 0 at the trim point
    print(f"measuring code 0 at {TRIM_TEMP} C, {TRIM_RAIL} V, {TRIM_LOAD * 1e3:g} mA", flush=True)
    values, seconds = run_plateaus(header, netlist, work, "code0", [(0, TRIM_RAIL, TRIM_LOAD)], [TRIM_TEMP])
    untrimmed = values[TRIM_TEMP][0]
    print(f"code0: {untrimmed:.6f} V ({seconds:.1f} s CPU)", flush=True)
    print(f"untrimmed_error_pct = {abs(untrimmed - TARGET_V) / TARGET_V * 100:.4f}")

    # pick the code as the tester does
    lines, status = production_trim(work, "code0", ["pick"], untrimmed)
    if status != 0:
        raise BenchError(f"the production trim script failed on code 0 (exit {status})")
    code = int(field(lines, "code"))
    print(f"trim_code = {code}", flush=True)

    # hold the code over rail, load and temperature
    plateaus = [(code, *sweep_point(step)) for step in range(SWEEP_POINTS)]
    print(f"holding code {code} over {SWEEP_POINTS} points at {', '.join(f'{temp} C' for temp in TEMPS)}", flush=True)
    values, seconds = run_plateaus(header, netlist, work, "sweep", plateaus, TEMPS)

    # verify at the trim point as the tester does
    verified = values[TRIM_TEMP][trim_step()]
    lines, status = production_trim(work, "verify", ["verify", str(code)], verified)
    if status not in (0, 1):
        raise BenchError(f"the production trim script failed on the verification (exit {status})")
    print(f"verify_pass = {1 if status == 0 else 0}")

    points = [(f"t{temp}_{step}", values[temp][step]) for temp in TEMPS for step in range(SWEEP_POINTS)]
    worst = worst_point(points)
    print(f"sweep: {seconds:.1f} s CPU, worst point {describe(worst[0])}, {worst[1]:.6f} V", flush=True)
    print(f"error_pct = {worst_error_pct([vout for _, vout in points]):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
