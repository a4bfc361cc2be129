import math

import numpy as np
import pytest

from horlux import noise

ROOM = 300.0
BOLTZMANN_REFERENCE = 1.38e-23


# Noise in Electronic Circuits, section 2.2 (Thermal Noise), example
def test_thermal_noise_of_1k():
    assert noise.thermal_voltage_density(1e3, ROOM) == pytest.approx(16.6e-18, rel=0.005)
    assert noise.thermal_current_density(1e3, ROOM) == pytest.approx(16.6e-24, rel=0.005)


# Noise in Electronic Circuits, section 2.1 (Shot Noise), example
def test_shot_noise_of_1ma():
    assert noise.shot_density(1e-3) == pytest.approx(3.2e-22, rel=0.005)
    assert noise.shot_density(-1e-3) == pytest.approx(3.2e-22, rel=0.005)


# Physical Origin of Electrical Noise, example of the noise of an RC circuit
@pytest.mark.parametrize("resistance, capacitance", [(1e3, 1e-12), (50e3, 1e-12), (1e3, 300e-15)])
def test_rc_integrates_to_kt_over_c(resistance, capacitance):
    expected = BOLTZMANN_REFERENCE * ROOM / capacitance
    assert noise.rc_noise_voltage(resistance, capacitance, ROOM) == pytest.approx(expected, rel=0.002)


def test_integrate_known_laws():
    frequency = np.logspace(0, 6, 61)
    assert noise.integrate(frequency, np.full(61, 2.0)) == pytest.approx(2.0 * (1e6 - 1), rel=1e-9)
    assert noise.integrate(frequency, frequency ** 2) == pytest.approx((1e18 - 1) / 3, rel=1e-9)
    assert noise.integrate(frequency, 1 / frequency) == pytest.approx(math.log(1e6), rel=1e-9)


@pytest.mark.parametrize("frequency, density, message", [
    ([1.0, 2.0, 3.0], [1.0, -1e-20, 1.0], "negative"),
    ([1.0, 3.0, 2.0], [1.0, 1.0, 1.0], "rise"),
    ([1.0, 2.0, 3.0], [1.0, float("nan"), 1.0], "nan"),
    ([1.0], [1.0], "two points"),
    ([1.0, 2.0, 3.0], [1.0, 1.0], "equal"),
])
def test_integrate_refuses_bad_spectra(frequency, density, message):
    with pytest.raises(ValueError, match=message):
        noise.integrate(frequency, density)


def common_emitter():
    return noise.CommonEmitter(collector_current=100e-6, beta=100, base_resistance=200,
                               source_resistance=500, c_pi=10e-12, load_resistance=5e3, temp=ROOM)


# Noise in Electronic Circuits, sections 4.2 and 4.3, example of a common-emitter stage
def test_common_emitter_pole_and_gain():
    stage = common_emitter()
    assert stage.pole_hz == pytest.approx(23.3e6, rel=0.005)
    assert stage.gain == pytest.approx(18.7, rel=0.01)


def test_common_emitter_output_spectrum():
    stage = common_emitter()
    low, high = stage.output_density([0.0, 1e12])
    assert high == pytest.approx(0.88e-15, rel=0.01)
    assert low - high == pytest.approx(4.13e-15, rel=0.01)


def test_common_emitter_input_noise_over_1mhz():
    stage = common_emitter()
    assert stage.input_noise_rms(1e6) == pytest.approx(3.78e-6, rel=0.01)
    without_source = noise.CommonEmitter(100e-6, 100, 200, 0.0, 10e-12, 5e3, ROOM)
    assert without_source.input_noise_rms(1e6) < 0.8 * stage.input_noise_rms(1e6)
