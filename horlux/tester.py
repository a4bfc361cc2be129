import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize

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


def measure(time, voltage, edges, level1=None, level2=None, settle=None, width=None, guard=None,
            resolution=None):
    """Transimpedance and bandwidth from output steps at two injector levels.

    Each edge's step is the difference of two straight lines fitted over a
    window before the edge and one after it (from settle to settle + width),
    both evaluated at the edge, so the DC loop's droop cancels to first order.
    Steps are taken in the direction of the current change, so rising and
    falling edges both count, and averaged per level. The transimpedance is
    (dV2 - dV1)/(I2 - I1), which drops any step common to both levels.

    The bandwidth comes from step responses aligned on the output, not on
    the mark, because rising and falling commands reach the output with
    different latencies and an average over a fixed mark is a comb filter.
    The latency of each direction of the current is where the difference
    of its two levels crosses half its step. The aligned responses of every
    edge are combined by least squares into the response to one ampere, or,
    where a part that does not scale with the level stands out of the
    noise, the difference of the levels is taken instead. A two-pole step
    response with a delay is fitted to the early part, so the front end's
    noise, which a transform of the whole window would take in, moves the
    figure little.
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
    fitted = []
    for edge in edges:
        size = abs(edge.step)
        level = level1 if math.isclose(size, level1, rel_tol=1e-6) else (
            level2 if math.isclose(size, level2, rel_tol=1e-6) else None)
        if level is None:
            raise RecordError(f"edge at {edge.time:.4g} s steps {edge.step:.4g} A, neither level")
        sign = math.copysign(1.0, edge.step)
        before, before_slope = _window_line(time, voltage, edge.time - guard - width, edge.time - guard, edge.time)
        after, _ = _window_line(time, voltage, edge.time + settle, edge.time + settle + width, edge.time)
        step = sign * (after - before)
        oriented[level].append(step)
        line = np.polynomial.Polynomial([before - before_slope * edge.time, before_slope])
        fitted.append((edge, level, sign, line, step))

    step1 = float(np.mean(oriented[level1]))
    step2 = float(np.mean(oriented[level2]))
    transimpedance = (step2 - step1) / (level2 - level1)

    try:
        bandwidth = _aligned_bandwidth(time, voltage, fitted, (level1, level2), settle, width, guard, resolution)
    except RecordError as error:
        return Result(transimpedance, None, step1, step2, len(edges), str(error))
    return Result(transimpedance, bandwidth, step1, step2, len(edges))


def _half_crossing(grid, response, final):
    """First time on grid at which response reaches half of final."""
    rise = response / final - 0.5
    over = np.flatnonzero(rise >= 0)
    if over.size == 0:
        raise RecordError("the output never crosses half its step within the window")
    k = over[0]
    if k == 0:
        raise RecordError("the output is past half its step before the edge's window")
    return grid[k - 1] - rise[k - 1] * (grid[k] - grid[k - 1]) / (rise[k] - rise[k - 1])


def _aligned_bandwidth(time, voltage, fitted, levels, settle, width, guard, resolution):
    low, high = levels

    def response(edge, sign, line, grid):
        moment = edge.time + grid
        return sign * (np.interp(moment, time, voltage) - line(moment))

    # The latency of each direction comes from the difference of its two levels, in which any part common to
    # both levels cancels.
    window = np.arange(-guard, settle, resolution)
    latency = {}
    for direction in (1.0, -1.0):
        group = {level: [item for item in fitted if item[2] == direction and item[1] == level] for level in levels}
        if not group[low] or not group[high]:
            raise RecordError("every direction of the current needs edges at both levels")
        mean = {level: np.mean([response(edge, sign, line, window) for edge, _, sign, line, _ in group[level]], axis=0)
                for level in levels}
        final = np.mean([item[4] for item in group[high]]) - np.mean([item[4] for item in group[low]])
        if final == 0:
            raise RecordError("the two levels give the same step")
        latency[direction] = _half_crossing(window, mean[high] - mean[low], final)

    grid = np.arange(-guard - min(latency.values()), settle + width - max(latency.values()), resolution)
    responses = {level: [] for level in levels}
    finals = {level: [] for level in levels}
    for edge, level, sign, line, step in fitted:
        responses[level].append(response(edge, sign, line, grid + latency[sign]))
        finals[level].append(step)
    mean = {level: np.mean(responses[level], axis=0) for level in levels}
    scatter = {level: np.var(responses[level], axis=0, ddof=1) / len(responses[level]) for level in levels}
    count = {level: len(responses[level]) for level in levels}

    # every edge weighted by its level, and the difference of the levels
    total = sum(count[level] * level * level for level in levels)
    weighted = sum(count[level] * level * mean[level] for level in levels) / total
    weighted_final = sum(level * sum(finals[level]) for level in levels) / total
    difference = (mean[high] - mean[low]) / (high - low)
    difference_final = (np.mean(finals[high]) - np.mean(finals[low])) / (high - low)
    settled = settle - max(latency.values())
    rise = _rise_time(grid, weighted / weighted_final, settled)

    # The weighted response is about three times quieter than the difference, but it keeps any part of the
    # response that does not scale with the level. It is used unless that part stands out of the noise.
    common = (high * mean[low] - low * mean[high]) / (high - low)
    common_scatter = (high * high * scatter[low] + low * low * scatter[high]) / (high - low) ** 2
    inside = (grid >= -2 * rise) & (grid <= 10 * rise)
    if np.sum(common[inside] ** 2) > 4 * np.sum(common_scatter[inside]):
        return fit_bandwidth(grid, difference, difference_final, settled)
    return fit_bandwidth(grid, weighted, weighted_final, settled)


def _rise_time(time, shape, settled):
    before = np.flatnonzero((time < 0) & (shape < 0.1))
    after = np.flatnonzero((time > 0) & (shape > 0.9))
    if before.size == 0 or after.size == 0:
        raise RecordError("step response does not span 10 to 90 % within the window")
    rise = time[after[0]] - time[before[-1]]
    if settled < 4 * rise:
        raise RecordError(f"step response rises in {rise:.3g} s and the window calls it settled "
                          f"{settled:.3g} s after its edge, so its 3 dB point is not resolved")
    return rise


def two_pole_step(time, omega, damping):
    """Unit step response of omega^2/(s^2 + 2 damping omega s + omega^2), zero before time 0."""
    since = np.clip(time, 0, None)
    root = complex(damping * damping - 1) ** 0.5
    if abs(root) < 1e-6:
        value = 1 - (1 + omega * since) * np.exp(-omega * since)
    else:
        first, second = omega * (-damping + root), omega * (-damping - root)
        value = np.real(1 + (second * np.exp(first * since) - first * np.exp(second * since)) / (first - second))
    return np.where(time > 0, value, 0.0)


def two_pole_bandwidth(omega, damping):
    """-3 dB frequency in Hz of the two-pole response."""
    shape = 1 - 2 * damping * damping
    return omega * math.sqrt(shape + math.sqrt(shape * shape + 1)) / (2 * math.pi)


def fit_bandwidth(time, response, final, settled):
    """-3 dB frequency of a step response of the given final value, sampled on time with its half-step crossing at 0.

    A two-pole response with a delay and a gain is fitted from two rise times
    before the crossing to ten after it. Four rise times must pass between
    the crossing and settled, the time after it from which the record counts
    the response as settled, or the 3 dB point is not resolved.
    """
    time = np.asarray(time, dtype=float)
    response = np.asarray(response, dtype=float)
    if final == 0 or not math.isfinite(final):
        raise RecordError("no step to measure a bandwidth from")
    shape = response / final

    rise = _rise_time(time, shape, settled)
    inside = (time >= -2 * rise) & (time <= 10 * rise)
    scaled = time[inside] / rise
    target = shape[inside]

    def residual(parameters):
        omega, damping, delay, gain = math.exp(parameters[0]), math.exp(parameters[1]), parameters[2], parameters[3]
        return gain * two_pole_step(scaled - delay, omega, damping) - target

    # normalised to the rise time, so every parameter is near one
    start = [math.log(2.2), 0.0, -0.5, 1.0]
    low = [math.log(2.2) - 4, math.log(0.2), -2.0, 0.5]
    high = [math.log(2.2) + 4, math.log(20.0), 0.0, 1.5]
    solution = optimize.least_squares(residual, start, bounds=(low, high))
    if not solution.success:
        raise RecordError(f"the step response fit did not converge ({solution.message})")
    return two_pole_bandwidth(math.exp(solution.x[0]) / rise, math.exp(solution.x[1]))


def photodiode_reference(path):
    """Mean transimpedance magnitude of a mid-band ac record, the figure the test mode is held to."""
    _, (magnitude,) = read_wrdata(path, 1)
    if np.any(magnitude <= 0):
        raise RecordError(f"{path}: a transimpedance magnitude is not positive")
    if np.ptp(magnitude) > 0.01 * np.mean(magnitude):
        raise RecordError(f"{path}: the magnitude moves by more than 1 % across the record, so it is not mid-band")
    return float(np.mean(magnitude))


def read_reference_bandwidth(path):
    """Photodiode-driven bandwidth in Hz from a file that holds one number in MHz."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: missing")
    fields = path.read_text().split()
    if len(fields) != 1:
        raise RecordError(f"{path}: holds {len(fields)} fields, expected one number in MHz")
    try:
        value = float(fields[0])
    except ValueError:
        raise RecordError(f"{path}: not a number ({fields[0]!r})") from None
    if not (math.isfinite(value) and value > 0):
        raise RecordError(f"{path}: {value} MHz is not a bandwidth")
    return value * 1e6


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
    parser.add_argument("--reference-steps", help="wrdata file of the output and a mark of photodiode steps at the "
                        "same levels; adds z_RANGE_reference_ohm and err_RANGE_pct against it")
    parser.add_argument("--bandwidth-reference", help="file holding the photodiode-driven bandwidth in MHz; adds "
                        "bw_RANGE_error_pct, the step-derived bandwidth's error against it")
    args = parser.parse_args(argv)
    if args.reference and args.reference_steps:
        parser.error("give --reference or --reference-steps, not both")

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
        if args.reference_steps:
            time, (voltage, mark) = read_wrdata(folder / args.reference_steps, 2)
            edges = mark_edges(time, mark, level1, level2, args.pulses or None)
            reference = measure(time, voltage, edges, level1, level2, settle=args.settle, width=args.width)
            print_figure(f"z_{args.range}_reference_ohm", reference.transimpedance)
            print_figure(f"err_{args.range}_pct", 100 * (result.transimpedance / reference.transimpedance - 1))
        if args.bandwidth_reference:
            reference = read_reference_bandwidth(folder / args.bandwidth_reference)
            if result.bandwidth is None:
                raise RecordError(f"no step bandwidth to hold against {args.bandwidth_reference}: "
                                  f"{result.bandwidth_problem}")
            print_figure(f"bw_{args.range}_error_pct", 100 * (result.bandwidth / reference - 1))

    return run_post(report)


if __name__ == "__main__":
    sys.exit(main())
