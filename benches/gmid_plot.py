#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# gmid_plot.py    Plot of the op-amp devices' gm/Id curves
# ------------------------------------------------------------------------------
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

DEVICES = [
    ("n05", "nfet_01v8_lvt L=0.5"),
    ("n1",  "nfet_01v8_lvt L=1"),
    ("n2",  "nfet_01v8_lvt L=2"),
    ("p05", "pfet_01v8_lvt L=0.5"),
    ("p1",  "pfet_01v8_lvt L=1"),
    ("p2",  "pfet_01v8_lvt L=2"),
]


def main(data_path, image_path):
    with open(data_path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(data_path, skiprows=1)
    if data.ndim != 2 or data.shape[0] < 10:
        sys.exit(f"{data_path}: no sweep found")

    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.6))
    for key, label in DEVICES:
        density = data[:, names.index(key + "_dens")] * 1e6
        gmid = data[:, names.index(key + "_gmid")]
        gmro = data[:, names.index(key + "_gmro")]
        style = "-" if key.startswith("n") else "--"
        left.semilogx(density, gmid, style, label=label)
        right.semilogx(density, gmro, style, label=label)

    left.set_xlabel("Id/(W/L) (uA)")
    left.set_ylabel("gm/Id (1/V)")
    right.set_xlabel("Id/(W/L) (uA)")
    right.set_ylabel("gm*ro")
    for axis in (left, right):
        axis.set_xlim(0.1, 30)
        axis.grid(True, which="both", alpha=0.3)
    right.set_ylim(0, 120)
    left.legend(fontsize=7)
    figure.suptitle("VDS = 0.4 V, VSB = 0", fontsize=9)
    figure.tight_layout()
    figure.savefig(image_path, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: gmid_plot.py GMID_DAT OUT_PNG")
    main(sys.argv[1], sys.argv[2])
