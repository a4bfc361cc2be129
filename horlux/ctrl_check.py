import math
from dataclasses import dataclass

import numpy as np

from horlux import tester
from horlux.records import RecordError, read_table

# record columns, by the names that wrdata writes with wr_vecnames
COLUMNS = {
    "clk": "v(clk)",
    "rst_n": "v(rst_n)",
    "range_lo": "v(range_lo)",
    "test_en": "v(test_en)",
    "lo": "v(lo_d)",
    "inj_on": "v(inj_on_d)",
    "unit1": "v(unit1_d)",
    "unit2": "v(unit2_d)",
    "mark": "v(test_mark)",
    "out": "v(outp,outn)",
}
OUTPUTS = ("inj_on", "unit1", "unit2", "mark")

# sequence, in clocks from the edge at which inj_on rises
SETTLE_CLOCKS = 256
STEP_CLOCKS = 32
ROUNDS = 4
SEQUENCE_CLOCKS = SETTLE_CLOCKS + ROUNDS * 4 * STEP_CLOCKS

# TEST_EN and RANGE_LO pass a two-flop synchroniser and one register.
SYNC_CLOCKS = 3

# An output edge belongs to the clock edge before it when it follows within half a clock. A path that the
# specification calls immediate (TEST_EN or RST_N falling) gets GATE_DELAY, and the model's output
# OUTPUT_SETTLE after an edge of the units.
HALF_CLOCK = 5e-9
GATE_DELAY = 1e-9
OUTPUT_SETTLE = 20e-9

# a logic level is judged against these fractions of VDDD
HIGH = 0.8
LOW = 0.2

# model output against its expected level, and the tester's figure against the model's transimpedance
OUTPUT_TOLERANCE = 0.03
OUTPUT_FLOOR = 0.3e-3
TRANSIMPEDANCE_TOLERANCE = 0.02

# tester windows of the system bench, for 320 ns steps
TESTER_SETTLE = 40e-9
TESTER_WIDTH = 200e-9


@dataclass
class FrontEnd:
    """The model's parameters that the checks need, as the bench sets them."""

    # The transimpedances and injector gains differ from the model's defaults by more than the checks'
    # tolerances, so one that does not reach the model fails a check. The unit currents stay nominal.
    z_high: float = 3400.0
    z_low: float = 356.0
    f0_high: float = 1.17e9
    q_high: float = 0.8
    f0_low: float = 1.9e9
    q_low: float = 0.67
    vsat_high: float = 0.625
    vsat_low: float = 0.387
    inj_gain: float = 1.04
    inj_gain_low: float = 0.96
    i_unit_high: float = 10e-6
    i_unit_low: float = 50e-6

    def transimpedance(self, low):
        return self.z_low if low else self.z_high

    def unit(self, low):
        return self.inj_gain_low * self.i_unit_low if low else self.inj_gain * self.i_unit_high

    def output(self, low, current):
        """Settled differential output for an input current, with the model's tanh compression."""
        vsat = self.vsat_low if low else self.vsat_high
        return vsat * math.tanh(self.transimpedance(low) * current / vsat)


@dataclass
class Record:
    time: np.ndarray
    signals: dict
    vddd: float

    def __getitem__(self, name):
        return self.signals[name]

    def edges(self, name, start=-math.inf, stop=math.inf):
        """Crossings of half VDDD as (time, level after), within start and stop."""
        value = self.signals[name]
        high = value > 0.5 * self.vddd
        found = []
        for index in np.flatnonzero(high[1:] != high[:-1]):
            fraction = (0.5 * self.vddd - value[index]) / (value[index + 1] - value[index])
            moment = float(self.time[index] + fraction * (self.time[index + 1] - self.time[index]))
            if start <= moment <= stop:
                found.append((moment, bool(high[index + 1])))
        return found

    def rising(self, name, start=-math.inf, stop=math.inf):
        return [moment for moment, level in self.edges(name, start, stop) if level]

    def falling(self, name, start=-math.inf, stop=math.inf):
        return [moment for moment, level in self.edges(name, start, stop) if not level]

    def value(self, name, moment):
        return float(np.interp(moment, self.time, self.signals[name]))

    def level(self, name, moment):
        """True high, False low, None between the two thresholds."""
        value = self.value(name, moment)
        if value >= HIGH * self.vddd:
            return True
        if value <= LOW * self.vddd:
            return False
        return None

    def clock(self):
        return np.array(self.rising("clk"))


def read_record(path, vddd):
    """A wrdata record with one time column and the vectors of COLUMNS, named in its header."""
    header, table = read_table(path, least_lines=16)
    wanted = ["time"] + list(COLUMNS.values())
    if header is None or sorted(header) != sorted(wanted):
        named = " ".join(header) if header else "nothing"
        raise RecordError(f"{path}: header {named} does not name the columns {' '.join(wanted)}")
    if table.shape[1] != len(header):
        raise RecordError(f"{path}: {table.shape[1]} columns under a header of {len(header)} names")
    column = {name: table[:, index] for index, name in enumerate(header)}
    time = column["time"]
    if np.any(np.diff(time) <= 0):
        raise RecordError(f"{path}: time does not rise monotonically")
    signals = {name: column[vector] for name, vector in COLUMNS.items()}
    if not (vddd > 0):
        raise RecordError(f"VDDD of {vddd} V")
    return Record(time, signals, vddd)


def _format(moment):
    return f"{moment * 1e6:.4f} us"


def _clock_after(clock, moment):
    """Index of the first rising clock edge after moment, or None."""
    index = int(np.searchsorted(clock, moment, side="right"))
    return index if index < clock.size else None


def _edge_index(clock, moment):
    """Index of the clock edge that an output edge at moment belongs to, or None."""
    index = int(np.searchsorted(clock, moment, side="right")) - 1
    if index >= 0 and moment - clock[index] < HALF_CLOCK:
        return index
    return None


def _stimulus_edge(record, name, rising, start=-math.inf, stop=math.inf):
    found = [moment for moment, level in record.edges(name, start, stop) if level == rising]
    if len(found) != 1:
        raise RecordError(f"the stimulus {name} {'rises' if rising else 'falls'} {len(found)} times "
                          f"between {_format(start) if start > -math.inf else 'the start'} and "
                          f"{_format(stop) if stop < math.inf else 'the end'}, where the scenario has once")
    return found[0]


def _enable(record):
    """Time of TEST_EN's first rise, which starts the sequence."""
    rises = record.rising("test_en")
    if not rises:
        raise RecordError("TEST_EN never rises")
    return rises[0]


def sequence_start(record):
    """Clock index at which inj_on rises, and the failures of the start itself."""
    clock = record.clock()
    enable = _enable(record)
    rises = record.rising("inj_on")
    if not rises:
        return None, ["inj_on never rises after TEST_EN rises"]
    index = _edge_index(clock, rises[0])
    if index is None:
        return None, [f"inj_on rises at {_format(rises[0])}, not within half a clock after a clock edge"]
    waited = int(np.count_nonzero((clock > enable) & (clock <= clock[index])))
    if not 1 <= waited <= SYNC_CLOCKS:
        return None, [f"inj_on rises {waited} clock edges after TEST_EN, where the synchroniser takes "
                      f"at most {SYNC_CLOCKS}"]
    return index, []


def schedule():
    """Edges of each output in clocks from the start, as (clock, level after), and units high by clock."""
    edges = {"inj_on": [(0, True), (SEQUENCE_CLOCKS + 1, False)], "unit1": [], "unit2": [], "mark": []}
    units = [(0, 0)]
    for round_number in range(ROUNDS):
        base = SETTLE_CLOCKS + 4 * STEP_CLOCKS * round_number
        level1, off, level2, end = (base + STEP_CLOCKS * k for k in (1, 2, 3, 4))
        for name in ("unit1", "mark"):
            edges[name] += [(level1, True), (off, False), (level2, True), (end, False)]
        edges["unit2"] += [(level2, True), (end, False)]
        units += [(level1, 1), (off, 0), (level2, 2), (end, 0)]
    return edges, units


@dataclass
class Expected:
    """An output edge that must happen between earliest and latest."""

    level: bool
    earliest: float
    latest: float
    what: str


def expected_edges(record, start, low, front_end, abort=None, cut=None):
    """Expected edges of each output, and the model's expected output by interval, from the start's clock index.

    An abort at time abort clears the units and the mark within GATE_DELAY, and inj_on
    at the first clock edge after it, so always after the units. Nothing is expected from
    cut on, which defaults to the abort. Intervals are (begin, end, current, low).
    """
    clock = record.clock()
    edges, units = schedule()
    cut = abort if cut is None else cut
    stop = math.inf if cut is None else cut
    expected = {name: [] for name in OUTPUTS}
    for name in OUTPUTS:
        level = False
        for offset, after in edges[name]:
            index = start + offset
            if index >= clock.size or clock[index] >= stop:
                break
            expected[name].append(Expected(after, clock[index], clock[index] + HALF_CLOCK,
                                           f"clock {offset} of the sequence"))
            level = after
        if abort is not None and level:
            if name == "inj_on":
                index = _clock_after(clock, abort)
                earliest, latest = (clock[index], clock[index] + HALF_CLOCK) if index is not None else (abort, math.inf)
                expected[name].append(Expected(False, earliest, latest, "the first clock edge after the abort"))
            else:
                expected[name].append(Expected(False, abort, abort + GATE_DELAY, "at once after the abort"))
    unit = front_end.unit(low)
    intervals = []
    for (offset, count), (following, _) in zip(units, units[1:] + [(SEQUENCE_CLOCKS, 0)]):
        if start + offset >= clock.size or clock[start + offset] >= stop:
            break
        end = clock[start + following] if start + following < clock.size else record.time[-1]
        intervals.append((clock[start + offset], min(end, stop), count * unit, low))
    if abort is not None:
        intervals.append((abort, record.time[-1], 0.0, low))
    elif cut is None and start + SEQUENCE_CLOCKS < clock.size:
        intervals.append((clock[start + SEQUENCE_CLOCKS], record.time[-1], 0.0, low))
    return expected, intervals


def compare_edges(record, name, expected, start, stop):
    """Failures where the edges of output name between start and stop differ from the expected ones."""
    found = record.edges(name, start, stop)
    failures = []
    for index in range(max(len(found), len(expected))):
        if index >= len(found):
            want = expected[index]
            failures.append(f"{name}: no {'rise' if want.level else 'fall'} for {want.what} "
                            f"(due by {_format(want.latest)})")
            break
        moment, level = found[index]
        if index >= len(expected):
            failures.append(f"{name}: {'rises' if level else 'falls'} at {_format(moment)}, where the sequence "
                            "has no edge")
            break
        want = expected[index]
        if level != want.level or not want.earliest <= moment <= want.latest:
            failures.append(f"{name}: {'rises' if level else 'falls'} at {_format(moment)}, expected to "
                            f"{'rise' if want.level else 'fall'} for {want.what} between "
                            f"{_format(want.earliest)} and {_format(want.latest)}")
            break
    return failures


def compare_levels(record, name, start, stop, samples=8):
    """Failures where output name sits between the logic thresholds between its edges."""
    moments = [start] + [moment for moment, _ in record.edges(name, start, stop)] + [stop]
    for begin, end in zip(moments, moments[1:]):
        if end - begin < 2 * GATE_DELAY:
            continue
        for moment in np.linspace(begin + GATE_DELAY, end - GATE_DELAY, samples):
            if record.level(name, moment) is None:
                return [f"{name}: {record.value(name, moment):.3f} V at {_format(moment)} is no logic level"]
    return []


def compare_output(record, intervals, front_end):
    """Failures where the model's output differs from its settled value in an interval (begin, end, current, low)."""
    failures = []
    for begin, end, current, low in intervals:
        window = (record.time >= begin + OUTPUT_SETTLE) & (record.time <= end - GATE_DELAY)
        if not np.any(window):
            continue
        want = front_end.output(low, current)
        worst = float(np.max(np.abs(record["out"][window] - want)))
        if worst > OUTPUT_TOLERANCE * abs(want) + OUTPUT_FLOOR:
            failures.append(f"model output: off by {worst * 1e3:.2f} mV from {want * 1e3:.2f} mV "
                            f"({current * 1e6:.0f} uA, {'low' if low else 'high'} range) between "
                            f"{_format(begin)} and {_format(end)}")
    return failures


def check_outputs(record, start, low, front_end, abort=None, cut=None):
    """Edges and levels of every output and the model's output, from the record's start to the cut."""
    expected, intervals = expected_edges(record, start, low, front_end, abort, cut)
    stop = record.time[-1] if cut is None else cut
    failures = []
    for name in OUTPUTS:
        failures += compare_edges(record, name, expected[name], record.time[0], stop)
        failures += compare_levels(record, name, record.time[0], stop)
    failures += compare_output(record, intervals, front_end)
    return failures


def check_latched(record, start, wanted):
    """Failures where lo leaves its latched level between the start and the fall of inj_on, or then does not follow.

    wanted is the RANGE_LO level that the sequence must latch. lo must hold it until inj_on
    falls and reach RANGE_LO's level of that moment within SYNC_CLOCKS clock edges after it.
    """
    clock = record.clock()
    begin = clock[start]
    failures = []
    latched = record.level("lo", begin + HALF_CLOCK)
    if latched != wanted:
        failures.append(f"lo: latched {latched} at the start, where RANGE_LO was {wanted}")
    falls = record.falling("inj_on", begin)
    off = falls[0] if falls else record.time[-1]
    moved = record.edges("lo", begin + HALF_CLOCK, off)
    if moved:
        failures.append(f"lo: moves at {_format(moved[0][0])}, before the injector is off at {_format(off)}")
    if not falls:
        return failures
    follow = record.level("range_lo", off)
    index = _clock_after(clock, off)
    if index is None or index + SYNC_CLOCKS - 1 >= clock.size:
        raise RecordError("the record ends within three clocks of the injector's fall")
    settled = clock[index + SYNC_CLOCKS - 1] + HALF_CLOCK
    if record.level("lo", settled) != follow:
        failures.append(f"lo: not at RANGE_LO's level ({follow}) {SYNC_CLOCKS} clocks after the injector is off")
    return failures


# Each check returns its failures, one line each, and an empty list for a pass. A record whose stimulus is not
# the scenario's raises RecordError instead, since it says nothing about the controller.


def check_range_selection(record, front_end, photocurrent):
    """lo follows every change of RANGE_LO within SYNC_CLOCKS clock edges outside a sequence, and the model
    gives the transimpedance of that range to a steady photocurrent."""
    if record.rising("test_en"):
        raise RecordError("TEST_EN rises in the range selection record")
    clock = record.clock()
    changes = record.edges("range_lo")
    if len(changes) < 2:
        raise RecordError("RANGE_LO changes fewer than twice in the range selection record")
    failures = []
    if record.edges("inj_on") or record.edges("unit1") or record.edges("unit2") or record.edges("mark"):
        failures.append("an injector output moves with TEST_EN low")
    boundaries = [moment for moment, _ in changes] + [record.time[-1]]
    for (moment, level), following in zip(changes, boundaries[1:]):
        index = _clock_after(clock, moment)
        if index is None or index + SYNC_CLOCKS - 1 >= clock.size:
            raise RecordError("the record ends within three clocks of a change of RANGE_LO")
        latest = clock[index + SYNC_CLOCKS - 1] + HALF_CLOCK
        found = record.edges("lo", moment, following)
        if len(found) != 1 or found[0][1] != level or found[0][0] > latest:
            failures.append(f"lo: {len(found)} edges after RANGE_LO {'rises' if level else 'falls'} at "
                            f"{_format(moment)}, expected one to {level} by {_format(latest)}")
            continue
        failures += compare_output(record, [(found[0][0], following, photocurrent, level)], front_end)
    failures += compare_levels(record, "lo", record.time[0], record.time[-1])
    return failures


def tester_transimpedance(record, front_end, low):
    """Failures where the tester's transimpedance from the record differs from the model's."""
    level1 = front_end.unit(low)
    try:
        edges = tester.mark_edges(record.time, record["mark"], level1, 2 * level1, pulses=2 * ROUNDS)
        result = tester.measure(record.time, record["out"], edges, level1, 2 * level1,
                                settle=TESTER_SETTLE, width=TESTER_WIDTH)
    except RecordError as error:
        return [f"tester: {error}"]
    want = front_end.transimpedance(low)
    error = result.transimpedance / want - 1
    print(f"tester: {result.transimpedance:.1f} Ohm against the model's {want:.1f} Ohm ({100 * error:+.2f} %)")
    if abs(error) > TRANSIMPEDANCE_TOLERANCE:
        return [f"tester: {result.transimpedance:.1f} Ohm, the model has {want:.1f} Ohm"]
    return []


def check_sequence(record, front_end):
    """The whole sequence: start, every edge and level, the latched range and the tester's transimpedance."""
    start, failures = sequence_start(record)
    if start is None:
        return failures
    enable = _enable(record)
    wanted = record.level("range_lo", enable)
    if record.falling("test_en", enable):
        raise RecordError("TEST_EN falls during the whole-sequence record")
    clock = record.clock()
    period = float(np.median(np.diff(clock)))
    if clock[-1] < clock[min(start + SEQUENCE_CLOCKS + 1 + SYNC_CLOCKS, clock.size - 1)] + TESTER_SETTLE + TESTER_WIDTH \
            or start + SEQUENCE_CLOCKS + 1 + SYNC_CLOCKS >= clock.size:
        raise RecordError(f"the record ends {(clock[-1] - clock[start]) / period:.0f} clocks after the start, "
                          "before the sequence and the tester's last window")
    failures += check_outputs(record, start, wanted, front_end)
    failures += check_latched(record, start, wanted)
    failures += tester_transimpedance(record, front_end, wanted)
    return failures


def check_abort(record, front_end, glitch=False):
    """TEST_EN falls during the sequence, or pulses low for less than a clock: the units and the mark clear at
    once, inj_on at the first clock edge after it and never before the units, the range stays latched until
    then, and no new sequence starts."""
    start, failures = sequence_start(record)
    if start is None:
        return failures
    clock = record.clock()
    enable = _enable(record)
    wanted = record.level("range_lo", enable)
    abort = _stimulus_edge(record, "test_en", False, enable)
    if abort <= clock[start]:
        raise RecordError("TEST_EN falls before the sequence starts")
    if glitch:
        back = _stimulus_edge(record, "test_en", True, abort)
        if back - abort >= clock[1] - clock[0] or np.any((clock > abort) & (clock < back)):
            raise RecordError("the TEST_EN glitch is a clock or longer, or a clock edge samples it")
    elif record.rising("test_en", abort):
        raise RecordError("TEST_EN rises again after the drop")
    failures += check_outputs(record, start, wanted, front_end, abort)
    failures += _units_before_injector(record, abort)
    failures += check_latched(record, start, wanted)
    return failures


def _units_before_injector(record, after):
    """Failures where inj_on falls before the units after the given time."""
    falls = record.falling("inj_on", after)
    if not falls:
        return []
    failures = []
    for name in ("unit1", "unit2"):
        last = record.falling(name, after)
        if last and last[-1] > falls[0]:
            failures.append(f"inj_on falls at {_format(falls[0])}, before {name} at {_format(last[-1])}")
    return failures


def check_clock_stop(record, front_end):
    """The clock stops in the sequence, once with TEST_EN high and once while TEST_EN falls: the outputs and the
    model hold through the first stop and the sequence resumes its count, the units and the mark clear at once
    in the second, and inj_on falls at the first clock edge after it."""
    clock = record.clock()
    period = float(np.median(np.diff(clock)))
    gaps = np.flatnonzero(np.diff(clock) > 10 * period)
    if gaps.size != 2:
        raise RecordError(f"the clock stops {gaps.size} times in the clock-stop record, where the scenario has two")
    abort_gap = (clock[gaps[1]], clock[gaps[1] + 1])
    start, failures = sequence_start(record)
    if start is None:
        return failures
    enable = _enable(record)
    abort = _stimulus_edge(record, "test_en", False, enable)
    if not abort_gap[0] < abort < abort_gap[1]:
        raise RecordError("TEST_EN does not fall while the clock is stopped the second time")
    offset = int(gaps[0]) - start
    if not any(0 <= offset - (SETTLE_CLOCKS + STEP_CLOCKS + 4 * STEP_CLOCKS * round_number) < STEP_CLOCKS
               for round_number in range(ROUNDS)):
        raise RecordError(f"the clock first stops {offset} clocks into the sequence, not in a level-1 step")
    wanted = record.level("range_lo", enable)
    failures += check_outputs(record, start, wanted, front_end, abort)
    failures += _units_before_injector(record, abort)
    failures += check_latched(record, start, wanted)
    return failures


def check_reset(record, front_end):
    """RST_N falls during the sequence with TEST_EN held high: every output clears at once, lo returns to the high
    range, the model's output to zero, and no sequence starts after the reset, while lo follows RANGE_LO again."""
    start, failures = sequence_start(record)
    if start is None:
        return failures
    clock = record.clock()
    enable = _enable(record)
    reset = _stimulus_edge(record, "rst_n", False, enable)
    release = _stimulus_edge(record, "rst_n", True, reset)
    if record.edges("test_en", enable + GATE_DELAY):
        raise RecordError("TEST_EN moves after it rises in the reset record")
    failures += check_outputs(record, start, record.level("range_lo", enable), front_end, cut=reset)
    for name in OUTPUTS:
        late = record.edges(name, reset + GATE_DELAY)
        if record.level(name, reset + GATE_DELAY) is not False or late:
            failures.append(f"{name}: not low from {GATE_DELAY * 1e9:.0f} ns after the reset to the end")
    if record.level("lo", reset + GATE_DELAY) is not False:
        failures.append("lo: not the high range at once after the reset")
    follow = record.level("range_lo", release)
    index = _clock_after(clock, release)
    if index is None or index + SYNC_CLOCKS + 20 >= clock.size:
        raise RecordError("the record ends within 20 clocks of the reset's release")
    if record.level("lo", clock[index + SYNC_CLOCKS - 1] + HALF_CLOCK) != follow:
        failures.append(f"lo: not at RANGE_LO's level ({follow}) {SYNC_CLOCKS} clocks after the reset")
    failures += compare_output(record, [(reset, record.time[-1], 0.0, False)], front_end)
    return failures
