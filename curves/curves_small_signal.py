#!/usr/bin/env python3
"""Small-signal and DC curves of the regulator."""

import concurrent.futures
import json
import os
import re
import shutil
import subprocess
import sys
import time

CONFIG = "curves/small_signal.toml"
RESULTS = "build/curves/small_signal"
GDS = "build/gds/regulator_core.gds"
RUNS = {
    "loop_gain": ("tt", "ss_cold", "ff_hot"),
    "psrr": ("tt", "ss_cold", "ff_hot"),
    "line_load": ("tt_cold", "tt", "tt_hot"),
}
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
WORKERS = 2


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True)
    name = head.stdout.strip() or "unknown"
    return name + ("+changes" if status.stdout.strip() else "")


def run(bench, corner):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner]
    print(f"curves: {' '.join(command)} started", flush=True)
    start = time.monotonic()
    with open(os.path.join(RESULTS, f"{bench}.{corner}.out"), "w") as output:
        process = subprocess.Popen(command, stdout=output, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    wall = time.monotonic() - start
    cpu = usage.ru_utime + usage.ru_stime

    # copy the run folder out, because the next corner of this bench empties it
    source = f"build/signoff/{os.path.splitext(os.path.basename(CONFIG))[0]}.sim.{bench}/spec/{bench}/{corner}"
    target = os.path.join(RESULTS, bench, corner)
    shutil.rmtree(target, ignore_errors=True)
    figures = {}
    if os.path.isdir(source):
        os.makedirs(target)
        for name in os.listdir(source):
            if name.endswith(".txt") or name == "run.log":
                shutil.copy(os.path.join(source, name), target)
        with open(os.path.join(target, "run.log"), errors="replace") as log:
            for line in log:
                match = FIGURE.match(line.strip())
                if match:
                    figures[match.group(1)] = match.group(2)
        with open(os.path.join(target, "figures.json"), "w") as handle:
            json.dump(figures, handle, indent=1)
    else:
        print(f"curves: {bench} at {corner} left no run folder", flush=True)

    exit_code = os.waitstatus_to_exitcode(status)
    print(f"curves: {bench} at {corner} done, exit {exit_code}, {len(figures)} figures, "
          f"{cpu:.1f} s CPU, {wall:.1f} s wall", flush=True)
    return {"bench": bench, "corner": corner, "command": " ".join(command), "exit": exit_code,
            "cpu_s": round(cpu, 1), "wall_s": round(wall, 1), "figures": len(figures)}


def main():
    if not os.path.exists(GDS):
        sys.exit(f"curves: {GDS} is missing, run 'make layout' first")
    os.makedirs(RESULTS, exist_ok=True)
    stamp = {"config": CONFIG, "commit": commit(), "started": time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())}
    print(f"curves: {CONFIG} on commit {stamp['commit']}, {sum(len(c) for c in RUNS.values())} runs, "
          f"{WORKERS} at once", flush=True)

    # run the corners of one bench in turn, because they share its run folder
    def run_bench(bench):
        return [run(bench, corner) for corner in RUNS[bench]]

    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(run_bench, bench) for bench in RUNS]
        stamp["runs"] = [result for future in futures for result in future.result()]
    with open(os.path.join(RESULTS, "runs.json"), "w") as handle:
        json.dump(stamp, handle, indent=1)

    # list the runs
    for result in stamp["runs"]:
        print(f"curves: {result['bench']:10s} {result['corner']:8s} exit {result['exit']} "
              f"{result['figures']:3d} figures {result['cpu_s']:7.1f} s CPU", flush=True)

    # draw the plots and tables
    print("curves: plotting", flush=True)
    plot = subprocess.run([sys.executable, "curves/plot_small_signal.py"])
    failed = [r for r in stamp["runs"] if r["exit"] != 0 or r["figures"] == 0]
    if failed or plot.returncode != 0:
        sys.exit("curves: failed: " + ", ".join(f"{r['bench']} at {r['corner']}" for r in failed)
                 + (", plot" if plot.returncode != 0 else ""))
    print("curves: done", flush=True)


if __name__ == "__main__":
    main()
