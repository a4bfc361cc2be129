import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from horlux.records import RecordError
from horlux.settle import settling_time

ROOT = Path(__file__).resolve().parent.parent


def decay(tau, start=0.2, points=4000, stop=500e-6):
    time = np.linspace(0, stop, points)
    return time, start * np.exp(-time / tau)


def test_exponential_settles_at_its_known_time():
    time, voltage = decay(20e-6)
    settle, final = settling_time(time, voltage, 15e-3)
    assert final == pytest.approx(0, abs=1e-6)
    assert settle == pytest.approx(20e-6 * np.log(0.2 / 15e-3), rel=0.01)


def test_sign_and_order_do_not_matter():
    time, voltage = decay(20e-6)
    up = settling_time(time, voltage, 15e-3)[0]
    down = settling_time(time, -voltage, 15e-3)[0]
    slower = settling_time(*decay(40e-6), 15e-3)[0]
    assert up == pytest.approx(down)
    assert slower == pytest.approx(2 * up, rel=0.02)


def test_last_excursion_counts():
    time, voltage = decay(20e-6)
    voltage = voltage.copy()
    voltage[(time > 300e-6) & (time < 310e-6)] += 0.05
    assert settling_time(time, voltage, 15e-3)[0] == pytest.approx(310e-6, rel=0.01)


def test_unsettled_or_short_record_fails():
    time, voltage = decay(400e-6)
    with pytest.raises(RecordError):
        settling_time(time, voltage, 15e-3)
    with pytest.raises(RecordError):
        settling_time(time[:5], voltage[:5], 15e-3)


def test_command_refuses_a_missing_or_garbled_record(tmp_path):
    command = [sys.executable, "-m", "horlux.settle", "--dir", str(tmp_path)]
    assert subprocess.run(command, capture_output=True, cwd=ROOT).returncode == 1
    (tmp_path / "settle.txt").write_text("0 0.1\n1e-6 nan\n2e-6 0.1\n3e-6 0.1\n4e-6 0.1\n")
    assert subprocess.run(command, capture_output=True, cwd=ROOT).returncode == 1
    time, voltage = decay(20e-6)
    (tmp_path / "settle.txt").write_text("".join(f"{t:.6e} {v:.6e}\n" for t, v in zip(time, voltage)))
    done = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0
    assert float(done.stdout.split("=")[1]) == pytest.approx(1e6 * 20e-6 * np.log(0.2 / 15e-3), rel=0.01)
