import argparse
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from horlux import ctrl_check, model_bench, spice
from horlux.records import RecordError, signoff_dir
from horlux.spice import SimulationError, kit_root

ROOT = Path(__file__).resolve().parent.parent
IMAGE_PLACEHOLDER = "$ROOT/build/rtl/horlux_ctrl.vvp"

# clock of the bench, rising edges at FIRST_EDGE + k * PERIOD while it runs
PERIOD = 10e-9
FIRST_EDGE = 5e-9
TRANSITION = 100e-12
# inputs change this long after a rising edge, clear of both edges
INPUT_DELAY = 3e-9

# TEST_EN rises after this edge, and the sequence starts SYNC_CLOCKS edges later
ENABLE_EDGE = 9
START_EDGE = ENABLE_EDGE + ctrl_check.SYNC_CLOCKS
RESET_EDGE = 1
TAIL_CLOCKS = 40
PHOTOCURRENT = 20e-6


@dataclass
class Scenario:
    """Stimulus in clock edges; counts are clocks of the sequence, from its start edge."""

    name: str
    check: str
    clocks: int
    range_lo: list = field(default_factory=lambda: [(0, 0)])
    test_en: list = field(default_factory=list)
    reset: list = field(default_factory=list)
    stops: dict = field(default_factory=dict)
    photocurrent: float = 0.0
    glitch: bool = False


def sequence(count):
    return START_EDGE + count


SCENARIOS = [
    Scenario("range", "range", 60, range_lo=[(0, 0), (6, 1), (26, 0), (46, 1)], photocurrent=PHOTOCURRENT),
    Scenario("sequence_high", "sequence", sequence(ctrl_check.SEQUENCE_CLOCKS + TAIL_CLOCKS),
             test_en=[(ENABLE_EDGE, 1)]),
    # RANGE_LO falls in a level-1 step, rises in an off step and falls for good in the last level 2
    Scenario("sequence_low", "sequence", sequence(ctrl_check.SEQUENCE_CLOCKS + TAIL_CLOCKS),
             range_lo=[(0, 1), (sequence(300), 0), (sequence(460), 1), (sequence(740), 0)],
             test_en=[(ENABLE_EDGE, 1)]),
    Scenario("drop_settle", "abort", sequence(100 + TAIL_CLOCKS), test_en=[(ENABLE_EDGE, 1), (sequence(100), 0)]),
    Scenario("drop_off", "abort", sequence(270 + TAIL_CLOCKS), test_en=[(ENABLE_EDGE, 1), (sequence(270), 0)]),
    Scenario("drop_level1", "abort", sequence(300 + TAIL_CLOCKS), test_en=[(ENABLE_EDGE, 1), (sequence(300), 0)]),
    Scenario("drop_level2", "abort", sequence(362 + TAIL_CLOCKS), range_lo=[(0, 0), (sequence(340), 1)],
             test_en=[(ENABLE_EDGE, 1), (sequence(362), 0)]),
    Scenario("glitch_level2", "glitch", sequence(362 + TAIL_CLOCKS), range_lo=[(0, 1), (sequence(300), 0)],
             test_en=[(ENABLE_EDGE, 1), (sequence(362), 0)], glitch=True),
    # stopped 300 ns in level 1 while RANGE_LO moves, then in the second off step while TEST_EN falls
    Scenario("clock_stop", "clock_stop", sequence(330 + TAIL_CLOCKS), range_lo=[(0, 0), (sequence(300), 1)],
             test_en=[(ENABLE_EDGE, 1), (sequence(330), 0)], stops={sequence(300): 300e-9, sequence(330): 300e-9}),
    Scenario("reset_level2", "reset", sequence(362 + TAIL_CLOCKS), range_lo=[(0, 1)],
             test_en=[(ENABLE_EDGE, 1)], reset=[(sequence(362), 0), (sequence(365), 1)]),
]


def clock_edges(scenario):
    """Rising edge times; a stop after edge k holds the clock low for its time before edge k + 1."""
    edges = []
    moment = FIRST_EDGE
    for index in range(scenario.clocks):
        edges.append(moment)
        moment += PERIOD + scenario.stops.get(index, 0.0)
    return edges


def pwl(points):
    return "pwl(" + " ".join(f"{moment:.6e} {value:.6g}" for moment, value in points) + ")"


def steps(changes, edges, vddd, delay=INPUT_DELAY):
    """PWL of a logic input that takes each (edge, level) INPUT_DELAY after that clock edge."""
    (first_edge, level), rest = changes[0], changes[1:]
    if first_edge != 0:
        raise ValueError("the first change of an input sets its level at time 0")
    points = [(0.0, level * vddd)]
    for edge, after in rest:
        moment = edges[edge] + delay
        points += [(moment, points[-1][1]), (moment + TRANSITION, after * vddd)]
    return points


def clock_points(edges, vddd):
    points = [(0.0, 0.0)]
    for moment in edges:
        points += [(moment - TRANSITION / 2, 0.0), (moment + TRANSITION / 2, vddd),
                   (moment + PERIOD / 2 - TRANSITION / 2, vddd), (moment + PERIOD / 2 + TRANSITION / 2, 0.0)]
    return points


def enable_points(scenario, edges, vddd):
    points = steps([(0, 0)] + scenario.test_en, edges, vddd)
    if scenario.glitch:
        # The drop becomes a 1 ns low pulse between two edges, which no rising clock edge samples.
        drop = edges[scenario.test_en[-1][0]] + INPUT_DELAY
        points += [(drop + 1e-9, 0.0), (drop + 1e-9 + TRANSITION, vddd)]
    return points


def deck(scenario, header, controller, model, front_end, vddd):
    edges = clock_edges(scenario)
    stop = edges[-1] + PERIOD
    reset = steps([(0, 0), (RESET_EDGE, 1)] + scenario.reset, edges, vddd)
    checked = model_bench.checked_parameters(dict(front_end.__dict__))
    parameters = " ".join(f"{name}={value:g}" for name, value in checked.items())
    vectors = " ".join(ctrl_check.COLUMNS.values())
    return f"""Horlux controller with the front end's model, {scenario.name}
.include {header}
.include {kit_root().parent.parent / 'libs.ref' / 'sg13g2_stdcell' / 'spice' / 'sg13g2_stdcell.spice'}
.include {controller}
.model FE horlux {parameters}
NX IN OUTP OUTN LO_D INJ_ON_D UNIT1_D UNIT2_D FE
XCTRL VDDD 0 CLK RST_N RANGE_LO TEST_EN LO_D INJ_ON_D UNIT1_D UNIT2_D TEST_MARK controller
CPD PDK 0 300f
RPD PDK IN 50
IPD 0 PDK {scenario.photocurrent:g}
CMARK TEST_MARK 0 50f
VDDD VDDD 0 {vddd:g}
VCLK CLK 0 {pwl(clock_points(edges, vddd))}
VRST RST_N 0 {pwl(reset)}
VRANGE RANGE_LO 0 {pwl(steps(scenario.range_lo, edges, vddd))}
VTEST TEST_EN 0 {pwl(enable_points(scenario, edges, vddd))}
.control
pre_osdi {model}
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save clk rst_n range_lo test_en lo_d inj_on_d unit1_d unit2_d test_mark outp outn
tran 10p {stop:.6e} 0 1n
wrdata record.txt {vectors}
.endc
.end
"""


def spiceinit():
    kit = kit_root()
    lines = ["set num_threads=1", "set ng_nomodcheck", f"setcs sourcepath = ( $sourcepath {kit / 'models'} )"]
    for model in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"):
        lines.append(f"osdi {kit / 'osdi' / (model + '.osdi')}")
    return "\n".join(lines) + "\n"


def run(command, folder, log):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise SimulationError(f"{command[0]} is not installed") from None
    text = result.stdout + result.stderr
    (folder / log).write_text(text)
    if result.returncode != 0:
        raise SimulationError(f"{' '.join(command)} failed (exit {result.returncode}), see {folder / log}:\n"
                              f"{text[-2000:]}")
    return text


def build(folder):
    """The controller's images and the model, compiled from this copy of the project into the run's folder."""
    images = folder / "rtl"
    run(["make", "-s", "-C", str(ROOT), f"CTRL_BUILD={images}", "ctrl-images"], folder, "build.log")
    model = folder / "horlux.osdi"
    run(["openvaf", str(ROOT / "model" / "horlux.va"), "-o", str(model)], folder, "model.log")
    text = (ROOT / "netlists" / "controller.spice").read_text()
    if text.count(IMAGE_PLACEHOLDER) != 1:
        raise SimulationError(f"netlists/controller.spice does not name {IMAGE_PLACEHOLDER} once")
    controller = folder / "controller.spice"
    controller.write_text(text.replace(IMAGE_PLACEHOLDER, str(images / "horlux_ctrl.vvp")))
    return images, model, controller


def logic_bench(images, folder):
    """failures and unknown_outputs of the Icarus testbench."""
    text = run(["vvp", "-n", str(images / "horlux_ctrl_tb.vvp")], folder, "horlux_ctrl_tb.log")
    counts = {}
    for name in ("failures", "unknown_outputs"):
        found = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise RecordError(f"the Icarus testbench printed {len(found)} lines of {name}, expected one")
        counts[name] = int(found[0])
    for line in [line for line in text.splitlines() if line.startswith("FAIL")][:20]:
        print(f"logic: {line}")
    return counts


def simulate(scenario, folder, header, controller, model, front_end, vddd):
    """Run one scenario in its own folder and return its record."""
    where = folder / scenario.name
    where.mkdir(parents=True, exist_ok=True)
    (where / ".spiceinit").write_text(spiceinit())
    (where / "deck.sp").write_text(deck(scenario, header, controller, model, front_end, vddd))
    log = run(["ngspice", "-b", "deck.sp"], where, "deck.log")
    errors = spice.failures(log) + [line for line in log.splitlines() if "unrecognized parameter" in line.lower()]
    if errors:
        raise SimulationError(f"ngspice reported on {scenario.name}: " + "; ".join(errors[:3]))
    return ctrl_check.read_record(where / "record.txt", vddd)


def judge(scenario, record, front_end):
    if scenario.check == "range":
        return ctrl_check.check_range_selection(record, front_end, scenario.photocurrent)
    if scenario.check == "sequence":
        return ctrl_check.check_sequence(record, front_end)
    if scenario.check == "abort":
        return ctrl_check.check_abort(record, front_end)
    if scenario.check == "glitch":
        return ctrl_check.check_abort(record, front_end, glitch=True)
    if scenario.check == "clock_stop":
        return ctrl_check.check_clock_stop(record, front_end)
    if scenario.check == "reset":
        return ctrl_check.check_reset(record, front_end)
    raise ValueError(f"no check named {scenario.check}")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m horlux.ctrl_bench",
        description="Builds the controller from rtl/ and the model from model/, runs the Icarus testbench and "
                    "each scenario in ngspice with d_cosim around the front end's model, and prints failures "
                    "and unknown_outputs.")
    parser.add_argument("--dir", help="run folder, default $SIGNOFF_DIR")
    parser.add_argument("--only", nargs="+", metavar="SCENARIO", help="run these scenarios alone (while designing)")
    args = parser.parse_args(argv)
    try:
        folder = signoff_dir(args.dir).resolve()
        header = os.environ.get("SIGNOFF_HEADER")
        if not header or not Path(header).is_file():
            raise RecordError("no SIGNOFF_HEADER file with the kit's models")
        vddd = float(os.environ.get("SIGNOFF_VDDD", "nan"))
        if not vddd > 0:
            raise RecordError("SIGNOFF_VDDD is not set")
        names = [scenario.name for scenario in SCENARIOS]
        unknown = set(args.only or []) - set(names)
        if unknown:
            raise RecordError(f"no scenario named {', '.join(sorted(unknown))}")
        front_end = ctrl_check.FrontEnd()
        images, model, controller = build(folder)
        logic = logic_bench(images, folder)
        total = logic["failures"]
        for scenario in SCENARIOS:
            if args.only and scenario.name not in args.only:
                continue
            record = simulate(scenario, folder, header, controller, model, front_end, vddd)
            failures = judge(scenario, record, front_end)
            for line in failures:
                print(f"{scenario.name}: {line}")
            print(f"{scenario.name}: {len(failures)} failures")
            total += len(failures)
    except (RecordError, SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if args.only:
        print(f"{total} failures in the scenarios run and the Icarus testbench; a partial run prints no figures")
        return 0
    print(f"logic: {logic['failures']} failures in the Icarus testbench")
    print(f"failures = {total}")
    print(f"unknown_outputs = {logic['unknown_outputs']}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
