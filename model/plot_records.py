"""Code table and noise plots from the model records."""

import csv
import json
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

RECORDS = "build/records"
CORNERS = ("tt", "ss_cold", "ff_hot")


def rows(path):
    with open(path) as handle:
        return list(csv.reader(line for line in handle if not line.startswith("#")))


def main():
    # plot the code table
    table = rows("doc/curves/code_table.csv")
    header, body = table[0], table[1:]
    codes = [int(row[0]) for row in body]
    figure, axis = plt.subplots(figsize=(6, 3.5), dpi=100)
    for column, name in enumerate(header[1:], 1):
        axis.plot(codes, [float(row[column]) for row in body], marker=".", label=name.split("_")[1].replace("c", " C"))
    axis.axhline(1.2, color="grey", linewidth=0.8)
    axis.set_xlabel("trim code")
    axis.set_ylabel("VOUT (V)")
    axis.set_title("Model: VOUT by code, 2.4 V, 1 mA, tt (make model-records)", fontsize=9)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig("doc/code_table.png")
    print("plot: wrote doc/code_table.png", flush=True)

    # plot the noise density
    figure, axis = plt.subplots(figsize=(6, 3.5), dpi=100)
    for corner in CORNERS:
        path = os.path.join(RECORDS, corner, "spec", "model", corner, "model.json")
        with open(path) as handle:
            spectrum = json.load(handle)["noise"]
        axis.loglog([f for f, _ in spectrum], [d * 1e9 for _, d in spectrum], label=corner)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/rtHz)")
    axis.set_title("Estimate from .noise, code 0, 1 mA, extracted core (make model-records)", fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig("doc/noise.png")
    print("plot: wrote doc/noise.png", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        print(f"model plots failed: {error}", file=sys.stderr)
        sys.exit(1)
