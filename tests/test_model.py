"""Error model, ladder steps and noise arithmetic."""

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from model import comparison, ladder, plateaus  # noqa: E402
from model.bench import CODE0_POINTS, read_spectrum  # noqa: E402
from model.error_model import ErrorModel, integrate_noise, interpolate, thermal_density  # noqa: E402
from model.plateaus import BenchError  # noqa: E402
from model.trim import CODES  # noqa: E402


def staircase(feedback, tail=0.0, step=ladder.STEP_S):
    """wrdata text of FB stepping through every code, with an optional drift at each step's end."""
    lines = [" time v(FB)"]
    ends = ladder.code_ends(step)
    starts = [0.0] + ends[:-1]
    for code, start, end in zip(CODES, starts, ends):
        for fraction, before in [(0.0, 0.3e-6), (0.5, 0.15e-6), (0.75, 0.1e-6), (0.9, 0.05e-6), (1.0, 0.0)]:
            lines.append(f" {end - before:.12e} {feedback[code] + tail * fraction:.12e}")
    return "\n".join(lines) + "\n"


def test_read_steps_known_answer():
    feedback = {code: 0.6 * (1 - 0.002 * code) for code in CODES}
    print("\n  checks: FB at the end of each code's step is read back exactly")
    assert ladder.read_steps(staircase(feedback), "case") == pytest.approx(feedback, abs=1e-12)


def test_read_steps_unsettled_fails():
    feedback = {code: 0.6 for code in CODES}
    print("\n  checks: FB still moving by 1 mV at a step's end fails")
    with pytest.raises(BenchError, match="settled"):
        ladder.read_steps(staircase(feedback, tail=1e-3), "case")


@pytest.mark.parametrize("text", ["", " time v(FB)\n", " 1e-6 0.6x\n", " 1e-6\n", " 1e-6 nan\n"])
def test_read_steps_missing_or_garbled_fails(text):
    print(f"\n  checks: waveform {text.strip()[:20]!r} fails")
    with pytest.raises(BenchError):
        ladder.read_steps(text, "case")


def test_read_steps_short_run_fails():
    feedback = {code: 0.6 for code in CODES}
    text = "\n".join(staircase(feedback).splitlines()[:100])
    print("\n  checks: a run that stops before the last code fails")
    with pytest.raises(BenchError, match="end of code"):
        ladder.read_steps(text, "case")


def test_read_steps_at_the_own_level_step():
    feedback = {code: 0.6 * (1 - 0.002 * code) for code in CODES}
    text = staircase(feedback, step=ladder.OWN_LEVEL_STEP_S)
    print("\n  checks: a 2 us staircase reads back exactly at 2 us and fails when read at 0.5 us")
    assert ladder.read_steps(text, "case", ladder.OWN_LEVEL_STEP_S) == pytest.approx(feedback, abs=1e-12)
    with pytest.raises(BenchError, match="end of code"):
        ladder.read_steps(text, "case")


def test_max_time_step_keeps_the_settling_window():
    print("\n  checks: 50 ns at 0.5 us a code, and 100 ns at 2 us so that the 0.2 us window holds two points")
    assert ladder.max_time_step() == pytest.approx(50e-9)
    assert ladder.max_time_step(ladder.OWN_LEVEL_STEP_S) == pytest.approx(100e-9)
    deck = ladder.deck("header", "netlist", [27], {code: 1.2 for code in CODES}, "own", ladder.OWN_LEVEL_STEP_S)
    assert "tran 1e-08 9.4e-05 0 1e-07 uic" in deck
    assert "wrdata own_t27.dat v(FB)" in deck


def test_own_levels_known_answer():
    table = {code: 1 + 0.002 * code for code in CODES}
    print("\n  checks: 0.2% a step puts code -16 at 1.1616 V, code 0 at 1.2 V and code +15 at 1.236 V")
    levels = ladder.own_levels(table)
    assert sorted(levels) == list(CODES)
    assert levels[-16] == pytest.approx(1.1616)
    assert levels[0] == pytest.approx(1.2)
    assert levels[15] == pytest.approx(1.236)


@pytest.mark.parametrize("fault", ["missing", "nan", "zero", "gain", "code0"])
def test_own_levels_garbled_table_fails(fault):
    table = {code: 1 + 0.002 * code for code in CODES}
    if fault == "missing":
        del table[7]
    elif fault == "nan":
        table[3] = float("nan")
    elif fault == "zero":
        table[-5] = 0.0
    elif fault == "gain":
        table = {code: 2.0 * ratio for code, ratio in table.items()}
    else:
        table[0] = 1.01
    print(f"\n  checks: a step table with a {fault} fault gives no levels")
    with pytest.raises(BenchError):
        ladder.own_levels(table)


def test_step_table_error_either_order():
    table = {code: 1 + 0.002 * code for code in CODES}
    bent = dict(table)
    bent[4] += 0.003
    bent[-3] -= 0.001
    print("\n  checks: the largest table difference is 3.6 mV in both orders")
    assert ladder.table_error_v(bent, table) == pytest.approx(0.0036)
    assert ladder.table_error_v(table, bent) == pytest.approx(0.0036)


def test_ratios_normalise_to_code0():
    gains = {code: 2.0 * (1 + 0.002 * code) for code in CODES}
    print("\n  checks: gains of 2.0 at code 0 give a ratio of 1 there and 0.968 at code -16")
    ratios = ladder.ratios(gains)
    assert ratios[0] == 1.0
    assert ratios[-16] == pytest.approx(0.968)


def test_interpolate_known_answer_and_order():
    print("\n  checks: piecewise linear interpolation and extension past the ends")
    points = {1.8: 0.0, 2.4: 0.6, 3.3: 0.6}
    assert interpolate(points, 2.1) == pytest.approx(0.3)
    assert interpolate(points, 3.0) == pytest.approx(0.6)
    assert interpolate({3.3: 0.6, 1.8: 0.0, 2.4: 0.6}, 2.1) == pytest.approx(0.3)
    assert interpolate(points, 1.5) == pytest.approx(-0.3)


def synthetic_model():
    """Ladder gain 2 at code 0 and 0.2% a step, 3 mV of offset at FB, known line and load terms."""
    gains = {temp: {code: 2.0 * (1 + 0.002 * code) * (1 + 1e-5 * (temp - 27)) for code in CODES} for temp in (0, 27, 85)}
    code0 = {}
    for temp, table in gains.items():
        points = {}
        for rail, load in [(2.4, 1e-3), (1.8, 1e-3), (3.3, 1e-3), (2.4, 0.0), (2.4, 3e-3)]:
            feedback = 0.6 + 0.003 + 1e-4 * (rail - 2.4) - 0.05 * (load - 1e-3)
            points[(rail, load)] = table[0] * feedback
        code0[temp] = points
    return ErrorModel(0.6, gains, 2.4, 1e-3, code0)


def test_error_model_known_answer():
    model = synthetic_model()
    print("\n  checks: offset, line, load and code terms of a synthetic part come back from the model")
    assert model.offset[27] == pytest.approx(0.003)
    assert model.vout(0, 2.4, 1e-3, 27) == pytest.approx(2.0 * 0.603)
    assert model.vout(-5, 3.3, 3e-3, 27) == pytest.approx(2.0 * 0.99 * (0.603 + 0.9e-4 - 1e-4))
    assert model.line_regulation(27, 1.8, 3.3) == pytest.approx(2.0 * 1e-4)
    assert model.load_regulation(27, 0.0, 3e-3) == pytest.approx(-2.0 * 0.05)
    assert model.untrimmed_error(27) == pytest.approx(0.006)


def test_error_model_picks_the_nearest_code():
    model = synthetic_model()
    table = model.step_table(27)
    print("\n  checks: a part 6 mV high is trimmed to code -2 (0.2% a step)")
    assert model.trimmed_code(table, 27) == -2


def test_error_model_needs_the_trim_point():
    model = synthetic_model()
    code0 = {27: {(1.8, 1e-3): 1.2}}
    print("\n  checks: closed-loop points without the trim point are refused")
    with pytest.raises(ValueError):
        ErrorModel(0.6, model.gains, 2.4, 1e-3, code0)


def test_integrate_noise_white_known_answer():
    spectrum = [(10 ** (1 + index / 20), 100e-9) for index in range(0, 101)]
    print("\n  checks: 100 nV/rtHz from 10 Hz to 1 MHz integrates to 100 uV rms")
    assert integrate_noise(spectrum, 10, 1e6) == pytest.approx(100e-9 * math.sqrt(1e6 - 10), rel=1e-6)


def test_integrate_noise_short_spectrum_fails():
    spectrum = [(10.0, 1e-7), (1e3, 1e-7)]
    print("\n  checks: a spectrum that stops short of the band fails")
    with pytest.raises(ValueError):
        integrate_noise(spectrum, 10, 1e5)


def test_thermal_density_known_answer():
    print("\n  checks: 1 kohm at 27 C makes 4.07 nV/rtHz")
    assert thermal_density(1e3, 27) == pytest.approx(4.07e-9, rel=2e-3)


@pytest.mark.parametrize("text", ["", " frequency onoise_spectrum\n", " 10 abc\n", " 10 -1e-9\n", " 10 nan\n"])
def test_read_spectrum_missing_or_garbled_fails(tmp_path, text):
    path = tmp_path / "noise.dat"
    path.write_text(text)
    print(f"\n  checks: noise file {text.strip()[:24]!r} fails")
    with pytest.raises(BenchError):
        read_spectrum(str(path))


def pwl_value(source, time):
    """Value of a PWL source line at a time."""
    numbers = [float(field) for field in source.split("pwl(")[1].rstrip(")").split()]
    corners = list(zip(numbers[::2], numbers[1::2]))
    return [value for at, value in corners if at <= time][-1]


def test_ladder_levels_follow_the_code():
    levels = {code: 1.2 * (1 + 0.002 * code) for code in CODES}
    output = ladder.output_source(levels)
    msb = ladder.pin_source(4, levels)
    bit3 = ladder.pin_source(3, levels)
    print("\n  checks: VOUT and the high trim pins sit at each code's own level at the end of its step")
    for code, end in zip(CODES, ladder.code_ends()):
        assert pwl_value(output, end) == pytest.approx(levels[code])
        assert pwl_value(msb, end) == pytest.approx(levels[code] if code < 0 else 0.0)
        assert pwl_value(bit3, end) == pytest.approx(levels[code] if code & 8 else 0.0)
    assert pwl_value(output, 0.0) == pwl_value(output, ladder.START_S) == pytest.approx(1.2 * 0.968)
    assert pwl_value(output, ladder.code_ends()[-1]) == pytest.approx(1.2 * 1.03)


def test_ladder_without_levels_forces_1v2():
    print("\n  checks: without levels VOUT is a fixed 1.2 V source and code -1 drives every pin to 1.2 V")
    assert ladder.output_source() == "vout VOUT 0 1.2"
    end = ladder.code_ends()[CODES.index(-1)]
    assert [pwl_value(ladder.pin_source(bit), end) for bit in (4, 3, 2, 1, 0)] == [1.2] * 5


def test_ladder_levels_missing_a_code_fail():
    levels = {code: 1.2 for code in CODES if code != 7}
    print("\n  checks: forced levels without code 7 fail before any simulation")
    with pytest.raises(BenchError, match="every code"):
        ladder.measure("header", "netlist", "/nonexistent", [27], levels)


def test_off_grid_known_answers():
    print("\n  checks: 50 C, 2.0 V and 2 mA are off the calibration grid, its own rails, loads and temperatures are not")
    assert not comparison.off_grid((0, 2.4, 1e-3, 27))
    assert not comparison.off_grid((15, 1.8, 3e-3, 85))
    assert comparison.off_grid((0, 2.4, 1e-3, 50))
    assert comparison.off_grid((0, 2.0, 1e-3, 27))
    assert comparison.off_grid((0, 2.4, 2e-3, 0))


@pytest.mark.parametrize("trim_code", [-1, 0, -8, 15])
def test_plan_stays_apart_from_calibration(trim_code):
    plateaus = comparison.plan(trim_code)
    compared = [(*plateau, temp) for temp in comparison.COMPARE_TEMPS for plateau in plateaus]
    codes = {plateau[0] for plateau in plateaus}
    print(f"\n  checks: trimmed code {trim_code:+d} and the spread codes are compared, none at a calibration run")
    assert codes == {trim_code, -16, -8, 8, 15}
    comparison.check_apart(compared, comparison.calibration_points(CODE0_POINTS))
    for code in comparison.SPREAD_CODES:
        assert any(comparison.off_grid(point) for point in compared if point[0] == code and point[3] != 50)
    assert any(comparison.off_grid(point) for point in compared if point[0] == trim_code and point[3] != 50)
    assert len(plateaus) == 18
    if trim_code not in comparison.SPREAD_CODES:
        assert len(set(plateaus)) == 18


def test_plan_rail_steps():
    plateaus = comparison.plan(-1)
    steps = [(after[1] - before[1], after[2]) for before, after in zip(plateaus, plateaus[1:])]
    print("\n  checks: no rail step of the comparison exceeds 0.9 V, and none into no load exceeds 0.5 V")
    assert max(abs(step) for step, _ in steps) <= 0.9 + 1e-9
    assert max(step for step, load in steps if load == 0) <= 0.5 + 1e-9


def test_calibration_run_among_compared_fails():
    calibration = comparison.calibration_points(CODE0_POINTS)
    compared = [(8, 2.4, 1e-3, 27), (0, 1.8, 1e-3, 85)]
    print("\n  checks: a compared point that is the code 0 run at 85 C, 1.8 V, 1 mA fails")
    assert (0, 1.8, 1e-3, 85) in calibration and len(calibration) == 15
    with pytest.raises(BenchError, match="calibration runs"):
        comparison.check_apart(compared, calibration)


def test_difference_is_absolute():
    print("\n  checks: model 1.2000 V against 1.2015 V and the reverse both read 1.5 mV")
    assert comparison.difference_mv(((0, 2.4, 1e-3, 27), 1.2, 1.2015)) == pytest.approx(1.5)
    assert comparison.difference_mv(((0, 2.4, 1e-3, 27), 1.2015, 1.2)) == pytest.approx(1.5)


def test_worst_either_order_and_sign():
    small = ((8, 2.4, 1e-3, 27), 1.2200, 1.2205)
    large = ((-16, 3.3, 0.0, 85), 1.1640, 1.1620)
    print("\n  checks: the 2.0 mV row beats the 0.5 mV row in both orders, also when its sign is negative")
    assert comparison.worst([small, large]) is large
    assert comparison.worst([large, small]) is large
    tie = ((15, 1.8, 3e-3, 0), 1.2400, 1.2380)
    assert comparison.worst([large, tie]) is large
    with pytest.raises(BenchError):
        comparison.worst([])


def test_classes_keep_their_own_points():
    rows = [
        ((-1, 1.8, 3e-3, 27), 1.1990, 1.2010),
        ((15, 2.4, 1e-3, 27), 1.2420, 1.2425),
        ((-1, 2.0, 2e-3, 50), 1.1990, 1.1998),
    ]
    print("\n  checks: 2.0 mV at the trimmed code counts only in all, 0.5 mV is the spread worst, 0.8 mV the off-grid worst")
    worst = comparison.classes(rows)
    assert comparison.difference_mv(worst["all"]) == pytest.approx(2.0)
    assert comparison.difference_mv(worst["spread"]) == pytest.approx(0.5)
    assert comparison.difference_mv(worst["off_grid"]) == pytest.approx(0.8)
    reordered = comparison.classes(rows[::-1])
    assert [reordered[name] for name in ("all", "spread", "off_grid")] == [worst[name] for name in ("all", "spread", "off_grid")]


def test_classes_without_spread_codes_fail():
    rows = [((-1, 2.0, 2e-3, 50), 1.1990, 1.1998)]
    print("\n  checks: a comparison with no spread code fails instead of reading zero")
    with pytest.raises(BenchError, match="no compared points"):
        comparison.classes(rows)


def test_code_blind_model_fails_the_comparison():
    model = synthetic_model()
    blind = synthetic_model()
    blind.gains = {temp: {code: table[0] for code in CODES} for temp, table in model.gains.items()}
    plateaus = comparison.plan(-2)
    points = [(*plateau, temp) for temp in (0, 27, 85) for plateau in plateaus]
    rows = [(point, blind.vout(*point), model.vout(*point)) for point in points]
    exact = [(point, model.vout(*point), model.vout(*point)) for point in points]
    worst = comparison.classes(rows)
    print(f"\n  checks: a model that ignores the code misses a 0.2%-a-step part by {comparison.difference_mv(worst['spread']):.1f} mV at the spread codes")
    assert comparison.difference_mv(worst["spread"]) == pytest.approx(2.0 * 0.002 * 16 * 0.603e3, rel=0.01)
    assert comparison.difference_mv(worst["all"]) > 3
    assert comparison.difference_mv(comparison.classes(exact)["all"]) == 0


def test_klu_stall_is_told_from_other_failures(tmp_path):
    stall = "doAnalyses: TRAN:  Timestep too small; time = 2e-09, timestep = 1.25e-18: trouble with node \"vrect\"\n"
    late = "doAnalyses: TRAN:  Timestep too small; time = 3.1e-05, timestep = 1.25e-18: trouble with node \"gate\"\n"
    (tmp_path / "early.log").write_text("Using KLU as Direct Linear Solver\n" + stall)
    (tmp_path / "late.log").write_text(late)
    (tmp_path / "other.log").write_text("Error: unknown subckt: regulator_core\n")
    print("\n  checks: a stall at 2 ns reruns on the default solver, one at 31 us or another error does not")
    assert plateaus.klu_stalled(str(tmp_path), "early")
    assert not plateaus.klu_stalled(str(tmp_path), "late")
    assert not plateaus.klu_stalled(str(tmp_path), "other")
    with pytest.raises(FileNotFoundError):
        plateaus.klu_stalled(str(tmp_path), "missing")


def test_default_solver_deck_drops_klu_only():
    points = [(0, 2.4, 1e-3), (0, 1.8, 3e-3)]
    with_klu = plateaus.circuit("header.spice", "cells.spice", points)
    without = plateaus.circuit("header.spice", "cells.spice", points, klu=False)
    print("\n  checks: the rerun deck is the same deck without .option klu")
    assert ".option klu" in with_klu and ".option klu" not in without
    assert [line for line in with_klu if line not in (".option klu", "")] == [line for line in without if line]
