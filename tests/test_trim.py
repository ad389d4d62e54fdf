"""Trim bench and plateau transients."""

import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import trim  # noqa: E402
from model import plateaus  # noqa: E402
from model.trim import code_bits  # noqa: E402


def test_worst_error_either_order():
    values = [1.1900, 1.2000, 1.2060]
    expected = 0.010 / 1.2 * 100
    assert trim.worst_error_pct(values) == pytest.approx(expected)
    assert trim.worst_error_pct(values[::-1]) == pytest.approx(expected)
    assert trim.worst_error_pct([1.2060, 1.1950]) == pytest.approx(0.5)


def test_worst_error_empty_fails():
    with pytest.raises(plateaus.BenchError):
        trim.worst_error_pct([])


def test_describe_sweep_label():
    assert plateaus.describe("t85_7") == "85 C, 2.4 V, 3 mA"
    assert plateaus.describe("t0_0") == "0 C, 1.8 V, 0 mA"


def test_sweep_runs_the_rail_both_ways():
    assert plateaus.describe("t27_5") == "27 C, 1.8 V, 1 mA"
    assert plateaus.sweep_point(2) == (3.3, 0.0)
    assert plateaus.sweep_point(3) == (3.3, 1e-3)
    assert plateaus.sweep_point(8) == (3.3, 3e-3)
    assert plateaus.sweep_point(plateaus.trim_step()) == (plateaus.TRIM_RAIL, plateaus.TRIM_LOAD)
    with pytest.raises(plateaus.BenchError):
        plateaus.sweep_point(plateaus.SWEEP_POINTS)


def test_worst_point_either_order():
    points = [("t0_0", 1.1990), ("t27_3", 1.2070), ("t85_23", 1.1940)]
    assert trim.worst_point(points) == ("t27_3", 1.2070)
    assert trim.worst_point(points[::-1]) == ("t27_3", 1.2070)
    with pytest.raises(plateaus.BenchError):
        trim.worst_point([])


def pwl_corners(text):
    numbers = [float(field) for field in text[len("pwl("):-1].split()]
    return list(zip(numbers[0::2], numbers[1::2]))


def test_pwl_holds_each_value_to_its_plateau_end():
    corners = pwl_corners(plateaus.pwl([2.4, 1.8, 3.3], 0.0, 0.0, plateaus.RISE_S))
    ends = plateaus.plateau_ends(3)
    print(corners)
    assert corners[0] == (0.0, 0.0)
    assert corners[1] == pytest.approx((plateaus.RISE_S, 2.4))
    assert corners[2] == pytest.approx((ends[0], 2.4))
    assert corners[3] == pytest.approx((ends[0] + plateaus.EDGE_S, 1.8))
    assert corners[-1] == pytest.approx((ends[2], 3.3))
    times = [time for time, _ in corners]
    assert times == sorted(times) and len(set(times)) == len(times)
    for end in ends:
        assert any(abs(time - end) < 1e-15 for time in times)


def test_pwl_delays_the_first_value():
    corners = pwl_corners(plateaus.pwl([1e-3, 2e-3], 0.0, plateaus.LOAD_DELAY_S, plateaus.EDGE_S))
    assert corners[1] == pytest.approx((plateaus.LOAD_DELAY_S, 0.0))
    assert corners[2] == pytest.approx((plateaus.LOAD_DELAY_S + plateaus.EDGE_S, 1e-3))


def test_circuit_sets_the_trim_pins_of_each_plateau():
    steps = [(0, 2.4, 1e-3), (-16, 2.4, 1e-3), (5, 1.8, 0.0)]
    lines = plateaus.circuit("header.spice", "cells.spice", steps)
    for bit, column in zip((4, 3, 2, 1, 0), range(5)):
        source = next(line for line in lines if line.startswith(f"vlevel{bit} "))
        levels = [value for _, value in pwl_corners(source.split(" ", 3)[3])][1::2]
        assert levels == [code_bits(code)[column] for code, _, _ in steps]
        assert f"btrim{bit} T{bit} 0 v = v(VOUT) * v(LEVEL{bit})" in lines


def waveform(finals, tail=0.0, bias=-1e-6, stop=None):
    """Rows that settle to each final value, with an optional slow tail left at the end."""
    ends = plateaus.plateau_ends(len(finals))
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
    assert plateaus.plateau_values(rows, plateaus.plateau_ends(3)) == pytest.approx([1.2010, 1.1950, 1.2003])


def test_plateau_values_unsettled_fails():
    rows = waveform([1.2010, 1.1950], tail=1e-4)
    with pytest.raises(plateaus.BenchError, match="settled"):
        plateaus.plateau_values(rows, plateaus.plateau_ends(2))


def test_plateau_values_dead_bias_fails():
    rows = waveform([1.2010], bias=-1e-9)
    with pytest.raises(plateaus.BenchError, match="bias"):
        plateaus.plateau_values(rows, plateaus.plateau_ends(1))


def test_plateau_values_short_run_fails():
    ends = plateaus.plateau_ends(3)
    rows = waveform([1.2010, 1.1950, 1.2003], stop=ends[1])
    with pytest.raises(plateaus.TransientStopped, match="stopped"):
        plateaus.plateau_values(rows, ends)


def test_rail_ramp_retries_are_slower():
    print("retry ramps:", plateaus.RISE_RETRIES_S)
    ramps = (plateaus.RISE_S,) + plateaus.RISE_RETRIES_S
    assert list(ramps) == sorted(set(ramps))
    first = next(line for line in plateaus.circuit("header", "netlist", [(0, 2.4, 1e-3)]) if line.startswith("vrail"))
    slow = next(
        line
        for line in plateaus.circuit("header", "netlist", [(0, 2.4, 1e-3)], plateaus.RISE_RETRIES_S[0])
        if line.startswith("vrail")
    )
    assert first.startswith("vrail") and slow.startswith("vrail") and first != slow


def test_plateau_values_missing_end_point_fails():
    ends = plateaus.plateau_ends(2)
    rows = [row for row in waveform([1.2010, 1.1950]) if abs(row[0] - ends[0]) > 1e-12]
    with pytest.raises(plateaus.BenchError, match="end of plateau 0"):
        plateaus.plateau_values(rows, ends)


def test_read_table_reads_columns():
    text = " time v(VOUT) i(vibias)\n 1.0e-06 1.2001 -1.0e-06\n 2.0e-06 1.2002 -1.0e-06\n"
    assert plateaus.read_table(text, "run.dat") == [(1e-6, 1.2001, -1e-6), (2e-6, 1.2002, -1e-6)]


@pytest.mark.parametrize(
    "text",
    ["", " time v(VOUT) i(vibias)\n", " 1.0e-06 1.2x -1.0e-06\n", " 1.0e-06 1.2001\n", " 1.0e-06 nan -1.0e-06\n", " 1.0e-06 1.2 -1.0e-06 7\n"],
)
def test_read_table_missing_or_garbled_fails(text):
    with pytest.raises(plateaus.BenchError):
        plateaus.read_table(text, "run.dat")
