"""Error model, ladder steps and noise arithmetic."""

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from model import ladder  # noqa: E402
from model.bench import read_spectrum  # noqa: E402
from model.error_model import ErrorModel, integrate_noise, interpolate, thermal_density  # noqa: E402
from model.plateaus import BenchError  # noqa: E402
from model.trim import CODES  # noqa: E402


def staircase(feedback, tail=0.0):
    """wrdata text of FB stepping through every code, with an optional drift at each step's end."""
    lines = [" time v(FB)"]
    starts = [0.0] + ladder.code_ends()[:-1]
    for code, start, end in zip(CODES, starts, ladder.code_ends()):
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
