import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from horlux.records import RecordError, read_wrdata

CORNERS = ("tt", "ss_cold", "ff_hot")
STYLE = {"figure.figsize": (5.0, 3.2), "figure.dpi": 100, "font.size": 8, "axes.grid": True, "grid.alpha": 0.3}


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    print(f"wrote {path}")


def transimpedance(ac_runs, out):
    figure, axis = plt.subplots()
    for range_name, colour in (("high", "tab:blue"), ("low", "tab:orange")):
        for corner, line in zip(CORNERS, ("-", "--", ":")):
            frequency, (zdb,) = read_wrdata(ac_runs / corner / f"z_{range_name}.txt", 1)
            shown = frequency >= 1e3
            axis.semilogx(frequency[shown], zdb[shown], line, color=colour, label=f"{range_name}, {corner}")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("transimpedance (dBOhm)")
    axis.set_ylim(20, 75)
    axis.legend(ncol=2, fontsize=7)
    save(figure, out / "transimpedance.png")


def noise(tt_runs, out):
    frequency, (density,) = read_wrdata(tt_runs / "noise" / "tt" / "in_density.txt", 1)
    figure, axis = plt.subplots()
    axis.loglog(frequency, density * 1e12)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise current (pA/rtHz)")
    save(figure, out / "noise.png")


def thd(table, out):
    """THD at 50 MHz from make model-thd: the model's curves and the transistors' points of each range."""
    curves = {}
    with open(table, newline="") as handle:
        for line in csv.DictReader(handle):
            key = (line["source"], line["range"])
            curves.setdefault(key, []).append((float(line["amplitude_ua"]), float(line["thd_dbc"])))
    if ("model", "high") not in curves or ("model", "low") not in curves:
        raise RecordError(f"{table}: no model curve of each range")
    figure, axis = plt.subplots()
    for (source, range_name), points in sorted(curves.items()):
        amplitude, distortion = np.array(sorted(points)).T
        colour = "tab:blue" if range_name == "high" else "tab:orange"
        if source == "model":
            axis.semilogx(amplitude, distortion, "-", color=colour, label=f"{range_name} range, model")
        else:
            axis.semilogx(amplitude, distortion, "o", color=colour, markersize=3,
                          label=f"{range_name} range, {source}")
    axis.axhline(-30, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("input amplitude, peak (uA)")
    axis.set_ylabel("THD at 50 MHz (dBc)")
    axis.legend(fontsize=7)
    save(figure, out / "thd.png")


def eye(tt_runs, out, start=2e-9, skip=7e-9, stop=129e-9, period=1e-9):
    """The link bench's record folded on two bits, between the same bounds as its eye figure."""
    time, (voltage, _) = read_wrdata(tt_runs / "link" / "tt" / "eye.txt", 2)
    figure, axis = plt.subplots()
    first = start + period * np.ceil((skip - start) / period)
    for begin in np.arange(first, stop - 2 * period + period / 2, period):
        shown = (time >= begin) & (time <= begin + 2 * period)
        axis.plot((time[shown] - begin) * 1e9, voltage[shown] * 1e3, color="tab:blue", linewidth=0.5, alpha=0.5)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("differential output (mV)")
    save(figure, out / "eye.png")


def steps(tt_runs, out, length=1.4e-6):
    time, (voltage, mark) = read_wrdata(tt_runs / "system" / "tt" / "sequence.txt", 2)
    rising = np.flatnonzero(np.diff((mark > 0.5 * (mark.min() + mark.max())).astype(int)) > 0)
    if rising.size == 0:
        raise RecordError("sequence.txt: TEST_MARK never rises")
    begin = time[rising[0]] - 0.1e-6
    shown = (time >= begin) & (time <= begin + length)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, gridspec_kw={"height_ratios": (3, 1)})
    top.plot((time[shown] - begin) * 1e6, voltage[shown] * 1e3, linewidth=0.8)
    top.set_ylabel("differential output (mV)")
    bottom.plot((time[shown] - begin) * 1e6, mark[shown], color="tab:red", linewidth=0.8)
    bottom.set_ylabel("TEST_MARK (V)")
    bottom.set_xlabel("time (us)")
    save(figure, out / "testmode.png")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m horlux.plots",
                                     description="Draws the datasheet's plots from the runs of make plots.")
    parser.add_argument("--ac", type=Path, required=True, help="ac bench runs at tt, ss_cold and ff_hot")
    parser.add_argument("--tt", type=Path, required=True, help="noise, link and system bench runs at tt")
    parser.add_argument("--thd", type=Path, required=True, help="THD against amplitude from the model")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)
    plt.rcParams.update(STYLE)
    args.out.mkdir(parents=True, exist_ok=True)
    try:
        transimpedance(args.ac, args.out)
        noise(args.tt, args.out)
        thd(args.thd, args.out)
        eye(args.tt, args.out)
        steps(args.tt, args.out)
    except (RecordError, OSError, ValueError, KeyError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
