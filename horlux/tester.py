import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

from horlux.records import RecordError, checked_record, print_figure, read_wrdata, run_post, signoff_dir


@dataclass
class Edge:
    time: float
    before: float
    after: float

    @property
    def step(self):
        return self.after - self.before


@dataclass
class Result:
    """bandwidth is None where the window cannot resolve it, and bandwidth_problem then says why."""

    transimpedance: float
    bandwidth: float
    step_level1: float
    step_level2: float
    edges: int
    bandwidth_problem: str = ""


def schedule_edges(schedule):
    """Edges from [(time, current after the edge), ...], the current starting from 0."""
    edges = []
    current = 0.0
    last = -math.inf
    for time, after in schedule:
        if not time > last:
            raise RecordError("schedule times must rise")
        edges.append(Edge(float(time), current, float(after)))
        current, last = float(after), time
    return edges


def mark_edges(time, mark, level1, level2, pulses=None):
    """Edges from a TEST_MARK record: pulses alternate level 1 and level 2, each back to 0."""
    low, high = float(np.min(mark)), float(np.max(mark))
    if high - low < 0.1:
        raise RecordError(f"TEST_MARK never toggles (it spans {low:.3g} to {high:.3g} V)")
    state = mark > 0.5 * (low + high)
    changes = np.flatnonzero(np.diff(state.astype(int)))
    if state[0]:
        raise RecordError("TEST_MARK is high at the start of the record")
    crossings = []
    for index in changes:
        threshold = 0.5 * (low + high)
        fraction = (threshold - mark[index]) / (mark[index + 1] - mark[index])
        crossings.append(time[index] + fraction * (time[index + 1] - time[index]))
    if len(crossings) % 2:
        raise RecordError("TEST_MARK ends high: the record is truncated or the sequence was aborted")
    count = len(crossings) // 2
    if count < 2 or count % 2:
        raise RecordError(f"TEST_MARK shows {count} pulses; level 1 and level 2 need an even number, two or more")
    if pulses is not None and count != pulses:
        raise RecordError(f"TEST_MARK shows {count} pulses, expected {pulses}")
    schedule = []
    for pulse in range(count):
        level = level1 if pulse % 2 == 0 else level2
        schedule.append((crossings[2 * pulse], level))
        schedule.append((crossings[2 * pulse + 1], 0.0))
    return schedule_edges(schedule)


def _window_line(time, value, start, stop, at):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise RecordError(f"fewer than three samples between {start:.4g} and {stop:.4g} s")
    slope, offset = np.polyfit(time[inside] - at, value[inside], 1)
    return offset, slope


def _uniform(time, value, start, stop, step):
    grid = np.arange(start, stop, step)
    return grid, np.interp(grid, time, value)


def measure(time, voltage, edges, level1=None, level2=None, settle=None, width=None, guard=None,
            resolution=None):
    """Transimpedance and bandwidth from output steps at two injector levels.

    Each edge's step is the difference of two straight lines fitted over a
    window before the edge and one after it (from settle to settle + width),
    both evaluated at the edge, so the DC loop's droop cancels to first order.
    Steps are taken in the direction of the current change, so rising and
    falling edges both count, and averaged per level. The transimpedance is
    (dV2 - dV1)/(I2 - I1), which drops any step common to both levels. The
    bandwidth is the -3 dB point of the transform of the differentiated step
    response, the mean response at level 2 less that at level 1 per ampere.
    """
    time, voltage = checked_record(time, voltage)
    if len(edges) < 4:
        raise RecordError(f"{len(edges)} edges; the tester needs four or more")

    steps = {abs(edge.step) for edge in edges}
    if level1 is None or level2 is None:
        if len(steps) != 2:
            raise RecordError(f"schedule has {len(steps)} step sizes, expected two levels")
        level1, level2 = sorted(steps)
    if level1 == level2:
        raise RecordError("the two levels are equal")

    spacing = min(np.diff([edge.time for edge in edges]))
    settle = 0.2 * spacing if settle is None else settle
    width = 0.4 * spacing if width is None else width
    guard = 0.02 * spacing if guard is None else guard
    if settle + width > spacing or guard + width > spacing:
        raise RecordError("windows overlap the neighbouring edge")
    if edges[0].time - guard - width < time[0]:
        raise RecordError("record starts after the window before the first edge")
    if edges[-1].time + settle + width > time[-1]:
        raise RecordError(f"record ends at {time[-1]:.4g} s, before the window after the last edge "
                          f"at {edges[-1].time:.4g} s (truncated)")
    resolution = float(np.median(np.diff(time))) if resolution is None else resolution

    oriented = {level1: [], level2: []}
    responses = {level1: [], level2: []}
    for edge in edges:
        size = abs(edge.step)
        level = level1 if math.isclose(size, level1, rel_tol=1e-6) else (
            level2 if math.isclose(size, level2, rel_tol=1e-6) else None)
        if level is None:
            raise RecordError(f"edge at {edge.time:.4g} s steps {edge.step:.4g} A, neither level")
        sign = math.copysign(1.0, edge.step)
        before, before_slope = _window_line(time, voltage, edge.time - guard - width, edge.time - guard, edge.time)
        after, _ = _window_line(time, voltage, edge.time + settle, edge.time + settle + width, edge.time)
        oriented[level].append(sign * (after - before))
        grid, segment = _uniform(time, voltage, edge.time - guard, edge.time + settle + width, resolution)
        baseline = before + before_slope * (grid - edge.time)
        responses[level].append(sign * (segment - baseline))

    step1 = float(np.mean(oriented[level1]))
    step2 = float(np.mean(oriented[level2]))
    transimpedance = (step2 - step1) / (level2 - level1)

    length = min(len(r) for group in responses.values() for r in group)
    response = (np.mean([r[:length] for r in responses[level2]], axis=0)
                - np.mean([r[:length] for r in responses[level1]], axis=0)) / (level2 - level1)
    try:
        return Result(transimpedance, step_bandwidth(response, resolution, transimpedance), step1, step2, len(edges))
    except RecordError as error:
        return Result(transimpedance, None, step1, step2, len(edges), str(error))


def step_bandwidth(response, resolution, final):
    """-3 dB frequency of a sampled step response, from the transform of its derivative.

    The magnitude is taken against the final value, the settled step, so the
    droop of a slow high-pass inside the window does not shift the figure.
    """
    if final == 0 or not math.isfinite(final):
        raise RecordError("no step to measure a bandwidth from")
    impulse = np.diff(np.concatenate([[0.0], np.asarray(response) / final]))
    span = impulse.size * resolution
    points = 1 << int(math.ceil(math.log2(max(impulse.size, 1 / (resolution * 1e6)))))
    magnitude = np.abs(np.fft.rfft(impulse, points))
    frequency = np.fft.rfftfreq(points, resolution)
    start = np.searchsorted(frequency, 4 / span)
    below = np.flatnonzero(magnitude[start:] < 1 / math.sqrt(2))
    if below.size == 0:
        raise RecordError("step response never falls 3 dB within the record's resolution")
    index = start + below[0]
    if index == start:
        raise RecordError("step response is already 3 dB down at the window's lowest frequency")
    f0, f1 = frequency[index - 1], frequency[index]
    m0, m1 = magnitude[index - 1], magnitude[index]
    return float(f0 + (1 / math.sqrt(2) - m0) * (f1 - f0) / (m1 - m0))


def photodiode_reference(path):
    """Mean transimpedance magnitude of a mid-band ac record, the figure the test mode is held to."""
    _, (magnitude,) = read_wrdata(path, 1)
    if np.any(magnitude <= 0):
        raise RecordError(f"{path}: a transimpedance magnitude is not positive")
    if np.ptp(magnitude) > 0.01 * np.mean(magnitude):
        raise RecordError(f"{path}: the magnitude moves by more than 1 % across the record, so it is not mid-band")
    return float(np.mean(magnitude))


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m horlux.tester",
        description="Reads NAME (default tm_RANGE.txt) in the data folder, written by wrdata with "
                    "v(outp,outn) and v(test_mark), and prints z_RANGE_ohm and bw_RANGE_mhz.")
    parser.add_argument("--range", required=True, help="range name used in the figures, e.g. high or low")
    parser.add_argument("--levels", nargs=2, type=float, required=True, metavar=("I1", "I2"),
                        help="level 1 and level 2 injector currents in A")
    parser.add_argument("--file", help="record file name inside the data folder")
    parser.add_argument("--dir", help="data folder, default $SIGNOFF_DIR")
    parser.add_argument("--pulses", type=int, default=8, help="TEST_MARK pulses expected, 0 for any")
    parser.add_argument("--settle", type=float, help="wait after an edge before its window, s")
    parser.add_argument("--width", type=float, help="window length, s")
    parser.add_argument("--reference", help="wrdata file of the photodiode-driven transimpedance magnitude at "
                        "mid-band; adds err_RANGE_pct against its mean")
    args = parser.parse_args(argv)

    def report():
        folder = signoff_dir(args.dir)
        time, (voltage, mark) = read_wrdata(folder / (args.file or f"tm_{args.range}.txt"), 2)
        level1, level2 = args.levels
        edges = mark_edges(time, mark, level1, level2, args.pulses or None)
        result = measure(time, voltage, edges, level1, level2, settle=args.settle, width=args.width)
        print_figure(f"z_{args.range}_ohm", result.transimpedance)
        if result.bandwidth is None:
            print(f"note: bw_{args.range}_mhz is not measured, because the {result.bandwidth_problem}")
        else:
            print_figure(f"bw_{args.range}_mhz", result.bandwidth / 1e6)
        if args.reference:
            reference = photodiode_reference(folder / args.reference)
            print_figure(f"err_{args.range}_pct", 100 * (result.transimpedance / reference - 1))

    return run_post(report)


if __name__ == "__main__":
    sys.exit(main())
