import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from horlux import tester
from horlux.records import RecordError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
LEVEL_TIME = 320e-9
START = 400e-9
MARK_LEAD = 0.3e-9
BENCH_LEVEL_TIME = 16e-9

# Above out_rms_mv of the noise bench at tt (the differential output noise from 100 kHz to 20 GHz,
# 1.20 mV on the extracted core), so the case is the harder one.
OUTPUT_NOISE = 1.40e-3
NOISE_CORNER = 2e9


def one_pole(t, f3db):
    return np.where(t > 0, 1 - np.exp(-2 * math.pi * f3db * np.clip(t, 0, None)), 0.0)


def butterworth(t, f3db):
    omega = 2 * math.pi * f3db
    zeta = 1 / math.sqrt(2)
    damped = omega * math.sqrt(1 - zeta ** 2)
    tc = np.clip(t, 0, None)
    value = 1 - np.exp(-zeta * omega * tc) * (np.cos(damped * tc) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(damped * tc))
    return np.where(t > 0, value, 0.0)


def sequence(first, second, repeats=4, level_time=LEVEL_TIME):
    """Pulse currents in the controller's order: off, first, off, second, repeated."""
    schedule = []
    for repeat in range(repeats):
        base = START + 4 * repeat * level_time
        schedule += [(base, first), (base + level_time, 0.0),
                     (base + 2 * level_time, second), (base + 3 * level_time, 0.0)]
    return schedule


def output_noise(time, rms, seed):
    """Gaussian noise of the given rms, shaped by a two-pole Butterworth low-pass at NOISE_CORNER."""
    rng = np.random.default_rng(seed)
    step = 5e-12
    grid = np.arange(time[0], time[-1] + step, step)
    spectrum = np.fft.rfft(rng.standard_normal(grid.size))
    frequency = np.fft.rfftfreq(grid.size, step)
    shaped = np.fft.irfft(spectrum / np.sqrt(1 + (frequency / NOISE_CORNER) ** 4), grid.size)
    return np.interp(time, grid, shaped * rms / np.std(shaped))


def record(schedule, transimpedance, response, f3db, droop=5e-6, injection=2e-3, seed=1,
           rising_lead=MARK_LEAD, falling_lead=MARK_LEAD, noise=0.0, level_time=LEVEL_TIME):
    """Output and TEST_MARK; a rising current reaches the output rising_lead after its mark, a falling one falling_lead."""
    rng = np.random.default_rng(seed)
    end = schedule[-1][0] + level_time
    steps = rng.uniform(5e-12, 15e-12, int(end / 5e-12))
    time = np.cumsum(steps)
    time = time[time < end]
    voltage = np.full(time.shape, 0.013)
    mark = np.zeros(time.shape)
    current = 0.0
    for edge_time, after in schedule:
        delta = after - current
        since = time - (edge_time + (rising_lead if delta > 0 else falling_lead))
        voltage += transimpedance * delta * response(since, f3db) * np.exp(-np.clip(since, 0, None) / droop)
        voltage += math.copysign(injection, delta) * np.exp(-np.clip(since, 0, None) / 50e-12) * (since > 0)
        level = 1.2 if after else 0.0
        mark = np.where(time >= edge_time, level, mark)
        current = after
    if noise:
        voltage += output_noise(time, noise, seed + 1)
    return time, voltage, mark


def write_wrdata(path, time, *vectors):
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns), fmt="%.9e")


@pytest.mark.parametrize("response, f3db", [(one_pole, 700e6), (butterworth, 800e6)])
def test_known_transimpedance_and_bandwidth(response, f3db):
    schedule = sequence(10e-6, 20e-6)
    time, voltage, mark = record(schedule, 3162.0, response, f3db)
    edges = tester.mark_edges(time, mark, 10e-6, 20e-6, pulses=8)
    result = tester.measure(time, voltage, edges, 10e-6, 20e-6, settle=60e-9, width=120e-9, guard=5e-9)
    assert result.transimpedance == pytest.approx(3162.0, rel=0.005)
    assert result.bandwidth == pytest.approx(f3db, rel=0.03)


def test_levels_in_both_orders():
    forward = record(sequence(10e-6, 20e-6), 316.0, one_pole, 900e6)
    reverse = record(sequence(20e-6, 10e-6), 316.0, one_pole, 900e6)
    first = tester.measure(forward[0], forward[1], tester.mark_edges(forward[0], forward[2], 10e-6, 20e-6))
    second = tester.measure(reverse[0], reverse[1], tester.mark_edges(reverse[0], reverse[2], 20e-6, 10e-6))
    assert first.transimpedance == pytest.approx(316.0, rel=0.005)
    assert second.transimpedance == pytest.approx(316.0, rel=0.005)
    assert first.bandwidth == pytest.approx(900e6, rel=0.03)
    assert second.bandwidth == pytest.approx(900e6, rel=0.03)


def test_schedule_input_and_sign():
    schedule = sequence(50e-6, 100e-6)
    time, voltage, _ = record(schedule, -316.0, one_pole, 700e6)
    shifted = [(edge_time + MARK_LEAD, current) for edge_time, current in schedule]
    result = tester.measure(time, voltage, tester.schedule_edges(shifted))
    assert result.transimpedance == pytest.approx(-316.0, rel=0.005)
    assert result.bandwidth == pytest.approx(700e6, rel=0.03)


def test_wrong_levels_change_the_figure():
    time, voltage, mark = record(sequence(10e-6, 20e-6), 3162.0, one_pole, 700e6)
    doubled = tester.measure(time, voltage, tester.mark_edges(time, mark, 20e-6, 40e-6))
    swapped = tester.measure(time, voltage, tester.mark_edges(time, mark, 20e-6, 10e-6))
    assert doubled.transimpedance == pytest.approx(1581.0, rel=0.005)
    assert swapped.transimpedance == pytest.approx(-3162.0, rel=0.005)


def test_truncated_record_fails():
    time, voltage, mark = record(sequence(10e-6, 20e-6), 3162.0, one_pole, 700e6)
    keep = time < START + 14.5 * LEVEL_TIME
    with pytest.raises(RecordError, match="TEST_MARK ends high"):
        tester.mark_edges(time[keep], mark[keep], 10e-6, 20e-6)
    edges = tester.mark_edges(time, mark, 10e-6, 20e-6)
    keep = time < edges[-1].time + 0.3 * LEVEL_TIME
    with pytest.raises(RecordError, match="truncated"):
        tester.measure(time[keep], voltage[keep], edges)


def test_truncated_file_fails():
    with pytest.raises(RecordError, match="truncated"):
        read_wrdata(CASES / "tm_truncated.txt", 2)


@pytest.mark.parametrize("content, message", [
    ("", "empty"),
    ("0 1 0 0\n1e-9 1 1e-9 0\nabc def ghi jkl\n2e-9 1 2e-9 0\n3e-9 1 3e-9 0\n", "not numeric"),
    ("0 1 0 0\n1e-9 nan 1e-9 0\n2e-9 1 2e-9 0\n3e-9 1 3e-9 0\n", "nan"),
    ("0 1 0 0\n2e-9 1 2e-9 0\n1e-9 1 1e-9 0\n3e-9 1 3e-9 0\n", "monotonically"),
    ("0 1\n1e-9 1\n2e-9 1\n3e-9 1\n", "expected 2"),
])
def test_garbled_files_fail(tmp_path, content, message):
    path = tmp_path / "tm.txt"
    path.write_text(content)
    with pytest.raises(RecordError, match=message):
        read_wrdata(path, 2)


def test_flat_mark_fails():
    time, voltage, mark = record(sequence(10e-6, 20e-6), 3162.0, one_pole, 700e6)
    with pytest.raises(RecordError, match="never toggles"):
        tester.mark_edges(time, np.zeros_like(mark), 10e-6, 20e-6)


def test_command_line(tmp_path):
    time, voltage, mark = record(sequence(10e-6, 20e-6), 3162.0, one_pole, 700e6)
    step = slice(None, None, 4)
    write_wrdata(tmp_path / "tm_high.txt", time[step], voltage[step], mark[step])
    command = [sys.executable, "-m", "horlux.tester", "--range", "high", "--levels", "10e-6", "20e-6"]
    environment = {"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["z_high_ohm"]) == pytest.approx(3162.0, rel=0.005)
    assert float(figures["bw_high_mhz"]) == pytest.approx(700.0, rel=0.03)

    (tmp_path / "tm_high.txt").write_text((CASES / "tm_truncated.txt").read_text())
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode != 0 and "truncated" in result.stderr
    result = subprocess.run(command[:-3] + ["--levels", "10e-6", "20e-6", "--dir", str(tmp_path / "none")],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode != 0 and "does not exist" in result.stderr


def write_reference(path, magnitudes):
    frequency = np.linspace(9e6, 11e6, len(magnitudes))
    path.write_text("".join(f"{f:.6e} {m:.6e}\n" for f, m in zip(frequency, magnitudes)))


def test_reference_is_the_mean_midband_magnitude(tmp_path):
    write_reference(tmp_path / "zpd.txt", [3160.0, 3161.0, 3162.0, 3161.0, 3160.0])
    assert tester.photodiode_reference(tmp_path / "zpd.txt") == pytest.approx(3160.8)


def test_reference_refuses_a_sloping_or_garbled_record(tmp_path):
    write_reference(tmp_path / "slope.txt", [3000.0, 3100.0, 3200.0, 3300.0, 3400.0])
    with pytest.raises(RecordError):
        tester.photodiode_reference(tmp_path / "slope.txt")
    (tmp_path / "garbled.txt").write_text("9e6 3160\n9.5e6 x\n1e7 3160\n1.05e7 3160\n1.1e7 3160\n")
    with pytest.raises(RecordError):
        tester.photodiode_reference(tmp_path / "garbled.txt")
    with pytest.raises(RecordError):
        tester.photodiode_reference(tmp_path / "missing.txt")


def test_error_figure_has_the_sign_of_the_test_mode_excess(tmp_path):
    time = np.arange(0, START + 17 * LEVEL_TIME, 10e-12)
    current = np.zeros_like(time)
    mark = np.zeros_like(time)
    for start, level in sequence(10e-6, 20e-6):
        current[time >= start] = level
        mark[time >= start + MARK_LEAD] = 1.0 if level else 0.0
    voltage = 3200.0 * current
    (tmp_path / "tm_high.txt").write_text("".join(f"{t:.6e} {v:.6e} {m:.1f}\n" for t, v, m in zip(time, voltage, mark)))
    write_reference(tmp_path / "zpd.txt", [3100.0] * 5)
    done = subprocess.run([sys.executable, "-m", "horlux.tester", "--range", "high", "--levels", "10e-6", "20e-6",
                           "--reference", "zpd.txt", "--dir", str(tmp_path)], capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.split("\n") if " = " in line)
    assert float(figures["err_high_pct"]) == pytest.approx(100 * (3200 / 3100 - 1), abs=0.05)


def test_unresolved_bandwidth_is_said_and_the_transimpedance_kept(tmp_path):
    schedule = sequence(10e-6, 20e-6)
    time, voltage, mark = record(schedule, 3162.0, one_pole, 700e6)
    edges = tester.mark_edges(time, mark, 10e-6, 20e-6, pulses=8)
    result = tester.measure(time, voltage, edges, 10e-6, 20e-6, settle=1e-9, width=2e-9, guard=0.1e-9)
    assert result.bandwidth is None
    assert "3 dB" in result.bandwidth_problem
    resolved = tester.measure(time, voltage, edges, 10e-6, 20e-6, settle=60e-9, width=120e-9, guard=5e-9)
    assert resolved.bandwidth == pytest.approx(700e6, rel=0.03)


@pytest.mark.parametrize("rising, falling", [(0.3e-9, 0.8e-9), (0.8e-9, 0.3e-9)])
@pytest.mark.parametrize("response", [one_pole, butterworth])
def test_rising_and_falling_latencies_differ(response, rising, falling):
    time, voltage, mark = record(sequence(10e-6, 20e-6), 3162.0, response, 1.5e9,
                                 rising_lead=rising, falling_lead=falling)
    result = tester.measure(time, voltage, tester.mark_edges(time, mark, 10e-6, 20e-6))
    assert result.transimpedance == pytest.approx(3162.0, rel=0.005)
    assert result.bandwidth == pytest.approx(1.5e9, rel=0.03)


@pytest.mark.parametrize("rising, falling", [(0.9e-9, 1.4e-9), (1.4e-9, 0.9e-9)])
def test_latencies_differ_at_the_bench_schedule(rising, falling):
    schedule = sequence(10e-6, 20e-6, repeats=2, level_time=BENCH_LEVEL_TIME)
    time, voltage, mark = record(schedule, 3162.0, butterworth, 1.5e9, rising_lead=rising, falling_lead=falling,
                                 level_time=BENCH_LEVEL_TIME)
    edges = tester.mark_edges(time, mark, 10e-6, 20e-6, pulses=4)
    result = tester.measure(time, voltage, edges, 10e-6, 20e-6, settle=4e-9, width=10e-9)
    assert result.transimpedance == pytest.approx(3162.0, rel=0.005)
    assert result.bandwidth == pytest.approx(1.5e9, rel=0.03)


def test_output_noise_at_the_controller_schedule():
    time, voltage, mark = record(sequence(10e-6, 20e-6), 3162.0, butterworth, 1.5e9,
                                 rising_lead=0.3e-9, falling_lead=0.8e-9, noise=OUTPUT_NOISE)
    assert np.std(output_noise(time, OUTPUT_NOISE, 2)) == pytest.approx(OUTPUT_NOISE, rel=0.01)
    result = tester.measure(time, voltage, tester.mark_edges(time, mark, 10e-6, 20e-6, pulses=8))
    assert result.transimpedance == pytest.approx(3162.0, rel=0.01)
    assert result.bandwidth == pytest.approx(1.5e9, rel=0.1)


def test_a_direction_without_both_levels_gives_no_bandwidth():
    schedule = []
    for repeat in range(4):
        base = START + 3 * repeat * LEVEL_TIME
        schedule += [(base, 10e-6), (base + LEVEL_TIME, 20e-6), (base + 2 * LEVEL_TIME, 0.0)]
    time, voltage, _ = record(schedule, 3162.0, one_pole, 700e6)
    shifted = [(edge_time + MARK_LEAD, current) for edge_time, current in schedule]
    result = tester.measure(time, voltage, tester.schedule_edges(shifted), 10e-6, 20e-6)
    assert result.bandwidth is None
    assert "both levels" in result.bandwidth_problem


@pytest.mark.parametrize("damping, ratio", [(1 / math.sqrt(2), 1.0), (1.0, 0.6436), (0.5, 1.2720)])
def test_two_pole_bandwidth(damping, ratio):
    omega = 2 * math.pi * 1e9
    assert tester.two_pole_bandwidth(omega, damping) == pytest.approx(ratio * 1e9, rel=1e-3)
    time = np.linspace(0, 20e-9, 20001)
    assert tester.two_pole_step(time, omega, damping)[-1] == pytest.approx(1.0, abs=1e-6)


def write_bench_record(folder, rising, falling):
    schedule = sequence(10e-6, 20e-6, repeats=2, level_time=BENCH_LEVEL_TIME)
    time, voltage, mark = record(schedule, 3162.0, butterworth, 1.5e9, rising_lead=rising, falling_lead=falling,
                                 level_time=BENCH_LEVEL_TIME)
    write_wrdata(folder / "tm_high.txt", time, voltage, mark)


def bandwidth_error(folder, reference):
    (folder / "bw_pd_high.txt").write_text(reference)
    command = [sys.executable, "-m", "horlux.tester", "--range", "high", "--levels", "10e-6", "20e-6",
               "--pulses", "4", "--settle", "4e-9", "--width", "10e-9", "--bandwidth-reference", "bw_pd_high.txt",
               "--dir", str(folder)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


@pytest.mark.parametrize("reference", [1500.0, 1875.0, 1250.0])
def test_bandwidth_error_against_the_photodiode(tmp_path, reference):
    write_bench_record(tmp_path, 0.9e-9, 1.4e-9)
    done = bandwidth_error(tmp_path, f"{reference}\n")
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    measured = reference * (1 + float(figures["bw_high_error_pct"]) / 100)
    assert measured == pytest.approx(1500.0, rel=0.03)


@pytest.mark.parametrize("reference, message", [(None, "missing"), ("", "0 fields"), ("1.5 GHz\n", "2 fields"),
                                                ("abc\n", "not a number"), ("-1500\n", "not a bandwidth")])
def test_bandwidth_reference_refuses_a_missing_or_garbled_file(tmp_path, reference, message):
    write_bench_record(tmp_path, 0.9e-9, 1.4e-9)
    if reference is None:
        command = [sys.executable, "-m", "horlux.tester", "--range", "high", "--levels", "10e-6", "20e-6",
                   "--pulses", "4", "--settle", "4e-9", "--width", "10e-9", "--bandwidth-reference", "none.txt",
                   "--dir", str(tmp_path)]
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    else:
        done = bandwidth_error(tmp_path, reference)
    assert done.returncode != 0 and message in done.stderr


def test_bandwidth_error_fails_without_a_step_bandwidth(tmp_path):
    write_bench_record(tmp_path, 0.9e-9, 1.4e-9)
    (tmp_path / "bw_pd_high.txt").write_text("1500\n")
    command = [sys.executable, "-m", "horlux.tester", "--range", "high", "--levels", "10e-6", "20e-6",
               "--pulses", "4", "--settle", "1e-9", "--width", "2e-9", "--bandwidth-reference", "bw_pd_high.txt",
               "--dir", str(tmp_path)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0 and "no step bandwidth" in done.stderr


def run_with_reference_steps(folder, sequence_name, reference_name):
    command = [sys.executable, "-m", "horlux.tester", "--range", "system", "--levels", "50e-6", "100e-6",
               "--file", sequence_name, "--reference-steps", reference_name, "--settle", "40e-9",
               "--width", "200e-9", "--dir", str(folder)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


@pytest.mark.parametrize("test_ohm, reference_ohm", [(316.0, 300.0), (300.0, 316.0)])
def test_error_against_photodiode_steps(tmp_path, test_ohm, reference_ohm):
    schedule = sequence(50e-6, 100e-6)
    for name, transimpedance, seed in (("sequence.txt", test_ohm, 3), ("reference.txt", reference_ohm, 4)):
        time, voltage, mark = record(schedule, transimpedance, one_pole, 900e6, seed=seed)
        step = slice(None, None, 4)
        write_wrdata(tmp_path / name, time[step], voltage[step], mark[step])
    done = run_with_reference_steps(tmp_path, "sequence.txt", "reference.txt")
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert float(figures["z_system_reference_ohm"]) == pytest.approx(reference_ohm, rel=0.005)
    assert float(figures["err_system_pct"]) == pytest.approx(100 * (test_ohm / reference_ohm - 1), abs=0.3)


def test_reference_steps_refuse_a_missing_or_garbled_file(tmp_path):
    time, voltage, mark = record(sequence(50e-6, 100e-6), 316.0, one_pole, 900e6)
    step = slice(None, None, 4)
    write_wrdata(tmp_path / "sequence.txt", time[step], voltage[step], mark[step])
    done = run_with_reference_steps(tmp_path, "sequence.txt", "reference.txt")
    assert done.returncode != 0 and "missing" in done.stderr
    (tmp_path / "reference.txt").write_text((CASES / "tm_truncated.txt").read_text())
    done = run_with_reference_steps(tmp_path, "sequence.txt", "reference.txt")
    assert done.returncode != 0 and "truncated" in done.stderr
