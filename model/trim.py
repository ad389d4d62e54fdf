#!/usr/bin/env python3
"""Production trim of jelvreg."""

import argparse
import math
import os
import sys

TARGET_V = 1.200
CODES = range(-16, 16)
DEFAULT_TABLE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "step_table.csv")

# The table's own error, as budgeted for the trimmed output, widens the
# verification window beyond half a step.
TABLE_ALLOWANCE_V = 0.6e-3

# No working part reads outside this window at code 0 or at its trim code.
MEASUREMENT_RANGE_V = (0.9, 1.5)


class TrimError(Exception):
    pass


def code_bits(code):
    """TRIM4..TRIM0 levels of a two's complement code."""
    if code not in CODES:
        raise TrimError(f"code {code} is outside {CODES[0]}..{CODES[-1]}")
    value = code & 0x1F
    return [(value >> bit) & 1 for bit in (4, 3, 2, 1, 0)]


def parse_table(text, name="step table"):
    """Ratio of the output at each code to the output at code 0, in any row order."""
    table = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#") or line.replace(" ", "") == "code,ratio":
            continue
        fields = [field.strip() for field in line.split(",")]
        try:
            if len(fields) != 2:
                raise ValueError
            code, ratio = int(fields[0]), float(fields[1])
        except ValueError:
            raise TrimError(f"{name} line {number} is not 'code,ratio': {line}")
        if code not in CODES:
            raise TrimError(f"{name} line {number}: code {code} is outside {CODES[0]}..{CODES[-1]}")
        if code in table:
            raise TrimError(f"{name} line {number}: code {code} appears twice")
        if not math.isfinite(ratio) or ratio <= 0:
            raise TrimError(f"{name} line {number}: ratio {fields[1]} is not a positive number")
        table[code] = ratio
    missing = [code for code in CODES if code not in table]
    if missing:
        raise TrimError(f"{name} lacks codes {', '.join(str(code) for code in missing)}")
    if abs(table[0] - 1.0) > 1e-9:
        raise TrimError(f"{name}: the ratio at code 0 is {table[0]}, not 1")
    for code in CODES[:-1]:
        if table[code + 1] <= table[code]:
            raise TrimError(f"{name}: the output does not rise from code {code} to {code + 1}")
    return dict(sorted(table.items()))


def load_table(path=DEFAULT_TABLE):
    try:
        with open(path) as handle:
            return parse_table(handle.read(), path)
    except OSError as error:
        raise TrimError(f"cannot read the step table: {error}")


def parse_measurement(text, name="measurement"):
    """One output voltage in volts."""
    values = []
    for line in text.splitlines():
        line = line.strip()
        if line and not line.startswith("#"):
            values.append(line)
    if not values:
        raise TrimError(f"{name} is empty")
    if len(values) > 1:
        raise TrimError(f"{name} holds {len(values)} values where one is expected")
    try:
        volts = float(values[0])
    except ValueError:
        raise TrimError(f"{name} is not a number in volts: {values[0]}")
    low, high = MEASUREMENT_RANGE_V
    if not math.isfinite(volts) or not low <= volts <= high:
        raise TrimError(f"{name} of {values[0]} V is outside {low}..{high} V")
    return volts


def read_measurement(source):
    if source in (None, "-"):
        return parse_measurement(sys.stdin.read(), "standard input")
    try:
        with open(source) as handle:
            return parse_measurement(handle.read(), source)
    except OSError as error:
        raise TrimError(f"cannot read the measurement: {error}")


def step_v(table, code):
    """Larger of the two output steps next to a code, at the target."""
    steps = []
    if code - 1 in table:
        steps.append(table[code] - table[code - 1])
    if code + 1 in table:
        steps.append(table[code + 1] - table[code])
    return max(steps) * TARGET_V


def code0_range(table, target=TARGET_V):
    """Lowest and highest output at code 0 that the end codes bring within half their step of the target."""
    low = (target - step_v(table, CODES[-1]) / 2) / table[CODES[-1]]
    high = (target + step_v(table, CODES[0]) / 2) / table[CODES[0]]
    return low, high


def pick_code(vout_code0, table, target=TARGET_V):
    """Code whose predicted output lies nearest the target."""
    low, high = code0_range(table, target)
    if not low <= vout_code0 <= high:
        raise TrimError(
            f"code 0 output of {vout_code0:.6f} V cannot be trimmed to {target} V "
            f"(the script accepts {low:.6f} to {high:.6f} V at code 0)"
        )
    predicted = {code: vout_code0 * ratio for code, ratio in table.items()}
    return min(CODES, key=lambda code: (abs(predicted[code] - target), code))


def tolerance_v(table, code):
    return step_v(table, code) / 2 + TABLE_ALLOWANCE_V


def verify(vout, table, code, target=TARGET_V):
    """Error of the verified output and whether it lies within the code's tolerance."""
    error = vout - target
    return error, abs(error) <= tolerance_v(table, code)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="trim.py",
        description="Production trim of jelvreg. Each measurement is VOUT in volts at 27 C, a 2.4 V rail and a 1 mA load, "
        "one value in a file or on standard input ('#' lines are ignored). pick reads it at code 0 and prints the code; "
        "verify reads it at that code and exits 0 to accept or 1 to reject the part. Unreadable input exits 2.",
    )
    parser.add_argument("--table", default=DEFAULT_TABLE, help="step table, code,ratio per line")
    commands = parser.add_subparsers(dest="command", required=True)
    pick = commands.add_parser("pick", help="code from VOUT at code 0")
    pick.add_argument("measurement", nargs="?", help="file with VOUT in volts, or - for standard input")
    check = commands.add_parser("verify", help="accept or reject VOUT at the picked code")
    check.add_argument("code", type=int)
    check.add_argument("measurement", nargs="?", help="file with VOUT in volts, or - for standard input")
    arguments = parser.parse_args(argv)

    try:
        table = load_table(arguments.table)
        vout = read_measurement(arguments.measurement)
        if arguments.command == "pick":
            code = pick_code(vout, table)
            pins = "".join(str(bit) for bit in code_bits(code))
            print(f"measured {vout:.6f} V at code 0, predicted {vout * table[code]:.6f} V at code {code}")
            print(f"code = {code}")
            print(f"pins = {pins}")
            return 0
        code_bits(arguments.code)
        error, good = verify(vout, table, arguments.code)
        window = tolerance_v(table, arguments.code)
        verdict = "pass" if good else "reject"
        print(f"measured {vout:.6f} V at code {arguments.code}, error {error * 1e3:+.3f} mV, tolerance {window * 1e3:.3f} mV")
        print(f"verify = {verdict}")
        return 0 if good else 1
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
