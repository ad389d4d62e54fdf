"""Closed-loop plateau transients of the regulator core."""

import math
import os
import re
import resource
import subprocess

from model.trim import code_bits

LOAD_DELAY_S = 40e-6

TRIM_TEMP = 27
TRIM_RAIL = 2.4
TRIM_LOAD = 1e-3

# Output error moves monotonically with rail and load, so a hold keeps the
# ends and the trim point of each range.
RAILS = (1.8, 2.4, 3.3)
LOADS = (0.0, 1e-3, 3e-3)
SWEEP_POINTS = len(RAILS) * len(LOADS)
TEMPS = (0, 27, 85)
MIN_BIAS_A = 0.2e-6

# Every run starts powered down and steps through plateaus in time, because
# an operating point of the extracted core can fail even with gmin stepping.
RISE_S = 5e-6
RISE_RETRIES_S = (8e-6, 13e-6)
START_S = 80e-6
PLATEAU_S = 25e-6
EDGE_S = 2e-6
MAX_STEP_S = 1e-6
SETTLE_WINDOW_S = 5e-6
SETTLE_V = 20e-6
STALL = re.compile(r"Timestep too small; time = ([-+0-9.eE]+)")


class BenchError(Exception):
    pass


class TransientStopped(BenchError):
    pass


def signoff_paths():
    """Header, netlist and run folder that signoff gives a command bench."""
    paths = [os.environ.get(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")]
    if not all(paths):
        raise BenchError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set")
    return paths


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


def describe(label):
    """Temperature, rail and load of a sweep label such as t85_13."""
    temp, index = label[1:].split("_")
    rail, load = sweep_point(int(index))
    return f"{temp} C, {rail:.1f} V, {load * 1e3:g} mA"


def plateau_ends(count):
    """End time of each plateau; the first one also holds the start-up."""
    return [START_S + index * PLATEAU_S for index in range(count)]


def pwl(values, initial, first_edge, first_rise):
    """PWL source that holds one value a plateau, with a breakpoint at every plateau end."""
    ends = plateau_ends(len(values))
    corners = [(0.0, initial)]
    if first_edge > 0:
        corners.append((first_edge, initial))
    corners.append((first_edge + first_rise, values[0]))
    corners.append((ends[0], values[0]))
    for index in range(1, len(values)):
        corners.append((ends[index - 1] + EDGE_S, values[index]))
        corners.append((ends[index], values[index]))
    return "pwl(" + " ".join(f"{time:.9g} {value:.9g}" for time, value in corners) + ")"


def circuit(header, netlist, plateaus, rise=RISE_S, klu=True):
    """Bench deck for plateaus of (code, rail, load), from a powered-down start."""
    rails = [rail for _, rail, _ in plateaus]
    loads = [load for _, _, load in plateaus]
    lines = ["* regulator plateaus", f".include {header}", f".include {netlist}", ""]

    # KLU factors the extracted core's coupled matrix many times faster, and
    # these runs start from uic, so they need no operating point.
    if klu:
        lines += [".option klu", ""]
    lines += [
        f"vrail rail_source 0 {pwl(rails, 0.0, 0.0, rise)}",
        "rrail rail_source VRECT 1",
        "ren VRECT EN 10k",
        "vref vref_source 0 {vref}",
        "rref vref_source VREF 1k",
        "vibias IBAMP_BIAS IBAMP 0",
        "xbias VRECT EN IBAMP_BIAS IBPG BIASOK 0 bias",
        "ripg VRECT IBPG 1meg",
        "xcore VRECT VOUT FB FB GATE GATE VREF EN IBAMP T4 T3 T2 T1 T0 0 regulator_core",
        "cload VOUT 0 1n",
        f"iload VOUT 0 {pwl(loads, 0.0, LOAD_DELAY_S, EDGE_S)}",
    ]

    # drive each trim pin to VOUT or ground
    levels = list(zip(*(code_bits(code) for code, _, _ in plateaus)))
    for bit, pin_levels in zip((4, 3, 2, 1, 0), levels):
        lines.append(f"vlevel{bit} LEVEL{bit} 0 {pwl(pin_levels, pin_levels[0], 0.0, EDGE_S)}")
        lines.append(f"btrim{bit} T{bit} 0 v = v(VOUT) * v(LEVEL{bit})")
    return lines


def transient(name, temp, count):
    stop = plateau_ends(count)[-1]
    return [
        f"option temp={temp}",
        f"tran {EDGE_S / 10:g} {stop:.9g} 0 {MAX_STEP_S:g} uic",
        f"wrdata {name}.dat v(VOUT) i(vibias)",
    ]


def read_table(text, name, columns=3):
    """Rows of a wrdata file, by default time, VOUT and bias current."""
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] == "time":
            continue
        try:
            row = tuple(float(field) for field in fields)
        except ValueError:
            raise BenchError(f"garbled line in {name}: {line.strip()}")
        if len(row) != columns or not all(math.isfinite(value) for value in row):
            raise BenchError(f"garbled line in {name}: {line.strip()}")
        rows.append(row)
    if not rows:
        raise BenchError(f"{name} holds no waveform")
    return rows


def plateau_values(rows, ends):
    """VOUT at the end of each plateau, checked for settling and a running bias."""
    if rows[-1][0] < ends[-1] * (1 - 1e-9):
        raise TransientStopped(f"the transient stopped at {rows[-1][0]:.4g} s of {ends[-1]:.4g} s")
    values = []
    for index, end in enumerate(ends):
        window = [row for row in rows if end - SETTLE_WINDOW_S <= row[0] <= end * (1 + 1e-12)]
        if len(window) < 2 or abs(window[-1][0] - end) > 1e-12:
            raise BenchError(f"no time point at the end of plateau {index}")
        vouts = [row[1] for row in window]
        drift = max(vouts) - min(vouts)
        if drift > SETTLE_V:
            raise BenchError(f"plateau {index} has not settled ({drift * 1e6:.1f} uV in its last {SETTLE_WINDOW_S * 1e6:g} us)")
        ibias = window[-1][2]
        if abs(ibias) < MIN_BIAS_A:
            raise BenchError(f"bias not running at plateau {index} ({ibias:.3g} A)")
        values.append(window[-1][1])
    return values


def run_deck(lines, work, name):
    path = os.path.join(work, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n.endc\n.end\n")
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    result = subprocess.run(["ngspice", "-b", path], cwd=work, capture_output=True, text=True)
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    with open(os.path.join(work, f"{name}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stderr.lower():
        raise BenchError(f"ngspice failed on {name}, see {name}.log")
    return seconds


def klu_stalled(work, deck):
    """True if the deck's log shows the time step collapsing within the first 10 ns."""
    with open(os.path.join(work, f"{deck}.log")) as handle:
        for line in handle:
            match = STALL.search(line)
            if match:
                return float(match.group(1)) < 10e-9
    return False


def run_plateaus(header, netlist, work, name, plateaus, temps):
    """VOUT at each plateau end at each temperature, each from its own powered-down start."""
    ends = plateau_ends(len(plateaus))
    values = {}
    seconds = 0.0
    pending = list(temps)

    # Rerun a temperature whose start-up stopped with a collapsed time step on a
    # slower rail ramp, because such a stop depends on the ramp and not on the core.
    for attempt, rise in enumerate((RISE_S,) + RISE_RETRIES_S):
        control = [".control", "save VOUT vibias#branch", "set wr_singlescale", "set wr_vecnames"]
        for temp in pending:
            control += transient(f"{name}_t{temp}", temp, len(plateaus))
            path = os.path.join(work, f"{name}_t{temp}.dat")
            if os.path.exists(path):
                os.remove(path)
        deck = name if attempt == 0 else f"{name}_retry{attempt}"
        try:
            seconds += run_deck(circuit(header, netlist, plateaus, rise) + control, work, deck)
        except BenchError:
            # Run the deck again on the default solver if KLU stalled in the first
            # nanoseconds of the start, which happens on some extracted matrices.
            if not klu_stalled(work, deck):
                raise
            print(f"{deck}: KLU stalled at the start, rerun on the default solver", flush=True)
            deck += "_sparse"
            seconds += run_deck(circuit(header, netlist, plateaus, rise, klu=False) + control, work, deck)
        stopped = []
        for temp in pending:
            path = os.path.join(work, f"{name}_t{temp}.dat")
            if not os.path.exists(path):
                raise BenchError(f"ngspice wrote no {name}_t{temp}.dat, see {deck}.log")
            with open(path) as handle:
                rows = read_table(handle.read(), f"{name}_t{temp}.dat")
            try:
                values[temp] = plateau_values(rows, ends)
            except TransientStopped as error:
                print(f"{name} at {temp} C: {error} with a {rise * 1e6:g} us rail ramp", flush=True)
                stopped.append(temp)
            except BenchError as error:
                raise BenchError(f"{name} at {temp} C: {error}")
        pending = stopped
        if not pending:
            return values, seconds
    raise BenchError(f"{name} at {', '.join(f'{temp} C' for temp in pending)}: the transient stopped on every rail ramp")
