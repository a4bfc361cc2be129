"""Writes the PRBS7 photocurrent sources that the link and system benches include.

python3 -m horlux.prbs > benches/prbs7.spice
"""

import sys


def prbs7(count=127, seed=0x7F):
    state, bits = seed, []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def pwl(bits, period, edge, low, high, start, before):
    points = [(0, before), (start - edge, before)]
    level = before
    for index, bit in enumerate(bits):
        wanted = high if bit else low
        moment = start + index * period
        if wanted != level:
            if moment - edge > points[-1][0]:
                points.append((moment - edge, level))
            points.append((moment, wanted))
            level = wanted
    return " ".join(f"{time * 1e12:.0f}p {value}" for time, value in points)


def main():
    bits = prbs7()
    start = 2e-9
    lines = [
        "* Written by python3 -m horlux.prbs: one PRBS7 period at 1 Gb/s with 50 ps edges, the first bit at 2 ns.",
        "* IPD holds iavg for the operating point, then drives the photodiode between ilow and ihigh.",
        "* VPATTERN gives the same bits in volts for the eye.",
        "IPD 0 PDK pwl(" + pwl(bits, 1e-9, 50e-12, "{ilow}", "{ihigh}", start, "{iavg}") + ")",
        "VPATTERN PATTERN 0 pwl(" + pwl(bits, 1e-9, 50e-12, "0", "1", start, "0.5") + ")",
        "RPATTERN PATTERN 0 1meg",
    ]
    sys.stdout.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
