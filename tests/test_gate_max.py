import subprocess
import sys
from pathlib import Path

import pytest

from horlux import gate_max, spice
from horlux.records import RecordError

ROOT = Path(__file__).resolve().parent.parent

DECK = """gate voltage test deck
.include shifter.spice
.global vdd
XA in out vss shifter
XB in outb vss shifter $ a second copy
VSS vss 0 0
.subckt inverter a y lo
XP y a vdd vdd sg13_hv_pmos w=1u
+ l=0.45u
XN y a lo lo sg13_hv_nmos w = {2 * 0.5u} l=0.45u
.ends inverter
.control
XC never parsed here
.endc
.end
XD after the end
"""

SHIFTER = """.subckt shifter in out lo
X1 in mid lo inverter
X2 mid out lo inverter
XR mid lo rppd w=1u l=2u
.ends
"""


def write_deck(folder, deck=DECK, shifter=SHIFTER):
    (folder / "run.sp").write_text(deck)
    (folder / "shifter.spice").write_text(shifter)
    return folder / "run.sp"


def extremes_text(records):
    lines = []
    for record, pairs in records.items():
        lines.append(f"record {record}")
        lines += [f"{gate} {other} {high} {low} {high_at} {low_at}"
                  for (gate, other), (high, low, high_at, low_at) in pairs.items()]
    return "\n".join(lines) + "\n"


def extremes(pairs):
    return {pair: gate_max.Extreme(*values) for pair, values in pairs.items()}


def flat(folder):
    return gate_max.flatten(gate_max.read_netlist(folder / "run.sp"))


def test_every_transistor_with_its_flat_nodes(tmp_path):
    write_deck(tmp_path)
    devices = {device.path: device for device in flat(tmp_path)}
    assert sorted(devices) == [f"x{copy}.x{stage}.x{kind}" for copy in "ab" for stage in "12" for kind in "np"]
    assert devices["xa.x2.xp"] == gate_max.Device("xa.x2.xp", "sg13_hv_pmos", "out", "xa.mid", "vdd", "vdd")
    assert devices["xb.x1.xn"] == gate_max.Device("xb.x1.xn", "sg13_hv_nmos", "xb.mid", "in", "vss", "vss")


def test_pairs_and_saved_nodes_skip_ground_and_shorts(tmp_path):
    deck = DECK.replace("XA in out vss shifter", "XA in out 0 shifter")
    write_deck(tmp_path, deck)
    devices = flat(tmp_path)
    pairs = gate_max.node_pairs(devices)
    assert ("in", "0") in pairs and ("xa.mid", "vdd") in pairs and ("xa.mid", "out") in pairs
    assert len(pairs) == len(set(pairs))
    assert "0" not in gate_max.saved_nodes(pairs)
    script = gate_max.measure_script([("in", "0"), ("0", "out")])
    assert "let gate_difference = v(in)\n" in script and "let gate_difference = -v(out)\n" in script


def test_unknown_cell_or_wrong_port_count_fails(tmp_path):
    write_deck(tmp_path, shifter=SHIFTER.replace("rppd", "rnew"))
    with pytest.raises(RecordError, match="rnew"):
        flat(tmp_path)
    write_deck(tmp_path, shifter=SHIFTER.replace("X2 mid out lo inverter", "X2 mid out inverter"))
    with pytest.raises(RecordError, match="ports"):
        flat(tmp_path)
    write_deck(tmp_path, deck=DECK.replace("XP y a vdd vdd", "XP y a vdd"))
    with pytest.raises(RecordError, match="drain, gate, source, bulk"):
        flat(tmp_path)
    (tmp_path / "shifter.spice").unlink()
    with pytest.raises(RecordError, match="missing"):
        gate_max.read_netlist(tmp_path / "run.sp")


def one_device_records(device_nodes, voltages, record="power-up", time=2e-6):
    """Extremes of every pair of nodes for fixed node voltages, all reached at one time."""
    pairs = {}
    for gate in device_nodes:
        for other in device_nodes:
            if gate != other and not (gate in gate_max.GROUND and other in gate_max.GROUND):
                difference = voltages[gate] - voltages[other]
                pairs[(gate, other)] = (difference, difference, time, time)
    return {record: extremes(pairs)}


def test_known_answer_names_the_worst_device_and_oxide(tmp_path):
    write_deck(tmp_path)
    devices = flat(tmp_path)
    voltages = {"in": 1.2, "out": 3.0, "outb": 1.0, "xa.mid": 0.1, "xb.mid": -0.2, "vdd": 3.3, "vss": 0.0, "0": 0.0}
    records = one_device_records(sorted(voltages), voltages)
    overall, worst = gate_max.gate_max(devices, records, ["power-up"])
    assert overall.volts == pytest.approx(3.5)
    assert overall.signed == pytest.approx(-3.5)
    assert (overall.device.path, overall.kind, overall.gate, overall.other) == ("xb.x2.xp", "V_GS", "xb.mid", "vdd")
    assert overall.time == pytest.approx(2e-6)
    assert "V_GS of xb.x2.xp (sg13_hv_pmos), gate xb.mid to source vdd, -3.5000 V at 2 us" in overall.describe()


def test_swapped_gate_and_drain_give_the_other_oxide(tmp_path):
    voltages = {"a": 3.5, "b": 0.5, "0": 0.0}
    records = one_device_records(sorted(voltages), voltages)
    write_deck(tmp_path, deck="swap\nXM a b 0 0 sg13_hv_nmos\n.end\n")
    overall, _ = gate_max.gate_max(flat(tmp_path), records, ["power-up"])
    assert (overall.kind, overall.gate, overall.other) == ("V_GD", "b", "a")
    assert overall.volts == pytest.approx(3.0)
    write_deck(tmp_path, deck="swap\nXM b a 0 0 sg13_hv_nmos\n.end\n")
    overall, _ = gate_max.gate_max(flat(tmp_path), records, ["power-up"])
    assert (overall.kind, overall.gate, overall.other) == ("V_GS", "a", "0")
    assert overall.volts == pytest.approx(3.5)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_is_found_in_either_order(tmp_path, order):
    lines = ["XM1 d1 g1 0 0 sg13_hv_nmos", "XM2 d2 g2 0 0 sg13_hv_pmos"]
    write_deck(tmp_path, deck="order\n" + "\n".join(lines[::1 - 2 * order]) + "\n.end\n")
    first = {("g1", "0"): (3.1, -0.2, 1e-6, 0.0), ("g1", "d1"): (2.0, -0.1, 1e-6, 0.0),
             ("g2", "0"): (0.0, -3.2, 0.0, 3e-6), ("g2", "d2"): (0.3, -1.0, 0.0, 3e-6)}
    second = {("g1", "0"): (3.45, 0.0, 5e-6, 0.0), ("g1", "d1"): (0.5, 0.0, 5e-6, 0.0),
              ("g2", "0"): (0.0, -0.5, 0.0, 1e-6), ("g2", "d2"): (0.0, -0.5, 0.0, 1e-6)}
    names = ["power-up", "modes"][::1 - 2 * order]
    records = dict(zip(names, (extremes(first), extremes(second))[::1 - 2 * order]))
    overall, worst = gate_max.gate_max(flat(tmp_path), records, names)
    assert (overall.device.path, overall.kind, overall.record) == ("xm1", "V_GS", "modes")
    assert overall.volts == pytest.approx(3.45) and overall.time == pytest.approx(5e-6)
    assert (worst["power-up"].device.path, worst["power-up"].signed) == ("xm2", pytest.approx(-3.2))


def test_unrecorded_node_or_record_fails(tmp_path):
    write_deck(tmp_path, deck="order\nXM1 d1 g1 0 0 sg13_hv_nmos\nXM2 d2 g2 0 0 sg13_hv_nmos\n.end\n")
    devices = flat(tmp_path)
    pairs = {("g1", "0"): (1.0, 0.0, 0.0, 0.0), ("g1", "d1"): (1.0, 0.0, 0.0, 0.0), ("g2", "0"): (1.0, 0.0, 0.0, 0.0)}
    with pytest.raises(RecordError, match="g2 to d2"):
        gate_max.gate_max(devices, {"power-up": extremes(pairs)}, ["power-up"])
    pairs[("g2", "d2")] = (1.0, 0.0, 0.0, 0.0)
    with pytest.raises(RecordError, match="expected"):
        gate_max.gate_max(devices, {"power-up": extremes(pairs)}, ["power-up", "modes"])


@pytest.mark.parametrize("text", [
    "",
    "record power-up\ng1 0 1.0 0.0 0.0\n",
    "record power-up\ng1 0 1.0 0.0 0.0 abc\n",
    "record power-up\ng1 0 nan 0.0 0.0 0.0\n",
    "g1 0 1.0 0.0 0.0 0.0\n",
    "record power-up\nrecord power-up\n",
    "record\n",
])
def test_garbled_extremes_fail(tmp_path, text):
    (tmp_path / "gate_extremes.txt").write_text(text)
    with pytest.raises(RecordError):
        gate_max.read_extremes(tmp_path / "gate_extremes.txt")


def test_report_command_prints_the_figure_or_refuses(tmp_path):
    write_deck(tmp_path, deck="report\nXM1 d1 g1 0 0 sg13_hv_nmos\n.end\n")
    command = [sys.executable, "-m", "horlux.gate_max", "report", "--dir", str(tmp_path), "--records", "power-up"]
    assert subprocess.run(command, capture_output=True, cwd=ROOT).returncode == 1
    records = {"power-up": {("g1", "0"): (3.6, 0.0, 7e-6, 0.0), ("g1", "d1"): (1.0, -0.2, 7e-6, 1e-6)}}
    (tmp_path / "gate_extremes.txt").write_text(extremes_text(records))
    done = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0
    assert "gate_max_v = 3.6\n" in done.stdout
    assert "gate_max_v worst: V_GS of xm1" in done.stdout
    (tmp_path / "gate_extremes.txt").write_text(extremes_text(records)[:-12])
    assert subprocess.run(command, capture_output=True, cwd=ROOT).returncode == 1


SIMULATED = """gate voltage through ngspice
.lib cornerMOShv.lib mos_tt
.param swing=3.45
.global vdd
Vdd vdd 0 3.3
Vg g 0 pulse(0 {{swing}} 2n 0.1n 0.1n 10n 20n)
Vs s 0 0.2
Vd d 0 pwl(0 0 4n 0 4.1n 1.0)
X1 g d s stage
.subckt stage g d s
XN d g s 0 sg13_hv_nmos w=1u l=0.45u
XP out g vdd vdd sg13_hv_pmos w=1u l=0.45u
.ends stage
.control
set num_threads=1
{prepare}
source gate_circuit.cir
tran 10p 8n
set curplotname = first
set gate_plots = ( $curplot )
alterparam swing=3.6
reset
tran 10p 8n
set curplotname = second
set gate_plots = ( $gate_plots $curplot )
source gate_measure.cir
.endc
.end
"""


def test_ngspice_records_every_oxide_of_a_known_circuit(tmp_path):
    prepare = f"shell env PYTHONPATH={ROOT} {sys.executable} -m horlux.gate_max prepare --netlist deck.sp"
    spice.run(SIMULATED.format(prepare=prepare), tmp_path)
    devices = gate_max.flatten(gate_max.read_netlist(tmp_path / "deck.sp"))
    records = gate_max.read_extremes(tmp_path / gate_max.EXTREMES_FILE)
    overall, worst = gate_max.gate_max(devices, records, ["first", "second"])
    assert (worst["first"].device.path, worst["first"].kind) == ("x1.xn", "V_GD")
    assert worst["first"].volts == pytest.approx(3.45, abs=2e-3)
    assert worst["first"].time == pytest.approx(4.0e-9, abs=0.05e-9)
    assert (overall.record, overall.kind, overall.gate, overall.other) == ("second", "V_GD", "g", "d")
    assert overall.volts == pytest.approx(3.6, abs=2e-3)
    pmos = gate_max.record_stress([d for d in devices if d.cell == "sg13_hv_pmos"], records["first"], "first")
    assert (pmos.kind, pmos.signed) == ("V_GS", pytest.approx(-3.3, abs=2e-3))


def test_ngspice_fails_on_a_node_left_unsaved(tmp_path):
    deck = SIMULATED.format(prepare="")
    (tmp_path / "deck.sp").write_text(deck)
    gate_max.prepare(tmp_path, "deck.sp")
    copy = tmp_path / gate_max.CIRCUIT_FILE
    copy.write_text(copy.read_text().replace(" x1.out", ""))
    with pytest.raises(spice.SimulationError):
        spice.run(deck, tmp_path)
