import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from horlux import eye
from horlux.records import RecordError

ROOT = Path(__file__).resolve().parent.parent
BIT = 1e-9
LATENCY = 0.35e-9


def prbs7(count):
    state, bits = 0x7F, []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return np.array(bits)


def half_sine_record(bits, heights, step=10e-12, tail=2.0):
    time = np.arange(0, (len(bits) + tail) * BIT, step)
    voltage = np.zeros_like(time)
    for k, (bit, height) in enumerate(zip(bits, heights)):
        phase = (time - k * BIT - LATENCY) / BIT
        inside = (phase >= 0) & (phase < 1)
        voltage[inside] = (2 * bit - 1) * height * np.sin(np.pi * phase[inside])
    return time, voltage


def test_prbs7_period_and_balance():
    bits = prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64


@pytest.mark.parametrize("small_bit", [0, 1])
def test_known_least_value(small_bit):
    bits = prbs7(127)
    heights = np.full(bits.size, 0.050)
    position = int(np.flatnonzero(bits == small_bit)[40])
    heights[position] = 0.023
    time, voltage = half_sine_record(bits, heights)
    least, delay = eye.eye_opening(time, voltage, bits, BIT, 0.0)
    assert least == pytest.approx(0.023, rel=0.002)
    assert delay == pytest.approx(LATENCY + 0.5 * BIT, abs=0.02 * BIT)


def nrz_record(bits, amplitude=0.05, tau=0.15e-9, step=10e-12):
    time = np.arange(0, (len(bits) + 2) * BIT, step)
    voltage = np.zeros_like(time)
    level = -amplitude
    for k, bit in enumerate(bits):
        target = (2 * bit - 1) * amplitude
        since = time - k * BIT - LATENCY
        voltage += np.where(since > 0, (target - level) * (1 - np.exp(-np.clip(since, 0, None) / tau)), 0.0)
        level = target
    return time, voltage - amplitude


@pytest.mark.parametrize("flip", [False, True])
def test_wrong_sign_closes_the_eye(flip):
    bits = prbs7(127)
    time, voltage = nrz_record(bits)
    opened, _ = eye.eye_opening(time, voltage, bits, BIT, 0.0)
    assert opened > 0.045
    reference = bits.copy()
    if flip:
        runs = [k for k in range(1, bits.size - 1) if bits[k - 1] == bits[k] == bits[k + 1]]
        reference[runs[len(runs) // 2]] ^= 1
        closed, _ = eye.eye_opening(time, voltage, reference, BIT, 0.0)
    else:
        closed, _ = eye.eye_opening(time, -voltage, reference, BIT, 0.0)
    assert closed < -0.02


def test_bits_from_photocurrent_and_skip():
    bits = prbs7(127)
    heights = np.full(bits.size, 0.040)
    heights[3] = 0.005
    time, voltage = half_sine_record(bits, heights)
    current = 20e-6 + 10e-6 * (2 * np.interp(time, (np.arange(bits.size) + 0.5) * BIT, bits) - 1)
    found = eye.bits_from_current(time, current, BIT, 0.0)
    assert np.array_equal(found[:bits.size], bits)
    least, _ = eye.eye_opening(time, voltage, found[:bits.size], BIT, 0.0, skip=10 * BIT)
    assert least == pytest.approx(0.040, rel=0.002)


def test_bad_inputs_fail():
    bits = prbs7(127)
    time, voltage = half_sine_record(bits, np.full(bits.size, 0.05))
    with pytest.raises(RecordError, match="truncated"):
        eye.eye_opening(time[:500], voltage[:500], bits, BIT, 0.0, skip=0.0)
    with pytest.raises(RecordError, match="0 and 1"):
        eye.eye_opening(time, voltage, np.array([]), BIT, 0.0)
    with pytest.raises(RecordError, match="no data"):
        eye.bits_from_current(time, np.zeros_like(time), BIT, 0.0)


def test_command_line(tmp_path):
    bits = prbs7(127)
    heights = np.full(bits.size, 0.030)
    time, voltage = half_sine_record(bits, heights, tail=0.9)
    current = 20e-6 + 10e-6 * (2 * bits[np.clip((time // BIT).astype(int), 0, bits.size - 1)] - 1)
    np.savetxt(tmp_path / "eye.txt", np.column_stack([time, voltage, time, current]))
    command = [sys.executable, "-m", "horlux.eye", "--dir", str(tmp_path)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "eye_mv" and float(value) == pytest.approx(30.0, rel=0.005)
    (tmp_path / "eye.txt").write_text("0 0 0\n1 x 1\n")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0


def test_stop_leaves_out_later_bits():
    bits = prbs7(127)
    heights = np.full(bits.size, 0.040)
    heights[100] = 0.005
    time, voltage = half_sine_record(bits, heights)
    current = 20e-6 + 10e-6 * (2 * np.interp(time, (np.arange(bits.size) + 0.5) * BIT, bits) - 1)
    early = eye.bits_from_current(time, current, BIT, 0.0, stop=90 * BIT)
    assert early.size == 90
    assert np.array_equal(early, bits[:90])
    assert eye.eye_opening(time, voltage, early, BIT, 0.0)[0] == pytest.approx(0.040, rel=0.002)
    every = eye.bits_from_current(time, current, BIT, 0.0)
    assert eye.eye_opening(time, voltage, every[:bits.size], BIT, 0.0)[0] == pytest.approx(0.005, rel=0.01)
    with pytest.raises(RecordError, match="stop"):
        eye.bits_from_current(time, current, BIT, 50 * BIT, stop=40 * BIT)
