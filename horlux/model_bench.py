"""Fits the Verilog-A model to the extracted front end at one corner, then runs the model.

Run by signoff as the command bench model, with SIGNOFF_HEADER, SIGNOFF_NETLIST
and SIGNOFF_DIR set. The fitted parameters go to horlux_model.spice in
SIGNOFF_DIR as a .model card named horlux_fit.

V_sat of each range is set so that the model's THD reaches -30 dBc at the
input where the transistors' does, interpolated between their swept levels.
The low range clips on one side, where the follower's sink runs out, and a
tanh fitted to the fundamental there misses the distortion by a wide margin.

The bench prints the model's own transimpedance at 10 MHz in each range and
its high-range -3 dB bandwidth, both from the model's ac run in ngspice, and
the model's transimpedance against the transistors' in dB.

The dynamic range takes every input as rms. The largest input of a range is
the 50 MHz sine at the amplitude where the model's THD reaches -30 dBc, or
the DC loop's 500 uA if that is smaller, divided by sqrt(2). A photocurrent
cannot go below zero, so a sine of 500 uA peak needs 500 uA of average light,
all that the loop can sink. The noise is the model's input noise current
integrated from 100 kHz to 600 MHz (an rms value). dr_db is the low range's
largest input over the high range's noise, dr_high_db and dr_low_db are each
range's largest input over its own noise.
"""

import argparse
import math
import os
import re
import resource
import sys
import time as clock
from pathlib import Path

from horlux import model_fit, spice, tester
from horlux.noise import BAND, PHOTODIODE_CAPACITANCE, PHOTODIODE_RESISTANCE
from horlux.records import RecordError, print_figure, read_wrdata, run_post

ROOT = Path(__file__).resolve().parent.parent
MODEL_OSDI = ROOT / "build" / "model" / "horlux.osdi"
MODEL_SOURCE = ROOT / "model" / "horlux.va"
CARD = "horlux_model.spice"
MODEL_NAME = "horlux_fit"
RANGES = ("high", "low")

SINE = 50e6
LEVEL_TIME = 25e-9
FIRST_LEVEL_TIME = 35e-9
LEVEL_GUARD = 1e-9
LEVEL_EDGE = 0.15e-9
SWEEP_RATIO = 1.2
SWEEP_LEVELS = 7
SWEEP_BASE = {"high": 60e-6, "low": 400e-6}

UNIT = {"high": 10e-6, "low": 50e-6}
STEP_STOP = 100e-9
STEP_SETTLE = 4e-9
STEP_WIDTH = 10e-9

# With a 40 ps step limit, sweeps of the extracted front end at tt stopped on 'Timestep too small' at a
# level edge or at the stop time. With 37 ps and with 150 ps they ran through at all five corners, and
# 150 ps moved the THD by under 0.03 dB and the injector steps by under 0.02 % at a third of the CPU time.
MAX_STEP = "150p"

INPUT_RESISTANCE = 50.0
LOGIC_HIGH = 1.2

# average photocurrent that the DC loop sinks, so the largest peak of a sine about it
LIGHT_RANGE = 500e-6


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise RecordError(f"{name} is not set; run this bench through signoff, or set it by hand")
    return value


def subcircuits(lines):
    """Blocks of lines of every .subckt, by lower-case name, in their order."""
    blocks, current = {}, None
    for line in lines:
        match = re.match(r"\s*\.subckt\s+(\S+)", line, re.IGNORECASE)
        if match:
            current = match.group(1).lower()
            blocks[current] = []
        if current is not None:
            blocks[current].append(line)
            if re.match(r"\s*\.ends\b", line, re.IGNORECASE):
                current = None
    return blocks


def instance_types(block):
    for line in block:
        if line[:1] in "xX":
            names = [token for token in line.split("$")[0].split()[1:] if "=" not in token]
            if names:
                yield names[-1].lower()


def expand_includes(path):
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        lines += expand_includes(path.parent / match.group(1)) if match else [line]
    return lines


def top_level(cells, top="horlux_afe", source=ROOT / "netlists" / "horlux_afe.spice"):
    """The subcircuits of the analog top that the cells netlist does not define, reachable from top."""
    defined = set(subcircuits(cells.splitlines()))
    blocks = subcircuits(expand_includes(source))
    if top not in blocks:
        raise RecordError(f"{source} defines no subcircuit {top}")
    wanted, queue = [], [top]
    while queue:
        name = queue.pop()
        if name in wanted or name in defined or name not in blocks:
            continue
        wanted.append(name)
        queue += list(instance_types(blocks[name]))
    return "\n".join(line for name in blocks if name in wanted for line in blocks[name]) + "\n"


def sweep_schedule(base, count=SWEEP_LEVELS, ratio=SWEEP_RATIO):
    """[(start, stop, amplitude), ...] of each level of the stepped sine, read over its last period before stop."""
    schedule = []
    for k in range(count):
        stop = FIRST_LEVEL_TIME + k * LEVEL_TIME - LEVEL_GUARD
        schedule.append((stop - 1 / SINE - LEVEL_GUARD, stop, base * ratio ** k))
    return schedule


def sweep_current(count=SWEEP_LEVELS, ratio=SWEEP_RATIO):
    """Photocurrent expression of the stepped sine, light times ratio to the power of the level.

    The steps are smooth (tanh over about a nanosecond) rather than PWL corners, because the corner into
    the top level stopped a sweep of the extracted front end on 'Timestep too small'.
    """
    steps = " + ".join(f"tanh((time-{(FIRST_LEVEL_TIME + k * LEVEL_TIME) * 1e9:g}n)/{LEVEL_EDGE * 1e9:g}n)"
                       for k in range(count - 1))
    return (f"{{light}}*exp({0.5 * math.log(ratio):.8g}*({count - 1} + {steps}))"
            f"*sin(2*pi*{SINE:g}*time)")


def sweep_stop(count=SWEEP_LEVELS):
    return FIRST_LEVEL_TIME + (count - 1) * LEVEL_TIME


def transistor_deck(title, header, netlist, cells, analyses, parameters):
    harness = (ROOT / "benches" / "harness.spice").read_text()
    return f"""{title}
.include {header}
.include {netlist}
{top_level(cells)}
{harness}
XAFE VDD 0 VDDD IN OUTP OUTN IBIAS RST_N LO_D INJ_ON_D UNIT1_D UNIT2_D horlux_afe
.param {parameters}

VDD VDD 0 {{vdd}}
VDDD VDDD 0 {{vddd}}
VRST RST_S 0 {{vddd}}
VLO LO_S 0 {{lo*vddd}}
{analyses}
.end
"""


def small_signal_analyses(prefix=""):
    """ac and .noise of each range, into PREFIXac_RANGE.txt (magnitude, phase) and PREFIXnoise_RANGE.txt."""
    blocks = []
    for range_name in RANGES:
        if range_name == "low":
            blocks.append("alterparam lo=1\nreset")
        blocks.append(f"""* {range_name} range
ac dec 40 1meg 10g
let zmag = mag(v(outp,outn))
let zphase = cph(v(outp,outn))
wrdata {prefix}ac_{range_name}.txt zmag zphase
noise v(outp,outn) ipd dec 40 {BAND[0]:g} {BAND[1]:g}
setplot previous
wrdata {prefix}noise_{range_name}.txt inoise_spectrum""")
    return "\n".join(blocks)


def small_signal_deck(header, netlist, cells):
    control = """IPD 0 PDK dc 0 ac 1
VINJ INJ_S 0 0
VU1 U1_S 0 0
VU2 U2_S 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating point
op
let out_cm = (v(outp) + v(outn)) / 2
let in_dc = v(in)
print out_cm in_dc

""" + small_signal_analyses() + """
.endc"""
    return transistor_deck("Horlux model fit, operating point, transimpedance and input noise",
                           header, netlist, cells, control, "lo=0")


def large_signal_deck(header, netlist, cells):
    high = "{inj*vddd}"
    unit1 = f"pwl(0 0 36n 0 36.1n {high} 52n {high} 52.1n 0 68n 0 68.1n {high} 84n {high} 84.1n 0)"
    unit2 = f"pwl(0 0 68n 0 68.1n {high} 84n {high} 84.1n 0)"
    mark = "pwl(0 0 36n 0 36.1n 1 52n 1 52.1n 0 68n 0 68.1n 1 84n 1 84.1n 0)"
    stop = sweep_stop() * 1e9
    control = f"""* stepped 50 MHz sine
BPD 0 PDK I={sweep_current()}

* injector: off, level 1, off, level 2, 16 ns each from 36 ns, with MARK standing for TEST_MARK
VINJ INJ_S 0 {{inj*vddd}}
VU1 U1_S 0 {unit1}
VU2 U2_S 0 {unit2}
VMARK MARK 0 {mark}
RMARK MARK 0 1meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn mark

* amplitude sweeps with the DC loop closed
tran 20p {stop:g}n 0 {MAX_STEP}
linearize
wrdata sweep_high.txt v(outp,outn)
alterparam lo=1
alterparam light={SWEEP_BASE["low"]:g}
reset
tran 20p {stop:g}n 0 {MAX_STEP}
linearize
wrdata sweep_low.txt v(outp,outn)

* injector steps
alterparam light=0
alterparam inj=1
reset
tran 20p {STEP_STOP * 1e9:g}n 0 {MAX_STEP}
linearize
wrdata steps_low.txt v(outp,outn) v(mark)
alterparam lo=0
reset
tran 20p {STEP_STOP * 1e9:g}n 0 {MAX_STEP}
linearize
wrdata steps_high.txt v(outp,outn) v(mark)
.endc"""
    return transistor_deck("Horlux model fit, amplitude sweeps and injector steps", header, netlist, cells,
                           control, f"lo=0 inj=0 light={SWEEP_BASE['high']:g}")


def model_parameters(source=MODEL_SOURCE):
    """{name: default} of every parameter that the model declares, a default that names another parameter
    taking that one's, and None where the default is an expression."""
    source = Path(source)
    if not source.is_file():
        raise RecordError(f"{source}: missing")
    found = re.findall(r"^\s*parameter\s+(?:real|integer)\s+(\w+)\s*=\s*([^\s;]+)", source.read_text(), re.MULTILINE)
    if not found:
        raise RecordError(f"{source}: declares no parameter")
    defaults = {}
    for name, value in found:
        try:
            defaults[name] = float(value)
        except ValueError:
            defaults[name] = defaults.get(value)
    return defaults


def checked_parameters(parameters, source=MODEL_SOURCE):
    """The parameters, refused if one is not the model's or not a finite number.

    ngspice only warns of a parameter that a model does not have and leaves the model at its
    default, so a misspelt key would pass silently.
    """
    unknown = sorted(set(parameters) - set(model_parameters(source)))
    if unknown:
        raise RecordError(f"the model has no parameter {', '.join(unknown)}")
    for name, value in parameters.items():
        if not math.isfinite(value):
            raise RecordError(f"parameter {name} is {value}")
    return parameters


def read_card(path, source=MODEL_SOURCE):
    """{name: value} of the card horlux_fit in a file, each a parameter of the model."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: missing")
    lines = [line.strip() for line in path.read_text().splitlines()]
    heading = f".model {MODEL_NAME} horlux".lower()
    starts = [k for k, line in enumerate(lines) if line.lower().startswith(heading)]
    if len(starts) != 1:
        raise RecordError(f"{path}: holds {len(starts)} cards {MODEL_NAME}, expected one")
    words = lines[starts[0]][len(heading):].split()
    for line in lines[starts[0] + 1:]:
        if not line.startswith("+"):
            break
        words += line[1:].split()
    parameters = {}
    for word in words:
        name, equals, value = word.partition("=")
        try:
            number = float(value)
        except ValueError:
            number = None
        if not equals or not name or number is None:
            raise RecordError(f"{path}: '{word}' is not name=number")
        if name.lower() in parameters:
            raise RecordError(f"{path}: {name} is given twice")
        parameters[name.lower()] = number
    if not parameters:
        raise RecordError(f"{path}: the card sets no parameter")
    return checked_parameters(parameters, source)


def run_model(deck, folder, name):
    """Runs a deck of the model, refused if ngspice ignored a parameter of a card."""
    log = spice.run(deck, folder, name)
    ignored = [line.strip() for line in log.splitlines() if re.search(r"unrecognized parameter", line, re.IGNORECASE)]
    if ignored:
        raise spice.SimulationError(f"ngspice ignored a model parameter in {Path(folder) / name}: {ignored[0]}")
    return log


def card(parameters, comment):
    lines = [f"* {comment}", f".model {MODEL_NAME} horlux"]
    lines += [f"+ {name}={value:.6g}" for name, value in parameters.items()]
    return "\n".join(lines) + "\n"


def model_deck(title, card_path, analyses, sources, parameters="lo=0"):
    return f"""{title}
.include {card_path}
NFRONT IN OUTP OUTN LO INJ_ON UNIT1 UNIT2 {MODEL_NAME}
.param {parameters}

* photodiode and next stage as in the transistors' bench
CPD PDK 0 {PHOTODIODE_CAPACITANCE:g}
RPD PDK IN {PHOTODIODE_RESISTANCE:g}
CLP OUTP 0 150f
CLN OUTN 0 150f
VLO LO 0 {{lo*{LOGIC_HIGH:g}}}
VINJ INJ_ON 0 0
VU1 UNIT1 0 0
VU2 UNIT2 0 0
{sources}

.control
pre_osdi {MODEL_OSDI}
set num_threads=1
set wr_singlescale
set wr_vecnames
{analyses}
.endc
.end
"""


def model_small_signal_deck(card_path):
    analyses = small_signal_analyses("model_")
    return model_deck("Horlux model, transimpedance and input noise", card_path, analyses, "IPD 0 PDK dc 0 ac 1")


def model_sweep_deck(card_path, bases, count, ratio, prefix="model_sweep"):
    """Stepped-sine records of the model, one a range, from the given first amplitudes."""
    stop = sweep_stop(count) * 1e9
    runs = []
    for index, name in enumerate(RANGES):
        if index:
            runs.append(f"alterparam lo=1\nalterparam light={bases[name]:.6g}\nreset")
        runs.append(f"tran 20p {stop:g}n 0 20p\nlinearize\nwrdata {prefix}_{name}.txt v(outp,outn)")
    sources = f"BPD 0 PDK I={sweep_current(count, ratio)}"
    return model_deck("Horlux model, stepped 50 MHz sine in each range", card_path,
                      "save outp outn\n" + "\n".join(runs), sources, f"lo=0 light={bases['high']:.6g}")


def read_sweep(path, base, count=SWEEP_LEVELS, ratio=SWEEP_RATIO):
    """[(amplitude, harmonic amplitudes), ...] of a stepped-sine record."""
    time, (voltage,) = read_wrdata(path, 1)
    return model_fit.sweep_levels(time, voltage, sweep_schedule(base, count, ratio), SINE)


def thd_curve(levels):
    amplitudes = [amplitude for amplitude, _ in levels]
    return amplitudes, [model_fit.thd_db(harmonics) for _, harmonics in levels]


def injector_transimpedance(path, unit):
    time, (voltage, mark) = read_wrdata(path, 2)
    edges = tester.mark_edges(time, mark, unit, 2 * unit, pulses=2)
    result = tester.measure(time, voltage, edges, unit, 2 * unit, settle=STEP_SETTLE, width=STEP_WIDTH)
    return result.transimpedance


def fit(folder, header, netlist):
    """Runs the transistors and returns (parameters, figures, transistor results)."""
    cells = Path(netlist).read_text()
    log = spice.run(small_signal_deck(header, netlist, cells), folder, "fit_small.sp")
    operating = spice.figures(log, ["out_cm", "in_dc"])
    spice.run(large_signal_deck(header, netlist, cells), folder, "fit_large.sp")

    parameters = {"r_in": INPUT_RESISTANCE, "v_in": operating["in_dc"][0], "v_cm": operating["out_cm"][0]}
    figures, results = {}, {}
    for name in RANGES:
        frequency, response = model_fit.read_response(folder / f"ac_{name}.txt")
        z = model_fit.midband(frequency, response)
        width = model_fit.bandwidth(frequency, abs(response), z)
        f0, q = model_fit.fit_poles(frequency, response, z, 2 * width, INPUT_RESISTANCE)
        parameters.update({f"z_{name}": z, f"f0_{name}": f0, f"q_{name}": q})
        figures[f"z_{name}_dbohm"] = 20 * math.log10(z)
        figures[f"bw_{name}_mhz"] = width / 1e6
        figures[f"fit_f0_{name}_mhz"] = f0 / 1e6
        figures[f"fit_q_{name}"] = q
        results[f"z_{name}"] = z
        results[f"bw_{name}"] = width

        frequency, density = model_fit.read_density(folder / f"noise_{name}.txt")
        white, rising = model_fit.fit_noise(frequency, density, BAND)
        suffix = "" if name == "high" else "_low"
        parameters.update({f"i_white{suffix}": white, f"i_f2{suffix}": rising})
        figures[f"in{suffix}_rms_na"] = math.sqrt(model_fit.band_power(frequency, density, BAND)) * 1e9
        figures[f"fit_i_white{suffix}_pa"] = white * 1e12
        figures[f"fit_i_f2{suffix}_pa_per_ghz"] = rising * 1e21

        levels = read_sweep(folder / f"sweep_{name}.txt", SWEEP_BASE[name])
        largest = model_fit.largest_input(*thd_curve(levels))
        gain = abs(model_fit.model_response(SINE, z, f0, q, INPUT_RESISTANCE))
        parameters[f"vsat_{name}"] = model_fit.saturation(gain, largest)
        figures[f"i30_{name}_ua"] = largest * 1e6
        figures[f"fit_vsat_{name}_mv"] = parameters[f"vsat_{name}"] * 1e3
        results[f"levels_{name}"] = levels

        gain = model_fit.injector_gain(injector_transimpedance(folder / f"steps_{name}.txt", UNIT[name]), z)
        parameters["inj_gain" + suffix] = gain
        figures["fit_inj_gain" + suffix] = gain
    return parameters, figures, results


def model_small_signal(folder):
    """Figures and results of the model's own ac and .noise runs in each range."""
    figures, results = {}, {}
    for name in RANGES:
        frequency, response = model_fit.read_response(Path(folder) / f"model_ac_{name}.txt")
        results[f"z_{name}"] = model_fit.midband(frequency, response)
        results[f"bw_{name}"] = model_fit.bandwidth(frequency, abs(response), results[f"z_{name}"])
        figures[f"model_z_{name}_dbohm"] = 20 * math.log10(results[f"z_{name}"])
        figures[f"model_bw_{name}_mhz"] = results[f"bw_{name}"] / 1e6
        frequency, density = model_fit.read_density(Path(folder) / f"model_noise_{name}.txt")
        results[f"noise_{name}"] = math.sqrt(model_fit.band_power(frequency, density, BAND))
        figures[f"model_in_{name}_rms_na"] = results[f"noise_{name}"] * 1e9
    return figures, results


def check_model(folder, card_path, largest):
    """Runs the fitted model and returns its figures; largest holds the transistors' -30 dBc inputs."""
    read_card(card_path)
    run_model(model_small_signal_deck(card_path), folder, "model_small.sp")
    figures, results = model_small_signal(folder)

    # The model's sweep is finer than the transistors' and straddles their -30 dBc input by half a
    # step, so its own crossing is interpolated as theirs was.
    count, ratio = 16, 1.05
    bases = {name: largest[name] * ratio ** (0.5 - count // 2) for name in RANGES}
    run_model(model_sweep_deck(card_path, bases, count, ratio), folder, "model_sweep.sp")
    for name in RANGES:
        levels = read_sweep(folder / f"model_sweep_{name}.txt", bases[name], count, ratio)
        results[f"largest_{name}"] = model_fit.largest_input(*thd_curve(levels))
        figures[f"model_i30_{name}_ua"] = results[f"largest_{name}"] * 1e6
    return figures, results


def comparison(model, transistors, light_range=LIGHT_RANGE):
    """Figures of the model against the transistors, and the dynamic range on the model."""
    figures = {}
    for name in RANGES:
        figures[f"z_{name}_error_db"] = model_fit.level_difference_db(model[f"z_{name}"], transistors[f"z_{name}"])
    figures["z_error_db"] = model_fit.largest_deviation([figures[f"z_{name}_error_db"] for name in RANGES])
    figures["bw_error_pct"] = 100 * (model["bw_high"] / transistors["bw_high"] - 1)
    figures["bw_low_error_pct"] = 100 * (model["bw_low"] / transistors["bw_low"] - 1)

    largest = {name: model_fit.bounded_input(model[f"largest_{name}"], light_range) for name in RANGES}
    figures["light_range_ua"] = light_range * 1e6
    figures["dr_input_ua"] = largest["low"] * 1e6
    figures["dr_db"] = model_fit.dynamic_range_db(largest["low"], model["noise_high"])
    figures["dr_high_db"] = model_fit.dynamic_range_db(largest["high"], model["noise_high"])
    figures["dr_low_db"] = model_fit.dynamic_range_db(largest["low"], model["noise_low"])
    return figures


def write_compression(path, levels):
    lines = ["range,amplitude_ua,fundamental_mv,thd_dbc"]
    for name in RANGES:
        for amplitude, harmonics in levels[name]:
            lines.append(f"{name},{amplitude * 1e6:.6g},{harmonics[0] * 1e3:.6g},{model_fit.thd_db(harmonics):.3f}")
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m horlux.model_bench", description=__doc__.split("\n")[0])
    parser.parse_args(argv)

    def report():
        start = clock.process_time()
        folder = Path(environment("SIGNOFF_DIR"))
        header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
        corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
        if not MODEL_OSDI.is_file():
            raise RecordError(f"{MODEL_OSDI} is missing; run make model")

        parameters, figures, transistors = fit(folder, header, netlist)
        for name in sorted(figures):
            print_figure(name, figures[name])
        write_compression(folder / "compression.csv",
                          {name: transistors[f"levels_{name}"] for name in RANGES})

        card_path = folder / CARD
        card_path.write_text(card(parameters, f"Written by python3 -m horlux.model_bench: the model fitted "
                                              f"to the extracted front end at {corner}."))
        largest = {name: figures[f"i30_{name}_ua"] * 1e-6 for name in RANGES}
        figures, model = check_model(folder, card_path, largest)
        for name in sorted(figures):
            print_figure(name, figures[name])
        figures = comparison(model, transistors)
        for name in figures:
            print_figure(name, figures[name])

        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        print_figure("cpu_s", children.ru_utime + children.ru_stime + clock.process_time() - start)

    return run_post(report, (RecordError, spice.SimulationError, OSError))


if __name__ == "__main__":
    sys.exit(main())
