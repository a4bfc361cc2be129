import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rules.py"
_spec = importlib.util.spec_from_file_location("layout_rules", SCRIPT)
rules = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(rules)

# layer numbers written out again, so that a wrong number in the script fails here
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

# an N+ area 3.606 um (the diagonal to the tie's corner) from a substrate tie, and a Metal1 square
BASE = [
    (ACTIV, (0, 0, 1, 1)),
    (ACTIV, (2, 3, 3, 4)),
    (PSD, (1.9, 2.9, 3.1, 4.1)),
    (METAL1, (0, -5, 1, -4)),
]

LINE = re.compile(r"^(\S+)\s+.*: (?:(\d+) violations?, (?:worst ([\d.]+) um at \(([-\d.]+), ([-\d.]+)\)(?: on \w+)?|.*)|(not drawn)|cannot run.*)$")


def tie(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1))]


def draw(path, boxes, base=True):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, (x1, y1, x2, y2) in (BASE if base else []) + boxes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def run(path, capsys, *options):
    code = rules.main([str(path), *options])
    output = capsys.readouterr()
    lines = {}
    for text in output.out.splitlines():
        match = LINE.match(text)
        if match and not text.startswith("layout rules"):
            name, count, worst, x, y, absent = match.groups()
            lines[name] = {
                "violations": None if count is None else int(count),
                "worst": None if worst is None else float(worst),
                "where": None if x is None else (float(x), float(y)),
                "drawn": absent is None,
                "text": text,
            }
    return code, lines, output.out + output.err


def test_clean_layout_passes_both_rules(tmp_path, capsys):
    boxes = [
        (METAL1, (100, 0, 100.5, 2)), (METAL1, (100.725, 0, 100.885, 2)),
        (METAL3, (100, 10, 100.5, 12)), (METAL3, (100.745, 10, 100.945, 12)),
        (TOPMETAL2, (100, 20, 106, 80)), (TOPMETAL2, (111.05, 20, 113.05, 80)),
    ]
    code, lines, output = run(draw(tmp_path / "clean.gds", boxes), capsys)
    assert code == 0, output
    assert lines["LU.b"]["violations"] == 0
    assert lines["LU.b"]["worst"] == pytest.approx(3.606, abs=0.002)
    assert lines["LU.b"]["where"] == pytest.approx((0, 0), abs=0.01)
    assert lines["M1.e"]["worst"] == pytest.approx(0.225, abs=1e-6)
    assert lines["Mn.e"]["worst"] == pytest.approx(0.245, abs=1e-6)
    assert lines["TM2.bR"]["worst"] == pytest.approx(5.05, abs=1e-6)
    assert "layout rules: pass" in output


@pytest.mark.parametrize("distance, violations", [(19.9, 0), (20.1, 1)])
def test_latchup_reach(tmp_path, capsys, distance, violations):
    # the N+ area is 5 um tall, so a check from its near edge would see 5 um less
    boxes = [(ACTIV, (100, 0, 101, 5))] + tie(100, distance, 101, distance + 1)
    code, lines, output = run(draw(tmp_path / "reach.gds", boxes), capsys)
    assert (code != 0) == bool(violations), output
    assert lines["LU.b"]["violations"] == violations
    assert lines["LU.b"]["worst"] == pytest.approx(distance, abs=0.002)
    x, y = lines["LU.b"]["where"]
    assert 100 <= x <= 101 and y == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("left, right", [(25.0, 30.0), (30.0, 25.0)])
def test_latchup_worst_in_both_orders(tmp_path, capsys, left, right):
    boxes = tie(200, 0, 201, 1) + [(ACTIV, (200 - left, 0, 201 - left, 1)), (ACTIV, (200 + right, 0, 201 + right, 1))]
    code, lines, output = run(draw(tmp_path / "orders.gds", boxes), capsys)
    assert code != 0, output
    assert lines["LU.b"]["violations"] == 2
    assert lines["LU.b"]["worst"] == pytest.approx(30.0, abs=0.002)
    expected = 170.0 if left > right else 231.0
    assert lines["LU.b"]["where"][0] == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("cover", [NWELL, NSD_BLOCK, PWELL_BLOCK, PSD])
def test_latchup_ignores_areas_that_are_not_n_plus_in_pwell(tmp_path, capsys, cover):
    boxes = [(ACTIV, (100, 0, 101, 1)), (cover, (99, -1, 102, 2))]
    code, lines, output = run(draw(tmp_path / "ignored.gds", boxes), capsys)
    assert code == 0, output
    assert lines["LU.b"]["worst"] == pytest.approx(3.606, abs=0.002)


@pytest.mark.parametrize("well, violations", [(False, 0), (True, 1)])
def test_p_plus_in_nwell_is_no_substrate_tie(tmp_path, capsys, well, violations):
    boxes = [(ACTIV, (100, 0, 101, 1))] + tie(100, 5, 101, 6)
    if well:
        boxes.append((NWELL, (99, 4, 102, 7)))
    code, lines, output = run(draw(tmp_path / "well.gds", boxes), capsys)
    assert lines["LU.b"]["violations"] == violations, output
    assert (code != 0) == bool(violations)


def test_no_substrate_tie_fails(tmp_path, capsys):
    boxes = [(ACTIV, (0, 0, 1, 1)), (METAL1, (0, -5, 1, -4))]
    code, lines, output = run(draw(tmp_path / "untied.gds", boxes, base=False), capsys)
    assert code != 0
    assert lines["LU.b"]["violations"] == 1
    assert "no substrate tie" in output


@pytest.mark.parametrize("boxes, reason", [
    ([(METAL1, (0, 0, 1, 1))], "no Activ drawn"),
    ([(METAL1, (0, 0, 1, 1))] + tie(0, 3, 1, 4), "no N+Activ in PWell"),
    ([(ACTIV, (0, 0, 1, 1))] + tie(0, 3, 1, 4), "no metal drawn"),
])
def test_check_that_cannot_run_fails(tmp_path, capsys, boxes, reason):
    code, lines, output = run(draw(tmp_path / "empty.gds", boxes, base=False), capsys)
    assert code != 0
    assert reason in output


def pair(layer, wide, narrow, run_length, space, side, x=100.0, y=0.0):
    if side == "left":
        return [(layer, (x, y, x + wide, y + run_length)),
                (layer, (x + wide + space, y, x + wide + space + narrow, y + run_length))]
    return [(layer, (x, y, x + narrow, y + run_length)),
            (layer, (x + narrow + space, y, x + narrow + space + wide, y + run_length))]


WIDE_CASES = [
    ("M1.e", METAL1, 0.5, 0.16, 2.0, 0.22),
    ("Mn.e", METAL3, 0.5, 0.2, 2.0, 0.24),
    ("M1.f", METAL1, 12.0, 0.3, 12.0, 0.6),
    ("Mn.f", METAL4, 12.0, 0.3, 12.0, 0.6),
    ("TM2.bR", TOPMETAL2, 6.0, 2.0, 60.0, 5.0),
]


@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("margin, violations", [(0.005, 0), (0.0, 0), (-0.005, 1)])
@pytest.mark.parametrize("rule, layer, wide, narrow, run_length, limit", WIDE_CASES)
def test_wide_metal_space(tmp_path, capsys, rule, layer, wide, narrow, run_length, limit, margin, violations, side):
    space = round(limit + (10 * margin if rule == "TM2.bR" else margin), 3)
    boxes = pair(layer, wide, narrow, run_length, space, side)
    code, lines, output = run(draw(tmp_path / "wide.gds", boxes), capsys)
    assert (code != 0) == bool(violations), output
    assert lines[rule]["violations"] == violations
    assert lines[rule]["worst"] == pytest.approx(space, abs=1e-6)
    gap = 100 + (wide if side == "left" else narrow) + space / 2
    assert lines[rule]["where"] == pytest.approx((gap, run_length / 2), abs=0.001)


@pytest.mark.parametrize("rule, layer, width, run_length, space", [
    ("M1.e", METAL1, 0.3, 5.0, 0.19),
    ("Mn.e", METAL2, 0.39, 5.0, 0.22),
    ("M1.f", METAL1, 10.0, 20.0, 0.3),
    ("Mn.f", METAL3, 10.0, 20.0, 0.3),
    ("TM2.bR", TOPMETAL2, 5.0, 100.0, 3.0),
])
def test_lines_at_the_width_limit_are_not_judged(tmp_path, capsys, rule, layer, width, run_length, space):
    boxes = pair(layer, width, width, run_length, space, "left")
    code, lines, output = run(draw(tmp_path / "narrow.gds", boxes), capsys)
    assert code == 0, output
    assert lines[rule]["violations"] == 0


@pytest.mark.parametrize("extra, violations", [(0.0, 0), (0.05, 1)])
@pytest.mark.parametrize("rule, layer, wide, narrow, limit, space", [
    ("M1.e", METAL1, 0.5, 0.16, 1.0, 0.2),
    ("Mn.e", METAL2, 0.5, 0.2, 1.0, 0.22),
    ("M1.f", METAL1, 12.0, 0.3, 10.0, 0.5),
    ("Mn.f", METAL5, 12.0, 0.3, 10.0, 0.5),
    ("TM2.bR", TOPMETAL2, 6.0, 2.0, 50.0, 4.0),
])
def test_run_must_pass_its_limit(tmp_path, capsys, rule, layer, wide, narrow, limit, space, extra, violations):
    run_length = limit + extra
    boxes = [(layer, (100, 0, 100 + wide, limit + 10)),
             (layer, (100 + wide + space, 5, 100 + wide + space + narrow, 5 + run_length))]
    code, lines, output = run(draw(tmp_path / "run.gds", boxes), capsys)
    assert lines[rule]["violations"] == violations, output
    assert (code != 0) == bool(violations)


@pytest.mark.parametrize("spaces", [(0.20, 0.21), (0.21, 0.20)])
def test_wide_metal_worst_in_both_orders(tmp_path, capsys, spaces):
    boxes = pair(METAL1, 0.5, 0.16, 2.0, spaces[0], "left", y=0) + pair(METAL1, 0.5, 0.16, 2.0, spaces[1], "right", y=10)
    code, lines, output = run(draw(tmp_path / "worst.gds", boxes), capsys)
    assert code != 0, output
    assert lines["M1.e"]["violations"] == 2
    assert lines["M1.e"]["worst"] == pytest.approx(0.20, abs=1e-6)
    expected = (100.6, 1.0) if spaces[0] < spaces[1] else (100.26, 11.0)
    assert lines["M1.e"]["where"] == pytest.approx(expected, abs=0.001)


def test_kit_standard_cell(capsys):
    # the inverter's NMOS reaches 1.33 um, its tie under the ground rail 0.15 um
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
    code, lines, output = run(library, capsys, "--cell", "sg13g2_inv_1")
    assert code == 0, output
    assert lines["LU.b"]["worst"] == pytest.approx(1.18, abs=0.001)


KIT_CELLS = """
import os, sys
tech = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [tech, os.path.join(tech, "pycell4klayout-api/source/python")]
import pya
import sg13g2_pycell_lib
layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("kit_cells")
for name, params, y in [("nmosHV", {"w": "2u", "l": "0.45u"}, 0.0), ("ptap1", {"w": "1u", "l": "1u"}, float(sys.argv[2]))]:
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(0.0, y))))
layout.write(sys.argv[1])
"""


@pytest.mark.parametrize("distance, violations", [(19.9, 0), (20.1, 1)])
def test_kit_pcells(tmp_path, capsys, distance, violations):
    # the PCells stay subcells; the transistor's Activ spans 1.13 by 2 um from the origin, the tie's 1 by 1 um
    path = tmp_path / "kit.gds"
    subprocess.run([sys.executable, "-c", KIT_CELLS, str(path), str(distance)], check=True, capture_output=True)
    code, lines, output = run(path, capsys)
    assert (code != 0) == bool(violations), output
    assert lines["LU.b"]["violations"] == violations
    assert lines["LU.b"]["worst"] == pytest.approx((distance ** 2 + 0.13 ** 2) ** 0.5, abs=0.003)


def test_missing_file_fails(tmp_path, capsys):
    code, lines, output = run(tmp_path / "absent.gds", capsys)
    assert code != 0
    assert "cannot read" in output


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    code, lines, output = run(path, capsys)
    assert code != 0
    assert "cannot read" in output


def test_missing_cell_fails(tmp_path, capsys):
    code, lines, output = run(draw(tmp_path / "cell.gds", []), capsys, "--cell", "nocell")
    assert code != 0
    assert "no cell nocell" in output


def test_command_exit_status(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("not a layout\n")
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    assert result.returncode != 0
    clean = subprocess.run([sys.executable, str(SCRIPT), str(draw(tmp_path / "clean.gds", []))],
                           capture_output=True, text=True)
    assert clean.returncode == 0, clean.stdout + clean.stderr
