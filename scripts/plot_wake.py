"""Draw the wake-up timing diagram from the waveforms that the wake bench writes."""

import argparse
import sys
from pathlib import Path

TRACES = [
    ("v(clk)", "clk"),
    ("v(pd)", "pd"),
    ("v(xdut.vdd_seq)", "vdd_seq"),
    ("v(xdut.awake)", "awake"),
    ("v(xdut.sample)", "sample"),
    ("v(xdut.strobe_c1)", "strobe_c1"),
    ("v(xdut.strobe_c5)", "strobe_c5"),
    ("v(xdut.strobe_f)", "strobe_f"),
    ("v(valid)", "valid"),
]


def read_waveforms(path):
    lines = Path(path).read_text().split("\n")
    names = lines[0].split()
    if not names or names[0] != "time":
        sys.exit(f"plot_wake: {path} has no header line of vector names")
    columns = {name: [] for name in names}
    for line in lines[1:]:
        if not line.strip():
            continue
        values = line.split()
        if len(values) != len(names):
            sys.exit(f"plot_wake: {path} has a line of {len(values)} values under {len(names)} names")
        for name, value in zip(names, values):
            columns[name].append(float(value))
    for name, _ in TRACES:
        if name not in columns:
            sys.exit(f"plot_wake: {path} has no vector {name}")
    return columns


def last_release(columns, before=100e-9):
    """The samples from shortly before the last fall of pd to the end. The bench
    releases pd more than once and only the last release runs to the first valid code,
    so the diagram shows that one, with its time counted from the window's start."""
    times = columns["time"]
    pd = columns["v(pd)"]
    half = 0.5 * max(columns["v(clk)"])
    falls = [times[k] for k in range(1, len(times)) if pd[k - 1] >= half > pd[k]]
    if not falls:
        sys.exit("plot_wake: pd never falls in the waveforms")
    start = falls[-1] - before
    kept = [k for k, t in enumerate(times) if t >= start]
    window = {name: [values[k] for k in kept] for name, values in columns.items()}
    window["time"] = [t - start for t in window["time"]]
    return window


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveforms", help="wake_waveforms.txt from a run of the wake bench")
    parser.add_argument("--corner", required=True, help="corner of that run, for the title")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    columns = last_release(read_waveforms(args.waveforms))
    time_ns = [1e9 * t for t in columns["time"]]
    supply = max(columns["v(clk)"])

    figure, axis = plt.subplots(figsize=(8, 4.2), dpi=100)
    for row, (name, label) in enumerate(TRACES):
        offset = (len(TRACES) - 1 - row) * 1.5
        axis.plot(time_ns, [offset + v / supply for v in columns[name]], linewidth=0.8, color="black")
        axis.text(-15, offset + 0.4, label, ha="right", va="center", fontsize=8)

    axis.set_yticks([])
    axis.set_xlim(0, time_ns[-1])
    axis.set_xlabel("time (ns)")
    axis.set_title(f"Wake from power-down, routed control on transistors, {args.corner}", fontsize=9)
    for side in ("left", "right", "top"):
        axis.spines[side].set_visible(False)
    figure.tight_layout()
    figure.savefig(args.output)


if __name__ == "__main__":
    main()
