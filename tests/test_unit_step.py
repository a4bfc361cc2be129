import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from horlux import spice, unit_step
from horlux.records import RecordError

ROOT = Path(__file__).resolve().parent.parent
KIT = "/kit/ngspice/models"
HEADER = f"""* tt
.lib {KIT}/cornerMOSlv.lib mos_tt
.lib {KIT}/cornerMOShv.lib mos_tt
.lib {KIT}/cornerRES.lib res_typ
.lib {KIT}/cornerCAP.lib cap_typ
.lib {KIT}/cornerHBT.lib hbt_typ
.lib {KIT}/cornerDIO.lib dio_tt
.option seed=1 reltol=1e-4
.temp 27
.param vdd=3.3
.param vddd=1.2
"""


def write_point(path, values):
    names = list(values)
    path.write_text(" ".join(["scale", *names]) + "\n" + " ".join(["1.0", *(f"{values[name]:.9e}" for name in names)]) + "\n")


def test_band_known():
    least, greatest, mean, sigma = unit_step.band(0.5, [1.0, -1.0, 2.0, -2.0])
    assert mean == pytest.approx(0.0)
    assert sigma == pytest.approx(math.sqrt(10 / 3))
    assert least == pytest.approx(0.5 - 3 * math.sqrt(10 / 3))
    assert greatest == pytest.approx(0.5 + 3 * math.sqrt(10 / 3))


def test_band_adds_the_mean_and_the_nominal_error():
    least, greatest, mean, sigma = unit_step.band(1.0, [2.0, 4.0])
    assert (mean, sigma) == pytest.approx((3.0, math.sqrt(2)))
    assert (least, greatest) == pytest.approx((4.0 - 3 * math.sqrt(2), 4.0 + 3 * math.sqrt(2)))


@pytest.mark.parametrize("spread", [[0.3, -1.2, 2.5], [2.5, -1.2, 0.3]])
def test_band_in_either_order(spread):
    least, greatest, _, _ = unit_step.band(-0.4, spread)
    assert least < greatest
    assert (least, greatest) == pytest.approx(unit_step.band(-0.4, [-1.2, 0.3, 2.5])[:2])


@pytest.mark.parametrize("spread", [[], [1.0], [1.0, 1.0, 1.0], [1.0, math.nan]])
def test_band_refuses_too_few_equal_or_garbled_parts(spread):
    with pytest.raises(RecordError):
        unit_step.band(0.0, spread)


def test_band_refuses_a_garbled_nominal_error():
    with pytest.raises(RecordError):
        unit_step.band(math.inf, [1.0, 2.0])


def test_deviations_known():
    assert unit_step.deviations([10.1e-6, 9.9e-6, 10e-6], 10e-6) == pytest.approx([1.0, -1.0, 0.0])


@pytest.mark.parametrize("steps, nominal", [([10e-6], 0.0), ([10e-6], -10e-6), ([10e-6], math.nan), ([math.nan], 10e-6)])
def test_deviations_refuse_garbled_steps(steps, nominal):
    with pytest.raises(RecordError):
        unit_step.deviations(steps, nominal)


def test_steps_are_level_2_less_level_1(tmp_path):
    for name, (first, second) in {"high": ((10e-6, 10.2e-6), (20e-6, 20.1e-6)),
                                  "low": ((50e-6, 51e-6), (100e-6, 100e-6))}.items():
        write_point(tmp_path / f"steps_{name}_1.txt", {"vin0#branch": first[0], "vin1#branch": first[1]})
        write_point(tmp_path / f"steps_{name}_2.txt", {"vin0#branch": second[0], "vin1#branch": second[1]})
    steps = unit_step.read_steps(tmp_path, 2)
    assert steps["high"] == pytest.approx([10e-6, 9.9e-6])
    assert steps["low"] == pytest.approx([50e-6, 49e-6])


def test_missing_or_garbled_points_fail(tmp_path):
    with pytest.raises(RecordError, match="missing"):
        unit_step.read_steps(tmp_path, 1)
    write_point(tmp_path / "steps_high_1.txt", {"vin0#branch": 10e-6})
    write_point(tmp_path / "steps_high_2.txt", {"vin1#branch": 20e-6})
    with pytest.raises(RecordError, match="vin0#branch"):
        unit_step.read_steps(tmp_path, 1)


@pytest.mark.parametrize("text, message", [
    ("scale vin0#branch\n1.0 1.0e-5x\n", "not numeric"),
    ("scale vin0#branch\n1.0 nan\n", "nan"),
    ("scale vin0#branch\n1.0 1e-5\n2.0 2e-5\n", "one operating point"),
    ("1.0 1e-5\n", "no vector names"),
])
def test_garbled_point_fails(tmp_path, text, message):
    path = tmp_path / "point.txt"
    path.write_text(text)
    with pytest.raises(RecordError, match=message):
        unit_step.read_point(path, ["vin0#branch"])


def test_bias_currents_of_the_nominal_part(tmp_path):
    write_point(tmp_path / "steps_high_1.txt", {"vin0#branch": 10e-6, "vib_core0#branch": 20.1e-6,
                                                "vib_post0#branch": 19.9e-6, "vib_dc0#branch": 20e-6,
                                                "vprobe0#branch": -20.2e-6})
    assert unit_step.read_bias(tmp_path) == pytest.approx(
        {"ib_core": 20.1e-6, "ib_post": 19.9e-6, "ib_dc": 20e-6, "ib_inj": 20.2e-6})


def test_mismatch_header_swaps_every_section_but_the_diodes():
    text = unit_step.mismatch_header(HEADER)
    assert f"{KIT}/cornerMOShv.lib mos_tt_mismatch" in text
    assert f"{KIT}/cornerMOSlv.lib mos_tt_mismatch" in text
    assert f"{KIT}/cornerHBT.lib hbt_typ_mismatch" in text
    assert f"{KIT}/cornerRES.lib res_typ_mismatch" in text
    assert f"{KIT}/cornerCAP.lib cap_typ_mismatch" in text
    assert f"{KIT}/cornerDIO.lib dio_tt\n" in text
    assert ".option seed=1 reltol=1e-4" in text


def test_mismatch_header_refuses_a_header_without_a_section_or_already_drawn():
    with pytest.raises(RecordError, match="cornerHBT"):
        unit_step.mismatch_header(HEADER.replace("cornerHBT.lib hbt_typ", "cornerHBT.lib.missing"))
    with pytest.raises(RecordError, match="already"):
        unit_step.mismatch_header(HEADER.replace("mos_tt\n", "mos_tt_mismatch\n", 1))


def test_supply_of_the_header():
    assert unit_step.supply(HEADER) == 3.3
    with pytest.raises(RecordError):
        unit_step.supply(HEADER.replace(".param vdd=3.3", ".param vdd={x}"))
    with pytest.raises(RecordError):
        unit_step.supply(HEADER.replace(".param vdd=3.3\n", ""))


def test_parts_deck_runs_four_states_and_moves_in_to_each_range_level():
    levels = {"high": {"in": 0.80, "ib_core": 0.9, "ib_post": 0.9, "ib_dc": 1.0},
              "low": {"in": 0.81, "ib_core": 0.9, "ib_post": 0.9, "ib_dc": 1.0}}
    deck = unit_step.parts_deck("title", "header.spice", "cells.spice", 3.6, levels, 2)
    lines = deck.splitlines()
    assert [line.split()[1] for line in lines if line.startswith("wrdata")] == [
        "steps_high_1.txt", "steps_high_2.txt", "steps_low_2.txt", "steps_low_1.txt"]
    assert "Vin1 in1 in_level 0" in lines and "Vin_LEVEL in_level 0 0.8" in lines and "alter vin_level dc=0.81" in lines
    assert "alter vu2 dc=3.6" in lines and "alter vlo dc=3.6" in lines
    assert sum(line.startswith("XINJ") for line in lines) == 2


def test_testmode_deck_takes_the_corner_s_parameters(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    deck_path, _ = unit_step.testmode_settings()
    deck = unit_step.testmode_deck(deck_path, header, tmp_path / "cells.spice", "")
    lines = deck.splitlines()
    assert lines[0] == deck_path.read_text().splitlines()[0]
    assert f".include {header}" in lines
    assert not any("netlists/" in line for line in lines)
    assert "IBIAS VDD IBIAS 20u" in lines
    assert ".param iavg=0 lo=0" in lines
    assert "$ROOT" not in deck and f"{ROOT}/benches/cputime.sh" in deck
    assert lines[-1] == ".end" and deck.lower().count("\n.end\n") == 1


def test_testmode_settings_missing_fails(tmp_path):
    with pytest.raises(RecordError, match="missing"):
        unit_step.testmode_settings(tmp_path / "none.toml")
    (tmp_path / "other.toml").write_text('[[bench]]\nname = "ac"\ndeck = "benches/ac.sp"\n')
    with pytest.raises(RecordError, match="testmode"):
        unit_step.testmode_settings(tmp_path / "other.toml")


def test_testmode_errors_known(tmp_path):
    errors = unit_step.testmode_errors(tmp_path, "echo 'err_high_pct = 0.75' && echo 'err_low_pct = -1.25'")
    assert errors == {"high": 0.75, "low": -1.25}


@pytest.mark.parametrize("post, message", [
    ("echo 'err_high_pct = 0.75'", "err_low_pct"),
    ("echo 'err_high_pct = 0.75' && echo 'err_low_pct = 1..2'", "not a number"),
    ("echo 'err_high_pct = 0.75' && echo 'err_low_pct = nan'", "nan"),
    ("echo 'err_high_pct = 0.75' && echo 'err_low_pct = 1' && false", "failed"),
    ("echo 'err_high_pct = 0.75' && echo 'err_high_pct = 0.8' && echo 'err_low_pct = 1'", "2 times"),
])
def test_testmode_errors_missing_garbled_or_failed(tmp_path, post, message):
    with pytest.raises(RecordError, match=message):
        unit_step.testmode_errors(tmp_path, post)


def test_bench_with_a_failed_ngspice_run_exits_non_zero(tmp_path):
    (tmp_path / "header.spice").write_text(HEADER)
    (tmp_path / "cells.spice").write_text("")
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "cells.spice"))
    result = subprocess.run([sys.executable, "-m", "horlux.unit_step"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0 and "ngspice failed" in result.stderr
    assert "unit_step_high" not in result.stdout


def kit_header():
    models = spice.kit_root() / "models"
    return HEADER.replace(KIT, str(models))


def test_parts_draw_apart_and_a_fixed_seed_repeats(tmp_path):
    levels = {name: {"in": 0.8, "ib_core": 0.85, "ib_post": 0.85, "ib_dc": 1.0} for name in unit_step.RANGES}
    header = tmp_path / "header_mismatch.spice"
    header.write_text(unit_step.mismatch_header(kit_header()))
    netlist = tmp_path / "cells.spice"
    netlist.write_text((ROOT / "netlists" / "bias.spice").read_text() + (ROOT / "netlists" / "injector.spice").read_text())
    runs = []
    for name in ("first", "second"):
        deck = unit_step.parts_deck("parts", header, netlist, 3.3, levels, 3)
        spice.run(deck, tmp_path / name, "parts.sp")
        runs.append(unit_step.read_steps(tmp_path / name, 3))
    assert runs[0] == runs[1]
    for steps, unit in ((runs[0]["high"], 10e-6), (runs[0]["low"], 50e-6)):
        assert len(set(steps)) == 3
        assert all(abs(step / unit - 1) < 0.1 for step in steps)


def test_an_operating_point_found_by_a_transient_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: "Note: Transient op started\nTransient op finished successfully\n")
    with pytest.raises(spice.SimulationError, match="transient"):
        unit_step.run_operating_point("deck", tmp_path, "deck.sp")
