import math

import numpy as np
import pytest

from horlux import model_fit
from horlux.records import RecordError

BAND = (100e3, 600e6)
INPUT_RESISTANCE = 50.0
SINE = 50e6


def grid(start, stop, per_decade=40):
    """Points of an ngspice 'dec' sweep, which stops at the last point below stop."""
    count = int(math.floor(per_decade * math.log10(stop / start) + 1e-9)) + 1
    return start * 10 ** (np.arange(count) / per_decade)


def real_poles(first, second):
    """f0 and q of two real poles."""
    return math.sqrt(first * second), math.sqrt(first * second) / (first + second)


@pytest.mark.parametrize("f0, q", [(1.3e9, 0.65), (1.17e9, 0.8), real_poles(0.9e9, 3.2e9)])
def test_known_poles_come_back(f0, q):
    frequency = grid(1e6, 10e9)
    response = model_fit.model_response(frequency, 3162.0, f0, q, INPUT_RESISTANCE)
    z = model_fit.midband(frequency, response)
    width = model_fit.bandwidth(frequency, abs(response), z)
    fitted = model_fit.fit_poles(frequency, response, z, 2 * width, INPUT_RESISTANCE)
    assert fitted == pytest.approx((f0, q), rel=1e-3)
    model = model_fit.model_response(frequency, z, *fitted, INPUT_RESISTANCE)
    assert model_fit.bandwidth(frequency, abs(model), z) == pytest.approx(width, rel=2e-3)


def test_midband_and_bandwidth_known():
    frequency = grid(1e6, 10e9)
    response = 1000.0 / (1 + 1j * frequency / 800e6)
    assert model_fit.midband(frequency, response) == pytest.approx(1000.0, rel=1e-3)
    assert model_fit.bandwidth(frequency, abs(response), 1000.0) == pytest.approx(800e6, rel=2e-3)


def test_inverted_output_fails():
    frequency = grid(1e6, 10e9)
    response = -model_fit.model_response(frequency, 3162.0, 1.3e9, 0.65, INPUT_RESISTANCE)
    with pytest.raises(RecordError, match="does not rise"):
        model_fit.midband(frequency, response)


def test_response_that_never_falls_fails():
    frequency = grid(1e6, 1e9)
    with pytest.raises(RecordError, match="3 dB"):
        model_fit.bandwidth(frequency, np.full(frequency.size, 300.0), 300.0)


def noise_record(white, rising, hump=0.0):
    frequency = grid(*BAND)
    squared = white ** 2 + (rising * frequency) ** 2 + hump ** 2 / (1 + (frequency / 2e6) ** 2)
    return frequency, np.sqrt(squared)


@pytest.mark.parametrize("white, rising", [(7e-12, 5e-21), (20e-12, 30e-21), (8e-12, 0.0)])
def test_known_white_and_rising_terms(white, rising):
    fitted_white, fitted_rising = model_fit.fit_noise(*noise_record(white, rising), BAND)
    assert fitted_white == pytest.approx(white, rel=2e-3)
    assert fitted_rising == pytest.approx(rising, rel=1e-2, abs=2e-22)


def test_noise_fit_keeps_the_band_power():
    frequency, density = noise_record(7e-12, 5e-21, hump=60e-12)
    white, rising = model_fit.fit_noise(frequency, density, BAND)
    power = model_fit.band_power(frequency, density, BAND)
    assert model_fit.noise_power(white, rising, BAND) == pytest.approx(power, rel=1e-3)
    assert white > 7.5e-12


def test_band_power_reaches_the_edge():
    frequency, density = noise_record(10e-12, 0.0)
    assert frequency[-1] < 600e6
    assert model_fit.band_power(frequency, density, BAND) == pytest.approx(1e-22 * (600e6 - 100e3), rel=1e-6)


def test_noise_record_short_of_the_band_fails():
    frequency, density = noise_record(7e-12, 5e-21)
    inside = frequency < 300e6
    with pytest.raises(RecordError, match="short of the band"):
        model_fit.fit_noise(frequency[inside], density[inside], BAND)


def tanh_sweep(gain, saturation, levels, step=20e-12, level_time=25e-9):
    """A stepped-sine record through V_sat tanh(gain I / V_sat) and its schedule."""
    time = np.arange(0, level_time * len(levels), step)
    amplitude = np.array(levels)[np.minimum((time // level_time).astype(int), len(levels) - 1)]
    voltage = saturation * np.tanh(gain * amplitude * np.sin(2 * math.pi * SINE * time) / saturation)
    schedule = [((k + 1) * level_time - 1e-9 - 21e-9, (k + 1) * level_time - 1e-9, a) for k, a in enumerate(levels)]
    return time, voltage, schedule


@pytest.mark.parametrize("saturation", [0.3, 0.6])
def test_tanh_with_known_saturation(saturation):
    gain = 3000.0
    levels = [saturation / gain * 0.3 * 1.2 ** k for k in range(9)]
    time, voltage, schedule = tanh_sweep(gain, saturation, levels)
    measured = model_fit.sweep_levels(time, voltage, schedule, SINE)
    amplitudes = [a for a, _ in measured]
    thd = [model_fit.thd_db(h) for _, h in measured]
    largest = model_fit.largest_input(amplitudes, thd)
    assert model_fit.saturation(gain, largest) == pytest.approx(saturation, rel=0.01)
    assert largest * gain / saturation == pytest.approx(model_fit.tanh_drive_at(), rel=0.01)


def test_tanh_drive_at_limit():
    drive = model_fit.tanh_drive_at(-30.0)
    assert model_fit.thd_db(model_fit.tanh_harmonics(drive)) == pytest.approx(-30.0, abs=1e-6)
    assert 0.5 < drive < 0.8


@pytest.mark.parametrize("order", [[0, 1, 2, 3], [3, 2, 1, 0], [2, 0, 3, 1]])
def test_levels_in_any_order(order):
    amplitudes = np.array([1.0, 2.0, 3.0, 4.0])[order]
    thd = np.array([-40.0, -35.0, -20.0, -12.0])[order]
    assert model_fit.largest_input(amplitudes, thd) == pytest.approx(2.0 * 1.5 ** (1 / 3), rel=1e-9)


def test_first_crossing_wins_over_a_later_dip():
    assert model_fit.largest_input([1.0, 2.0, 3.0], [-31.0, -29.0, -33.0]) == pytest.approx(2 ** 0.5, rel=1e-9)
    assert model_fit.largest_input([3.0, 2.0, 1.0], [-33.0, -29.0, -31.0]) == pytest.approx(2 ** 0.5, rel=1e-9)


@pytest.mark.parametrize("thd, message", [([-50.0, -45.0, -40.0], "too small"), ([-25.0, -20.0, -10.0], "too high")])
def test_sweep_that_misses_the_limit_fails(thd, message):
    with pytest.raises(RecordError, match=message):
        model_fit.largest_input([1.0, 2.0, 3.0], thd)


def test_repeated_level_fails():
    with pytest.raises(RecordError, match="distinct"):
        model_fit.largest_input([1.0, 1.0, 3.0], [-40.0, -35.0, -20.0])


def test_truncated_sweep_fails():
    levels = [1e-4 * 1.2 ** k for k in range(5)]
    time, voltage, schedule = tanh_sweep(3000.0, 0.5, levels)
    inside = time < schedule[-1][1] - 5e-9
    with pytest.raises(RecordError, match="truncated"):
        model_fit.sweep_levels(time[inside], voltage[inside], schedule, SINE)


def test_injector_gain():
    assert model_fit.injector_gain(3200.0, 3162.0) == pytest.approx(3200.0 / 3162.0)
    assert model_fit.injector_gain(3162.0, 3200.0) == pytest.approx(3162.0 / 3200.0)
    with pytest.raises(RecordError, match="sign"):
        model_fit.injector_gain(-3162.0, 3162.0)


def test_dynamic_range_takes_the_sine_as_rms():
    assert model_fit.dynamic_range_db(1e-3, 100e-9) == pytest.approx(76.990, abs=1e-3)
    with pytest.raises(RecordError):
        model_fit.dynamic_range_db(1e-3, 0.0)


def test_level_difference_known():
    assert model_fit.level_difference_db(316.2, 356.0) == pytest.approx(-1.0298, abs=1e-4)
    assert model_fit.level_difference_db(356.0, 316.2) == pytest.approx(1.0298, abs=1e-4)
    assert model_fit.level_difference_db(2.0, 1.0) == pytest.approx(6.0206, abs=1e-4)
    for value, reference in ((0.0, 1.0), (1.0, -1.0), (float("nan"), 1.0)):
        with pytest.raises(RecordError):
            model_fit.level_difference_db(value, reference)


@pytest.mark.parametrize("values, worst", [([0.1, -0.15], -0.15), ([-0.15, 0.1], -0.15),
                                           ([0.15, -0.1], 0.15), ([-0.1, 0.15], 0.15)])
def test_largest_deviation_keeps_its_sign_in_either_order(values, worst):
    assert model_fit.largest_deviation(values) == worst


def test_largest_deviation_without_values_fails():
    with pytest.raises(RecordError):
        model_fit.largest_deviation([])
    with pytest.raises(RecordError):
        model_fit.largest_deviation([0.1, float("nan")])


@pytest.mark.parametrize("largest, bound, smaller", [(805e-6, 500e-6, 500e-6), (500e-6, 805e-6, 500e-6),
                                                     (128e-6, 500e-6, 128e-6), (500e-6, 128e-6, 128e-6)])
def test_bounded_input_takes_the_smaller(largest, bound, smaller):
    assert model_fit.bounded_input(largest, bound) == smaller


def test_bounded_input_refuses_a_missing_figure():
    with pytest.raises(RecordError):
        model_fit.bounded_input(0.0, 500e-6)
    with pytest.raises(RecordError):
        model_fit.bounded_input(805e-6, float("nan"))


def test_dynamic_range_bounded_by_the_light_range():
    largest = model_fit.bounded_input(805e-6, 500e-6)
    assert model_fit.dynamic_range_db(largest, 207.7e-9) == pytest.approx(64.62, abs=0.01)
