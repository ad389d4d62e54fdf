#!/usr/bin/env python3
"""Transient datasheet curves."""

import argparse
import concurrent.futures
import json
import os
import re
import subprocess
import sys
import threading
import time
import tomllib

CONFIG = "curves/transient.toml"
OUT = "build/curves/transient"
LAYOUT = "build/gds/regulator_core.gds"
WAVEFORM_RUNS = (("loadstep", "tt"), ("wakeup", "tt"))
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")

print_lock = threading.Lock()


def report(text):
    with print_lock:
        print(text, flush=True)


def rectifier_corners():
    with open(CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    return [corner["name"] for corner in config.get("corner", [])
            if "rail" in corner.get("params", {})]


def run_folder(bench, corner):
    return os.path.join(OUT, bench, corner, "spec", bench, corner)


def read_figures(bench, corner):
    figures = {}
    log_path = os.path.join(run_folder(bench, corner), "run.log")
    if not os.path.exists(log_path):
        return figures
    with open(log_path) as handle:
        for line in handle:
            found = FIGURE.match(line)
            if found:
                try:
                    figures[found.group(1)] = float(found.group(2))
                except ValueError:
                    pass
    return figures


def simulate(bench, corner, index, total):
    out = os.path.join(OUT, bench, corner)
    log_path = os.path.join(OUT, "logs", f"{bench}_{corner}.log")
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", out]
    report(f"[{index}/{total}] {bench} at {corner}: started")

    # time the run, ngspice included, from its own resource usage
    start = time.monotonic()
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    wall = time.monotonic() - start
    cpu = usage.ru_utime + usage.ru_stime

    figures = read_figures(bench, corner)
    shown = ", ".join(f"{name} {value:g}" for name, value in figures.items()) or "no figure"
    report(f"[{index}/{total}] {bench} at {corner}: {shown} "
           f"(cpu {cpu:.0f} s, wall {wall:.0f} s, exit {process.returncode})")
    return {"bench": bench, "corner": corner, "command": " ".join(command),
            "folder": run_folder(bench, corner), "exit": process.returncode,
            "cpu_s": round(cpu, 1), "wall_s": round(wall, 1), "figures": figures}


def commit_of_tree():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"],
                          capture_output=True, text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                             capture_output=True, text=True).stdout.strip()
    return head or "unknown", bool(changed)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plot-only", action="store_true",
                        help="redraw the plots from the last run")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2),
                        help="ngspice runs at once")
    args = parser.parse_args()

    if not args.plot_only:
        if not os.path.exists(LAYOUT):
            sys.exit(f"no {LAYOUT}; run 'make layout' first")

        # list the runs, waveform runs first because they take longest
        runs = list(WAVEFORM_RUNS) + [("rectifier", corner) for corner in rectifier_corners()]
        commit, changed = commit_of_tree()
        state = f"{commit} with local changes" if changed else commit
        print(f"curves: {len(runs)} runs of {CONFIG} on {state}, {args.jobs} at once", flush=True)
        os.makedirs(os.path.join(OUT, "logs"), exist_ok=True)

        # simulate, each run in its own folder because signoff empties its output first
        started = time.monotonic()
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
            futures = [pool.submit(simulate, bench, corner, index + 1, len(runs))
                       for index, (bench, corner) in enumerate(runs)]
            results = [future.result() for future in futures]
        elapsed = time.monotonic() - started

        # record the run for the plots
        summary = {"config": CONFIG, "commit": commit, "local_changes": changed,
                   "command": "python3 curves/curves_transient.py",
                   "finished": time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime()),
                   "wall_s": round(elapsed), "runs": results}
        with open(os.path.join(OUT, "runs.json"), "w") as handle:
            json.dump(summary, handle, indent=1)
        cpu = sum(result["cpu_s"] for result in results)
        empty = [f"{result['bench']} at {result['corner']}" for result in results
                 if not result["figures"]]
        print(f"curves: simulations done in {elapsed / 60:.1f} min, {cpu / 60:.1f} cpu min", flush=True)
        if empty:
            print(f"curves: no figure from {', '.join(empty)}", flush=True)

    # install the plot packages where they are missing
    if subprocess.run([sys.executable, "-c", "import numpy, matplotlib"], capture_output=True).returncode:
        print("curves: installing numpy and matplotlib", flush=True)
        subprocess.run([sys.executable, "-m", "pip", "install", "--quiet", "numpy", "matplotlib"], check=True)

    # draw the plots and the table
    print("curves: plotting", flush=True)
    result = subprocess.run([sys.executable, "curves/plot_transient.py"])
    if result.returncode != 0:
        sys.exit("curves: the plot script failed")
    print("curves: done", flush=True)


if __name__ == "__main__":
    main()
