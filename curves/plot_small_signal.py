#!/usr/bin/env python3
"""Datasheet plots of loop gain, supply rejection and regulation."""

import json
import os
import subprocess
import sys

import numpy as np

RESULTS = "build/curves/small_signal"
CORNERS = ("tt", "ss_cold", "ff_hot")
CORNER_TEXT = {"tt": "tt 2.4 V 27 C", "ss_cold": "ss_cold 1.8 V 0 C", "ff_hot": "ff_hot 3.3 V 85 C"}
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
TEMPERATURES = (("tt_cold", 0), ("tt", 27), ("tt_hot", 85))
TEMPERATURE_COLOURS = {0: "tab:blue", 27: "tab:green", 85: "tab:red"}
LOADS = (("0ma", 0, "-"), ("3ma", 3, "--"))
RAIL_LOADS = (("0ma", 0, "-"), ("1ma", 1, "--"), ("3ma", 3, ":"))
LOAD_RAILS = (("1v8", 1.8, "-"), ("2v4", 2.4, "--"), ("3v3", 3.3, ":"))
PSRR_POINTS = (("100hz", "100 Hz"), ("10khz", "10 kHz"), ("1mhz", "1 MHz"), ("13m56hz", "13.56 MHz"),
               ("100mhz", "100 MHz"))


def read_data(bench, corner, name):
    path = os.path.join(RESULTS, bench, corner, name)
    if not os.path.exists(path):
        return None
    with open(path) as handle:
        header = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    return {column: data[:, index] for index, column in enumerate(header)}


def read_figures(bench, corner):
    path = os.path.join(RESULTS, bench, corner, "figures.json")
    if not os.path.exists(path):
        return {}
    with open(path) as handle:
        return {name: float(value) for name, value in json.load(handle).items()}


def run_text(stamp, bench, corners):
    return (f"signoff sim {stamp['config']} {bench} --corner {', '.join(corners)}, commit {stamp['commit']}, "
            "extracted regulator core")


def caption(figure, text):
    figure.text(0.01, 0.005, text, fontsize=6.5, ha="left", va="bottom", wrap=True)


def save(figure, path):
    figure.savefig(path, pil_kwargs={"optimize": True})
    print(f"wrote {path}, {os.path.getsize(path) // 1024} kB")


def plot_loop(plt, stamp):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6, 4.6), dpi=100, sharex=True)
    missing = []
    for corner in CORNERS:
        figures = read_figures("loop_gain", corner)
        for name, load, style in LOADS:
            data = read_data("loop_gain", corner, f"loop_gain_{name}.txt")
            crossover = figures.get(f"crossover_khz_{name}")
            margin = figures.get(f"phase_margin_deg_{name}")
            if data is None:
                missing.append(f"{corner} {load} mA")
                continue
            if crossover is None or margin is None:
                missing.append(f"crossover of {corner} {load} mA")
                label = f"{corner}, {load} mA: no crossover"
            else:
                label = f"{corner}, {load} mA: {crossover:.0f} kHz, {margin:.1f} deg"
            print(f"loop gain {label}")
            magnitude.semilogx(data["frequency"], data["loopdb"], style, color=COLOURS[corner], linewidth=1,
                               label=label)
            phase.semilogx(data["frequency"], data["loopphase"], style, color=COLOURS[corner], linewidth=1)
    magnitude.axhline(0, color="black", linewidth=0.5)
    phase.axhline(-180, color="black", linewidth=0.5)
    magnitude.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.set_xlim(1e3, 1e8)
    for axes in (magnitude, phase):
        axes.grid(True, which="major", linewidth=0.3)
        axes.tick_params(labelsize=8)
    magnitude.legend(fontsize=6.5, loc="lower left", title="crossover, phase margin", title_fontsize=6.5)
    magnitude.set_title("Loop gain at FB (Tian), code 0, 1 nF, extracted regulator core", fontsize=9)
    text = run_text(stamp, "loop_gain", CORNERS)
    if missing:
        text += ". No result: " + ", ".join(missing)
    caption(figure, text)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, "doc/loop_gain.png")
    plt.close(figure)
    return missing


def plot_psrr(plt, stamp):
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    rows = []
    missing = []
    for corner in CORNERS:
        figures = read_figures("psrr", corner)
        for name, load, style in LOADS:
            data = read_data("psrr", corner, f"psrr_{name}.txt")
            if data is None:
                missing.append(f"{corner} {load} mA")
            else:
                axes.semilogx(data["frequency"], data["rejectiondb"], style, color=COLOURS[corner], linewidth=1,
                              label=f"{CORNER_TEXT[corner]}, {load} mA")
            values = [figures.get(f"psrr_{point}_db_{name}") for point, _ in PSRR_POINTS]
            if None in values:
                missing.append(f"rejection table of {corner} {load} mA")
            rows.append([corner, str(load)] + ["not measured" if v is None else f"{v:.1f}" for v in values])
            print(f"psrr {corner} {load} mA: " + ", ".join(rows[-1][2:]))
    axes.axvline(13.56e6, color="grey", linewidth=0.5, linestyle="-.")
    axes.set_xlim(100, 1e8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("PSRR, VRECT to VOUT (dB)")
    axes.grid(True, which="major", linewidth=0.3)
    axes.tick_params(labelsize=8)
    axes.legend(fontsize=6.5, loc="lower left")
    axes.set_title("Supply rejection, code 0, 1 nF, 100 nF storage with ESR and ESL, extracted core",
                   fontsize=8.5)
    text = run_text(stamp, "psrr", CORNERS)
    if missing:
        text += ". No result: " + ", ".join(missing)
    caption(figure, text)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, "doc/psrr.png")
    plt.close(figure)

    # write the rejection table
    with open("doc/curves/psrr.csv", "w") as handle:
        handle.write(f"# generated by python3 curves/curves_small_signal.py: {run_text(stamp, 'psrr', CORNERS)}\n")
        handle.write("corner,load_ma," + ",".join(f"psrr_{point}_db" for point, _ in PSRR_POINTS) + "\n")
        for row in rows:
            handle.write(",".join(row) + "\n")
    print("wrote doc/curves/psrr.csv")
    return missing


def plot_line_load(plt, stamp):
    from matplotlib.lines import Line2D

    figure, (line, load) = plt.subplots(1, 2, figsize=(6.4, 4), dpi=100, sharey=True)
    failed = []
    rows = []
    for corner, temperature in TEMPERATURES:
        figures = read_figures("line_load", corner)
        colour = TEMPERATURE_COLOURS[temperature]
        row = [str(temperature)]

        # draw the rail sweeps
        for name, current, style in RAIL_LOADS:
            data = read_data("line_load", corner, f"line_{name}.txt")
            if data is None:
                failed.append(f"{temperature} C {current} mA rail sweep")
            else:
                good = data["good"] > 0.5
                failed += [f"{temperature} C {current} mA at {rail:.2f} V" for rail in data["v-sweep"][~good]]
                line.plot(data["v-sweep"][good], (data["output"][good] - 1.2) * 1e3, style, color=colour,
                          linewidth=1)
            value = figures.get(f"line_mv_per_v_{name}")
            if value is None:
                failed.append(f"line regulation at {temperature} C {current} mA")
            row.append("not measured" if value is None else f"{value:.4f}")

        # draw the load sweeps
        for name, rail, style in LOAD_RAILS:
            data = read_data("line_load", corner, f"load_{name}.txt")
            if data is None:
                failed.append(f"{temperature} C {rail} V load sweep")
            else:
                good = data["good"] > 0.5
                failed += [f"{temperature} C {rail} V at {current * 1e3:.1f} mA"
                           for current in data["i-sweep"][~good]]
                load.plot(data["i-sweep"][good] * 1e3, (data["output"][good] - 1.2) * 1e3, style, color=colour,
                          linewidth=1)
            value = figures.get(f"load_mv_per_ma_{name}")
            if value is None:
                failed.append(f"load regulation at {temperature} C {rail} V")
            row.append("not measured" if value is None else f"{value:.4f}")
        rows.append(row)
        print(f"line and load regulation at {temperature} C: " + ", ".join(row[1:]))

    line.set_xlabel("VRECT (V)")
    line.set_ylabel("VOUT - 1.200 V (mV)")
    line.set_title("Line, at 0, 1 and 3 mA", fontsize=8.5)
    load.set_xlabel("load (mA)")
    load.set_title("Load, at 1.8, 2.4 and 3.3 V", fontsize=8.5)
    # label temperature by colour and load or rail by line style
    temperature_lines = [Line2D([], [], color=TEMPERATURE_COLOURS[t], linewidth=1, label=f"{t} C")
                         for _, t in TEMPERATURES]
    load_lines = [Line2D([], [], color="black", linestyle=style, linewidth=1, label=f"{current} mA")
                  for _, current, style in RAIL_LOADS]
    rail_lines = [Line2D([], [], color="black", linestyle=style, linewidth=1, label=f"{rail} V")
                  for _, rail, style in LOAD_RAILS]
    line.legend(handles=temperature_lines + load_lines, fontsize=6.5, loc="center right")
    load.legend(handles=temperature_lines + rail_lines, fontsize=6.5, loc="center left")
    for axes in (line, load):
        axes.grid(True, linewidth=0.3)
        axes.tick_params(labelsize=8)
    figure.suptitle("Line and load regulation, code 0, tt devices, extracted regulator core", fontsize=9)
    text = run_text(stamp, "line_load", [corner for corner, _ in TEMPERATURES])
    text += ". Points not regulating, left out: " + (", ".join(failed) if failed else "none")
    caption(figure, text)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, "doc/line_load.png")
    plt.close(figure)
    for point in failed:
        print(f"left out: {point}")

    # write the regulation table
    with open("doc/curves/line_load.csv", "w") as handle:
        handle.write("# generated by python3 curves/curves_small_signal.py: "
                     f"{run_text(stamp, 'line_load', [corner for corner, _ in TEMPERATURES])}\n")
        handle.write("temperature_c," + ",".join(f"line_mv_per_v_{name}" for name, _, _ in RAIL_LOADS) + ","
                     + ",".join(f"load_mv_per_ma_{name}" for name, _, _ in LOAD_RAILS) + "\n")
        for row in rows:
            handle.write(",".join(row) + "\n")
    print("wrote doc/curves/line_load.csv")
    return failed


def main():
    try:
        import matplotlib
    except ImportError:
        print("installing matplotlib")
        subprocess.run([sys.executable, "-m", "pip", "install", "--quiet", "matplotlib"], check=True)
        import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    stamp_path = os.path.join(RESULTS, "runs.json")
    if not os.path.exists(stamp_path):
        sys.exit(f"no runs at {RESULTS}; run 'python3 curves/curves_small_signal.py' first")
    with open(stamp_path) as handle:
        stamp = json.load(handle)
    os.makedirs("doc/curves", exist_ok=True)

    missing = plot_loop(plt, stamp) + plot_psrr(plt, stamp)
    failed = plot_line_load(plt, stamp)
    if missing or failed:
        sys.exit("open: " + ", ".join(missing + failed))


if __name__ == "__main__":
    main()
