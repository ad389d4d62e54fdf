"""Trim ladder ratio at every code."""

import math
import os
import sys

from model.plateaus import TRIM_TEMP, BenchError, read_table, run_deck, signoff_paths
from model.trim import CODES, DEFAULT_TABLE, TARGET_V, TrimError, code_bits, load_table

FORCED_VOUT_V = 1.2
TABLE_NAME = "step_table.csv"
START_S = 30e-6
STEP_S = 0.5e-6
EDGE_S = 10e-9
SETTLE_WINDOW_S = 0.2e-6
SETTLE_V = 10e-6

# Hold each code for 2 us when VOUT steps with the codes, because Cc carries
# VOUT into the disabled amplifier, whose slow internal nodes lag the staircase
# and pull FB. At 0.5 us a code that lag tilted the table by 0.02 mV at its ends.
OWN_LEVEL_STEP_S = 2e-6


def max_time_step(step=STEP_S):
    """A tenth of a code's step, but no more than half the settling window."""
    return min(step / 10, SETTLE_WINDOW_S / 2)


def code_ends(step=STEP_S):
    """Time at which each code's step ends and the next edge begins."""
    return [START_S + (index + 1) * step for index in range(len(CODES))]


def staircase(values, initial, step=STEP_S):
    """PWL that holds one value a code, with 10 ns edges at the code ends."""
    ends = code_ends(step)
    corners = [(0.0, initial)]
    level = initial
    for value, end in zip(values, [START_S] + ends):
        corners += [(end, level), (end + EDGE_S, value)]
        level = value
    corners.append((ends[-1], level))
    return "pwl(" + " ".join(f"{time:.9g} {value:.9g}" for time, value in corners) + ")"


def forced_level(code, levels=None):
    return FORCED_VOUT_V if levels is None else levels[code]


def pin_source(bit, levels=None, step=STEP_S):
    """Trim pin held low or at the forced VOUT for each code in turn."""
    values = [forced_level(code, levels) * code_bits(code)[4 - bit] for code in CODES]
    return f"vtrim{bit} T{bit} 0 " + staircase(values, 0.0, step)


def output_source(levels=None, step=STEP_S):
    """VOUT forced at 1.2 V, or at each code's own level in step with the trim pins."""
    if levels is None:
        return f"vout VOUT 0 {FORCED_VOUT_V}"
    # Start at the first code's level, because after a 37 mV step of VOUT at
    # that code's edge FB did not settle within its step at ff_hot and 85 C.
    return "vout VOUT 0 " + staircase([levels[code] for code in CODES], levels[CODES[0]], step)


def deck(header, netlist, temps, levels=None, name="ladder", step=STEP_S):
    """Ladder of the core alone: amplifier disabled, pass device off and VOUT forced."""
    lines = [
        "* trim ladder alone",
        f".include {header}",
        f".include {netlist}",
        "",
        "* KLU factors the extracted core's matrix many times faster, and the run",
        "* starts from uic, so it needs no operating point.",
        ".option klu",
        "",
        "vrail VRECT 0 {vdd}",
        output_source(levels, step),
        "vref VREFSOURCE 0 {vref}",
        "rref VREFSOURCE VREF 1k",
        "ren EN 0 10k",
        "ribamp IBAMP 0 10meg",
        "xcore VRECT VOUT FB FB GATE VRECT VREF EN IBAMP T4 T3 T2 T1 T0 0 regulator_core",
        "",
        "* step the trim pins through every code",
    ]
    lines += [pin_source(bit, levels, step) for bit in (4, 3, 2, 1, 0)]
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames"]
    for temp in temps:
        lines += [
            f"option temp={temp}",
            f"tran {EDGE_S:g} {code_ends(step)[-1]:.9g} 0 {max_time_step(step):g} uic",
            f"wrdata {name}_t{temp}.dat v(FB)",
        ]
    return lines


def read_steps(text, name, step=STEP_S):
    """FB at the end of each code's step, checked for settling."""
    rows = read_table(text, name, columns=2)
    table = {}
    for code, end in zip(CODES, code_ends(step)):
        at_end = [fb for time, fb in rows if abs(time - end) < 1e-12]
        window = [fb for time, fb in rows if end - SETTLE_WINDOW_S <= time <= end + 1e-12]
        if not at_end or len(window) < 2:
            raise BenchError(f"{name} has no time point at the end of code {code}")
        if max(window) - min(window) > SETTLE_V:
            raise BenchError(f"FB has not settled at code {code} in {name}")
        if not at_end[-1] > 0:
            raise BenchError(f"FB is {at_end[-1]} V at code {code} in {name}")
        table[code] = at_end[-1]
    return table


def measure(header, netlist, work, temps, levels=None, name="ladder", step=STEP_S):
    """Ladder gain VOUT/FB at every code, for each temperature, with VOUT at 1.2 V or at the given level of each code."""
    if levels is not None and sorted(levels) != list(CODES):
        raise BenchError("a forced VOUT level is needed for every code")
    seconds = run_deck(deck(header, netlist, temps, levels, name, step), work, name)
    gains = {}
    for temp in temps:
        path = os.path.join(work, f"{name}_t{temp}.dat")
        if not os.path.exists(path):
            raise BenchError(f"ngspice wrote no {name}_t{temp}.dat, see {name}.log")
        with open(path) as handle:
            feedback = read_steps(handle.read(), f"{name}_t{temp}.dat", step)
        gains[temp] = {code: forced_level(code, levels) / fb for code, fb in feedback.items()}
    return gains, seconds


def ratios(gains):
    """Output at each code over the output at code 0."""
    return {code: gain / gains[0] for code, gain in sorted(gains.items())}


def own_levels(table):
    """Output at each code of a step table, with code 0 at the target."""
    if sorted(table) != list(CODES):
        raise BenchError("the step table needs a ratio for every code")
    for code, ratio in table.items():
        if not (math.isfinite(ratio) and 0.9 < ratio < 1.1):
            raise BenchError(f"ratio {ratio} at code {code} is not near 1")
    if abs(table[0] - 1.0) > 1e-9:
        raise BenchError(f"the ratio at code 0 is {table[0]}, not 1")
    return {code: TARGET_V * table[code] for code in CODES}


def table_error_v(measured, table):
    """Largest output difference between two step tables at the target."""
    return max(abs(measured[code] - table[code]) for code in CODES) * TARGET_V


def steps_v(table):
    return [(table[code + 1] - table[code]) * TARGET_V for code in CODES[:-1]]


def write_table(table, path, source):
    with open(path, "w") as handle:
        handle.write("# Production trim step table of jelvreg: output at each code over output at code 0,\n")
        handle.write(f"# from the trim ladder alone in the {source}, {TRIM_TEMP} C,\n")
        handle.write(f"# with VOUT and the high trim pins at each code's own output ({TARGET_V:.2f} V times its ratio at {FORCED_VOUT_V:.2f} V).\n")
        handle.write("# Generated by `make step-table` (model/ladder.py); not edited by hand.\n")
        handle.write("code,ratio\n")
        for code, ratio in table.items():
            handle.write(f"{code},{ratio:.9f}\n")


def main():
    header, netlist, work = signoff_paths()
    corner = os.environ.get("SIGNOFF_CORNER", "?")

    # measure the ladder with VOUT at 1.2 V for every code
    print(f"measuring the ladder alone at every code, {TRIM_TEMP} C, VOUT at {FORCED_VOUT_V} V", flush=True)
    fixed, fixed_seconds = measure(header, netlist, work, [TRIM_TEMP], name="ladder_fixed")
    first = ratios(fixed[TRIM_TEMP])
    print(f"  {fixed_seconds:.1f} s CPU, VOUT/FB {fixed[TRIM_TEMP][0]:.6f} at code 0", flush=True)

    # measure again at each code's own output
    # The first pass's levels lie within 0.6 mV of the codes' own outputs, and a
    # third pass moved the table by only 0.008 mV at tt, so two passes are run.
    print("measuring again with VOUT and the high pins at each code's own output", flush=True)
    gains, seconds = measure(header, netlist, work, [TRIM_TEMP], own_levels(first), step=OWN_LEVEL_STEP_S)
    measured = ratios(gains[TRIM_TEMP])
    moved = max(CODES, key=lambda code: abs(measured[code] - first[code]))
    print(f"  {seconds:.1f} s CPU, VOUT/FB {gains[TRIM_TEMP][0]:.6f} at code 0, "
          f"{(measured[moved] - first[moved]) * TARGET_V * 1e3:+.4f} mV against the first pass at code {moved:+d}", flush=True)
    print(f"ladder: {fixed_seconds + seconds:.1f} s CPU in all", flush=True)
    write_table(measured, os.path.join(work, TABLE_NAME), f"core netlist that signoff gives at corner {corner} (the extracted layout once drawn)")

    # compare with the production table
    table = load_table(DEFAULT_TABLE)
    steps = steps_v(measured)
    worst = max(CODES, key=lambda code: abs(measured[code] - table[code]))
    print(f"largest difference at code {worst}: {measured[worst]:.6f} against {table[worst]:.6f}", flush=True)
    print(f"step_min_mv = {min(steps) * 1e3:.4f}")
    print(f"step_max_mv = {max(steps) * 1e3:.4f}")
    print(f"table_error_mv = {table_error_v(measured, table) * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, TrimError, OSError) as error:
        print(f"steps bench failed: {error}", file=sys.stderr)
        sys.exit(1)
