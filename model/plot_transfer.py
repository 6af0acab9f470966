#!/usr/bin/env python3
import argparse
import csv
import math
import sys
from pathlib import Path

R25 = 10e3
BETA = 3950.0
R_FIXED = 5.3e3
VREF = 0.5
LSB_C = 1.25


def temperature_of_vin(level):
    x = level / VREF
    return 1.0 / (math.log(R_FIXED * (1.0 / x - 1.0) / R25) / BETA + 1.0 / 298.15) - 273.15


def read_rows(path, columns):
    if not path.is_file():
        raise SystemExit(f"plot_transfer: no {path}")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or any(name not in rows[0] for name in columns):
        raise SystemExit(f"plot_transfer: {path} lacks {', '.join(columns)}")
    try:
        return [[float(row[name]) for name in columns] for row in rows]
    except (TypeError, ValueError):
        raise SystemExit(f"plot_transfer: {path} has a garbled row")


def main():
    parser = argparse.ArgumentParser(description="Transfer curve and temperature error from a model bench run.")
    parser.add_argument("run", type=Path, help="folder of the model bench at tt, nominal")
    parser.add_argument("--out", type=Path, default=Path("doc/plots"))
    arguments = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    ramp = read_rows(arguments.run / "model_ramp.csv", ["vin_v", "code"])
    points = read_rows(arguments.run / "model_conversions.csv", ["temperature_c", "circuit_code", "model_code"])
    ramp_temperature = [temperature_of_vin(level) for level, _ in ramp]
    ramp_code = [code for _, code in ramp]
    point_temperature = [t for t, _, _ in points]
    point_code = [code for _, code, _ in points]
    arguments.out.mkdir(parents=True, exist_ok=True)

    # CODE AGAINST TEMPERATURE
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.plot([0, 80], [-0.5, 80 / LSB_C - 0.5], color="0.6", linewidth=1, label="ideal")
    axes.step(ramp_temperature, ramp_code, where="post", linewidth=1, label="model, 1024-point ramp")
    axes.plot(point_temperature, point_code, "o", markersize=4, fillstyle="none", label="transistors")
    axes.set_xlim(-5, 85)
    axes.set_ylim(-2, 66)
    axes.set_xlabel("thermistor temperature (C)")
    axes.set_ylabel("code")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper left")
    figure.tight_layout()
    figure.savefig(arguments.out / "model_transfer.png")
    plt.close(figure)

    # TEMPERATURE ERROR
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.plot(ramp_temperature, [(c + 0.5) * LSB_C - t for t, c in zip(ramp_temperature, ramp_code)],
              linewidth=1, label="model, 1024-point ramp")
    axes.plot(point_temperature, [(c + 0.5) * LSB_C - t for t, c in zip(point_temperature, point_code)],
              "o", markersize=4, fillstyle="none", label="transistors")
    for limit in (-2, 2):
        axes.axhline(limit, color="0.4", linestyle="--", linewidth=0.8)
    axes.set_xlim(0, 80)
    axes.set_ylim(-2.5, 2.5)
    axes.set_xlabel("thermistor temperature (C)")
    axes.set_ylabel("read minus true temperature (C)")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="lower left")
    figure.tight_layout()
    figure.savefig(arguments.out / "model_error.png")
    plt.close(figure)


if __name__ == "__main__":
    sys.exit(main())
