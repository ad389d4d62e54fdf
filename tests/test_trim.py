"""Trim bench arithmetic."""

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import trim  # noqa: E402


def linear_table(best_code, step=0.002, order=1):
    codes = list(trim.CODES)[::order]
    return {code: trim.TARGET_V * (1 + step * (code - best_code)) for code in codes}


def test_code_bits_twos_complement():
    assert trim.code_bits(0) == [0, 0, 0, 0, 0]
    assert trim.code_bits(-16) == [1, 0, 0, 0, 0]
    assert trim.code_bits(15) == [0, 1, 1, 1, 1]
    assert trim.code_bits(-1) == [1, 1, 1, 1, 1]
    assert trim.code_bits(5) == [0, 0, 1, 0, 1]


def test_code_outside_range_fails():
    with pytest.raises(trim.BenchError):
        trim.code_bits(16)
    with pytest.raises(trim.BenchError):
        trim.code_bits(-17)


@pytest.mark.parametrize("best", [-16, -7, 0, 3, 15])
def test_pick_code_known_answer(best):
    assert trim.pick_code(linear_table(best)) == best


def test_pick_code_either_order():
    forward = linear_table(-5, order=1)
    backward = linear_table(-5, order=-1)
    assert list(forward) != list(backward)
    assert trim.pick_code(forward) == trim.pick_code(backward) == -5


def test_pick_code_falling_table():
    table = {code: trim.TARGET_V * (1 - 0.002 * (code - 4)) for code in trim.CODES}
    assert trim.pick_code(table) == 4


def test_pick_code_empty_fails():
    with pytest.raises(trim.BenchError):
        trim.pick_code({})


def test_worst_error_either_order():
    values = [1.1900, 1.2000, 1.2060]
    expected = 0.010 / 1.2 * 100
    assert trim.worst_error_pct(values) == pytest.approx(expected)
    assert trim.worst_error_pct(values[::-1]) == pytest.approx(expected)
    assert trim.worst_error_pct([1.2060, 1.1950]) == pytest.approx(0.5)


def test_worst_error_empty_fails():
    with pytest.raises(trim.BenchError):
        trim.worst_error_pct([])


def test_parse_lines_reads_values():
    text = "noise\npoint code0 vout=1.2010e+00 ibias=-1.0e-06\npoint code1 vout=1.2034 ibias=1e-6\n"
    assert trim.parse_lines(text, trim.POINT, 2) == [("code0", 1.201), ("code1", 1.2034)]


def test_parse_points_garbled_fails():
    with pytest.raises(trim.BenchError):
        trim.parse_lines("point code0 vout=1.2x ibias=1e-6\n", trim.POINT, 1)


def test_parse_points_missing_fails():
    with pytest.raises(trim.BenchError):
        trim.parse_lines("point code0 vout=1.2 ibias=1e-6\n", trim.POINT, 2)


def test_parse_points_dead_bias_fails():
    with pytest.raises(trim.BenchError):
        trim.parse_lines("point code0 vout=1.2 ibias=1e-9\n", trim.POINT, 1)


def test_parse_lines_keeps_sweeps_apart():
    text = "point repeat vout=1.2 ibias=1e-6\nsweep t0_0 vout=1.19 ibias=1e-6\nsweep t0_1 vout=1.21 ibias=1e-6\n"
    assert trim.parse_lines(text, trim.SWEEP, 2) == [("t0_0", 1.19), ("t0_1", 1.21)]
    assert trim.parse_lines(text, trim.POINT, 1) == [("repeat", 1.2)]


@pytest.mark.parametrize("best", [-16, -9, -1, 0, 4, 15])
def test_estimate_code_known_answer(best):
    table = linear_table(best)
    ends = {code: table[code] for code in trim.ENDS}
    assert trim.estimate_code(ends) == best


def test_estimate_code_uneven_halves():
    table = {-16: 1.2 * (1 - 0.040), 0: 1.2 * (1 - 0.010), 15: 1.2 * (1 + 0.020)}
    assert trim.estimate_code(table) == 5
    table = {-16: 1.2 * (1 - 0.010), 0: 1.2 * (1 + 0.020), 15: 1.2 * (1 + 0.050)}
    assert trim.estimate_code(table) == -11


def test_estimate_code_clamps_to_range():
    table = {-16: 1.25, 0: 1.27, 15: 1.29}
    assert trim.estimate_code(table) == -16


def test_estimate_code_falling_table_fails():
    with pytest.raises(trim.BenchError):
        trim.estimate_code({-16: 1.23, 0: 1.2, 15: 1.17})


def test_describe_sweep_label():
    assert trim.describe("t85_13") == "85 C, 2.1 V, 2 mA"
    assert trim.describe("t0_0") == "0 C, 1.8 V, 0 mA"


def test_sweep_runs_the_rail_both_ways():
    assert trim.describe("t27_7") == "27 C, 3.0 V, 1 mA"
    assert trim.sweep_point(5) == (3.3, 0.0)
    assert trim.sweep_point(6) == (3.3, 1e-3)
    assert trim.sweep_point(11) == (1.8, 1e-3)
    assert trim.sweep_point(trim.trim_step()) == (trim.TRIM_RAIL, trim.TRIM_LOAD)
    with pytest.raises(trim.BenchError):
        trim.sweep_point(trim.SWEEP_POINTS)


def test_step_expressions_match_the_grid():
    def evaluate(expression, step):
        return eval(expression.replace("v(STEP)", str(float(step))), {"floor": math.floor})

    for step in range(trim.SWEEP_POINTS):
        rail, load = trim.sweep_point(step)
        print(f"step {step}: {rail} V, {load * 1e3:g} mA")
        assert evaluate(trim.rail_expression(), step) == pytest.approx(rail, abs=1e-9)
        assert evaluate(trim.load_expression(), step) == pytest.approx(load, abs=1e-12)
