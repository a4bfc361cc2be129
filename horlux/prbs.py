"""Writes the PRBS7 photocurrent sources that the link, vce and system benches include.

python3 -m horlux.prbs > benches/prbs7.spice
python3 -m horlux.prbs --start 120e-6 120.4e-6 --ramp 5e-6 --levels ilow1 ihigh1 ilow2 ihigh2 > benches/prbs7_system.spice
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

    low and high are one level for every burst, or lists with one level a burst. With a ramp the PWL rises
    from 0 to between over that time first.
    """
    lows = low if isinstance(low, list) else [low] * len(starts)
    highs = high if isinstance(high, list) else [high] * len(starts)
    if len(lows) != len(starts) or len(highs) != len(starts):
        raise ValueError(f"{len(starts)} bursts need as many low and high levels, not {len(lows)} and {len(highs)}")
    points = [(0.0, "0"), (ramp, between)] if ramp else [(0.0, between)]
    level = between
    for start, burst_low, burst_high in zip(starts, lows, highs):
        for index, bit in enumerate(bits + [None]):
            wanted = between if bit is None else burst_high if bit else burst_low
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
    parser.add_argument("--levels", nargs="+", default=["ilow", "ihigh"],
                        help="parameters of the low and high photocurrent, one pair for every burst or a pair a burst")
    args = parser.parse_args(argv)
    if len(args.levels) % 2 or len(args.levels) // 2 not in (1, len(args.start)):
        parser.error(f"--levels takes one low and high pair, or one pair for each of the {len(args.start)} bursts")
    pairs = list(zip(args.levels[0::2], args.levels[1::2]))
    if len(pairs) == 1:
        pairs *= len(args.start)
        between = f"between {pairs[0][0]} and {pairs[0][1]}"
    else:
        between = "between " + ", ".join(f"{low} and {high} in burst {number}"
                                         for number, (low, high) in enumerate(pairs, 1))
    bits = prbs7()
    times = ", ".join(f"{start * 1e6:g} us" for start in args.start)
    lines = [
        f"* Written by python3 -m horlux.prbs: PRBS7 bursts of 127 bits at 1 Gb/s with 50 ps edges, first bits at {times}.",
        f"* IDATA holds iavg for the operating point and between bursts, and drives the photodiode {between}."
        if not args.ramp else
        f"* IDATA rises from 0 to iavg in {args.ramp * 1e6:g} us, holds it between bursts, and drives the photodiode {between}.",
        "* VPATTERN gives the same bits in volts for the eye.",
        "IDATA 0 PDK pwl(" + pwl(bits, 1e-9, 50e-12, [f"{{{low}}}" for low, _ in pairs], [f"{{{high}}}" for _, high in pairs],
                                 args.start, "{iavg}", args.ramp) + ")",
        "VPATTERN PATTERN 0 pwl(" + pwl(bits, 1e-9, 50e-12, "0", "1", args.start, "0.5") + ")",
        "RPATTERN PATTERN 0 1meg",
    ]
    sys.stdout.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
