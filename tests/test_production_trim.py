"""Production trim script."""

import math
import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "model", "trim.py")
sys.path.insert(0, ROOT)
from model import trim  # noqa: E402

DATASHEET = os.path.join(ROOT, "doc", "datasheet.md")
UNIFORM = os.path.join(CASES, "step_table_uniform.csv")
REVERSED = os.path.join(CASES, "step_table_uniform_reversed.csv")


def run(arguments, text=None):
    result = subprocess.run([sys.executable, SCRIPT, *arguments], input=text, capture_output=True, text=True)
    return result.returncode, result.stdout, result.stderr


def printed_code(stdout):
    codes = [line.split(" = ")[1] for line in stdout.splitlines() if line.startswith("code = ")]
    assert len(codes) == 1, stdout
    return int(codes[0])


@pytest.mark.parametrize("table_path", [UNIFORM, trim.DEFAULT_TABLE])
@pytest.mark.parametrize("known", [-16, -15, -1, 0, 1, 15])
def test_known_code(tmp_path, table_path, known):
    table = trim.load_table(table_path)
    measured = trim.TARGET_V / table[known]
    print(f"\n  checks: code 0 output {measured:.6f} V with {os.path.basename(table_path)} gives code {known}")
    path = tmp_path / "vout.txt"
    path.write_text(f"{measured:.9f}\n")
    status, stdout, stderr = run(["--table", table_path, "pick", str(path)])
    assert status == 0, stderr
    assert printed_code(stdout) == known


def test_known_code_from_standard_input():
    table = trim.load_table(UNIFORM)
    measured = trim.TARGET_V / table[6]
    print(f"\n  checks: code 0 output {measured:.6f} V on standard input gives code 6")
    status, stdout, stderr = run(["--table", UNIFORM, "pick"], f"# volts\n{measured:.9f}\n")
    assert status == 0, stderr
    assert printed_code(stdout) == 6
    assert "pins = 00110" in stdout


@pytest.mark.parametrize(
    "case",
    [
        "measurement_empty.txt",
        "measurement_comment_only.txt",
        "measurement_garbled.txt",
        "measurement_units.txt",
        "measurement_two_values.txt",
        "measurement_out_of_range.txt",
        "measurement_nan.txt",
        "no_such_measurement.txt",
    ],
)
@pytest.mark.parametrize("command", [["pick"], ["verify", "0"]])
def test_bad_measurement_fails(case, command):
    print(f"\n  checks: {' '.join(command)} on {case} exits 2 with an error and no code")
    status, stdout, stderr = run(["--table", UNIFORM, *command, os.path.join(CASES, case)])
    assert status == 2
    assert "code =" not in stdout and "verify =" not in stdout
    assert stderr.startswith("trim: ")


def test_empty_standard_input_fails():
    print("\n  checks: pick on empty standard input exits 2")
    status, stdout, stderr = run(["--table", UNIFORM, "pick", "-"], "")
    assert status == 2 and "code =" not in stdout and "empty" in stderr


def test_bad_table_fails():
    print("\n  checks: a table without code 7 is refused")
    status, stdout, stderr = run(["--table", os.path.join(CASES, "step_table_missing_code.csv"), "pick", os.path.join(CASES, "measurement_mid.txt")])
    assert status == 2 and "code =" not in stdout and "lacks codes 7" in stderr


def test_code0_range_known_answer():
    table = trim.load_table(UNIFORM)
    low, high = trim.code0_range(table)
    print(f"\n  checks: with 2.4 mV steps the script accepts {low:.6f} to {high:.6f} V at code 0")
    assert low == pytest.approx((1.2 - 0.0012) / 1.030, abs=1e-9)
    assert high == pytest.approx((1.2 + 0.0012) / 0.968, abs=1e-9)


def quoted_code0_range():
    """VOUT range at code 0 that the datasheet says the production trim accepts."""
    with open(DATASHEET) as handle:
        text = " ".join(handle.read().split())
    quotes = re.findall(r"accepts VOUT at code 0 from (\d\.\d+) to (\d\.\d+) V", text)
    assert len(quotes) == 1, f"the datasheet quotes the accepted range {len(quotes)} times"
    return quotes[0]


def test_datasheet_quotes_the_script_range():
    low, high = trim.code0_range(trim.load_table())
    quoted = quoted_code0_range()
    digits = len(quoted[0].split(".")[1])
    inward = (math.ceil(low * 10**digits) / 10**digits, math.floor(high * 10**digits) / 10**digits)
    print(f"\n  checks: the datasheet's {quoted[0]} to {quoted[1]} V is the script's {low:.6f} to {high:.6f} V rounded inward")
    assert len(quoted[1].split(".")[1]) == digits
    assert (float(quoted[0]), float(quoted[1])) == pytest.approx(inward, abs=1e-12)


@pytest.mark.parametrize("end", ["low", "high"])
def test_quoted_range_ends(tmp_path, end):
    table = trim.load_table()
    quoted = quoted_code0_range()
    unit = 10.0 ** -len(quoted[0].split(".")[1])
    inside = float(quoted[0] if end == "low" else quoted[1])
    outside = inside - unit if end == "low" else inside + unit
    code = trim.CODES[-1] if end == "low" else trim.CODES[0]
    print(f"\n  checks: {inside:.4f} V at code 0 gives code {code:+d} and verifies, {outside:.4f} V exits 2")
    path = tmp_path / "vout.txt"
    path.write_text(f"{inside:.9f}\n")
    status, stdout, stderr = run(["pick", str(path)])
    assert status == 0, stderr
    assert printed_code(stdout) == code
    path.write_text(f"{inside * table[code]:.9f}\n")
    status, stdout, stderr = run(["verify", str(code), str(path)])
    assert status == 0 and "verify = pass" in stdout, stdout + stderr
    path.write_text(f"{outside:.9f}\n")
    status, stdout, stderr = run(["pick", str(path)])
    assert status == 2 and "code =" not in stdout and "cannot be trimmed" in stderr


def test_untrimmable_output_fails():
    table = trim.load_table(UNIFORM)
    measured = trim.TARGET_V / table[-16] + 0.004
    print(f"\n  checks: code 0 output {measured:.4f} V, beyond the lowest code, is refused")
    with pytest.raises(trim.TrimError, match="cannot be trimmed"):
        trim.pick_code(measured, table)


@pytest.mark.parametrize("known", [-16, -3, 0, 9, 15])
def test_table_order_gives_the_same_code(known):
    forward = trim.load_table(UNIFORM)
    measured = trim.TARGET_V / forward[known]
    print(f"\n  checks: rising and falling table order both give code {known}")
    with open(REVERSED) as handle:
        lines = [line for line in handle if line[:1].isdigit() or line[:1] == "-"]
    assert lines[0].startswith("15,") and lines[-1].startswith("-16,")
    codes = []
    for path in (UNIFORM, REVERSED):
        status, stdout, stderr = run(["--table", path, "pick", "-"], f"{measured:.9f}\n")
        assert status == 0, stderr
        codes.append(printed_code(stdout))
    assert codes == [known, known]


@pytest.mark.parametrize("lower", [-9, 4])
@pytest.mark.parametrize("fraction, expected_offset", [(0.3, 0), (0.7, 1)])
def test_between_steps_goes_to_the_nearer(lower, fraction, expected_offset):
    table = trim.load_table(UNIFORM)
    ratio = table[lower] + fraction * (table[lower + 1] - table[lower])
    measured = trim.TARGET_V / ratio
    expected = lower + expected_offset
    print(f"\n  checks: target {fraction:.0%} of the way from code {lower} to {lower + 1} goes to code {expected}")
    assert trim.pick_code(measured, table) == expected
    status, stdout, _ = run(["--table", REVERSED, "pick", "-"], f"{measured:.9f}\n")
    assert status == 0 and printed_code(stdout) == expected


@pytest.mark.parametrize("error_mv, status", [(0.0, 0), (1.5, 0), (-1.5, 0), (2.2, 1), (-2.2, 1)])
def test_verify_window(error_mv, status):
    table = trim.load_table(UNIFORM)
    window = trim.tolerance_v(table, 3)
    print(f"\n  checks: verified output {error_mv:+.1f} mV from target against a {window * 1e3:.2f} mV window exits {status}")
    assert window == pytest.approx(0.5 * 0.002 * 1.2 + trim.TABLE_ALLOWANCE_V)
    code, stdout, stderr = run(["--table", UNIFORM, "verify", "3", "-"], f"{1.2 + error_mv / 1e3:.9f}\n")
    assert code == status, stderr
    assert ("verify = pass" in stdout) == (status == 0)


def test_code_bits_twos_complement():
    print("\n  checks: TRIM4..TRIM0 levels of -16, -1, 0, 5 and 15")
    assert trim.code_bits(0) == [0, 0, 0, 0, 0]
    assert trim.code_bits(-16) == [1, 0, 0, 0, 0]
    assert trim.code_bits(15) == [0, 1, 1, 1, 1]
    assert trim.code_bits(-1) == [1, 1, 1, 1, 1]
    assert trim.code_bits(5) == [0, 0, 1, 0, 1]
    with pytest.raises(trim.TrimError):
        trim.code_bits(16)
    with pytest.raises(trim.TrimError):
        trim.code_bits(-17)
