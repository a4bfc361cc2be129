"""Long records on the fitted model: THD against amplitude at 50 MHz, and a PRBS eye.

python3 -m horlux.model_records thd --card CARD --out build/model
python3 -m horlux.model_records prbs --card CARD --out build/model

CARD is the .model card that the model bench writes (horlux_model.spice).
The model has no DC loop, so the PRBS is played about zero, as the loop would
leave it, and its noise sources are silent in a transient, so the eye is
noiseless and its Q factor is estimated from the model's .noise.
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from horlux import eye, model_bench, model_fit, prbs, spice
from horlux.records import RecordError, print_figure, read_wrdata, run_post

THD_START = {"high": 10e-6, "low": 100e-6}
THD_RATIO = 1.1
THD_LEVELS = 36
SPECIFICATION_LOW = 0.5e-3

BIT = 1e-9
PRBS_ORDER = 11
PRBS_START = 2e-9
PRBS_SKIP_BITS = 16
SWING = {"high": 20e-6, "low": 200e-6}
NOISE_BAND = (100e3, 10e9)
PWL_POINTS_PER_LINE = 16
EYE_STEPS = 256


def checked_card(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: missing; run the model bench at tt first (make model-fit)")
    model_bench.read_card(path)
    return path.resolve()


def thd_sweep(card, folder):
    """{range: [(amplitude, harmonics), ...]} of the model over the whole THD sweep."""
    bases = dict(THD_START)
    model_bench.run_model(model_bench.model_sweep_deck(card, bases, THD_LEVELS, THD_RATIO, "thd"), folder, "thd.sp")
    return {name: model_bench.read_sweep(folder / f"thd_{name}.txt", bases[name], THD_LEVELS, THD_RATIO)
            for name in model_bench.RANGES}


def read_transistor_points(path):
    """{range: [(amplitude, thd), ...]} from the model bench's compression.csv, empty if it is absent."""
    path = Path(path)
    points = {name: [] for name in model_bench.RANGES}
    if not path.is_file():
        return points
    lines = path.read_text().splitlines()
    if not lines or lines[0] != "range,amplitude_ua,fundamental_mv,thd_dbc":
        raise RecordError(f"{path}: not a compression table")
    for number, line in enumerate(lines[1:], 2):
        fields = line.split(",")
        if len(fields) != 4 or fields[0] not in points:
            raise RecordError(f"{path}: line {number} is garbled")
        try:
            points[fields[0]].append((float(fields[1]) * 1e-6, float(fields[3])))
        except ValueError:
            raise RecordError(f"{path}: line {number} is not numeric") from None
    return points


def report_thd(card, folder):
    levels = thd_sweep(card, folder)
    transistors = read_transistor_points(Path(card).parent / "compression.csv")
    rows = ["source,range,amplitude_ua,thd_dbc"]
    for name in model_bench.RANGES:
        amplitudes, thd = model_bench.thd_curve(levels[name])
        rows += [f"model,{name},{a * 1e6:.6g},{t:.3f}" for a, t in zip(amplitudes, thd)]
        rows += [f"transistors,{name},{a * 1e6:.6g},{t:.3f}" for a, t in transistors[name]]
        print(f"{name} range, model: input peak (uA), fundamental (mV), THD (dBc)")
        for (amplitude, harmonics), value in zip(levels[name], thd):
            print(f"  {amplitude * 1e6:8.1f} {harmonics[0] * 1e3:8.1f} {value:7.1f}")
        largest = model_fit.largest_input(amplitudes, thd)
        print_figure(f"model_i30_{name}_ua", largest * 1e6)
        print_figure(f"model_i30_{name}_rms_ua", largest / math.sqrt(2) * 1e6)
        if transistors[name]:
            print_figure(f"i30_{name}_ua", model_fit.largest_input(*zip(*transistors[name])) * 1e6)
    low_amplitudes, low_thd = model_bench.thd_curve(levels["low"])
    at = float(np.interp(math.log(SPECIFICATION_LOW), np.log(low_amplitudes), low_thd))
    print_figure("model_thd_low_1mapp_dbc", at)
    (folder / "thd.csv").write_text("\n".join(rows) + "\n")
    print(f"written: {folder / 'thd.csv'}")


def prbs_source(bits, start):
    points = prbs.pwl(bits, BIT, 50e-12, "{-swing/2}", "{swing/2}", [start], "0").split()
    pairs = [" ".join(points[k:k + 2]) for k in range(0, len(points), 2)]
    lines = [" ".join(pairs[k:k + PWL_POINTS_PER_LINE]) for k in range(0, len(pairs), PWL_POINTS_PER_LINE)]
    return "IDATA 0 PDK pwl(" + "\n+ ".join(lines) + ")"


def prbs_deck(card, bits):
    stop = PRBS_START + (len(bits) + 4) * BIT
    runs = []
    for index, name in enumerate(model_bench.RANGES):
        if index:
            runs.append(f"alterparam lo=1\nalterparam swing={SWING[name]:g}\nreset")
        runs.append(f"tran 10p {stop * 1e9:g}n 0 10p\nlinearize\nwrdata prbs_{name}.txt v(outp,outn)")
        runs.append(f"noise v(outp,outn) ipd dec 20 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}\n"
                    f"let out_{name}_v = onoise_total\nprint out_{name}_v")
    sources = prbs_source(bits, PRBS_START) + "\nIPD 0 PDK dc 0 ac 1"
    return model_bench.model_deck(f"Horlux model, PRBS{PRBS_ORDER} at 1 Gb/s in each range", card,
                                  "\n".join(runs), sources,
                                  f"lo=0 swing={SWING['high']:g}")


def eye_shape(time, voltage, bits, start, skip, centre, steps=64):
    """Delays from centre - 1 bit to centre + 1 bit, and the lowest 1 and the highest 0 sampled at each.

    Bits from skip on are sampled, but for the last two, whose late samples would pass the record.
    """
    bits = np.asarray(bits)
    index = np.arange(skip, bits.size - 2)
    delays = centre + np.arange(-steps, steps) * BIT / steps
    lowest_one, highest_zero = [], []
    for delay in delays:
        samples = np.interp(start + index * BIT + delay, time, voltage)
        lowest_one.append(float(np.min(samples[bits[index] == 1])))
        highest_zero.append(float(np.max(samples[bits[index] == 0])))
    return delays, np.array(lowest_one), np.array(highest_zero)


def eye_figures(delays, lowest_one, highest_zero):
    """Inner height at the best delay, and the span of delays around it over which the eye stays open."""
    inner = lowest_one - highest_zero
    best = int(np.argmax(inner))
    if inner[best] <= 0:
        raise RecordError("the eye is closed at every delay")
    closed = np.flatnonzero(inner <= 0)
    before, after = closed[closed < best], closed[closed > best]
    if before.size == 0 or after.size == 0:
        raise RecordError("the eye stays open across the whole span of delays, so its width is not found")
    step = delays[1] - delays[0]
    return float(inner[best]), float((after[0] - before[-1] - 1) * step)


def report_prbs(card, folder):
    bits = prbs.sequence(PRBS_ORDER)
    log = model_bench.run_model(prbs_deck(card, bits), folder, "prbs.sp")
    noise = spice.figures(log, [f"out_{name}_v" for name in model_bench.RANGES])
    skip_time = PRBS_START + PRBS_SKIP_BITS * BIT
    for name in model_bench.RANGES:
        time, (voltage,) = read_wrdata(folder / f"prbs_{name}.txt", 1)
        least, delay = eye.eye_opening(time, voltage, bits, BIT, PRBS_START, skip_time)
        delays, lowest_one, highest_zero = eye_shape(time, voltage, bits, PRBS_START, PRBS_SKIP_BITS, delay,
                                                     EYE_STEPS)
        height, width = eye_figures(delays, lowest_one, highest_zero)
        rms = noise[f"out_{name}_v"][0]
        print(f"{name} range, PRBS{PRBS_ORDER}, {SWING[name] * 1e6:g} uA p-p about zero, {len(bits)} bits")
        print_figure(f"eye_{name}_mv", least * 1e3)
        print_figure(f"eye_height_{name}_mv", height * 1e3)
        print_figure(f"eye_width_{name}_ps", width * 1e12)
        print_figure(f"out_noise_{name}_mv", rms * 1e3)
        print_figure(f"eye_q_{name}", least / rms)
        rows = ["delay_ps,lowest_one_mv,highest_zero_mv"]
        rows += [f"{d * 1e12:.2f},{one * 1e3:.4f},{zero * 1e3:.4f}"
                 for d, one, zero in zip(delays, lowest_one, highest_zero)]
        (folder / f"eye_{name}.csv").write_text("\n".join(rows) + "\n")
        print(f"written: {folder / f'eye_{name}.csv'}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m horlux.model_records", description=__doc__.split("\n")[0])
    parser.add_argument("record", choices=["thd", "prbs"])
    parser.add_argument("--card", required=True, help="the model bench's horlux_model.spice")
    parser.add_argument("--out", required=True, help="folder for the decks and results")
    args = parser.parse_args(argv)

    def report():
        card = checked_card(args.card)
        folder = Path(args.out).resolve() / f"model_{args.record}"
        (report_thd if args.record == "thd" else report_prbs)(card, folder)

    return run_post(report, (RecordError, spice.SimulationError, OSError))


if __name__ == "__main__":
    sys.exit(main())
