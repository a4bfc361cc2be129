import math

import numpy as np
from scipy import optimize

from horlux import spectrum
from horlux.noise import PHOTODIODE_CAPACITANCE, PHOTODIODE_RESISTANCE, integrate
from horlux.records import RecordError, read_wrdata

THD_LIMIT = -30.0
HARMONICS = 7


def read_response(path):
    """Frequency and complex transimpedance from a wrdata file of magnitude and phase in radians."""
    frequency, (magnitude, phase) = read_wrdata(path, 2)
    if np.any(frequency <= 0) or np.any(magnitude <= 0):
        raise RecordError(f"{path}: a frequency or a magnitude is not positive")
    return frequency, magnitude * np.exp(1j * phase)


def read_density(path):
    """Frequency and input noise current density in A/sqrt(Hz) from a wrdata file of inoise_spectrum."""
    frequency, (density,) = read_wrdata(path, 1)
    if np.any(frequency <= 0) or np.any(density < 0):
        raise RecordError(f"{path}: a frequency is not positive or a density is negative")
    return frequency, density


def value_at(frequency, values, at):
    """Values interpolated at one frequency, on a logarithmic frequency scale."""
    if not frequency[0] <= at <= frequency[-1]:
        raise RecordError(f"{at:.4g} Hz lies outside the record, {frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    position = np.log(at)
    return np.interp(position, np.log(frequency), np.real(values)) + 1j * np.interp(
        position, np.log(frequency), np.imag(values))


def midband(frequency, response, at=10e6):
    """Transimpedance magnitude at mid-band, refused unless the output rises with the photocurrent there."""
    value = value_at(frequency, response, at)
    if abs(np.angle(value)) > math.radians(30):
        raise RecordError(f"the phase at {at:.4g} Hz is {math.degrees(np.angle(value)):.1f} deg, so the output "
                          f"does not rise with the photocurrent")
    return float(abs(value))


def bandwidth(frequency, magnitude, reference):
    """Last frequency at which the magnitude falls through reference/sqrt(2), on log scales."""
    level = np.log(np.asarray(magnitude) / reference) + 0.5 * math.log(2)
    above = np.flatnonzero(level >= 0)
    if above.size == 0 or above[-1] == len(level) - 1:
        raise RecordError("the response does not fall 3 dB below its reference within the record")
    k = above[-1]
    fraction = level[k] / (level[k] - level[k + 1])
    return float(frequency[k] * (frequency[k + 1] / frequency[k]) ** fraction)


def photodiode_division(frequency, input_resistance):
    """Share of the bench photodiode's current that reaches an input of the given resistance."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    return 1 / (1 + s * PHOTODIODE_CAPACITANCE * (PHOTODIODE_RESISTANCE + input_resistance))


def two_pole(frequency, f0, q):
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    w0 = 2 * math.pi * f0
    return w0 * w0 / (s * s + s * w0 / q + w0 * w0)


def model_response(frequency, z, f0, q, input_resistance):
    """The model's transimpedance from the bench photodiode."""
    return z * photodiode_division(frequency, input_resistance) * two_pole(frequency, f0, q)


def fit_poles(frequency, response, z, stop, input_resistance, start=10e6):
    """Natural frequency and quality factor of the two poles that fit the response from start to stop.

    The response is divided by z and by the model's own photodiode division,
    so the model in the bench's photodiode gives it back. The fit is a least
    squares of the complex logarithm, so magnitude in nepers and phase in
    radians weigh alike.
    """
    frequency = np.asarray(frequency, dtype=float)
    inside = (frequency >= start) & (frequency <= stop)
    if np.count_nonzero(inside) < 8:
        raise RecordError(f"fewer than eight points from {start:.4g} to {stop:.4g} Hz")
    target = np.asarray(response)[inside] / (z * photodiode_division(frequency[inside], input_resistance))

    def residual(parameters):
        ratio = np.log(target / two_pole(frequency[inside], math.exp(parameters[0]), math.exp(parameters[1])))
        return np.concatenate([ratio.real, ratio.imag])

    guess = [math.log(0.6 * stop), math.log(0.7)]
    solution = optimize.least_squares(residual, guess, bounds=([math.log(0.05 * stop), math.log(0.1)],
                                                              [math.log(20 * stop), math.log(10.0)]))
    if not solution.success:
        raise RecordError(f"the pole fit did not converge ({solution.message})")
    f0, q = math.exp(solution.x[0]), math.exp(solution.x[1])
    if not (0.06 * stop < f0 < 19 * stop and 0.11 < q < 9):
        raise RecordError(f"the pole fit ran to its bound (f0 {f0:.4g} Hz, q {q:.3g})")
    return f0, q


def band_power(frequency, density, band, reach=1.1):
    """Integral of the squared density over the band.

    A sweep by decades seldom lands on the band's edges, so the record may
    stop short of an edge by up to the factor reach, and its end interval's
    power law is carried to the edge.
    """
    frequency, squared = band_record(frequency, density, band, reach)
    return integrate(frequency, squared)


def band_record(frequency, density, band, reach=1.1):
    """Frequency and squared density cut or carried to exactly the band's edges."""
    frequency = np.asarray(frequency, dtype=float)
    squared = np.asarray(density, dtype=float) ** 2
    low, high = band
    if frequency.size < 4 or frequency[0] > low * reach or frequency[-1] < high / reach:
        raise RecordError(f"the noise record spans {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, "
                          f"short of the band {low:.4g} to {high:.4g} Hz")
    if np.any(squared <= 0):
        raise RecordError("the noise record holds a density that is not positive")
    inside = (frequency > low) & (frequency < high)
    if np.count_nonzero(inside) < 2:
        raise RecordError("the noise record holds fewer than two points inside the band")
    logs = np.log(frequency), np.log(squared)

    def at(edge, first, second):
        slope = (logs[1][second] - logs[1][first]) / (logs[0][second] - logs[0][first])
        return math.exp(logs[1][first] + slope * (math.log(edge) - logs[0][first]))

    k = int(np.searchsorted(frequency, low))
    start = at(low, max(k - 1, 0), max(k - 1, 0) + 1)
    k = int(np.searchsorted(frequency, high))
    stop = at(high, min(k, frequency.size - 1) - 1, min(k, frequency.size - 1))
    return (np.concatenate([[low], frequency[inside], [high]]),
            np.concatenate([[start], squared[inside], [stop]]))


def fit_noise(frequency, density, band, points=2000):
    """i_white and i_f2 of the density i_white^2 + (i_f2 f)^2 fitted to a record that spans the band.

    The fit keeps the record's power over the band exactly, so the model's
    integrated noise is the transistors', and chooses the share of the rising
    term by the least squares of the relative density error, uniform in
    frequency. The DC loop's low-frequency noise, which the form cannot
    follow, then raises the white term instead of bending the rising one.
    """
    frequency, squared_record = band_record(frequency, density, band)
    power = integrate(frequency, squared_record)
    low, high = band
    first = high - low
    third = (high ** 3 - low ** 3) / 3

    grid = np.linspace(low, high, points)
    squared = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(squared_record)))
    constant = (power / first) / squared - 1
    slope = (grid * grid - third / first) / squared
    rising = -float(np.dot(constant, slope) / np.dot(slope, slope))
    rising = min(max(rising, 0.0), power / third)
    white = (power - rising * third) / first
    return math.sqrt(max(white, 0.0)), math.sqrt(rising)


def noise_power(i_white, i_f2, band):
    low, high = band
    return i_white ** 2 * (high - low) + i_f2 ** 2 * (high ** 3 - low ** 3) / 3


def tanh_harmonics(drive, count=HARMONICS, points=1024):
    """Amplitudes of harmonics 1..count of tanh(drive sin(theta))."""
    theta = 2 * math.pi * np.arange(points) / points
    spectrum_ = np.fft.rfft(np.tanh(drive * np.sin(theta))) * 2 / points
    return np.abs(spectrum_[1:count + 1])


def thd_db(amplitudes):
    amplitudes = np.asarray(amplitudes, dtype=float)
    if amplitudes[0] <= 0:
        raise RecordError("no fundamental")
    distortion = math.sqrt(float(np.sum(amplitudes[1:] ** 2)))
    if distortion <= 0:
        raise RecordError("harmonics are exactly zero")
    return 20 * math.log10(distortion / amplitudes[0])


def tanh_drive_at(limit=THD_LIMIT, count=HARMONICS):
    """Drive x at which tanh(x sin(theta)) reaches the THD limit."""
    return optimize.brentq(lambda drive: thd_db(tanh_harmonics(drive, count)) - limit, 1e-3, 10, xtol=1e-9)


def sweep_levels(time, voltage, schedule, frequency, count=HARMONICS):
    """Harmonic amplitudes of each level of a stepped sine record.

    schedule is [(start, stop, input amplitude), ...]. Each level is read
    over the last whole period before its stop.
    """
    levels = []
    for start, stop, amplitude in schedule:
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 16 or time[inside][-1] < stop - 0.02 / frequency:
            raise RecordError(f"the record does not cover the level from {start:.4g} to {stop:.4g} s (truncated)")
        levels.append((amplitude, spectrum.harmonics(time[inside], voltage[inside], frequency, 1, count)))
    return levels


def largest_input(amplitudes, thd, limit=THD_LIMIT):
    """Input amplitude at which the THD first reaches the limit as the amplitude rises.

    Levels may come in any order. The crossing is interpolated linearly in dB
    over the logarithm of the amplitude between the two levels around it.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    thd = np.asarray(thd, dtype=float)
    if amplitudes.size < 2 or amplitudes.shape != thd.shape:
        raise RecordError("need two levels or more, each with its THD")
    if np.any(amplitudes <= 0) or len(set(amplitudes)) != amplitudes.size:
        raise RecordError("level amplitudes must be positive and distinct")
    order = np.argsort(amplitudes)
    amplitudes, thd = amplitudes[order], thd[order]
    over = np.flatnonzero(thd >= limit)
    if over.size == 0:
        raise RecordError(f"the THD stays below {limit} dBc up to {amplitudes[-1]:.4g}, the sweep is too small")
    k = over[0]
    if k == 0:
        raise RecordError(f"the THD is {thd[0]:.1f} dBc at the smallest level {amplitudes[0]:.4g}, "
                          f"above {limit} dBc, the sweep starts too high")
    fraction = (limit - thd[k - 1]) / (thd[k] - thd[k - 1])
    return float(amplitudes[k - 1] * (amplitudes[k] / amplitudes[k - 1]) ** fraction)


def saturation(gain, largest, limit=THD_LIMIT, count=HARMONICS):
    """V_sat of V_sat tanh(gain I / V_sat) that reaches the THD limit at the input amplitude largest."""
    if gain <= 0 or largest <= 0:
        raise RecordError("gain and input amplitude must be positive")
    return gain * largest / tanh_drive_at(limit, count)


def injector_gain(test_transimpedance, photodiode_transimpedance):
    """Ratio of the injector's unit current to its nominal value, from the test-mode and photodiode transimpedances."""
    if not (photodiode_transimpedance > 0 and math.isfinite(test_transimpedance)):
        raise RecordError("transimpedances must be finite and the photodiode's positive")
    gain = test_transimpedance / photodiode_transimpedance
    if gain <= 0:
        raise RecordError(f"the test-mode step has the wrong sign (gain {gain:.3g})")
    return gain


def level_difference_db(value, reference):
    """Ratio in dB of one magnitude to another."""
    if not (value > 0 and reference > 0 and math.isfinite(value) and math.isfinite(reference)):
        raise RecordError(f"magnitudes must be positive and finite ({value}, {reference})")
    return 20 * math.log10(value / reference)


def largest_deviation(values):
    """The value farthest from zero, with its sign."""
    values = list(values)
    if not values or not all(math.isfinite(value) for value in values):
        raise RecordError("no finite values to compare")
    return max(values, key=abs)


def bounded_input(largest_peak, bound_peak):
    """The smaller of a -30 dBc input and the peak that the light range allows."""
    if not (largest_peak > 0 and bound_peak > 0):
        raise RecordError("input and bound must be positive")
    return min(largest_peak, bound_peak)


def dynamic_range_db(largest_peak, noise_rms):
    """Ratio in dB of a sine's rms input, from its peak, to an rms noise current."""
    if largest_peak <= 0 or noise_rms <= 0:
        raise RecordError("input and noise must be positive")
    return 20 * math.log10(largest_peak / math.sqrt(2) / noise_rms)
