"""Writes the PRBS7 photocurrent sources that the link, vce and system benches include.

python3 -m horlux.prbs > benches/prbs7.spice
python3 -m horlux.prbs --start 120e-6 120.4e-6 --ramp 5e-6 > benches/prbs7_system.spice
"""

import argparse
import sys


def prbs7(count=127, seed=0x7F):
    state, bits = seed, []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


TAPS = {7: 6, 9: 5, 11: 9, 15: 14, 23: 18, 31: 28}


def sequence(order, count=None):
    """Bits of the PRBS of x^order + x^tap + 1 from the all-ones state, one period unless count is given."""
    if order not in TAPS:
        raise ValueError(f"no PRBS of order {order}; orders {sorted(TAPS)}")
    mask = (1 << order) - 1
    state, bits = mask, []
    for _ in range(mask if count is None else count):
        bit = ((state >> (order - 1)) ^ (state >> (TAPS[order] - 1))) & 1
        state = ((state << 1) | bit) & mask
        bits.append(bit)
    return bits


def pwl(bits, period, edge, low, high, starts, between, ramp=0.0):
    """Points of a PWL that holds between, then plays the bits at each start, returning to between after each.

    With a ramp the PWL rises from 0 to between over that time first.
    """
    points = [(0.0, "0"), (ramp, between)] if ramp else [(0.0, between)]
    level = between
    for start in starts:
        for index, bit in enumerate(bits + [None]):
            wanted = between if bit is None else high if bit else low
            moment = start + index * period
            if wanted != level:
                if moment - edge > points[-1][0]:
                    points.append((moment - edge, level))
                points.append((moment, wanted))
                level = wanted
    return " ".join(f"{time * 1e12:.0f}p {value}" for time, value in points)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m horlux.prbs")
    parser.add_argument("--start", type=float, nargs="+", default=[2e-9], help="first bit of each burst, s")
    parser.add_argument("--ramp", type=float, default=0.0, help="rise time of the light from 0 at the start, s")
    args = parser.parse_args(argv)
    bits = prbs7()
    times = ", ".join(f"{start * 1e6:g} us" for start in args.start)
    lines = [
        f"* Written by python3 -m horlux.prbs: PRBS7 bursts of 127 bits at 1 Gb/s with 50 ps edges, first bits at {times}.",
        "* IDATA holds iavg for the operating point and between bursts, and drives the photodiode between ilow and ihigh."
        if not args.ramp else
        f"* IDATA rises from 0 to iavg in {args.ramp * 1e6:g} us, holds it between bursts, and drives the photodiode between ilow and ihigh.",
        "* VPATTERN gives the same bits in volts for the eye.",
        "IDATA 0 PDK pwl(" + pwl(bits, 1e-9, 50e-12, "{ilow}", "{ihigh}", args.start, "{iavg}", args.ramp) + ")",
        "VPATTERN PATTERN 0 pwl(" + pwl(bits, 1e-9, 50e-12, "0", "1", args.start, "0.5") + ")",
        "RPATTERN PATTERN 0 1meg",
    ]
    sys.stdout.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
