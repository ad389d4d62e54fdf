"""Trim bench arithmetic."""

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
    assert trim.describe("t85_7") == "85 C, 2.4 V, 3 mA"
    assert trim.describe("t0_0") == "0 C, 1.8 V, 0 mA"


def test_sweep_runs_the_rail_both_ways():
    assert trim.describe("t27_5") == "27 C, 1.8 V, 1 mA"
    assert trim.sweep_point(2) == (3.3, 0.0)
    assert trim.sweep_point(3) == (3.3, 1e-3)
    assert trim.sweep_point(8) == (3.3, 3e-3)
    assert trim.sweep_point(trim.trim_step()) == (trim.TRIM_RAIL, trim.TRIM_LOAD)
    with pytest.raises(trim.BenchError):
        trim.sweep_point(trim.SWEEP_POINTS)


def test_worst_point_either_order():
    points = [("t0_0", 1.1990), ("t27_3", 1.2070), ("t85_23", 1.1940)]
    assert trim.worst_point(points) == ("t27_3", 1.2070)
    assert trim.worst_point(points[::-1]) == ("t27_3", 1.2070)
    with pytest.raises(trim.BenchError):
        trim.worst_point([])


def pwl_corners(text):
    numbers = [float(field) for field in text[len("pwl("):-1].split()]
    return list(zip(numbers[0::2], numbers[1::2]))


def test_pwl_holds_each_value_to_its_plateau_end():
    corners = pwl_corners(trim.pwl([2.4, 1.8, 3.3], 0.0, 0.0, trim.RISE_S))
    ends = trim.plateau_ends(3)
    print(corners)
    assert corners[0] == (0.0, 0.0)
    assert corners[1] == pytest.approx((trim.RISE_S, 2.4))
    assert corners[2] == pytest.approx((ends[0], 2.4))
    assert corners[3] == pytest.approx((ends[0] + trim.EDGE_S, 1.8))
    assert corners[-1] == pytest.approx((ends[2], 3.3))
    times = [time for time, _ in corners]
    assert times == sorted(times) and len(set(times)) == len(times)
    for end in ends:
        assert any(abs(time - end) < 1e-15 for time in times)


def test_pwl_delays_the_first_value():
    corners = pwl_corners(trim.pwl([1e-3, 2e-3], 0.0, trim.LOAD_DELAY_S, trim.EDGE_S))
    assert corners[1] == pytest.approx((trim.LOAD_DELAY_S, 0.0))
    assert corners[2] == pytest.approx((trim.LOAD_DELAY_S + trim.EDGE_S, 1e-3))


def test_circuit_sets_the_trim_pins_of_each_plateau():
    plateaus = [(0, 2.4, 1e-3), (-16, 2.4, 1e-3), (5, 1.8, 0.0)]
    lines = trim.circuit("header.spice", "cells.spice", plateaus)
    for bit, column in zip((4, 3, 2, 1, 0), range(5)):
        source = next(line for line in lines if line.startswith(f"vlevel{bit} "))
        levels = [value for _, value in pwl_corners(source.split(" ", 3)[3])][1::2]
        assert levels == [trim.code_bits(code)[column] for code, _, _ in plateaus]
        assert f"btrim{bit} T{bit} 0 v = v(VOUT) * v(LEVEL{bit})" in lines


def waveform(finals, tail=0.0, bias=-1e-6, stop=None):
    """Rows that settle to each final value, with an optional slow tail left at the end."""
    ends = trim.plateau_ends(len(finals))
    rows = []
    start = 0.0
    for index, (end, final) in enumerate(zip(ends, finals)):
        count = 50
        for step in range(1, count + 1):
            time = start + (end - start) * step / count
            remaining = (end - time) / (end - start)
            rows.append((time, final + 0.01 * remaining**8 + tail * remaining, bias))
        start = end
    if stop is not None:
        rows = [row for row in rows if row[0] <= stop]
    return rows


def test_plateau_values_known_answer():
    rows = waveform([1.2010, 1.1950, 1.2003])
    assert trim.plateau_values(rows, trim.plateau_ends(3)) == pytest.approx([1.2010, 1.1950, 1.2003])


def test_plateau_values_unsettled_fails():
    rows = waveform([1.2010, 1.1950], tail=1e-4)
    with pytest.raises(trim.BenchError, match="settled"):
        trim.plateau_values(rows, trim.plateau_ends(2))


def test_plateau_values_dead_bias_fails():
    rows = waveform([1.2010], bias=-1e-9)
    with pytest.raises(trim.BenchError, match="bias"):
        trim.plateau_values(rows, trim.plateau_ends(1))


def test_plateau_values_short_run_fails():
    ends = trim.plateau_ends(3)
    rows = waveform([1.2010, 1.1950, 1.2003], stop=ends[1])
    with pytest.raises(trim.TransientStopped, match="stopped"):
        trim.plateau_values(rows, ends)


def test_rail_ramp_retries_are_slower():
    print("retry ramps:", trim.RISE_RETRIES_S)
    ramps = (trim.RISE_S,) + trim.RISE_RETRIES_S
    assert list(ramps) == sorted(set(ramps))
    first = trim.circuit("header", "netlist", [(0, 2.4, 1e-3)])[4]
    slow = trim.circuit("header", "netlist", [(0, 2.4, 1e-3)], trim.RISE_RETRIES_S[0])[4]
    assert first.startswith("vrail") and slow.startswith("vrail") and first != slow


def test_plateau_values_missing_end_point_fails():
    ends = trim.plateau_ends(2)
    rows = [row for row in waveform([1.2010, 1.1950]) if abs(row[0] - ends[0]) > 1e-12]
    with pytest.raises(trim.BenchError, match="end of plateau 0"):
        trim.plateau_values(rows, ends)


def test_read_table_reads_columns():
    text = " time v(VOUT) i(vibias)\n 1.0e-06 1.2001 -1.0e-06\n 2.0e-06 1.2002 -1.0e-06\n"
    assert trim.read_table(text, "run.dat") == [(1e-6, 1.2001, -1e-6), (2e-6, 1.2002, -1e-6)]


@pytest.mark.parametrize(
    "text",
    ["", " time v(VOUT) i(vibias)\n", " 1.0e-06 1.2x -1.0e-06\n", " 1.0e-06 1.2001\n", " 1.0e-06 nan -1.0e-06\n", " 1.0e-06 1.2 -1.0e-06 7\n"],
)
def test_read_table_missing_or_garbled_fails(text):
    with pytest.raises(trim.BenchError):
        trim.read_table(text, "run.dat")
