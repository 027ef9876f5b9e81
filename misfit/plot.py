# ------------------------------------------------------------------------------
# plot.py    Output plot of a filter_tone run
# ------------------------------------------------------------------------------
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from misfit.measure import MeasureError, clock_instants, read_table, sample  # noqa: E402


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m misfit.plot TONE_TXT PNG [VDD]", file=sys.stderr)
        return 2
    source, target, supply = argv[0], argv[1], float(argv[2])
    try:
        table = read_table(source, ["vin", "vout", "vcm", "p2"])
        instants = clock_instants(table, "p2", supply / 2, 100, 100)
    except MeasureError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    time = table["time"] * 1e6
    window = time >= instants[0] * 1e6 - 0.2
    figure, axes = plt.subplots(figsize=(7, 3.2), dpi=100)
    axes.plot(time[window], table["vin"][window], color="0.6", linewidth=0.8, label="vin")
    axes.plot(time[window], table["vout"][window], color="tab:blue", linewidth=0.8, label="vout")
    axes.plot(instants * 1e6, sample(table["time"], table["vout"], instants), ".", color="tab:red", markersize=3,
              label="vout at the end of p2")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("V")
    axes.legend(loc="upper right", fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)
    print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
