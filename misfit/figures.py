# ------------------------------------------------------------------------------
# figures.py    Datasheet plots of response and offset
# ------------------------------------------------------------------------------
import argparse
import csv
import re
import sys
from collections import defaultdict

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


class FigureError(Exception):
    pass


def response(table, target, title):
    rows = [line for line in open(table) if line.strip() and not line.startswith("#")]
    records = list(csv.DictReader(rows))
    if not records:
        raise FigureError(f"{table}: no rows")
    frequency = np.array([float(record["frequency_hz"]) for record in records]) / 1e3
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.6), dpi=100, sharex=True,
                                          gridspec_kw={"height_ratios": [2, 1]})
    ideal = np.array([float(record["ideal_db"]) for record in records])
    for key, style, color, label in (("ideal_db", "-", "0.5", "ideal H(z)"), ("model_db", "s", "tab:orange", "model"),
                                     ("transistors_db", "o", "tab:blue", "transistors")):
        values = np.array([float(record[key]) for record in records])
        upper.semilogx(frequency, values, style, color=color, label=label, markersize=4, fillstyle="none")
        if key != "ideal_db":
            lower.semilogx(frequency, values - ideal, style, color=color, label=label, markersize=4, fillstyle="none")
    upper.set_ylabel("gain (dB)")
    upper.set_title(title, fontsize=8)
    upper.legend(fontsize=7)
    lower.set_ylabel("against ideal (dB)")
    lower.set_xlabel("frequency (kHz)")
    for axes in (upper, lower):
        axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(target)


def offsets(values, target, title):
    found = defaultdict(dict)
    with open(values, newline="") as stream:
        for record in csv.DictReader(stream):
            if record["row"] in ("offset_untrimmed", "offset_trimmed"):
                match = re.fullmatch(r"(\w+) sample (\d+)", record["where"])
                if not match:
                    raise FigureError(f"{values}: '{record['where']}' is not a corner and sample")
                found[(match[1], int(match[2]))][record["row"]] = float(record["value"])
    pairs = sorted(key for key, value in found.items() if len(value) == 2)
    if not pairs:
        raise FigureError(f"{values}: no sample has both offsets")
    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    present = {corner for corner, _ in pairs}
    corners = [name for name in ("tt", "slow_cold", "fast_hot") if name in present] + sorted(present - {"tt", "slow_cold", "fast_hot"})
    width = 0.4
    for index, corner in enumerate(corners):
        samples = [sample for name, sample in pairs if name == corner]
        position = np.arange(len(samples)) + index * (len(samples) + 1)
        axes.bar(position - width / 2, [found[(corner, s)]["offset_untrimmed"] for s in samples], width,
                 color="0.7", label="before trim" if index == 0 else None)
        axes.bar(position + width / 2, [found[(corner, s)]["offset_trimmed"] for s in samples], width,
                 color="tab:blue", label="after trim" if index == 0 else None)
        axes.text(position.mean(), -0.12, corner, transform=axes.get_xaxis_transform(), ha="center", fontsize=8)
    axes.axhline(4, color="tab:red", linewidth=0.8, label="limit, 4 mV")
    axes.set_xticks([])
    axes.set_ylabel("|output offset| (mV)")
    axes.set_title(title, fontsize=8)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3, axis="y")
    figure.tight_layout()
    figure.savefig(target)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m misfit.figures")
    parser.add_argument("kind", choices=["response", "offset"])
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)
    try:
        (response if args.kind == "response" else offsets)(args.source, args.target, args.title)
    except (FigureError, OSError, KeyError, ValueError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
