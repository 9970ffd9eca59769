"""Datasheet plots"""

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from hulmux import measure

SIZE = (5, 3)
DPI = 100
WAKEUP_COLUMNS = ["clk", "en", "input", "d3", "d2", "d1", "d0", "valid"]


# inputs
def ramp_codes(point):
    """Input levels and codes that the ramp bench's post step left in its run folder."""
    path = Path(point) / "ramp_codes.txt"
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise measure.MeasureError(f"{path}: {error}") from error
    if data.shape[1] != 2 or data.shape[0] < 2:
        raise measure.MeasureError(f"{path}: expected two columns (vin_v code) and more than one row")
    return data[:, 0], data[:, 1].astype(int)


def read_values(run):
    """Rows of a run's spec/values.csv, as dictionaries."""
    path = Path(run) / "spec" / "values.csv"
    try:
        with path.open(newline="") as file:
            reader = csv.DictReader(file)
            rows = list(reader)
            columns = reader.fieldnames or []
    except OSError as error:
        raise measure.MeasureError(f"{path}: {error}") from error
    missing = [name for name in ("row", "where", "value") if name not in columns]
    if missing:
        raise measure.MeasureError(f"{path}: no column {', '.join(missing)}")
    return rows


def spread_row(rows, name, corner):
    """Point prefix, sample count and statistic of a mismatch row at one corner.

    signoff writes the where of such a row as "CORNER vdd=1.08, sigma of 50 samples", and names the
    sample folders CORNER_vdd_1.08_sample_K.
    """
    pattern = re.compile(rf"^({re.escape(corner)}(?: \w+=\S+)*), sigma of (\d+) samples$")
    found = [(pattern.match(row["where"]), row) for row in rows if row["row"] == name]
    found = [(match, row) for match, row in found if match]
    if len(found) != 1:
        raise measure.MeasureError(f"values.csv holds {len(found)} sigma rows {name} at {corner}, expected one")
    match, row = found[0]
    prefix = match.group(1).replace(" ", "_").replace("=", "_")
    try:
        sigma = float(row["value"])
    except ValueError as error:
        raise measure.MeasureError(f"values.csv: {name} at {corner}: {error}") from error
    return prefix, int(match.group(2)), sigma


def printed_figure(log, name):
    """The one value that a run's log prints under the given name."""
    try:
        text = Path(log).read_text()
    except OSError as error:
        raise measure.MeasureError(f"{log}: {error}") from error
    values = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.M)
    if len(values) != 1:
        raise measure.MeasureError(f"{log}: {name} printed {len(values)} times, expected once")
    try:
        return float(values[0])
    except ValueError as error:
        raise measure.MeasureError(f"{log}: {name}: {error}") from error


def offset_samples(run, corner):
    """Offsets of taps 1 and 15 (mV) of every mismatch sample of the offset bench at one corner.

    values.csv holds only the sigma of each offset row, so the samples are read from the logs of the
    sample runs, and their sigma must be the one that values.csv holds.
    """
    rows = read_values(run)
    result = {}
    for row, figure in (("offset_sigma", "offset_mv"), ("offset_sigma_tap15", "offset_tap15_mv")):
        prefix, count, sigma = spread_row(rows, row, corner)
        values = np.array([printed_figure(Path(run, "spec", "offset", f"{prefix}_sample_{sample}", "run.log"), figure)
                           for sample in range(1, count + 1)])
        if count < 2 or not np.isclose(np.std(values, ddof=1), sigma, rtol=1e-6, atol=0):
            raise measure.MeasureError(f"{run}: the {count} logged {figure} values do not give the sigma in values.csv")
        result[figure] = values
    return result


def wakeup_waves(point):
    """Wake-up bench waveforms, with the valid flag after the output bits."""
    return measure.read_table(Path(point) / "wakeup.dat", WAKEUP_COLUMNS)


def code_wave(table, vdd):
    """Output code at every time point of the waveform."""
    code = np.zeros(len(table["time"]), int)
    for name in ("d3", "d2", "d1", "d0"):
        code = 2 * code + (table[name] > vdd / 2)
    return code


# plots
def new_figure(rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=SIZE, dpi=DPI, sharex=True, squeeze=False)
    return figure, axes[:, 0]


def save(figure, picture, title):
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(picture)
    plt.close(figure)
    print(f"wrote {picture}")


def transfer(levels, codes, picture, title):
    figure, (axes,) = new_figure()
    axes.step(1e3 * levels, codes, where="post", linewidth=1)
    axes.set_xlabel("vin (mV)")
    axes.set_ylabel("output code")
    axes.set_yticks(range(0, 16, 3))
    axes.grid(alpha=0.3)
    save(figure, picture, title)


def dnl(levels, codes, picture, title):
    transitions = measure.transition_levels(levels, codes)
    errors = measure.dnl(transitions)
    lsb = (transitions[-1] - transitions[0]) / (measure.CODES - 2)
    step = float(np.median(np.diff(levels))) / lsb
    figure, (axes,) = new_figure()
    axes.bar(range(1, measure.CODES - 1), errors, width=0.6)
    axes.axhline(0, color="black", linewidth=0.5)
    axes.set_xlabel("code")
    axes.set_ylabel("DNL (LSB)")
    axes.set_xticks(range(1, measure.CODES - 1))
    axes.set_title(f"largest |DNL| {np.max(np.abs(errors)):.3f} LSB, ramp step {step:.3f} LSB", fontsize=8)
    axes.grid(alpha=0.3, axis="y")
    save(figure, picture, title)


def offset_histogram(offsets, picture, title):
    figure, (axes,) = new_figure()
    largest = max(np.max(np.abs(values)) for values in offsets.values())
    edges = np.arange(-np.ceil(largest * 2) / 2 - 0.5, np.ceil(largest * 2) / 2 + 0.75, 0.5)
    for (figure_name, values), label in zip(offsets.items(), ("tap 1", "tap 15")):
        axes.hist(values, bins=edges, histtype="step", linewidth=1.2,
                  label=f"{label}: sigma {np.std(values, ddof=1):.2f} mV, {len(values)} samples")
    axes.set_xlabel("input-referred offset (mV)")
    axes.set_ylabel("samples")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    save(figure, picture, title)


def wakeup(table, picture, title):
    # take the supply from the enable's high level, which the bench drives full-swing
    vdd = float(np.max(table["en"]))
    if vdd < 0.5:
        raise measure.MeasureError("en never rises, so the wake-up waveform holds no wake")
    time = 1e9 * table["time"]
    figure, (levels, codes) = new_figure(2)
    levels.plot(time, table["en"], linewidth=1, label="en")
    levels.plot(time, table["valid"], linewidth=1, label="valid")
    levels.set_ylabel("V")
    levels.legend(fontsize=7, loc="center right")
    codes.step(time, code_wave(table, vdd), where="post", linewidth=1, color="tab:green")
    codes.set_ylabel("code")
    codes.set_ylim(-0.5, 15.5)
    codes.set_yticks([0, 4, 8, 12, 15])
    codes.set_xlabel("time (ns)")
    for axes in (levels, codes):
        axes.grid(alpha=0.3)
    save(figure, picture, title)


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m hulmux.datasheet", description="datasheet plots from run folders")
    parser.add_argument("--out", default="doc", help="folder for the pictures")
    commands = parser.add_subparsers(dest="plot", required=True)
    ramp = commands.add_parser("ramp", help="transfer curve and DNL from a ramp run folder (spec/ramp/CORNER)")
    ramp.add_argument("point")
    ramp.add_argument("title")
    offset = commands.add_parser("offset", help="offset histogram from a run with the offset bench's samples")
    offset.add_argument("run", help="the run's output folder, which holds spec/values.csv")
    offset.add_argument("corner")
    offset.add_argument("title")
    wake = commands.add_parser("wakeup", help="wake-up waveform from a wakeup run folder (spec/wakeup/CORNER)")
    wake.add_argument("point")
    wake.add_argument("title")
    args = parser.parse_args(argv)

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        if args.plot == "ramp":
            name = Path(args.point).name
            print(f"ramp run {args.point}")
            levels, codes = ramp_codes(args.point)
            transfer(levels, codes, out / f"transfer_{name}.png", f"Transfer curve, {args.title}")
            dnl(levels, codes, out / f"dnl_{name}.png", f"DNL, {args.title}")
        elif args.plot == "offset":
            print(f"offset samples of {args.run} at {args.corner}")
            offset_histogram(offset_samples(args.run, args.corner), out / f"offset_{args.corner}.png",
                             f"Offset, {args.title}")
        else:
            name = Path(args.point).name
            print(f"wake-up run {args.point}")
            wakeup(wakeup_waves(args.point), out / f"wakeup_{name}.png", f"Wake-up, {args.title}")
    except measure.MeasureError as error:
        print(f"error: {args.plot}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
