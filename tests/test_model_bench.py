import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from horlux import model_bench, model_fit, spice
from horlux.records import RecordError

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ["horlux_core", "postamp", "dcloop", "injector", "bias", "lvlshift"]


def cells_netlist():
    """The library cells as signoff hands them to a bench: each cell's subcircuit, nothing above it."""
    blocks = {}
    for path in (ROOT / "netlists").glob("*.spice"):
        blocks.update(model_bench.subcircuits(path.read_text().splitlines()))
    return "\n".join("\n".join(blocks[name]) for name in LIBRARY)


def test_top_level_holds_what_the_cells_leave_out():
    text = model_bench.top_level(cells_netlist())
    names = set(model_bench.subcircuits(text.splitlines()))
    assert names == {"horlux_afe", "horlux_open_loops", "lvlshift_detector"}
    assert ".include" not in text


def test_top_level_without_the_top_fails(tmp_path):
    source = tmp_path / "top.spice"
    source.write_text(".subckt other A B\nR1 A B 1k\n.ends other\n")
    with pytest.raises(RecordError, match="horlux_afe"):
        model_bench.top_level("", source=source)


def test_photodiode_of_the_harness_is_the_fit_s():
    harness = (ROOT / "benches" / "harness.spice").read_text().split()
    assert harness[harness.index("CPD") + 3] == "300f"
    assert harness[harness.index("RPD") + 3] == "50"
    assert model_fit.PHOTODIODE_CAPACITANCE == 300e-15 and model_fit.PHOTODIODE_RESISTANCE == 50.0


def test_sweep_windows_lie_inside_their_levels():
    schedule = model_bench.sweep_schedule(60e-6)
    edges = [model_bench.FIRST_LEVEL_TIME + k * model_bench.LEVEL_TIME for k in range(len(schedule) - 1)]
    for k, (start, stop, amplitude) in enumerate(schedule):
        assert stop - start > 1 / model_bench.SINE
        assert amplitude == pytest.approx(60e-6 * model_bench.SWEEP_RATIO ** k)
        if k:
            assert start > edges[k - 1] + 2e-9
        if k < len(edges):
            assert stop < edges[k] - 5 * model_bench.LEVEL_EDGE
    assert schedule[-1][1] <= model_bench.sweep_stop()
    assert model_bench.sweep_current().count("tanh(") == len(schedule) - 1


def test_card_holds_every_parameter():
    text = model_bench.card({"z_high": 3162.3, "q_high": 0.7}, "fitted at tt")
    assert text.splitlines() == ["* fitted at tt", ".model horlux_fit horlux", "+ z_high=3162.3", "+ q_high=0.7"]


def sweep_file(path, levels, gain=3000.0, saturation=0.5, step=20e-12):
    time = np.arange(0, model_bench.sweep_stop(len(levels)) + step / 2, step)
    level = np.clip(np.searchsorted([model_bench.FIRST_LEVEL_TIME + k * model_bench.LEVEL_TIME
                                     for k in range(len(levels) - 1)], time), 0, len(levels) - 1)
    current = np.array(levels)[level] * np.sin(2 * math.pi * model_bench.SINE * time)
    np.savetxt(path, np.column_stack([time, saturation * np.tanh(gain * current / saturation)]),
               header="time v(outp,outn)", comments="")


def test_sweep_file_gives_the_saturation(tmp_path):
    levels = [model_bench.SWEEP_BASE["high"] * model_bench.SWEEP_RATIO ** k for k in range(model_bench.SWEEP_LEVELS)]
    sweep_file(tmp_path / "sweep_high.txt", levels, saturation=0.6)
    measured = model_bench.read_sweep(tmp_path / "sweep_high.txt", model_bench.SWEEP_BASE["high"])
    largest = model_fit.largest_input(*model_bench.thd_curve(measured))
    assert model_fit.saturation(3000.0, largest) == pytest.approx(0.6, rel=0.01)


def test_missing_and_garbled_runs_fail(tmp_path):
    with pytest.raises(RecordError, match="missing"):
        model_bench.read_sweep(tmp_path / "sweep_high.txt", 60e-6)
    levels = [60e-6 * 1.2 ** k for k in range(model_bench.SWEEP_LEVELS)]
    sweep_file(tmp_path / "sweep_high.txt", levels)
    lines = (tmp_path / "sweep_high.txt").read_text().splitlines()
    (tmp_path / "sweep_high.txt").write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(RecordError, match="truncated"):
        model_bench.read_sweep(tmp_path / "sweep_high.txt", 60e-6)
    (tmp_path / "ac_high.txt").write_text("frequency zmag zphase\n1e6 3162 0\n1e7 3162 nan\n1e8 3100\n")
    with pytest.raises(RecordError):
        model_fit.read_response(tmp_path / "ac_high.txt")
    with pytest.raises(RecordError, match="missing"):
        model_bench.injector_transimpedance(tmp_path / "steps_high.txt", 10e-6)


def test_bench_outside_signoff_exits_non_zero(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "horlux.model_bench"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0 and "SIGNOFF_DIR" in result.stderr
    environment.update(SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "cells.spice"))
    result = subprocess.run([sys.executable, "-m", "horlux.model_bench"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0 and "error" in result.stderr


HIGH = {"z": 3400.0, "f0": 1.17e9, "q": 0.8}
LOW = {"z": 356.0, "f0": 1.9e9, "q": 0.67}


def brute_bandwidth(z, f0, q):
    """-3 dB frequency of the model's response against 10 MHz, on a dense grid."""
    frequency = np.logspace(8, 10, 200001)
    magnitude = abs(model_fit.model_response(frequency, z, f0, q, model_bench.INPUT_RESISTANCE))
    reference = abs(model_fit.model_response(10e6, z, f0, q, model_bench.INPUT_RESISTANCE))
    return frequency[np.flatnonzero(magnitude >= reference / math.sqrt(2))[-1]]


def write_small_signal(folder, white=8e-12):
    frequency = 1e6 * 10 ** (np.arange(161) / 40)
    for name, poles in (("high", HIGH), ("low", LOW)):
        response = model_fit.model_response(frequency, poles["z"], poles["f0"], poles["q"],
                                            model_bench.INPUT_RESISTANCE)
        np.savetxt(folder / f"model_ac_{name}.txt", np.column_stack([frequency, abs(response), np.angle(response)]),
                   header="frequency zmag zphase", comments="")
        band = 1e5 * 10 ** (np.arange(int(40 * math.log10(6000)) + 1) / 40)
        np.savetxt(folder / f"model_noise_{name}.txt", np.column_stack([band, np.full(band.size, white)]),
                   header="frequency inoise_spectrum", comments="")


def test_model_small_signal_known(tmp_path):
    write_small_signal(tmp_path)
    figures, results = model_bench.model_small_signal(tmp_path)
    assert figures["model_z_high_dbohm"] == pytest.approx(20 * math.log10(3400.0), abs=0.01)
    assert figures["model_z_low_dbohm"] == pytest.approx(20 * math.log10(356.0), abs=0.01)
    assert figures["model_bw_high_mhz"] * 1e6 == pytest.approx(brute_bandwidth(**HIGH), rel=5e-3)
    assert figures["model_bw_low_mhz"] * 1e6 == pytest.approx(brute_bandwidth(**LOW), rel=5e-3)
    assert figures["model_in_high_rms_na"] == pytest.approx(8e-12 * math.sqrt(600e6 - 100e3) * 1e9, rel=1e-3)
    assert results["z_high"] == pytest.approx(3400.0, rel=1e-3)


def test_model_small_signal_missing_or_garbled_fails(tmp_path):
    write_small_signal(tmp_path)
    (tmp_path / "model_ac_low.txt").unlink()
    with pytest.raises(RecordError, match="missing"):
        model_bench.model_small_signal(tmp_path)
    write_small_signal(tmp_path)
    lines = (tmp_path / "model_ac_high.txt").read_text().splitlines()
    lines[40] = "1.0e7 3400 x"
    (tmp_path / "model_ac_high.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(RecordError, match="not numeric"):
        model_bench.model_small_signal(tmp_path)


def results(z_high, z_low, largest_low, noise_high=207.7e-9, bw_high=1.2e9):
    return {"z_high": z_high, "z_low": z_low, "bw_high": bw_high, "bw_low": 1.6e9, "largest_high": 128e-6,
            "largest_low": largest_low, "noise_high": noise_high, "noise_low": 700e-9}


def test_comparison_known():
    transistors = results(3162.0, 356.0, None)
    figures = model_bench.comparison(results(3162.0 * 10 ** (0.05 / 20), 316.2, 805e-6, bw_high=1.26e9), transistors)
    assert figures["z_high_error_db"] == pytest.approx(0.05, abs=1e-6)
    assert figures["z_low_error_db"] == pytest.approx(-1.0298, abs=1e-4)
    assert figures["z_error_db"] == figures["z_low_error_db"]
    assert figures["bw_error_pct"] == pytest.approx(5.0, abs=1e-9)
    assert figures["light_range_ua"] == pytest.approx(500.0)
    assert figures["dr_input_ua"] == pytest.approx(500.0)
    assert figures["dr_db"] == pytest.approx(64.62, abs=0.01)
    assert figures["dr_high_db"] == pytest.approx(20 * math.log10(128e-6 / math.sqrt(2) / 207.7e-9), abs=1e-6)


@pytest.mark.parametrize("high, low, worst", [(-0.3, 0.1, -0.3), (0.1, -0.3, -0.3), (0.12, -0.05, 0.12)])
def test_comparison_takes_the_range_farther_off(high, low, worst):
    transistors = results(3162.0, 316.2, None)
    model = results(3162.0 * 10 ** (high / 20), 316.2 * 10 ** (low / 20), 805e-6)
    assert model_bench.comparison(model, transistors)["z_error_db"] == pytest.approx(worst, abs=1e-9)


def test_dynamic_range_below_the_light_range_takes_the_thd_input():
    figures = model_bench.comparison(results(3162.0, 316.2, 400e-6), results(3162.0, 316.2, None))
    assert figures["dr_input_ua"] == pytest.approx(400.0)
    assert figures["dr_db"] == pytest.approx(20 * math.log10(400e-6 / math.sqrt(2) / 207.7e-9), abs=1e-6)


def test_card_reads_back(tmp_path):
    parameters = {"z_high": 3400.0, "z_low": 356.0, "q_high": 0.8}
    (tmp_path / "horlux_model.spice").write_text(model_bench.card(parameters, "fitted at tt"))
    assert model_bench.read_card(tmp_path / "horlux_model.spice") == parameters


@pytest.mark.parametrize("text, message", [
    (".model horlux_fit horlux\n+ z_high=3400\n+ z_lwo=356\n", "no parameter z_lwo"),
    (".model horlux_fit horlux\n+ z_high=3400\n+ z_low=3x6\n", "not name=number"),
    (".model horlux_fit horlux\n+ z_high=3400\n+ z_high=3300\n", "twice"),
    (".model horlux_fit horlux\n", "no parameter"),
    (".model other resistor r=1\n", "0 cards"),
])
def test_card_with_a_wrong_key_or_garbled_fails(tmp_path, text, message):
    (tmp_path / "horlux_model.spice").write_text(text)
    with pytest.raises(RecordError, match=message):
        model_bench.read_card(tmp_path / "horlux_model.spice")


def test_model_run_refuses_a_card_with_a_wrong_key(tmp_path):
    (tmp_path / "horlux_model.spice").write_text(".model horlux_fit horlux\n+ z_high=3400\n+ z_lwo=356\n")
    with pytest.raises(RecordError, match="z_lwo"):
        model_bench.check_model(tmp_path, tmp_path / "horlux_model.spice", {"high": 128e-6, "low": 805e-6})
    assert not (tmp_path / "model_small.sp").exists()


def test_model_parameters_of_the_source():
    defaults = model_bench.model_parameters()
    assert defaults["z_high"] == 3162.0 and defaults["z_low"] == 316.2
    assert defaults["i_white_low"] == defaults["i_white"] == 5e-12
    with pytest.raises(RecordError, match="missing"):
        model_bench.model_parameters(ROOT / "model" / "nothing.va")


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    compiler = shutil.which("openvaf")
    assert compiler, "openvaf is not installed, so the model cannot be compiled"
    target = tmp_path_factory.mktemp("model") / "horlux.osdi"
    subprocess.run([compiler, str(ROOT / "model" / "horlux.va"), "-o", str(target)], check=True,
                   capture_output=True)
    return target


def test_model_ac_run_gives_the_card_s_transimpedance(tmp_path, osdi, monkeypatch):
    monkeypatch.setattr(model_bench, "MODEL_OSDI", osdi)
    parameters = {"z_high": HIGH["z"], "f0_high": HIGH["f0"], "q_high": HIGH["q"],
                  "z_low": LOW["z"], "f0_low": LOW["f0"], "q_low": LOW["q"], "i_white": 8e-12, "i_f2": 0.0}
    card = tmp_path / "horlux_model.spice"
    card.write_text(model_bench.card(parameters, "known card"))
    model_bench.run_model(model_bench.model_small_signal_deck(card), tmp_path, "model_small.sp")
    figures, _ = model_bench.model_small_signal(tmp_path)
    assert figures["model_z_high_dbohm"] == pytest.approx(20 * math.log10(3400.0), abs=0.01)
    assert figures["model_z_low_dbohm"] == pytest.approx(20 * math.log10(356.0), abs=0.01)
    assert figures["model_bw_high_mhz"] * 1e6 == pytest.approx(brute_bandwidth(**HIGH), rel=1e-2)


def test_model_run_with_an_ignored_parameter_fails(tmp_path, osdi, monkeypatch):
    monkeypatch.setattr(model_bench, "MODEL_OSDI", osdi)
    card = tmp_path / "horlux_model.spice"
    card.write_text(".model horlux_fit horlux\n+ z_high=3400\n+ z_lwo=356\n")
    with pytest.raises(spice.SimulationError, match="z_lwo"):
        model_bench.run_model(model_bench.model_small_signal_deck(card), tmp_path, "model_small.sp")
