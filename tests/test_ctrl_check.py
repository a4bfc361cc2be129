import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from horlux import ctrl_bench, ctrl_check
from horlux.ctrl_check import FrontEnd, Record, read_record
from horlux.records import RecordError

ROOT = Path(__file__).resolve().parent.parent
VDDD = 1.2
PERIOD = 10e-9
STEP = 0.1e-9
DELAY = 0.2e-9
FRONT_END = FrontEnd()

# the sequence as the specification states it, in clocks from the edge at which inj_on rises
LEVEL1 = [288, 416, 544, 672]
LEVEL2 = [352, 480, 608, 736]
ENABLE_EDGE = 9
START = 12


class Controller:
    """A record of a controller that follows the specification, whose edges a test may then break."""

    def __init__(self, clocks, stops=None, range_lo=0, photocurrent=0.0):
        self.clock = []
        moment = 5e-9
        for index in range(clocks):
            self.clock.append(moment)
            moment += PERIOD + (stops or {}).get(index, 0.0)
        self.end = moment
        self.photocurrent = photocurrent
        self.inputs = {"rst_n": [(self.at(1), True)], "range_lo": [], "test_en": []}
        self.initial = {"rst_n": False, "range_lo": bool(range_lo), "test_en": False}
        self.edges = {name: [] for name in ("inj_on", "unit1", "unit2", "mark", "lo")}
        self.lo_initial = False

    def at(self, edge, after=3e-9):
        return self.clock[edge] + after

    def out(self, edge):
        return self.clock[edge] + DELAY

    def follow_range(self, edge, level=True):
        self.edges["lo"].append((self.out(edge), level))

    def sequence(self, abort=None, abort_edge=None):
        """TEST_EN rises after ENABLE_EDGE; the sequence runs to its end or to an abort at time abort."""
        self.inputs["test_en"].append((self.at(ENABLE_EDGE), True))
        for name in ("unit1", "mark", "unit2"):
            starts = LEVEL1 + LEVEL2 if name != "unit2" else LEVEL2
            for begin in sorted(starts):
                for offset, level in ((begin, True), (begin + 32, False)):
                    if START + offset < len(self.clock) and (abort is None or self.clock[START + offset] < abort):
                        self.edges[name].append((self.out(START + offset), level))
            if abort is not None and self.edges[name] and self.edges[name][-1][1]:
                self.edges[name].append((abort + DELAY, False))
        self.edges["inj_on"].append((self.out(START), True))
        end = START + 769 if abort is None else abort_edge
        if end < len(self.clock):
            self.edges["inj_on"].append((self.out(end), False))
        return end

    def record(self, scale=1.0):
        time = np.arange(0.0, self.end, STEP)
        signals = {"clk": np.zeros(time.size)}
        for moment in self.clock:
            signals["clk"][(time >= moment) & (time < moment + PERIOD / 2)] = VDDD
        levels = {}
        for name, initial in list(self.initial.items()) + [("lo", self.lo_initial)] + \
                [(name, False) for name in ("inj_on", "unit1", "unit2", "mark")]:
            changes = self.inputs.get(name, self.edges.get(name))
            level = np.full(time.size, float(initial))
            for moment, after in sorted(changes):
                level[time >= moment] = float(after)
            levels[name] = level
            signals[name] = level * VDDD
        unit = np.where(levels["lo"] > 0.5, FRONT_END.unit(True), FRONT_END.unit(False))
        current = unit * levels["inj_on"] * (levels["unit1"] + levels["unit2"]) + self.photocurrent
        target = np.array([FRONT_END.output(low > 0.5, value) for low, value in zip(levels["lo"], current)])
        out = np.empty(time.size)
        state, decay = 0.0, math.exp(-STEP / 0.2e-9)
        for index, value in enumerate(target):
            state = value + (state - value) * decay
            out[index] = state
        signals["out"] = scale * out
        return Record(time, signals, VDDD)


def messages(failures, word):
    return [line for line in failures if word in line]


def full_sequence(range_lo=0):
    controller = Controller(START + 769 + 40, range_lo=range_lo)
    controller.lo_initial = bool(range_lo)
    controller.sequence()
    return controller


def aborted(count, glitch=False, range_change=None):
    """TEST_EN falls 3 ns after clock count of the sequence; a glitch rises again 1 ns later."""
    controller = Controller(START + count + 30)
    drop = controller.at(START + count)
    controller.sequence(abort=drop, abort_edge=START + count + 1)
    controller.inputs["test_en"].append((drop, False))
    if glitch:
        controller.inputs["test_en"].append((drop + 1e-9, True))
    if range_change is not None:
        controller.inputs["range_lo"].append((controller.at(START + range_change), True))
        controller.follow_range(START + count + 2)
    return controller


@pytest.mark.parametrize("range_lo", [0, 1])
def test_whole_sequence_passes(range_lo, capsys):
    assert ctrl_check.check_sequence(full_sequence(range_lo).record(), FRONT_END) == []
    want = FRONT_END.transimpedance(bool(range_lo))
    assert f"against the model's {want:.1f} Ohm" in capsys.readouterr().out


@pytest.mark.parametrize("scale, word", [(1.06, "tester"), (0.94, "tester"), (0.5, "tester")])
def test_transimpedance_off_either_way_fails(scale, word):
    failures = ctrl_check.check_sequence(full_sequence(1).record(scale), FRONT_END)
    assert messages(failures, word)
    assert messages(failures, "model output")


def test_level2_one_clock_late_fails():
    controller = full_sequence()
    rises = [index for index, (_, level) in enumerate(controller.edges["unit2"]) if level]
    moment, _ = controller.edges["unit2"][rises[1]]
    controller.edges["unit2"][rises[1]] = (moment + PERIOD, True)
    assert messages(ctrl_check.check_sequence(controller.record(), FRONT_END), "unit2: rises")


def test_injector_falling_with_the_units_fails():
    controller = full_sequence()
    moment, _ = controller.edges["inj_on"][-1]
    controller.edges["inj_on"][-1] = (moment - PERIOD, False)
    assert messages(ctrl_check.check_sequence(controller.record(), FRONT_END), "inj_on: falls")


def test_late_start_fails():
    controller = full_sequence()
    controller.inputs["test_en"] = [(controller.at(ENABLE_EDGE - 1), True)]
    assert messages(ctrl_check.check_sequence(controller.record(), FRONT_END), "synchroniser")


def test_range_followed_during_the_sequence_fails():
    controller = full_sequence(1)
    controller.inputs["range_lo"].append((controller.at(START + 300), False))
    controller.edges["lo"].append((controller.out(START + 303), False))
    failures = ctrl_check.check_sequence(controller.record(), FRONT_END)
    assert messages(failures, "lo: moves")
    assert messages(failures, "model output")


def test_range_latched_through_the_end_passes():
    controller = full_sequence(1)
    controller.inputs["range_lo"].append((controller.at(START + 300), False))
    controller.edges["lo"].append((controller.out(START + 770), False))
    assert ctrl_check.check_sequence(controller.record(), FRONT_END) == []


def test_range_not_followed_after_the_end_fails():
    controller = full_sequence(1)
    controller.inputs["range_lo"].append((controller.at(START + 300), False))
    assert messages(ctrl_check.check_sequence(controller.record(), FRONT_END), "RANGE_LO's level")


@pytest.mark.parametrize("count", [100, 270, 300, 362])
def test_abort_in_each_phase_passes(count):
    assert ctrl_check.check_abort(aborted(count).record(), FRONT_END) == []


def test_abort_keeps_the_range_until_the_injector_is_off():
    assert ctrl_check.check_abort(aborted(362, range_change=340).record(), FRONT_END) == []
    controller = aborted(362, range_change=340)
    controller.edges["lo"] = [(controller.out(START + 345), True)]
    assert messages(ctrl_check.check_abort(controller.record(), FRONT_END), "lo: moves")


@pytest.mark.parametrize("count", [100, 300])
def test_ignored_abort_fails(count):
    controller = Controller(START + count + 30)
    controller.sequence()
    controller.inputs["test_en"].append((controller.at(START + count), False))
    failures = ctrl_check.check_abort(controller.record(), FRONT_END)
    assert messages(failures, "inj_on: no fall")


def test_units_cleared_at_the_next_edge_fail():
    controller = aborted(362)
    for name in ("unit1", "unit2", "mark"):
        controller.edges[name][-1] = (controller.out(START + 363), False)
    failures = ctrl_check.check_abort(controller.record(), FRONT_END)
    assert messages(failures, "unit1: falls")
    assert messages(failures, "unit2: falls")


def test_injector_cleared_with_the_units_fails():
    controller = aborted(362)
    controller.edges["inj_on"][-1] = (controller.at(START + 362) + DELAY, False)
    assert messages(ctrl_check.check_abort(controller.record(), FRONT_END), "inj_on: falls")


def test_injector_cleared_before_the_units_fails():
    controller = aborted(362)
    for name in ("unit1", "unit2", "mark"):
        controller.edges[name][-1] = (controller.out(START + 364), False)
    failures = ctrl_check.check_abort(controller.record(), FRONT_END)
    assert messages(failures, "before unit1")


def test_glitch_passes_and_a_resumed_sequence_fails():
    assert ctrl_check.check_abort(aborted(362, glitch=True).record(), FRONT_END, glitch=True) == []
    controller = aborted(362, glitch=True)
    for name in ("unit1", "unit2", "mark"):
        controller.edges[name].append((controller.at(START + 362) + 1e-9 + DELAY, True))
    controller.edges["inj_on"].pop()
    failures = ctrl_check.check_abort(controller.record(), FRONT_END, glitch=True)
    assert messages(failures, "unit1: rises")
    assert messages(failures, "model output")


def test_glitch_across_a_clock_edge_is_no_glitch_record():
    controller = aborted(362, glitch=True)
    drop = controller.at(START + 362)
    controller.inputs["test_en"][-1] = (drop + 8e-9, True)
    with pytest.raises(RecordError, match="glitch"):
        ctrl_check.check_abort(controller.record(), FRONT_END, glitch=True)


def stopped(count=330, range_change=300):
    """Clock stopped 300 ns after clock 300 of the sequence, and after clock count with TEST_EN falling."""
    stops = {START + 300: 300e-9, START + count: 300e-9}
    controller = Controller(START + count + 30, stops=stops)
    drop = controller.clock[START + count] + 100e-9
    controller.sequence(abort=drop, abort_edge=START + count + 1)
    controller.inputs["test_en"].append((drop, False))
    controller.inputs["range_lo"].append((controller.clock[START + 300] + 50e-9, True))
    controller.follow_range(START + count + 2)
    return controller


def test_clock_stop_passes():
    assert ctrl_check.check_clock_stop(stopped().record(), FRONT_END) == []
    assert ctrl_check.check_clock_stop(stopped(362).record(), FRONT_END) == []


def test_injector_falling_while_the_clock_is_stopped_fails():
    controller = stopped(362)
    controller.edges["inj_on"][-1] = (controller.clock[START + 362] + 100e-9 + DELAY, False)
    assert messages(ctrl_check.check_clock_stop(controller.record(), FRONT_END), "inj_on: falls")


def test_output_moving_while_the_clock_is_stopped_fails():
    controller = stopped()
    controller.edges["unit1"].append((controller.clock[START + 300] + 150e-9, False))
    controller.edges["unit1"].sort()
    failures = ctrl_check.check_clock_stop(controller.record(), FRONT_END)
    assert messages(failures, "unit1")
    assert messages(failures, "model output")


def test_clock_that_stops_once_is_no_clock_stop_record():
    controller = stopped()
    controller.clock = [moment for moment in controller.clock if moment < controller.clock[START + 330] + 1e-9]
    controller.clock += [controller.clock[-1] + PERIOD * (1 + index) for index in range(30)]
    with pytest.raises(RecordError, match="stops 1 times"):
        ctrl_check.check_clock_stop(controller.record(), FRONT_END)


def reset_record(clear=True, restart=False, lo_back=True):
    controller = Controller(START + 362 + 40, range_lo=1)
    controller.lo_initial = True
    reset = controller.at(START + 362)
    controller.sequence(abort=reset if clear else None, abort_edge=START + 363)
    if clear:
        controller.edges["inj_on"][-1] = (reset + DELAY, False)
    controller.inputs["rst_n"] += [(reset, False), (controller.at(START + 365), True)]
    controller.edges["lo"] = [(reset + DELAY, False)]
    if lo_back:
        controller.follow_range(START + 368)
    if restart:
        controller.edges["inj_on"].append((controller.out(START + 368), True))
    return controller


def test_reset_passes():
    assert ctrl_check.check_reset(reset_record().record(), FRONT_END) == []


@pytest.mark.parametrize("options, word", [
    ({"clear": False}, "not low"),
    ({"restart": True}, "inj_on: not low"),
    ({"lo_back": False}, "RANGE_LO's level"),
])
def test_reset_faults_fail(options, word):
    assert messages(ctrl_check.check_reset(reset_record(**options).record(), FRONT_END), word)


def range_record(late=0, scale=1.0):
    controller = Controller(60, photocurrent=20e-6)
    for edge, level in ((6, True), (26, False), (46, True)):
        controller.inputs["range_lo"].append((controller.at(edge), level))
        controller.follow_range(edge + 3 + late, level)
    return controller.record(scale)


def test_range_selection_passes_and_a_slow_one_fails():
    assert ctrl_check.check_range_selection(range_record(), FRONT_END, 20e-6) == []
    assert messages(ctrl_check.check_range_selection(range_record(late=2), FRONT_END, 20e-6), "lo: ")


@pytest.mark.parametrize("scale", [0.9, 1.1])
def test_range_selection_output_off_either_way_fails(scale):
    assert messages(ctrl_check.check_range_selection(range_record(scale=scale), FRONT_END, 20e-6), "model output")


@pytest.mark.parametrize("first, second", [(0.0, 5e-3), (5e-3, 0.0)])
def test_output_worst_in_either_order(first, second):
    time = np.arange(0, 1e-6, 1e-9)
    signals = {name: np.zeros(time.size) for name in ctrl_check.COLUMNS}
    signals["out"] = np.where(time < 0.5e-6, first, second)
    record = Record(time, signals, VDDD)
    failures = ctrl_check.compare_output(record, [(0.0, 1e-6, 0.0, False)], FRONT_END)
    assert len(failures) == 1 and "off by 5.00 mV" in failures[0]


def write_record(path, record, header=None, rows=None):
    names = ["time"] + list(ctrl_check.COLUMNS.values())
    table = np.column_stack([record.time] + [record.signals[name] for name in ctrl_check.COLUMNS])
    lines = [" ".join(header or names)] + [" ".join(f"{value:.9e}" for value in row) for row in table[:rows]]
    path.write_text("\n".join(lines) + "\n")


def test_record_round_trip(tmp_path):
    record = range_record()
    write_record(tmp_path / "record.txt", record)
    again = read_record(tmp_path / "record.txt", VDDD)
    assert ctrl_check.check_range_selection(again, FRONT_END, 20e-6) == []


@pytest.mark.parametrize("damage, message", [
    ("missing", "missing"),
    ("empty", "empty"),
    ("header", "header"),
    ("short", "data lines"),
    ("truncated", "truncated"),
    ("text", "not numeric"),
    ("nan", "nan"),
    ("time", "monotonically"),
])
def test_damaged_records_fail(tmp_path, damage, message):
    path = tmp_path / "record.txt"
    record = range_record()
    if damage == "empty":
        path.write_text("")
    elif damage == "header":
        write_record(path, record, header=["time"] + list(ctrl_check.COLUMNS.values())[:-1] + ["v(outp)"])
    elif damage == "short":
        write_record(path, record, rows=5)
    elif damage != "missing":
        write_record(path, record)
        lines = path.read_text().splitlines()
        if damage == "truncated":
            lines[-1] = " ".join(lines[-1].split()[:4])
        elif damage == "text":
            lines[10] = lines[10].replace(lines[10].split()[3], "abc", 1)
        elif damage == "nan":
            lines[10] = lines[10].replace(lines[10].split()[3], "nan", 1)
        else:
            lines[10], lines[11] = lines[11], lines[10]
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RecordError, match=message):
        read_record(path, VDDD)


def test_bench_stimulus_is_what_the_checks_need():
    scenarios = {scenario.name: scenario for scenario in ctrl_bench.SCENARIOS}
    glitch = scenarios["glitch_level2"]
    edges = ctrl_bench.clock_edges(glitch)
    points = ctrl_bench.enable_points(glitch, edges, VDDD)
    low = [moment for moment, value in points if value == 0.0 and moment > edges[ctrl_bench.ENABLE_EDGE + 1]]
    assert 0 < max(low) - min(low) < PERIOD
    assert not any(min(low) < edge < max(low) + ctrl_bench.TRANSITION for edge in edges)
    stop = ctrl_bench.clock_edges(scenarios["clock_stop"])
    assert sum(np.diff(stop) > 10 * PERIOD) == 2
    names = {scenario.check for scenario in ctrl_bench.SCENARIOS}
    assert names == {"range", "sequence", "abort", "glitch", "clock_stop", "reset"}


def test_bench_without_the_kit_header_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "horlux.ctrl_bench", "--dir", str(tmp_path)], cwd=ROOT,
                            capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert "failures =" not in result.stdout
    assert "SIGNOFF_HEADER" in result.stderr
