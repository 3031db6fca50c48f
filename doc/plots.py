"""Generates the datasheet's plots (doc/spectrum.png, doc/sndr.png, doc/code_error.png) from a signoff run folder."""
import argparse
import csv
import pathlib
import re
import sys
import tempfile

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "analysis"))
import measure  # noqa: E402
import model_run  # noqa: E402
import spectrum  # noqa: E402

CORNERS = ["tt", "slow_cold", "fast_hot"]
FIGURE = re.compile(r"^(vin|code)_(\d+) = (\S+)$")


def style(axes, title, xlabel, ylabel):
    axes.set_title(title, fontsize=9)
    axes.set_xlabel(xlabel, fontsize=8)
    axes.set_ylabel(ylabel, fontsize=8)
    axes.tick_params(labelsize=7)
    axes.grid(True, linewidth=0.3)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)
    print(f"plots: wrote {path}")


def conversions(log_path):
    """(vin, code) pairs that a conversion bench printed."""
    values = {}
    for line in pathlib.Path(log_path).read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            values[(match[1], int(match[2]))] = float(match[3])
    numbers = sorted({number for kind, number in values if kind == "vin"})
    if not numbers:
        raise measure.MeasureError(f"{log_path} holds no conversions")
    return [(values[("vin", number)], int(values[("code", number)])) for number in numbers]


def plot_spectrum(run, label, output):
    rows = model_run.read_codes(run / "spec" / "sine" / "tt" / "model" / "sine.txt", model_run.SINE_CONVERSIONS)
    codes = [code for _, code, _, _ in rows]
    frequencies, dbfs = spectrum.power_spectrum(codes)
    figures = spectrum.tone_figures(codes)
    figure, axes = plt.subplots(figsize=(5.2, 3.0))
    # leave out the DC bins, as the SNDR does
    axes.semilogx(frequencies[spectrum.DC_BINS:], dbfs[spectrum.DC_BINS:], linewidth=0.5)
    axes.set_ylim(-170, 5)
    style(axes, f"Model spectrum at tt, 4096 conversions, SNDR {figures.sndr_db:.1f} dB, "
          f"SFDR {figures.sfdr_db:.1f} dB\n{label}", "frequency (Hz)", "power (dBFS)")
    save(figure, output)


def plot_sndr(run, label, output):
    rows = {"sndr": "mismatch sample", "sndr_unchopped": "mismatch sample, chop_en low",
            "sndr_static": "mismatch sample, dem_en low", "sndr_older_mim": "older MIM mismatch model"}
    samples = {name: {corner: [] for corner in CORNERS} for name in rows}
    nominal = {}
    with open(run / "spec" / "values.csv") as handle:
        for row in csv.DictReader(handle):
            where = row["where"].split()
            if row["row"] in samples and where[0] in CORNERS:
                samples[row["row"]][where[0]].append(float(row["value"]))
            if row["row"] == "sndr_stretch" and where[0] in CORNERS:
                nominal[where[0]] = float(row["value"])
    figure, axes = plt.subplots(figsize=(6.8, 3.0))
    markers = {"sndr": ("o", "C0", "C0"), "sndr_unchopped": ("o", "C7", "none"),
               "sndr_static": ("^", "C4", "none"), "sndr_older_mim": ("v", "C5", "none")}
    for index, corner in enumerate(CORNERS):
        for offset, (name, legend) in enumerate(rows.items()):
            marker, color, face = markers[name]
            axes.plot([index + 0.1 * offset] * len(samples[name][corner]), samples[name][corner], marker,
                      markersize=4, color=color, markerfacecolor=face, label=legend if index == 0 else None)
        if corner in nominal:
            axes.plot(index, nominal[corner], "s", markersize=5, color="C1", label="no mismatch" if index == 0 else None)
    axes.axhline(72, color="C3", linewidth=0.8, label="limit 72 dB")
    axes.axhline(78, color="C2", linewidth=0.8, linestyle="--", label="stretch 78 dB")
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.legend(fontsize=7, loc="center left", bbox_to_anchor=(1.02, 0.5))
    style(axes, f"Model SNDR over corners and samples\n{label}", "corner", "SNDR (dB)")
    save(figure, output)


def plot_code_error(run, label, output):
    inputs = np.linspace(-1.18, 1.18, 1181)
    with tempfile.TemporaryDirectory() as folder:
        rows = model_run.dc(folder, "sweep", run / "spec" / "sine" / "tt" / "model" / "model.params",
                            list(inputs), noise=False)
    model_errors = [code - measure.ideal_code(vin) for vin, (_, code, _, _) in zip(inputs, rows)]
    figure, axes = plt.subplots(figsize=(5.2, 3.0))
    axes.plot(inputs, model_errors, linewidth=0.5, label="model at tt, noise off")
    markers = {"tt": "o", "slow_cold": "v", "fast_hot": "^"}
    for corner in CORNERS:
        points = conversions(run / "spec" / "convert" / corner / "command.log")
        points += conversions(run / "spec" / "edge" / corner / "post.log")
        axes.plot([vin for vin, _ in points], [code - measure.ideal_code(vin) for vin, code in points],
                  markers[corner], markersize=5, label=f"transistors, {corner}")
    axes.set_ylim(-8, 8)
    axes.legend(fontsize=6, loc="upper left", ncol=2)
    style(axes, f"Code error against input\n{label}", "differential input (V)", "code - ideal (LSB)")
    save(figure, output)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=pathlib.Path, help="output folder of signoff run signoff/narzoom.toml")
    parser.add_argument("label", help="the run's name for the plots' titles, such as its commit and date")
    parser.add_argument("--output", type=pathlib.Path, default=ROOT / "doc")
    args = parser.parse_args()

    plot_spectrum(args.run, args.label, args.output / "spectrum.png")
    plot_sndr(args.run, args.label, args.output / "sndr.png")
    plot_code_error(args.run, args.label, args.output / "code_error.png")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, OSError, KeyError) as error:
        sys.exit(f"plots: {error}")
