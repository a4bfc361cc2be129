import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from horlux import model_bench, model_fit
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
