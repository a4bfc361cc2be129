import pytest

from horlux import spice
from horlux.noise import BOLTZMANN, kelvin

FOUR_KT = 4 * BOLTZMANN * kelvin(27.0)


def noise_and_resistance(circuit, name):
    deck = f"""{name}
.temp 27
{circuit}
Iin 0 a DC 0 AC 1
.control
set num_threads=1
op
ac lin 1 1e6 1e6
let resistance = real(v(a))
echo "resistance = $&resistance"
noise v(a) Iin lin 2 1e6 2e6
setplot previous
let density = onoise_spectrum[0]^2
echo "density = $&density"
.endc
.end
"""
    found = spice.figures(spice.run(deck, name=f"{name}.sp"), ["resistance", "density"])
    return found["resistance"][-1], found["density"][-1]


def test_rppd_gives_4kt_r():
    resistance, density = noise_and_resistance(
        ".lib cornerRES.lib res_typ\nXR1 a 0 0 rppd w=1u l=10u b=0", "rppd_noise")
    assert 1.5e3 < resistance < 5e3
    assert density == pytest.approx(FOUR_KT * resistance, rel=0.03)


def test_hv_nmos_switch_on_is_positive_thermal_noise():
    resistance, density = noise_and_resistance(
        ".lib cornerMOShv.lib mos_tt\n"
        "XM1 a gate source 0 sg13_hv_nmos w=20u l=0.45u ng=4\n"
        "Vgate gate 0 3.3\nVsource source 0 0.85", "switch_noise")
    assert 5 < resistance < 500
    assert density > 0
    assert density == pytest.approx(FOUR_KT * resistance, rel=0.1)
