"""Datasheet plots"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SIZE = (5.0, 3.4)
DPI = 110


def read_table(path):
    """Records of a committed sweep table, skipping its comment lines."""
    with open(path, newline="") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    records = list(csv.DictReader(lines))
    if not records:
        raise ValueError(f"{path}: no records")
    return records


def access_plot(table, out):
    records = read_table(table)
    figure, axes = plt.subplots(figsize=SIZE)

    # one curve a corner and temperature
    curves = {}
    for record in records:
        key = f"{record['corner']}, {float(record['temp_c']):g} C"
        curves.setdefault(key, []).append((float(record["supply_v"]), float(record["access_ns"])))
    for key, points in sorted(curves.items()):
        points.sort()
        axes.plot([p[0] for p in points], [p[1] for p in points], marker="o", label=key)

    axes.axhline(5.0, color="grey", linestyle="--", linewidth=1)
    axes.axvline(1.08, color="grey", linestyle=":", linewidth=1)
    axes.set_xlabel("VDD = VDDA (V)")
    axes.set_ylabel("CLK to Q access (ns)")
    axes.set_title("Read access, extracted column")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)
    print(f"plots: {out}")


def fail_plot(table, out):
    records = read_table(table)
    figure, axes = plt.subplots(figsize=SIZE)

    # one curve a temperature
    curves = {}
    for record in records:
        curves.setdefault(float(record["temp_c"]), []).append(
            (float(record["vdd_v"]), max(float(record["array_fail_probability"]), 1e-300)))
    for temp, points in sorted(curves.items()):
        points.sort()
        axes.semilogy([p[0] for p in points], [p[1] for p in points], marker="o", label=f"{temp:g} C")

    axes.set_xlabel("VDD = VDDA (V)")
    axes.set_ylabel("256-bit array fail probability")
    axes.set_title("Model, tt, one-sided Gaussian margins")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)
    print(f"plots: {out}")


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: python3 -m pharam.plots DOC_FOLDER")
    doc = Path(argv[1])
    access_plot(doc / "access_sweep.csv", doc / "access_supply.png")
    fail_plot(doc / "model_sweep.csv", doc / "fail_probability.png")


if __name__ == "__main__":
    main(sys.argv)
