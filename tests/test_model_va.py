import math
import shutil
import subprocess
from pathlib import Path

import pytest

from horlux import spice

ROOT = Path(__file__).resolve().parent.parent
LOGIC = 1.2


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    compiler = shutil.which("openvaf")
    assert compiler, "openvaf is not installed, so the model cannot be compiled"
    target = tmp_path_factory.mktemp("model") / "horlux.osdi"
    subprocess.run([compiler, str(ROOT / "model" / "horlux.va"), "-o", str(target)], check=True,
                   capture_output=True)
    return target


def run(osdi, parameters, analyses, lo=0, inj_on=0, unit1=0, unit2=0, source="dc 0 ac 1", name="model"):
    deck = f"""{name}
.model probe horlux {parameters}
NFRONT IN OUTP OUTN LO INJ_ON UNIT1 UNIT2 probe
IPD 0 IN {source}
VLO LO 0 {lo * LOGIC}
VINJ INJ_ON 0 {inj_on * LOGIC}
VU1 UNIT1 0 {unit1 * LOGIC}
VU2 UNIT2 0 {unit2 * LOGIC}
.control
pre_osdi {osdi}
set num_threads=1
{analyses}
.endc
.end
"""
    return spice.run(deck, name=f"{name}.sp")


def density_at(osdi, parameters, frequency, lo):
    analyses = f"""noise v(outp,outn) ipd lin 2 {frequency:g} {2 * frequency:g}
setplot previous
let density = inoise_spectrum[0]
print density
"""
    return spice.figures(run(osdi, parameters, analyses, lo=lo, name=f"noise_{lo}_{frequency:g}"),
                         ["density"])["density"][-1]


@pytest.mark.parametrize("lo, white, rising", [(0, 3e-12, 2e-20), (1, 9e-12, 5e-21)])
@pytest.mark.parametrize("frequency", [1e6, 300e6, 3e9])
def test_noise_density_is_white_plus_rising(osdi, lo, white, rising, frequency):
    parameters = "i_white=3e-12 i_f2=2e-20 i_white_low=9e-12 i_f2_low=5e-21"
    expected = math.sqrt(white ** 2 + (rising * frequency) ** 2)
    assert density_at(osdi, parameters, frequency, lo) == pytest.approx(expected, rel=2e-3)


def test_low_range_noise_defaults_to_the_high_range(osdi):
    assert density_at(osdi, "i_white=4e-12 i_f2=0", 1e6, 1) == pytest.approx(4e-12, rel=1e-3)


def response(osdi, parameters, frequency, lo=0):
    analyses = f"""ac lin 1 {frequency:g} {frequency:g}
let magnitude = mag(v(outp,outn))
let phase = ph(v(outp,outn))
print magnitude phase
"""
    found = spice.figures(run(osdi, parameters, analyses, lo=lo, name=f"ac_{lo}_{frequency:g}"),
                          ["magnitude", "phase"])
    return found["magnitude"][-1], found["phase"][-1]


@pytest.mark.parametrize("lo, z, f0, q", [(0, 1000.0, 2e9, 0.7), (1, 100.0, 3e9, 1.2)])
def test_transimpedance_and_poles(osdi, lo, z, f0, q):
    parameters = "z_high=1000 f0_high=2e9 q_high=0.7 z_low=100 f0_low=3e9 q_low=1.2"
    magnitude, phase = response(osdi, parameters, 1e6, lo)
    assert magnitude == pytest.approx(z, rel=1e-4)
    assert abs(phase) < 1e-3
    magnitude, phase = response(osdi, parameters, f0, lo)
    assert magnitude == pytest.approx(z * q, rel=2e-3)
    assert phase == pytest.approx(-math.pi / 2, abs=2e-3)


def operating_point(osdi, parameters, **pins):
    analyses = """op
let out = v(outp) - v(outn)
let common = (v(outp) + v(outn)) / 2
print out common
"""
    found = spice.figures(run(osdi, parameters, analyses, name="op", **pins), ["out", "common"])
    return found["out"][-1], found["common"][-1]


@pytest.mark.parametrize("current, lo", [(1e-3, 0), (-1e-3, 0), (5e-3, 1)])
def test_tanh_saturation(osdi, current, lo):
    parameters = "z_high=1000 z_low=100 vsat_high=0.4 vsat_low=0.3 v_cm=3.1"
    out, common = operating_point(osdi, parameters, source=f"dc {current:g}", lo=lo)
    z, saturation = (1000.0, 0.4) if lo == 0 else (100.0, 0.3)
    assert out == pytest.approx(saturation * math.tanh(z * current / saturation), rel=1e-4)
    assert common == pytest.approx(3.1, abs=1e-6)


@pytest.mark.parametrize("lo, unit2, expected", [(0, 0, 1000 * 1.05 * 10e-6), (0, 1, 1000 * 1.05 * 20e-6),
                                                 (1, 1, 100 * 1.05 * 100e-6)])
def test_injector_steps_the_output_up(osdi, lo, unit2, expected):
    parameters = "z_high=1000 z_low=100 vsat_high=10 vsat_low=10 inj_gain=1.05"
    out, _ = operating_point(osdi, parameters, lo=lo, inj_on=1, unit1=1, unit2=unit2)
    assert out == pytest.approx(expected, rel=1e-4)
    out, _ = operating_point(osdi, parameters, lo=lo, inj_on=0, unit1=1, unit2=unit2)
    assert abs(out) < 1e-9


def test_low_range_injector_gain_of_its_own(osdi):
    parameters = "z_low=100 vsat_low=10 inj_gain=1.05 inj_gain_low=0.97"
    out, _ = operating_point(osdi, parameters, lo=1, inj_on=1, unit1=1)
    assert out == pytest.approx(100 * 0.97 * 50e-6, rel=1e-4)
