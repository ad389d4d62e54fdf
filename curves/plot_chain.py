#!/usr/bin/env python3
"""Datasheet plot of the chain run at tt."""

import os
import sys

import numpy as np

RUN = "build/signoff/jelvreg.sim.chain/spec/chain/tt/chain_waveforms.txt"
OUT = "doc/chain_tt.png"
CARRIER_HZ = 13.56e6
CYCLES = 4


def main():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    run = sys.argv[1] if len(sys.argv) > 1 else RUN
    if not os.path.exists(run):
        sys.exit(f"no waveforms at {run}; run 'make sim' first")
    data = np.loadtxt(run)
    if data.ndim != 2 or data.shape[1] < 8:
        sys.exit(f"{run} does not hold time, VRECT, VOUT, PG and the coil voltage")

    # keep the last few carrier cycles
    start = data[-1, 0] - CYCLES / CARRIER_HZ
    data = data[data[:, 0] >= start]
    time_ns = (data[:, 0] - start) * 1e9
    rail, vout, coil = data[:, 1], data[:, 3], data[:, 7]
    print(f"plotting {len(time_ns)} points of the last {CYCLES} carrier cycles from {run}")

    # draw coil and rail above, output below
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.4), dpi=100, sharex=True)
    upper.plot(time_ns, coil, label="AC1 - AC2", linewidth=1)
    upper.plot(time_ns, rail, label="VRECT", linewidth=1)
    upper.set_ylabel("voltage (V)")
    upper.legend(loc="lower right", fontsize=8)
    upper.grid(True, linewidth=0.3)
    upper.set_title("Steady state at tt, 1 mA, code 0 (schematic, chain bench)", fontsize=9)
    lower.plot(time_ns, (vout - 1.2) * 1e3, label="VOUT - 1.200 V", linewidth=1, color="tab:green")
    lower.set_ylabel("VOUT - 1.200 V (mV)")
    lower.set_xlabel("time (ns)")
    lower.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(OUT)
    print(f"wrote {OUT}")


if __name__ == "__main__":
    main()
