#!/usr/bin/env python3
"""Trim search and hold across supply, temperature and load."""

import os
import re
import subprocess
import sys

TARGET_V = 1.200
TRIM_TEMP = 27
TRIM_RAIL = 2.4
TRIM_LOAD = 1e-3
RAILS = (1.8, 2.1, 2.4, 2.7, 3.0, 3.3)
LOADS = (0.0, 1e-3, 2e-3, 3e-3)
SWEEP_POINTS = len(RAILS) * len(LOADS)
TEMPS = (0, 27, 85)
CODES = range(-16, 16)
ENDS = (-16, 0, 15)
MIN_BIAS_A = 0.2e-6
REPEAT_TOLERANCE_V = 1e-6

POINT = re.compile(r"^point (\S+) vout=(\S+) ibias=(\S+)\s*$")
SWEEP = re.compile(r"^sweep (\S+) vout=(\S+) ibias=(\S+)\s*$")


class BenchError(Exception):
    pass


def sweep_point(step):
    """Rail and load at a step of the sweep, which runs the rail up and down in turn at each load."""
    if not 0 <= step < SWEEP_POINTS:
        raise BenchError(f"sweep step {step} is outside 0..{SWEEP_POINTS - 1}")
    load_index, position = divmod(step, len(RAILS))
    if load_index % 2:
        position = len(RAILS) - 1 - position
    return RAILS[position], LOADS[load_index]


def trim_step():
    """Sweep step of the trim point."""
    for step in range(SWEEP_POINTS):
        rail, load = sweep_point(step)
        if abs(rail - TRIM_RAIL) < 1e-9 and abs(load - TRIM_LOAD) < 1e-12:
            return step
    raise BenchError("the trim point is not on the sweep grid")


def code_bits(code):
    """Five TRIM pin levels (TRIM4 first) of a two's complement code."""
    if code not in CODES:
        raise BenchError(f"code {code} is outside -16..15")
    value = code & 0x1F
    return [(value >> bit) & 1 for bit in (4, 3, 2, 1, 0)]


def estimate_code(table, target=TARGET_V):
    """Code that the measured range ends put nearest the target."""
    low, middle, high = (table[code] for code in ENDS)
    if target >= middle:
        slope = (high - middle) / (ENDS[2] - ENDS[1])
    else:
        slope = (middle - low) / (ENDS[1] - ENDS[0])
    if slope <= 0:
        raise BenchError(f"the output does not rise with the code ({low:.5f}, {middle:.5f}, {high:.5f} V)")
    estimate = round((target - middle) / slope)
    return int(min(max(estimate, CODES[0]), CODES[-1]))


def pick_code(table, target=TARGET_V):
    """Code whose output lies nearest the target; a tie goes to the lower code."""
    if not table:
        raise BenchError("empty trim table")
    best = None
    for code, vout in sorted(table.items()):
        error = abs(vout - target)
        if best is None or error < best[1]:
            best = (code, error)
    return best[0]


def worst_error_pct(values, target=TARGET_V):
    """Largest output error in percent of the target."""
    if not values:
        raise BenchError("no sweep points")
    return max(abs(v - target) for v in values) / target * 100.0


def parse_lines(text, pattern, expected):
    """Values that the deck printed, checked for count, numbers and a running bias."""
    points = []
    for line in text.splitlines():
        match = pattern.match(line.strip())
        if not match:
            continue
        label, vout, ibias = match.groups()
        try:
            vout, ibias = float(vout), float(ibias)
        except ValueError:
            raise BenchError(f"garbled line: {line.strip()}")
        if abs(ibias) < MIN_BIAS_A:
            raise BenchError(f"bias not running at {label} ({ibias:.3g} A)")
        points.append((label, vout))
    if len(points) != expected:
        raise BenchError(f"expected {expected} values, got {len(points)}")
    return points


def step_terms():
    """Load index, position and direction of v(STEP) as B-source terms."""
    count = len(RAILS)
    load = f"floor(v(STEP) / {count} + 1e-3)"
    position = f"(v(STEP) - {count} * {load})"
    odd = f"({load} - 2 * floor({load} / 2 + 1e-3))"
    return load, position, odd


def rail_expression():
    """Rail of v(STEP), on an even grid from the first rail."""
    load, position, odd = step_terms()
    index = f"({position} + {odd} * ({len(RAILS) - 1} - 2 * {position}))"
    step = RAILS[1] - RAILS[0]
    return f"{RAILS[0]} + {step:g} * {index}"


def load_expression():
    """Load current of v(STEP), on an even grid from zero."""
    load, _, _ = step_terms()
    return f"{LOADS[1]:g} * {load}"


def circuit(header, netlist):
    lines = ["* trim bench", f".include {header}", f".include {netlist}", ""]
    lines += [
        f"vstep STEP 0 {trim_step()}",
        f"brail rail_source 0 v = {rail_expression()}",
        "rrail rail_source VRECT 1",
        "ren VRECT EN 10k",
        "vref vref_source 0 {vref}",
        "rref vref_source VREF 1k",
        "vibias IBAMP_BIAS IBAMP 0",
        "xbias VRECT EN IBAMP_BIAS IBPG BIASOK 0 bias",
        "ripg VRECT IBPG 1meg",
        "xcore VRECT VOUT FB FB GATE GATE VREF EN IBAMP T4 T3 T2 T1 T0 0 regulator_core",
        "cload VOUT 0 1n",
        f"bload VOUT 0 i = {load_expression()}",
    ]
    for bit in range(5):
        lines.append(f"rhigh{bit} VOUT T{bit} 1e12")
        lines.append(f"rlow{bit} T{bit} 0 1k")
    return lines


def set_code(code):
    commands = []
    for bit, level in zip((4, 3, 2, 1, 0), code_bits(code)):
        commands.append(f"alter rhigh{bit} = {'1k' if level else '1e12'}")
        commands.append(f"alter rlow{bit} = {'1e12' if level else '1k'}")
    return commands


def trim_point():
    return [f"option temp={TRIM_TEMP}", f"alter vstep dc={trim_step()}"]


def measure(label):
    return ["op", f'echo "point {label} vout=$&v(VOUT) ibias=$&i(vibias)"']


def sweep(temp):
    return [
        f"option temp={temp}",
        f"dc vstep 0 {SWEEP_POINTS - 1} 1",
        "let index = 0",
        "while index < length(v(VOUT))",
        "  let vout_point = v(VOUT)[index]",
        "  let ibias_point = i(vibias)[index]",
        f'  echo "sweep t{temp}_$&index vout=$&vout_point ibias=$&ibias_point"',
        "  let index = index + 1",
        "end",
    ]


def describe(label):
    """Temperature, rail and load of a sweep label such as t85_13."""
    temp, index = label[1:].split("_")
    rail, load = sweep_point(int(index))
    return f"{temp} C, {rail:.1f} V, {load * 1e3:g} mA"


def run_deck(lines, work, name):
    path = os.path.join(work, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", path], cwd=work, capture_output=True, text=True, timeout=600)
    with open(os.path.join(work, f"{name}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stderr.lower():
        raise BenchError(f"ngspice failed on {name}, see {name}.log")
    return result.stdout


def measure_codes(base, work, name, codes):
    control = [".control"] + trim_point()
    for code in codes:
        control += set_code(code) + measure(f"code{code}")
    points = parse_lines(run_deck(base + control, work, name), POINT, len(codes))
    return {code: vout for code, (_, vout) in zip(codes, points)}


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    work = os.environ.get("SIGNOFF_DIR")
    if not (header and netlist and work):
        raise BenchError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set")
    base = circuit(header, netlist)

    # measure the range ends at the trim point
    print(f"trim search at {TRIM_TEMP} C, {TRIM_RAIL} V, {TRIM_LOAD * 1e3:g} mA", flush=True)
    table = measure_codes(base, work, "ends", ENDS)
    print(f"untrimmed_error_pct = {abs(table[0] - TARGET_V) / TARGET_V * 100:.4f}")

    # measure around the estimate and pick
    estimate = estimate_code(table)
    near = [code for code in (estimate - 1, estimate, estimate + 1) if code in CODES and code not in table]
    if near:
        table.update(measure_codes(base, work, "near", near))
    code = pick_code(table)
    print(f"trim_code = {code}", flush=True)

    # hold the code over rail, load and temperature
    control = [".control"] + set_code(code) + trim_point() + measure("repeat")
    for temp in TEMPS:
        control += sweep(temp)
    output = run_deck(base + control, work, "sweep")
    repeat = parse_lines(output, POINT, 1)[0][1]
    if abs(repeat - table[code]) > REPEAT_TOLERANCE_V:
        raise BenchError("the sweep run did not repeat the search run's mismatch sample")
    points = parse_lines(output, SWEEP, SWEEP_POINTS * len(TEMPS))
    worst = max(points, key=lambda point: abs(point[1] - TARGET_V))
    print(f"worst sweep point: {describe(worst[0])}, {worst[1]:.5f} V")
    print(f"error_pct = {worst_error_pct([vout for _, vout in points]):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, subprocess.TimeoutExpired, OSError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
