import csv
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from waveform import WaveformError, read_wrdata  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = {"tt": "C0", "ss_cold": "C1", "ff_hot": "C3"}


def frequencies(values):
    """Clock frequency against Vin for each corner and load, from the oscillator_frequency row."""
    if not os.path.isfile(values):
        raise WaveformError(f"{values}: no figures of a sign-off run")
    curves = {}
    with open(values) as handle:
        for row in csv.DictReader(handle):
            if row["row"] != "oscillator_frequency":
                continue
            match = re.fullmatch(r"(\w+) iload=([-+0-9.e]+) vdd=([0-9.]+)", row["where"])
            if not match:
                raise WaveformError(f"{values}: unparsed point '{row['where']}'")
            corner, load, vin = match.group(1), float(match.group(2)), float(match.group(3))
            curves.setdefault((corner, load), []).append((vin, float(row["value"])))
    if not curves:
        raise WaveformError(f"{values}: no oscillator_frequency figures")
    return {key: sorted(points) for key, points in curves.items()}


def frequency_figure(values, path):
    figure, axes = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    for (corner, load), points in sorted(frequencies(values).items()):
        vin, freq = zip(*points)
        axes.plot(vin, freq, marker="o", color=CORNERS.get(corner, "k"), linestyle="-" if load > 0 else "--",
                  label=f"{corner}, {'200 nA' if load > 0 else 'unloaded'}")
    for limit in (80, 500):
        axes.axhline(limit, color="grey", linewidth=0.8)
    axes.set_xlabel("Vin, open-circuit source behind 20 kohm (V)")
    axes.set_ylabel("clock (kHz)")
    axes.set_title("Pump clock against Vin (macro, extracted core)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, ncol=3)
    figure.tight_layout()
    figure.savefig(path)


def startup_figure(run, path):
    wave = read_wrdata(os.path.join(run, "startup.dat"), ["vin", "vout", "clk", "iref"])
    time = 1e6 * wave["time"]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.2), dpi=100, sharex=True,
                                         gridspec_kw={"height_ratios": [2, 1]})
    top.plot(time, wave["vout"], label="vout")
    top.plot(time, wave["vin"], label="pin")
    top.axhline(0.9, color="grey", linewidth=0.8)
    top.set_ylabel("V")
    top.set_title("Start-up at tt, Vin 0.40 V, 100 nA (macro, extracted core)")
    top.legend(fontsize=8)
    bottom.plot(time, wave["clk"], linewidth=0.5, color="C2", label="clk")
    bottom.set_ylabel("clk (V)")
    bottom.set_xlabel("time (us)")
    for axes in (top, bottom):
        axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


def main():
    if len(sys.argv) != 2:
        print("usage: python benches/datasheet_figures.py SIGNOFF_RUN_FOLDER (build/signoff/malup of a whole run)",
              file=sys.stderr)
        sys.exit(2)
    run = sys.argv[1]
    try:
        frequency_figure(os.path.join(run, "spec", "values.csv"), os.path.join(ROOT, "doc", "frequency.png"))
        startup_figure(os.path.join(run, "spec", "startup", "tt_iload_1e-07_vdd_0.4"),
                       os.path.join(ROOT, "doc", "startup.png"))
    except WaveformError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
