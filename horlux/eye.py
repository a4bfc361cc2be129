import argparse
import sys

import numpy as np

from horlux.records import RecordError, checked_record, print_figure, read_wrdata, run_post, signoff_dir


def bits_from_current(time, current, bit_period, start, stop=None):
    """Bit values at the centre of each bit of the photocurrent record, 1 above the mid level.

    Bits that begin at or after stop are left out.
    """
    low, high = float(np.min(current)), float(np.max(current))
    if high - low <= 0:
        raise RecordError("photocurrent record holds no data")
    end = time[-1] if stop is None else min(time[-1], stop)
    if end <= start:
        raise RecordError("the stop time lies before the first bit")
    count = int(round((end - start) / bit_period, 6))
    centres = start + (np.arange(count) + 0.5) * bit_period
    return (np.interp(centres, time, current) > 0.5 * (low + high)).astype(int)


def eye_opening(time, voltage, bits, bit_period, start, skip=0.0, latency=(0.0, 2.0), steps=64):
    """Least sampled output with the right sign, at the sampling delay that opens the eye most.

    Bit k is taken from start + k * bit_period + delay, for delays over the
    latency span (in bit periods), and the delay with the largest least value
    of sign(bit) * v wins. Bits before skip are left out. Returns
    (least value, delay).
    """
    time, voltage = checked_record(time, voltage)
    bits = np.asarray(bits)
    if bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
        raise RecordError("bit pattern is empty or not made of 0 and 1")
    sign = 2 * bits - 1
    index = np.arange(bits.size)
    delays = np.linspace(latency[0], latency[1], int(steps * (latency[1] - latency[0])), endpoint=False) * bit_period
    best, best_delay = -np.inf, None
    for delay in delays:
        sample = start + index * bit_period + delay
        used = (start + index * bit_period >= skip) & (sample <= time[-1])
        if np.count_nonzero(used) < 8 or np.all(sign[used] == sign[used][0]):
            continue
        least = float(np.min(sign[used] * np.interp(sample[used], time, voltage)))
        if least > best:
            best, best_delay = least, delay
    if best_delay is None:
        raise RecordError("record holds fewer than eight bits of both values after the skip time (truncated?)")
    last_bit_end = start + bits.size * bit_period
    if time[-1] < min(last_bit_end, skip + 32 * bit_period):
        raise RecordError("record ends before 32 bits past the skip time (truncated)")
    return best, best_delay


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m horlux.eye",
        description="Reads NAME (default eye.txt) in the data folder, written by wrdata with "
                    "v(outp,outn) and the photocurrent, and prints eye_mv.")
    parser.add_argument("--bit-period", type=float, default=1e-9)
    parser.add_argument("--start", type=float, default=0.0, help="start of the first bit in the photocurrent")
    parser.add_argument("--skip", type=float, default=0.0, help="leave out bits before this time")
    parser.add_argument("--stop", type=float, help="leave out bits from this time on")
    parser.add_argument("--name", default="eye_mv")
    parser.add_argument("--file", default="eye.txt")
    parser.add_argument("--dir")
    args = parser.parse_args(argv)

    def report():
        folder = signoff_dir(args.dir)
        time, (voltage, current) = read_wrdata(folder / args.file, 2)
        bits = bits_from_current(time, current, args.bit_period, args.start, args.stop)
        least, _ = eye_opening(time, voltage, bits, args.bit_period, args.start, args.skip)
        print_figure(args.name, least * 1e3)

    return run_post(report)


if __name__ == "__main__":
    sys.exit(main())
