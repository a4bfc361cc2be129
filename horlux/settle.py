import argparse
import sys

import numpy as np

from horlux.records import RecordError, checked_record, print_figure, read_wrdata, run_post, signoff_dir


def settling_time(time, voltage, band, tail=0.05):
    """Time after which the record stays within band of its final value, from the record's start.

    The final value is the mean of the last tail of the record, which must itself
    stay within a tenth of the band, or the record is too short to show settling.
    """
    time, voltage = checked_record(time, voltage)
    if band <= 0:
        raise RecordError("the band must be positive")
    last = time >= time[-1] - tail * (time[-1] - time[0])
    final = float(np.mean(voltage[last]))
    if np.ptp(voltage[last]) > 0.1 * band:
        raise RecordError(f"the last {tail:.0%} of the record moves by {np.ptp(voltage[last]):.3g}, "
                          "so it has not settled (truncated?)")
    outside = np.flatnonzero(np.abs(voltage - final) > band)
    if outside.size == 0:
        return 0.0, final
    index = outside[-1]
    return float(time[min(index + 1, time.size - 1)] - time[0]), final


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m horlux.settle",
        description="Reads NAME (default settle.txt) in the data folder, written by wrdata with "
                    "v(outp,outn), and prints settle_us.")
    parser.add_argument("--band", type=float, default=15e-3, help="half width of the final band, V")
    parser.add_argument("--file", default="settle.txt")
    parser.add_argument("--dir")
    args = parser.parse_args(argv)

    def report():
        time, (voltage,) = read_wrdata(signoff_dir(args.dir) / args.file, 1)
        settle, _ = settling_time(time, voltage, args.band)
        print_figure("settle_us", settle * 1e6)

    return run_post(report)


if __name__ == "__main__":
    sys.exit(main())
