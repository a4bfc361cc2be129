import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from horlux.records import RecordError, print_figure, run_post, signoff_dir

TRANSISTORS = frozenset({"sg13_hv_nmos", "sg13_hv_pmos"})

# Kit cells that hold no sg13_hv transistor. Any other cell must be defined in the netlist, so a
# kit cell that nobody has looked at stops the measurement instead of hiding a device.
KIT_CELLS = frozenset({
    "npn13g2", "npn13g2l", "npn13g2v", "npn13g2_5t", "npn13g2l_5t", "npn13g2v_5t", "pnpmpa",
    "rppd", "rsil", "rhigh", "rparasitic", "ptap1", "ntap1",
    "cap_cmim", "cap_rfcmim", "cparasitic",
    "dantenna", "dpantenna", "isolbox", "dpwdnw", "ddnwpsub", "schottky_nbl1",
    "diodevdd_2kv", "diodevdd_4kv", "diodevss_2kv", "diodevss_4kv",
    "sg13_lv_nmos", "sg13_lv_pmos", "nmoscl_2", "nmoscl_4", "bondpad",
})

GROUND = frozenset({"0", "gnd"})
NODE_NAME = re.compile(r"^[a-z0-9_.]+$")
CIRCUIT_FILE = "gate_circuit.cir"
MEASURE_FILE = "gate_measure.cir"
EXTREMES_FILE = "gate_extremes.txt"


@dataclass(frozen=True)
class Device:
    path: str
    cell: str
    drain: str
    gate: str
    source: str
    bulk: str

    def oxides(self):
        return (("V_GS", self.gate, self.source), ("V_GD", self.gate, self.drain))


@dataclass(frozen=True)
class Cell:
    ports: tuple
    body: tuple


@dataclass(frozen=True)
class Netlist:
    cells: dict
    top: tuple
    global_nodes: frozenset


@dataclass(frozen=True)
class Extreme:
    high: float
    low: float
    high_at: float
    low_at: float


@dataclass(frozen=True)
class Stress:
    volts: float
    signed: float
    device: Device
    kind: str
    gate: str
    other: str
    time: float
    record: str

    def describe(self, record=True):
        role = "source" if self.kind == "V_GS" else "drain"
        text = (f"{self.kind} of {self.device.path} ({self.device.cell}), gate {self.gate} to {role} {self.other}, "
                f"{self.signed:.4f} V at {self.time * 1e6:.6g} us")
        return text + f" in record {self.record}" if record else text


def _uncommented(text):
    return re.split(r"(?:^|\s)[$;](?:\s|$)", text, maxsplit=1)[0].rstrip()


def _statements(path, title, seen):
    """Statements of a netlist file and the files it includes, continuations joined.

    Comments, control sections and library sections are left out, and so are
    libraries called by .lib, which hold the kit's device models.
    """
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: missing")
    key = path.resolve()
    if key in seen:
        return []
    seen.add(key)
    raw = path.read_text().splitlines()
    if title:
        raw = raw[1:]

    joined, control = [], False
    for text in raw:
        stripped = text.strip()
        word = stripped.split()[0].lower() if stripped else ""
        if control:
            control = word != ".endc"
            continue
        if word == ".control":
            control = True
            continue
        if not stripped or stripped.startswith("*"):
            continue
        stripped = _uncommented(stripped)
        if stripped.startswith("+"):
            if not joined:
                raise RecordError(f"{path}: continuation line with no line before it")
            joined[-1] += " " + stripped[1:]
        elif stripped:
            joined.append(stripped)
    if control:
        raise RecordError(f"{path}: .control without .endc")

    statements, library = [], False
    for text in joined:
        words = text.split()
        word = words[0].lower()
        if library:
            library = word != ".endl"
        elif word == ".end":
            break
        elif word in (".include", ".inc"):
            if len(words) < 2:
                raise RecordError(f"{path}: {text!r} names no file")
            included = Path(text.split(None, 1)[1].strip().strip("\"'"))
            statements += _statements(included if included.is_absolute() else path.parent / included, False, seen)
        elif word == ".lib":
            library = len(words) == 2
        else:
            statements.append(text.lower())
    return statements


def _tokens(statement):
    statement = re.sub(r"\s*=\s*", "=", statement)
    for opening, closing in (("{", "}"), ("'", "'"), ("(", ")")):
        statement = re.sub(re.escape(opening) + r"[^" + re.escape(closing) + r"]*" + re.escape(closing),
                           lambda match: re.sub(r"\s+", "", match.group(0)), statement)
    return statement.split()


def _positional(tokens):
    fields = []
    for token in tokens:
        if "=" in token or token == "params:":
            break
        fields.append(token)
    return fields


def read_netlist(path):
    """The subcircuits, top-level statements and global nodes of a deck and the files it includes."""
    cells, top, global_nodes = {}, [], set(GROUND)
    name = ports = body = None
    for statement in _statements(path, True, set()):
        tokens = _tokens(statement)
        word = tokens[0]
        if word == ".subckt":
            if len(tokens) < 2:
                raise RecordError(f"{path}: .subckt without a name")
            if name is not None:
                raise RecordError(f"{path}: subcircuit {tokens[1]} is defined inside {name}")
            name, ports, body = tokens[1], tuple(_positional(tokens[2:])), []
        elif word == ".ends":
            if name is None:
                raise RecordError(f"{path}: .ends without .subckt")
            cells[name] = Cell(ports, tuple(body))
            name = None
        elif word == ".global":
            global_nodes.update(tokens[1:])
        elif word.startswith("."):
            continue
        elif name is not None:
            body.append(tuple(tokens))
        else:
            top.append(tuple(tokens))
    if name is not None:
        raise RecordError(f"{path}: subcircuit {name} has no .ends")
    return Netlist(cells, tuple(top), frozenset(global_nodes))


def flatten(netlist):
    """Every sg13_hv transistor of the circuit, with its instance path and the flat names of its nodes."""
    found = []

    def expand(statements, prefix, ports, depth):
        if depth > 32:
            raise RecordError(f"subcircuits nest more than 32 deep at {prefix} (a cell that calls itself?)")

        def node(name):
            if name in ports:
                return ports[name]
            if name in netlist.global_nodes:
                return name
            return prefix + name

        for tokens in statements:
            name, letter = tokens[0], tokens[0][0]
            fields = _positional(tokens[1:])
            if letter == "x":
                if not fields:
                    raise RecordError(f"{prefix}{name}: instance names no cell")
                cell, nodes = fields[-1], fields[:-1]
                path = prefix + name
                if cell in TRANSISTORS:
                    if len(nodes) != 4:
                        raise RecordError(f"{path}: {cell} with {len(nodes)} nodes, expected drain, gate, source, bulk")
                    found.append(Device(path, cell, *(node(n) for n in nodes)))
                elif cell in netlist.cells:
                    definition = netlist.cells[cell]
                    if len(nodes) != len(definition.ports):
                        raise RecordError(f"{path}: {len(nodes)} nodes on cell {cell}, which has {len(definition.ports)} ports")
                    inner = dict(zip(definition.ports, (node(n) for n in nodes)))
                    expand(definition.body, path + ".", inner, depth + 1)
                elif cell not in KIT_CELLS:
                    raise RecordError(f"{path}: no definition of cell {cell}, and it is not a kit cell known to hold "
                                      "no sg13_hv transistor")
            elif letter in "mn" and len(fields) >= 5 and fields[4] in TRANSISTORS:
                found.append(Device(prefix + name, fields[4], *(node(n) for n in fields[:4])))

    expand(netlist.top, "", {}, 0)
    if not found:
        raise RecordError("the netlist holds no sg13_hv transistor")
    return found


def node_pairs(devices):
    """The (gate, other) node pairs whose voltage must be recorded, each once."""
    pairs, seen = [], set()
    for device in devices:
        for _, gate, other in device.oxides():
            if gate == other or (gate in GROUND and other in GROUND) or (gate, other) in seen:
                continue
            seen.add((gate, other))
            pairs.append((gate, other))
    return pairs


def saved_nodes(pairs):
    nodes = sorted({node for pair in pairs for node in pair if node not in GROUND})
    strange = [node for node in nodes if not NODE_NAME.match(node)]
    if strange:
        raise RecordError(f"node names that ngspice's v() would misread: {', '.join(strange[:5])}")
    return nodes


def _difference(gate, other):
    if other in GROUND:
        return f"v({gate})"
    if gate in GROUND:
        return f"-v({other})"
    return f"v({gate}) - v({other})"


def circuit_copy(deck, nodes):
    """The deck without its control sections, with a .save card for every node.

    ngspice's reset after alterparam reloads the deck that was sourced last and
    drops the saves that the control section made, so the saves are cards of the
    copy that the records run on.
    """
    lines, control, ended = [], False, False
    for line in deck.splitlines():
        word = line.split()[0].lower() if line.split() else ""
        if control:
            control = word != ".endc"
        elif word == ".control":
            control = True
        elif word == ".end" and not ended:
            lines += [".save " + " ".join(nodes[start:start + 8]) for start in range(0, len(nodes), 8)]
            lines.append(line)
            ended = True
        else:
            lines.append(line)
    if control or not ended:
        raise RecordError("the deck has a .control without .endc, or no .end")
    return "\n".join(lines) + "\n"


def measure_script(pairs):
    """A script that writes the extremes of every pair in each plot named by $gate_plots.

    It runs once, after the last record: sourcing it loads it as a new circuit,
    after which a reset would reload this script instead of the deck. A let that
    fails keeps the vector's old value, so each pair's vectors are removed once
    written.
    """
    lines = ["sg13_hv gate voltage extremes", ".control", "foreach gate_plot $gate_plots", "setplot $gate_plot",
             f'echo "record $curplotname" >> {EXTREMES_FILE}']
    for gate, other in pairs:
        lines += [
            f"let gate_difference = {_difference(gate, other)}",
            "let gate_high = vecmax(gate_difference)",
            "let gate_low = vecmin(gate_difference)",
            "let gate_high_at = vecmax(time * (gate_difference ge gate_high))",
            "let gate_low_at = vecmax(time * (gate_difference le gate_low))",
            f'echo "{gate} {other} $&gate_high $&gate_low $&gate_high_at $&gate_low_at" >> {EXTREMES_FILE}',
            "unlet gate_difference gate_high gate_low gate_high_at gate_low_at",
        ]
    return "\n".join(lines + ["end", ".endc", ""])


def prepare(folder, netlist_name):
    folder = Path(folder)
    for name in (CIRCUIT_FILE, MEASURE_FILE, EXTREMES_FILE):
        (folder / name).unlink(missing_ok=True)
    devices = flatten(read_netlist(folder / netlist_name))
    pairs = node_pairs(devices)
    nodes = saved_nodes(pairs)
    (folder / CIRCUIT_FILE).write_text(circuit_copy((folder / netlist_name).read_text(), nodes))
    (folder / MEASURE_FILE).write_text(measure_script(pairs))
    return devices, pairs, nodes


def read_extremes(path):
    """Each record's extremes of v(gate) - v(other), by node pair, in the order the records were written."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: missing")
    records, current = {}, None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "record":
            if len(fields) != 2:
                raise RecordError(f"{path}:{number}: record line without a single name")
            if fields[1] in records:
                raise RecordError(f"{path}:{number}: record {fields[1]} written twice")
            current = records[fields[1]] = {}
            continue
        if current is None:
            raise RecordError(f"{path}:{number}: values before the first record line")
        if len(fields) != 6:
            raise RecordError(f"{path}:{number}: {len(fields)} fields, expected 6 (truncated?)")
        try:
            values = [float(field) for field in fields[2:]]
        except ValueError:
            raise RecordError(f"{path}:{number}: not numeric") from None
        if not all(math.isfinite(value) for value in values):
            raise RecordError(f"{path}:{number}: holds nan or inf")
        current[(fields[0], fields[1])] = Extreme(*values)
    if not records:
        raise RecordError(f"{path}: holds no record")
    return records


def record_stress(devices, extremes, record):
    """The largest |V_GS| or |V_GD| of any device in one record, ties going to the first found."""
    worst = None
    for device in devices:
        for kind, gate, other in device.oxides():
            if gate == other or (gate in GROUND and other in GROUND):
                stress = Stress(0.0, 0.0, device, kind, gate, other, 0.0, record)
            else:
                extreme = extremes.get((gate, other))
                if extreme is None:
                    raise RecordError(f"record {record}: no voltage from {gate} to {other}, the {kind} of "
                                      f"{device.path}, was recorded")
                if abs(extreme.high) >= abs(extreme.low):
                    signed, time = extreme.high, extreme.high_at
                else:
                    signed, time = extreme.low, extreme.low_at
                stress = Stress(abs(signed), signed, device, kind, gate, other, time, record)
            if worst is None or stress.volts > worst.volts:
                worst = stress
    return worst


def gate_max(devices, records, expected):
    """The worst stress of each record and of all of them; every expected record must be there, and no other."""
    if sorted(records) != sorted(expected) or len(expected) != len(set(expected)):
        raise RecordError(f"records {', '.join(records) or 'none'} written, expected {', '.join(expected)}")
    worst = {record: record_stress(devices, records[record], record) for record in expected}
    overall = None
    for record in expected:
        if overall is None or worst[record].volts > overall.volts:
            overall = worst[record]
    return overall, worst


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m horlux.gate_max",
        description="prepare: reads the simulated netlist and writes a copy of it that saves every sg13_hv "
                    "gate, source and drain node, and the ngspice script that writes each record's extremes. report: prints "
                    "gate_max_v, the largest |V_GS| or |V_GD| of any sg13_hv transistor, with its device.")
    parser.add_argument("step", choices=("prepare", "report"))
    parser.add_argument("--netlist", default="run.sp", help="the deck that is simulated, in the folder")
    parser.add_argument("--records", nargs="+", help="report: the records that the deck measures")
    parser.add_argument("--dir", help="the run folder: the current one for prepare, else $SIGNOFF_DIR")
    args = parser.parse_args(argv)

    def run_prepare():
        devices, pairs, nodes = prepare(args.dir or ".", args.netlist)
        print(f"gate_max: {len(devices)} sg13_hv transistors, {len(nodes)} nodes saved, {len(pairs)} node pairs")

    def run_report():
        if not args.records:
            raise RecordError("report needs --records")
        folder = signoff_dir(args.dir)
        devices = flatten(read_netlist(folder / args.netlist))
        overall, worst = gate_max(devices, read_extremes(folder / EXTREMES_FILE), args.records)
        for record in args.records:
            print(f"gate_max record {record}: {worst[record].volts:.4f} V, {worst[record].describe(False)}")
        print_figure("gate_max_v", overall.volts)
        print(f"gate_max_v worst: {overall.describe()}")

    return run_post(run_prepare if args.step == "prepare" else run_report)


if __name__ == "__main__":
    sys.exit(main())
