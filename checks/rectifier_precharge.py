#!/usr/bin/env python3
"""Rectifier efficiency against the precharge."""

import argparse
import glob
import os
import re
import subprocess
import sys

PRECHARGES = (2.9, 3.1)
LIMIT_POINTS = 0.5
CONFIG = "signoff/jelvreg.toml"
OUT = "build/signoff/rectifier_precharge"


def read_run(folder):
    with open(os.path.join(folder, "run.sp")) as handle:
        deck = handle.read()
    found = re.search(r"^\.param precharge=(\S+)", deck, re.MULTILINE)
    precharge = float(found.group(1)) if found else None
    efficiency = None
    log_path = os.path.join(folder, "run.log")
    if os.path.exists(log_path):
        with open(log_path) as handle:
            found = re.search(r"^efficiency_pct = (\S+)", handle.read(), re.MULTILINE)
        if found:
            efficiency = float(found.group(1))
    return precharge, efficiency


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()

    # run both precharges side by side
    sweep = ",".join(str(value) for value in PRECHARGES)
    print(f"simulating the rectifier at {args.corner} from precharges of {sweep} V", flush=True)
    command = ["signoff", "sim", CONFIG, "rectifier", "--corner", args.corner,
               "--at", f"precharge={sweep}", "-j", "2", "--out", OUT]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode not in (0, 1):
        sys.exit(f"signoff failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")

    # collect the efficiency of each run
    efficiencies = {}
    for folder in glob.glob(os.path.join(OUT, "spec", "rectifier", f"{args.corner}_*")):
        precharge, efficiency = read_run(folder)
        if precharge is not None and efficiency is not None:
            efficiencies[precharge] = efficiency
    missing = [value for value in PRECHARGES if value not in efficiencies]
    if missing:
        sys.exit(f"no efficiency from the precharge of {missing} V, see {OUT}")

    # compare them
    for value in PRECHARGES:
        print(f"precharge {value} V: efficiency {efficiencies[value]:.3f} %")
    difference = abs(efficiencies[PRECHARGES[0]] - efficiencies[PRECHARGES[1]])
    print(f"difference {difference:.3f} points, limit {LIMIT_POINTS}")
    if difference > LIMIT_POINTS:
        sys.exit("the efficiency depends on the precharge")
    print("the efficiency does not depend on the precharge")


if __name__ == "__main__":
    main()
