"""Model parameters from block simulations, and the model against the transistors."""

import json
import math
import os
import sys

from model import ladder
from model.comparison import COMPARE_TEMPS, calibration_points, check_apart, classes, describe, difference_mv, plan
from model.error_model import ErrorModel, integrate_noise, thermal_density
from model.plateaus import (
    LOADS,
    RAILS,
    TEMPS,
    TRIM_LOAD,
    TRIM_RAIL,
    TRIM_TEMP,
    BenchError,
    run_deck,
    run_plateaus,
    signoff_paths,
)
from model.trim import CODES, TARGET_V, TrimError, load_table

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NOISE_LOAD = 1e-3
NOISE_BANDS = ((10.0, 100e3), (10.0, 1e6))
RESISTOR_NOISE_TOLERANCE = 0.05

# closed-loop points at code 0: the trim point, then the rail and load ends
CODE0_POINTS = [(TRIM_RAIL, TRIM_LOAD)]
CODE0_POINTS += [(rail, TRIM_LOAD) for rail in RAILS if rail != TRIM_RAIL]
CODE0_POINTS += [(TRIM_RAIL, load) for load in LOADS if load != TRIM_LOAD]


def resistor_noise_deck(header, temp):
    return [
        "* poly resistor noise",
        f".include {header}",
        "ippd 0 PPD 10u",
        "XRPPD PPD 0 0 rppd w=2u l=8.5u b=0",
        "ihigh 0 HIGH 1u",
        "XRHIGH HIGH 0 0 rhigh w=2u l=10u b=0",
        "vinput INPUT 0 dc 0 ac 1",
        "rinputppd INPUT PPD 1e12",
        "rinputhigh INPUT HIGH 1e12",
        "",
        ".control",
        f"option temp={temp}",
        "op",
        "let rppd = v(PPD)/10u",
        "let rhigh = v(HIGH)/1u",
        "echo resistance $&rppd $&rhigh",
        "noise v(PPD) vinput dec 1 1k 10k",
        "setplot noise1",
        "let density = onoise_spectrum[0]",
        "echo density $&density",
        "noise v(HIGH) vinput dec 1 1k 10k",
        "setplot noise3",
        "let density = onoise_spectrum[0]",
        "echo density $&density",
    ]


def check_resistor_noise(header, work, temp):
    """Density of an rppd and an rhigh resistor against 4kTR."""
    run_deck(resistor_noise_deck(header, temp), work, "resistors")
    with open(os.path.join(work, "resistors.log")) as handle:
        text = handle.read()
    resistances, densities = None, []
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == ["resistance"] and len(fields) == 3:
            resistances = [float(fields[1]), float(fields[2])]
        if fields[:1] == ["density"] and len(fields) == 2:
            densities.append(float(fields[1]))
    if resistances is None or len(densities) != 2:
        raise BenchError("the resistor noise run printed no resistance or density, see resistors.log")
    for name, resistance, density in zip(("rppd", "rhigh"), resistances, densities):
        expected = thermal_density(resistance, temp)
        print(f"{name}: {resistance:.1f} ohm, {density * 1e9:.3f} nV/rtHz against 4kTR {expected * 1e9:.3f}", flush=True)
        if not abs(density / expected - 1) <= RESISTOR_NOISE_TOLERANCE:
            raise BenchError(f"{name} does not make its thermal noise in .noise, so the noise estimate would be wrong")


def noise_deck(header, netlist, rail, temp):
    return [
        "* regulator output noise",
        f".include {header}",
        f".include {netlist}",
        "",
        f"vsupply SUPPLY 0 {rail}",
        "rsupply SUPPLY VRECT 0.5",
        "lstorage VRECT STORAGETOP 0.5n",
        "rstorage STORAGETOP STORAGEMID 0.1",
        "cstorage STORAGEMID 0 100n",
        "renable VRECT EN 1k",
        f".include {os.path.join(ROOT, 'benches', 'regulator_setup.inc')}",
        "vclosefb FBAMP FB 0",
        "vclosegate GATEPASS GATE 0",
        "rpowergood VRECT IBPG 1meg",
        "rbiasok BIASOK 0 100meg",
        "cload VOUT 0 1n",
        f"iload VOUT 0 {NOISE_LOAD}",
        # Start Newton with GATE near its level at 1 mA, because from the ladder-only
        # guess the operating point at ss_cold settled at VOUT 1.024 V.
        f".nodeset v(VOUT)=1.2 v(FB)=0.6 v(FBAMP)=0.6 v(GATE)={rail - 0.95:.3f} v(GATEPASS)={rail - 0.95:.3f}",
        "",
        ".control",
        f"option temp={temp}",
        "op",
        "echo operating $&v(VOUT) $&i(vibamp)",
        "alter vreference acmag = 1",
        "noise v(VOUT) vreference dec 20 10 100meg",
        "setplot noise1",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata noise.dat onoise_spectrum",
    ]


def read_spectrum(path):
    spectrum = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields or fields[0] == "frequency":
                continue
            try:
                frequency, density = float(fields[0]), float(fields[1])
            except (ValueError, IndexError):
                raise BenchError(f"garbled line in noise.dat: {line.strip()}")
            if not (math.isfinite(density) and density > 0):
                raise BenchError(f"noise density {fields[1]} at {fields[0]} Hz is not a positive number")
            spectrum.append((frequency, density))
    if not spectrum:
        raise BenchError("noise.dat holds no spectrum")
    return spectrum


def output_noise(header, netlist, work, rail, temp):
    run_deck(noise_deck(header, netlist, rail, temp), work, "noise")
    operating = None
    with open(os.path.join(work, "noise.log")) as handle:
        for line in handle:
            fields = line.split()
            if fields[:1] == ["operating"] and len(fields) == 3:
                operating = float(fields[1]), float(fields[2])
    if operating is None or not 1.1 < operating[0] < 1.3 or abs(operating[1]) < 0.5e-6:
        raise BenchError(f"the noise run's operating point does not regulate ({operating}), see noise.log")
    path = os.path.join(work, "noise.dat")
    if not os.path.exists(path):
        raise BenchError("ngspice wrote no noise.dat, see noise.log")
    return read_spectrum(path)


def main():
    header, netlist, work = signoff_paths()
    vref = float(os.environ.get("SIGNOFF_VREF", "nan"))
    rail = float(os.environ.get("SIGNOFF_VDD", "nan"))
    temp = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if not all(math.isfinite(value) for value in (vref, rail, temp)):
        raise BenchError("SIGNOFF_VREF, SIGNOFF_VDD and SIGNOFF_TEMP must be numbers")
    table = load_table()

    # check that the poly resistors make thermal noise
    check_resistor_noise(header, work, temp)

    # measure the ladder alone at every code, with VOUT and the trim pins at that code's own output
    levels = {code: TARGET_V * ratio for code, ratio in table.items()}
    gains, seconds = ladder.measure(header, netlist, work, TEMPS, levels)
    print(f"ladder: {seconds:.1f} s CPU, VOUT/FB at code 0 " + ", ".join(f"{gains[t][0]:.6f} at {t} C" for t in TEMPS), flush=True)
    ratios = ladder.ratios(gains[TRIM_TEMP])
    moved = max(CODES, key=lambda code: abs(ratios[code] - table[code]))
    print(f"  ratio against the step table at {TRIM_TEMP} C: largest difference {(ratios[moved] - table[moved]) * TARGET_V * 1e3:+.3f} mV at code {moved:+d}", flush=True)

    # measure offset, line and load at code 0 in the closed loop
    plateaus = [(0, point_rail, point_load) for point_rail, point_load in CODE0_POINTS]
    values, seconds = run_plateaus(header, netlist, work, "code0", plateaus, TEMPS)
    code0 = {t: dict(zip(CODE0_POINTS, values[t])) for t in TEMPS}
    print(f"code 0 closed loop: {seconds:.1f} s CPU", flush=True)
    model = ErrorModel(vref, gains, TRIM_RAIL, TRIM_LOAD, code0)
    for t in TEMPS:
        print(
            f"  {t} C: offset {model.offset[t] * 1e3:+.3f} mV at FB, "
            f"line {model.line_regulation(t, RAILS[0], RAILS[-1]) * 1e3:+.3f} mV/V, "
            f"load {model.load_regulation(t, LOADS[0], LOADS[-1]):+.3f} mV/mA",
            flush=True,
        )

    # pick the code as the production trim does
    untrimmed = model.vout(0, TRIM_RAIL, TRIM_LOAD, TRIM_TEMP)
    code = model.trimmed_code(table, TRIM_TEMP)
    print(f"untrimmed_error_mv = {(untrimmed - TARGET_V) * 1e3:.4f}")
    print(f"untrimmed_error_pct = {abs(untrimmed - TARGET_V) / TARGET_V * 100:.4f}")
    print(f"trim_code = {code}")

    # run the transistors at that code and at the spread codes, on points that calibration did not run
    plateaus = plan(code)
    compared = [(*plateau, t) for t in COMPARE_TEMPS for plateau in plateaus]
    check_apart(compared, calibration_points(CODE0_POINTS))
    values, seconds = run_plateaus(header, netlist, work, "compare", plateaus, COMPARE_TEMPS)
    codes = ", ".join(f"{point_code:+d}" for point_code in sorted({plateau[0] for plateau in plateaus}))
    temps = ", ".join(f"{t} C" for t in COMPARE_TEMPS)
    print(f"comparison: {len(compared)} points at codes {codes} and {temps}, {seconds:.1f} s CPU", flush=True)
    comparison = []
    for t in COMPARE_TEMPS:
        for plateau, vout in zip(plateaus, values[t]):
            point = (*plateau, t)
            comparison.append((point, model.vout(*point), vout))
    worst = classes(comparison)
    for name, heading in (("spread", "at the spread codes"), ("off_grid", "off the calibration grid"), ("all", "of all points")):
        point, predicted, vout = worst[name]
        print(f"largest difference {heading} at {describe(point)}: model {predicted:.6f} V, transistors {vout:.6f} V", flush=True)
    trimmed_error = max(abs(vout - TARGET_V) for point, _, vout in comparison if point[0] == code)

    # estimate the output noise at the corner's rail and temperature
    spectrum = output_noise(header, netlist, work, rail, temp)
    scale = model.gain(code, temp) / model.gain(0, temp)
    for low, high in NOISE_BANDS:
        rms = integrate_noise(spectrum, low, high) * scale
        print(f"noise_uvrms_{int(high / 1e3)}k = {rms * 1e6:.3f}")
    density = min(spectrum, key=lambda point: abs(math.log(point[0] / 10e3)))
    print(f"noise_10khz_nv = {density[1] * scale * 1e9:.2f}")

    # keep the parameters for the records outside CI
    with open(os.path.join(work, "model.json"), "w") as handle:
        json.dump(
            {
                "vref": vref,
                "gains": {str(t): {str(c): g for c, g in gains[t].items()} for t in TEMPS},
                "code0": {str(t): [[r, l, v] for (r, l), v in code0[t].items()] for t in TEMPS},
                "trim_code": code,
                "comparison": [[describe(point), predicted, measured] for point, predicted, measured in comparison],
                "noise": spectrum,
            },
            handle,
            indent=1,
        )
    print(f"trimmed_error_mv = {trimmed_error * 1e3:.4f}")
    print(f"spread_code_mv = {difference_mv(worst['spread']):.4f}")
    print(f"off_grid_mv = {difference_mv(worst['off_grid']):.4f}")
    print(f"agreement_mv = {difference_mv(worst['all']):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, TrimError, OSError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
