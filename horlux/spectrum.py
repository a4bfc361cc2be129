import argparse
import math
import sys

import numpy as np
from scipy import interpolate

from horlux.records import RecordError, checked_record, print_figure, read_wrdata, run_post, signoff_dir


def harmonics(time, voltage, frequency, periods, count=5, points_per_period=256):
    """Amplitudes of the fundamental and its harmonics 2..count over the last whole periods.

    The record is resampled by a cubic spline onto a grid of exactly `periods`
    periods, so the window is coherent and needs no taper.
    """
    time, voltage = checked_record(time, voltage)
    if periods < 1 or count < 2:
        raise ValueError("need one period or more and harmonics from 2")
    if points_per_period < 4 * count:
        raise ValueError("too few points per period for the harmonics asked")
    span = periods / frequency
    if time[-1] - time[0] < span:
        raise RecordError(f"record spans {time[-1] - time[0]:.4g} s, shorter than {periods} periods "
                          f"of {frequency:.4g} Hz (truncated)")
    longest = float(np.max(np.diff(time)))
    if longest > 0.25 / (count * frequency):
        raise RecordError(f"record step of {longest:.3g} s is too coarse for harmonic {count}")
    points = periods * points_per_period
    grid = time[-1] - span + np.arange(points) * (span / points)
    samples = interpolate.CubicSpline(time, voltage)(grid)
    spectrum = np.fft.rfft(samples) * 2 / points
    return np.abs(spectrum[[periods * k for k in range(1, count + 1)]])


def thd_dbc(time, voltage, frequency, periods, count=5):
    amplitudes = harmonics(time, voltage, frequency, periods, count)
    fundamental = amplitudes[0]
    if fundamental <= 1e-9:
        raise RecordError("no fundamental in the record")
    distortion = math.sqrt(float(np.sum(amplitudes[1:] ** 2)))
    if distortion == 0:
        raise RecordError("harmonics are exactly zero, which no simulation gives")
    return 20 * math.log10(distortion / fundamental)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m horlux.spectrum",
        description="Reads NAME (default thd_RANGE.txt) in the data folder, written by wrdata with "
                    "v(outp,outn) alone, and prints thd_RANGE_dbc over the last whole periods.")
    parser.add_argument("--range", default="low")
    parser.add_argument("--frequency", type=float, default=50e6)
    parser.add_argument("--periods", type=int, default=4)
    parser.add_argument("--harmonics", type=int, default=7)
    parser.add_argument("--file")
    parser.add_argument("--dir")
    args = parser.parse_args(argv)

    def report():
        folder = signoff_dir(args.dir)
        time, (voltage,) = read_wrdata(folder / (args.file or f"thd_{args.range}.txt"), 1)
        print_figure(f"thd_{args.range}_dbc", thd_dbc(time, voltage, args.frequency, args.periods, args.harmonics))

    return run_post(report, (RecordError, ValueError))


if __name__ == "__main__":
    sys.exit(main())
