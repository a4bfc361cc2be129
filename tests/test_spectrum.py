import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from horlux import spectrum
from horlux.records import RecordError

ROOT = Path(__file__).resolve().parent.parent
TONE = 50e6


def record(amplitudes, end=200e-9, seed=3):
    rng = np.random.default_rng(seed)
    time = np.cumsum(rng.uniform(2e-12, 20e-12, int(end / 2e-12)))
    time = np.concatenate([[0.0], time[time < end]])
    voltage = 0.02 + 0.05 * np.exp(-time / 10e-9)
    for order, amplitude in enumerate(amplitudes, 1):
        voltage += amplitude * np.cos(2 * math.pi * order * TONE * time + 0.3 * order)
    return time, voltage


def test_known_second_and_third():
    time, voltage = record([0.1, 0.01, 0.003])
    expected = 20 * math.log10(math.hypot(0.01, 0.003) / 0.1)
    assert spectrum.thd_dbc(time, voltage, TONE, periods=4) == pytest.approx(expected, abs=0.05)


def test_harmonics_in_both_orders_and_scale():
    time, voltage = record([0.1, 0.003, 0.01])
    amplitudes = spectrum.harmonics(time, voltage, TONE, periods=4)
    assert amplitudes[:3] == pytest.approx([0.1, 0.003, 0.01], rel=0.01)
    doubled = record([0.1, 0.006, 0.02])
    assert spectrum.thd_dbc(*doubled, TONE, 4) - spectrum.thd_dbc(time, voltage, TONE, 4) == pytest.approx(
        20 * math.log10(2), abs=0.05)


def test_fifth_counted_sixth_not():
    time, voltage = record([0.1, 0, 0, 0, 0.001, 0.05])
    assert spectrum.thd_dbc(time, voltage, TONE, 4, count=5) == pytest.approx(-40.0, abs=0.05)


@pytest.mark.parametrize("end, message", [(60e-9, "truncated")])
def test_short_record_fails(end, message):
    time, voltage = record([0.1, 0.01], end=end)
    with pytest.raises(RecordError, match=message):
        spectrum.thd_dbc(time, voltage, TONE, periods=4)


def test_coarse_and_silent_records_fail():
    time = np.linspace(0, 200e-9, 101)
    with pytest.raises(RecordError, match="too coarse"):
        spectrum.thd_dbc(time, np.sin(2 * math.pi * TONE * time), TONE, 4)
    time, _ = record([0.0])
    with pytest.raises(RecordError, match="no fundamental"):
        spectrum.thd_dbc(time, np.full(time.shape, 0.3), TONE, 4)


def test_command_line(tmp_path):
    time, voltage = record([0.1, 0.01, 0.003])
    np.savetxt(tmp_path / "thd_low.txt", np.column_stack([time, voltage]))
    command = [sys.executable, "-m", "horlux.spectrum", "--range", "low", "--dir", str(tmp_path)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "thd_low_dbc" and float(value) == pytest.approx(-19.63, abs=0.05)
    (tmp_path / "thd_low.txt").write_text("")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0 and "empty" in result.stderr
