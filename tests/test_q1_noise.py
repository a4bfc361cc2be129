import pytest

from horlux import noise


@pytest.fixture(scope="module")
def table():
    return noise.parameter_table()


def test_kit_parameters_at_the_planned_current(table):
    chosen = next(p for p in table if p.collector_current == pytest.approx(0.7e-3, rel=0.01))
    assert 300 < chosen.beta < 2000
    assert chosen.base_current == pytest.approx(0.7e-3 / chosen.beta, rel=0.02)
    assert 5e-15 < chosen.c_pi < 20e-15
    assert 1e-15 < chosen.c_mu < 8e-15
    assert 20 < chosen.base_resistance < 200


def test_optimum_and_chosen_current(table):
    best, best_noise, at = noise.optimum(table)
    assert 0.3e-3 < best < 1.0e-3
    chosen = noise.input_noise_rms(at(0.7e-3))
    assert best_noise <= chosen < 1.02 * best_noise
    assert noise.estimate(at(best)) == pytest.approx(best, rel=0.15)
    assert noise.input_noise_rms(at(0.2e-3)) > best_noise
    assert noise.input_noise_rms(at(2e-3)) > best_noise


def test_noise_sweep_on_transistors_matches(table):
    _, _, at = noise.optimum(table)
    measured = noise.sweep()
    assert len(measured) == 12
    for current, figure in measured:
        analytic = noise.input_noise_rms(at(current), photodiode_resistance=noise.PHOTODIODE_RESISTANCE)
        assert figure == pytest.approx(analytic, rel=0.06)


def test_unknown_corner_and_current_fail():
    with pytest.raises(ValueError, match="unknown corner"):
        noise.device_parameters(0.7e-3, corner="slow")
    with pytest.raises(ValueError, match="out of range"):
        noise.device_parameters(0.0)
