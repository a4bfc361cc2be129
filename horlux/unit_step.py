import argparse
import math
import os
import re
import resource
import statistics
import subprocess
import sys
import time as clock
import tomllib
from pathlib import Path

from horlux import spice
from horlux.model_bench import environment, top_level, transistor_deck
from horlux.records import RecordError, print_figure, read_table, run_post

ROOT = Path(__file__).resolve().parent.parent
CONFIGURATION = ROOT / "signoff" / "horlux.toml"
TESTMODE_BENCH = "testmode"
RANGES = ("high", "low")
LEVELS = (1, 2)
PARTS = 100
BIAS_CURRENT = 20e-6
LOADS = ("ib_core", "ib_post", "ib_dc")

# The kit's sections that carry a _mismatch twin, as signoff draws them for a sampled row.
MISMATCH_LIBRARIES = ("MOSlv", "MOShv", "RES", "CAP", "HBT")

# Every operating point here needs gmin stepping, because IBIAS's ideal source drives its diode
# stack far past the rails from zero, so noopiter goes straight to it. KLU runs the deck of many
# copies three times faster but found no operating point for the single nominal copy at ff_cold.
SOLVER = ".option noopiter"
MANY_SOLVER = ".option klu noopiter"


def header_parameters(text):
    """{name: value} of the header's .param lines, in lower case."""
    found = {}
    for line in text.splitlines():
        if re.match(r"\s*\.param\s", line, re.IGNORECASE):
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line.split(None, 1)[1]):
                found[name.lower()] = value
    return found


def supply(text):
    value = header_parameters(text).get("vdd")
    try:
        return float(value)
    except (TypeError, ValueError):
        raise RecordError(f"the header sets no numeric vdd (found {value!r})") from None


def mismatch_header(text):
    """The header with the kit's mismatch sections in place of the nominal ones."""
    lines, changed = [], set()
    for line in text.splitlines():
        match = re.match(r"(\s*\.lib\s+\S*corner(\w+)\.lib\s+)(\w+)\s*$", line, re.IGNORECASE)
        if match and match.group(2) in MISMATCH_LIBRARIES:
            if match.group(3).lower().endswith("_mismatch"):
                raise RecordError(f"the header already draws mismatch: {line.strip()}")
            line = f"{match.group(1)}{match.group(3)}_mismatch"
            changed.add(match.group(2))
        lines.append(line)
    missing = sorted(set(MISMATCH_LIBRARIES) - changed)
    if missing:
        raise RecordError(f"the header loads no nominal section of corner{', corner'.join(missing)}")
    return "\n".join(lines) + "\n"


def read_point(path, names):
    """{name: value} of an operating point written by wrdata with its vector names."""
    header, table = read_table(path, least_lines=1)
    if header is None:
        raise RecordError(f"{path}: no vector names")
    if table.shape[0] != 1:
        raise RecordError(f"{path}: {table.shape[0]} points, expected one operating point")
    values = dict(zip((name.lower() for name in header), table[0]))
    missing = [name for name in names if name.lower() not in values]
    if missing:
        raise RecordError(f"{path}: no value for {', '.join(missing)}")
    return {name: float(values[name.lower()]) for name in names}


def deviations(steps, nominal):
    """Each part's step against the nominal one, in %."""
    if not (math.isfinite(nominal) and nominal > 0):
        raise RecordError(f"the nominal step is {nominal!r}, not a positive current")
    if not all(math.isfinite(step) for step in steps):
        raise RecordError("a part's step is not finite")
    return [100 * (step / nominal - 1) for step in steps]


def band(nominal_error, spread):
    """(least, greatest, mean, sigma): the nominal error plus the mean and three sigma of the spread, in %."""
    if len(spread) < 2:
        raise RecordError(f"{len(spread)} parts cannot give a sigma")
    if not all(math.isfinite(value) for value in [nominal_error, *spread]):
        raise RecordError("an error or a deviation is not finite")
    mean, sigma = statistics.fmean(spread), statistics.stdev(spread)
    if sigma == 0:
        raise RecordError("every part gave the same step, so the mismatch did not act")
    return nominal_error + mean - 3 * sigma, nominal_error + mean + 3 * sigma, mean, sigma


def sources(vdd):
    """INJ_ON and UNIT1 high, UNIT2 and LO low, at the rail-to-rail levels of the level shifters."""
    return f"""VINJ INJ_ON 0 {vdd:g}
VU1 UNIT1 0 {vdd:g}
VU2 UNIT2 0 0
VLO LO 0 0"""


def run_operating_point(deck, folder, name):
    """As spice.run, refused where an operating point converged only by ngspice's transient fallback."""
    log = spice.run(deck, folder, name)
    if re.search(r"transient op", log, re.IGNORECASE):
        raise spice.SimulationError(f"an operating point of {Path(folder) / name} converged only by a transient")
    return log


def pair(suffix, probe=False):
    """bias and injector as the analog top wires them, IN and the loads through 0 V probes to their levels."""
    injector_reference = f"ib_inj{suffix}"
    lines = [f"IBIAS{suffix} VDD ibias{suffix} {BIAS_CURRENT:g}",
             f"XBIAS{suffix} VDD 0 ibias{suffix} ib_core{suffix} ib_post{suffix} ib_dc{suffix} "
             f"{'probe' + suffix if probe else injector_reference} bias",
             f"XINJ{suffix} VDD 0 {injector_reference} in{suffix} INJ_ON UNIT1 UNIT2 LO injector"]
    lines += [f"V{node}{suffix} {node}{suffix} {node}_level 0" for node in ("in", *LOADS)]
    if probe:
        lines.append(f"VPROBE{suffix} probe{suffix} {injector_reference} 0")
    return lines


def states(vdd):
    """(range, level, alter commands) in the order that the decks run them."""
    return [("high", 1, []), ("high", 2, [f"alter vu2 dc={vdd:g}"]),
            ("low", 2, [f"alter vlo dc={vdd:g}"]), ("low", 1, ["alter vu2 dc=0"])]


def front_end_deck(header, netlist, cells):
    analyses = ["IPD 0 PDK dc 0", "VINJ INJ_S 0 {vddd}", "VU1 U1_S 0 {vddd}", "VU2 U2_S 0 0", "",
                ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for name in RANGES:
        if name == "low":
            analyses += ["alterparam lo=1", "reset"]
        analyses += ["op", "let in_level = v(in)", "let ib_core_level = v(xafe.xtop.ib_core)",
                     "let ib_post_level = v(xafe.xtop.ib_post)", "let ib_dc_level = v(xafe.xtop.ib_dc)",
                     f"wrdata front_end_{name}.txt in_level ib_core_level ib_post_level ib_dc_level"]
    analyses.append(".endc")
    return transistor_deck("Horlux front end at level 1 of the test sequence, operating point of IN and the bias outputs",
                           header, netlist, cells, "\n".join(analyses), "lo=0")


def front_end_levels(folder):
    levels = {}
    for name in RANGES:
        point = read_point(folder / f"front_end_{name}.txt", [f"{load}_level" for load in ("in", *LOADS)])
        levels[name] = {load: point[f"{load}_level"] for load in ("in", *LOADS)}
    return levels


def parts_deck(title, header, netlist, vdd, levels, count, probe=False):
    """count copies of the pair through the four states of states(), each written to steps_RANGE_LEVEL.txt."""
    names = [f"vin{k}#branch" for k in range(count)]
    if probe:
        names += [f"v{load}0#branch" for load in LOADS] + ["vprobe0#branch"]
    solver = MANY_SOLVER if count > 1 else SOLVER
    lines = [title, f".include {header}", f".include {netlist}", solver, "", "VDD VDD 0 {vdd}", sources(vdd)]
    lines += [f"V{node}_LEVEL {node}_level 0 {levels['high'][node]:.6g}" for node in ("in", *LOADS)]
    for k in range(count):
        lines += pair(str(k), probe)
    # Saving only the probes keeps wrdata and alter from searching every node of every copy.
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", f"save {' '.join(names)}"]
    current = "high"
    for range_name, level, commands in states(vdd):
        lines += commands
        if range_name != current:
            lines += [f"alter v{node}_level dc={levels[range_name][node]:.6g}" for node in ("in", *LOADS)]
            current = range_name
        lines += ["op", f"wrdata steps_{range_name}_{level}.txt {' '.join(names)}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_steps(folder, count):
    """{range: [I2 - I1 of each part]} from the four states of a parts deck."""
    names = [f"vin{k}#branch" for k in range(count)]
    steps = {}
    for name in RANGES:
        first, second = (read_point(Path(folder) / f"steps_{name}_{level}.txt", names) for level in LEVELS)
        steps[name] = [second[part] - first[part] for part in names]
    return steps


def read_bias(folder):
    """{output: current} of the nominal pair at level 1 of the high range, in A."""
    point = read_point(Path(folder) / "steps_high_1.txt", [f"v{load}0#branch" for load in LOADS] + ["vprobe0#branch"])
    currents = {load: point[f"v{load}0#branch"] for load in LOADS}
    currents["ib_inj"] = -point["vprobe0#branch"]
    return currents


def testmode_settings(configuration=CONFIGURATION):
    """(deck path, post command) of the testmode bench of the configuration."""
    configuration = Path(configuration)
    if not configuration.is_file():
        raise RecordError(f"{configuration}: missing")
    benches = [bench for bench in tomllib.loads(configuration.read_text()).get("bench", [])
               if bench.get("name") == TESTMODE_BENCH]
    if len(benches) != 1 or "deck" not in benches[0] or "post" not in benches[0]:
        raise RecordError(f"{configuration}: no single bench {TESTMODE_BENCH} with a deck and a post script")
    return ROOT / benches[0]["deck"], benches[0]["post"]


def testmode_deck(path, header, netlist, cells):
    """The testmode deck on this corner's header and cells.

    Its includes of netlists/ give way to the cells and the levels above them, its other includes
    are read in, and its own .param defaults of names that the header sets are dropped, because
    the last .param wins.
    """
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: missing")
    lines = path.read_text().replace("$ROOT", str(ROOT)).splitlines()
    corner = set(header_parameters(Path(header).read_text()))
    body = []
    for line in lines[1:]:
        include = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if include:
            target = (path.parent / include.group(1)).resolve()
            if target.parent != (ROOT / "netlists").resolve():
                body.append(target.read_text())
            continue
        if re.match(r"\s*\.param\s", line, re.IGNORECASE):
            kept = [word for word in line.split()[1:] if word.split("=")[0].lower() not in corner]
            line = ".param " + " ".join(kept) if kept else ""
        if line.strip().lower() != ".end":
            body.append(line)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", top_level(cells), *body, ".end"]) + "\n"


def testmode_errors(folder, post):
    """{range: err_RANGE_pct} printed by the testmode bench's post script on the records in folder."""
    result = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", post], cwd=ROOT, capture_output=True, text=True,
                            env=os.environ | {"SIGNOFF_DIR": str(folder)})
    (Path(folder) / "post.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RecordError(f"the testmode post script failed (exit {result.returncode}): {result.stderr.strip()[-500:]}")
    errors = {}
    for name in RANGES:
        found = re.findall(rf"^err_{name}_pct = (\S+)$", result.stdout, re.MULTILINE)
        if len(found) != 1:
            raise RecordError(f"the testmode post script printed err_{name}_pct {len(found)} times, expected once")
        try:
            errors[name] = float(found[0])
        except ValueError:
            raise RecordError(f"err_{name}_pct = {found[0]} is not a number") from None
        if not math.isfinite(errors[name]):
            raise RecordError(f"err_{name}_pct is {found[0]}")
    return errors


def measure(folder, header, netlist, parts=PARTS):
    """Runs every deck and returns the figures to print, in order."""
    folder = Path(folder)
    header_text = Path(header).read_text()
    vdd = supply(header_text)
    cells = Path(netlist).read_text()

    place = folder / "front_end"
    run_operating_point(front_end_deck(header, netlist, cells), place, "front_end.sp")
    levels = front_end_levels(place)

    place = folder / "nominal"
    run_operating_point(parts_deck("Horlux unit step of the nominal part", header, netlist, vdd, levels, 1, probe=True),
                        place, "nominal.sp")
    nominal = {name: steps[0] for name, steps in read_steps(place, 1).items()}
    bias = read_bias(place)

    place = folder / "parts"
    place.mkdir(parents=True, exist_ok=True)
    drawn = place / "header_mismatch.spice"
    drawn.write_text(mismatch_header(header_text))
    run_operating_point(parts_deck(f"Horlux unit step of {parts} parts with mismatch", drawn, netlist, vdd, levels,
                                   parts), place, "parts.sp")
    steps = read_steps(place, parts)

    place = folder / "testmode"
    deck, post = testmode_settings()
    spice.run(testmode_deck(deck, header, netlist, cells), place, "testmode.sp")
    errors = testmode_errors(place, post)

    figures = []
    for name in RANGES:
        spread = deviations(steps[name], nominal[name])
        least, greatest, mean, sigma = band(errors[name], spread)
        figures += [(f"unit_step_{name}", least), (f"unit_step_{name}", greatest),
                    (f"step_{name}_nominal_ua", nominal[name] * 1e6), (f"step_{name}_mean_pct", mean),
                    (f"step_{name}_sigma_pct", sigma), (f"step_{name}_least_pct", min(spread)),
                    (f"step_{name}_greatest_pct", max(spread)), (f"err_{name}_nominal_pct", errors[name])]
    figures += [(f"in_{name}_v", levels[name]["in"]) for name in RANGES]
    figures += [(f"{load}_ua", bias[load] * 1e6) for load in (*LOADS, "ib_inj")]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m horlux.unit_step",
                                     description="The injector's unit step over mismatch parts, with the nominal part's test-mode error.")
    parser.add_argument("--parts", type=int, default=PARTS, help="mismatch copies in the parts deck")
    args = parser.parse_args(argv)

    def report():
        start = clock.process_time()
        folder = Path(environment("SIGNOFF_DIR"))
        figures = measure(folder, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), args.parts)
        for name, value in figures:
            print_figure(name, value)
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        print_figure("cpu_s", children.ru_utime + children.ru_stime + clock.process_time() - start)

    return run_post(report, (RecordError, spice.SimulationError, OSError))


if __name__ == "__main__":
    sys.exit(main())
