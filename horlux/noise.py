import argparse
import math
import re
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import constants, interpolate, optimize

from horlux import spice
from horlux.records import RecordError, print_figure

BOLTZMANN = constants.k
CHARGE = constants.e

CORNERS = {
    "tt": ("typ", 27.0),
    "ss_cold": ("wcs", -40.0),
    "ss_hot": ("wcs", 85.0),
    "ff_cold": ("bcs", -40.0),
    "ff_hot": ("bcs", 85.0),
}

BAND = (100e3, 600e6)
FEEDBACK_RESISTOR = 2.5e3
PHOTODIODE_CAPACITANCE = 300e-15
PHOTODIODE_RESISTANCE = 50.0
WIRE_CAPACITANCE = 30e-15
CHOSEN_CURRENT = 0.7e-3
SWEEP_CURRENTS = (0.2e-3, 0.25e-3, 0.3e-3, 0.4e-3, 0.5e-3, 0.6e-3, 0.7e-3, 0.85e-3,
                  1.0e-3, 1.25e-3, 1.6e-3, 2.0e-3)
SWEEP_DECK = Path(__file__).resolve().parent.parent / "benches" / "q1_noise_sweep.sp"


def kelvin(celsius):
    return celsius + constants.zero_Celsius


def thermal_voltage(temp=300.0):
    return BOLTZMANN * temp / CHARGE


def thermal_voltage_density(resistance, temp=300.0):
    return 4 * BOLTZMANN * temp * resistance


def thermal_current_density(resistance, temp=300.0):
    return 4 * BOLTZMANN * temp / resistance


def shot_density(current):
    return 2 * CHARGE * abs(current)


def integrate(frequency, density):
    """Integrate a sampled spectral density over frequency.

    Each interval is taken as a power law between its end points, which is
    exact for the flat, f^2 and f^-2 parts of a noise spectrum on a log grid.
    Intervals that start at zero frequency or touch a zero density fall back
    to the trapezoid rule. A negative density is refused, because it means a
    broken noise model rather than a small figure.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise ValueError("frequency and density must be equal 1-D arrays of two points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise ValueError("spectrum holds nan or inf")
    if np.any(np.diff(frequency) <= 0) or frequency[0] < 0:
        raise ValueError("frequency must rise strictly from zero or above")
    if np.any(density < 0):
        raise ValueError(f"negative noise density at {frequency[np.argmax(density < 0)]:.4g} Hz")

    f0, f1 = frequency[:-1], frequency[1:]
    s0, s1 = density[:-1], density[1:]
    total = 0.5 * (s0 + s1) * (f1 - f0)
    power = (f0 > 0) & (s0 > 0) & (s1 > 0)
    ratio = f1[power] / f0[power]
    slope = np.log(s1[power] / s0[power]) / np.log(ratio)
    exponent = slope + 1
    flat = np.abs(exponent) < 1e-9
    safe = np.where(flat, 1.0, exponent)
    law = np.where(flat, s0[power] * f0[power] * np.log(ratio),
                   s0[power] * f0[power] * (ratio ** safe - 1) / safe)
    total[power] = law
    return float(np.sum(total))


def rc_noise_voltage(resistance, capacitance, temp=300.0, points_per_decade=40):
    """Mean-square noise voltage across a resistor loaded by a capacitor, integrated numerically."""
    pole = 1 / (2 * math.pi * resistance * capacitance)
    frequency = np.logspace(math.log10(pole) - 5, math.log10(pole) + 6, 11 * points_per_decade + 1)
    density = thermal_voltage_density(resistance, temp) / (1 + (frequency / pole) ** 2)
    return integrate(frequency, density)


@dataclass
class CommonEmitter:
    """Common-emitter stage with source resistance, as in the textbook noise analysis."""

    collector_current: float
    beta: float
    base_resistance: float
    source_resistance: float
    c_pi: float
    load_resistance: float
    temp: float = 300.0

    @property
    def gm(self):
        return self.collector_current / thermal_voltage(self.temp)

    @property
    def r_pi(self):
        return self.beta / self.gm

    @property
    def pole_hz(self):
        series = self.source_resistance + self.base_resistance
        parallel = self.r_pi * series / (self.r_pi + series)
        return 1 / (2 * math.pi * parallel * self.c_pi)

    @property
    def gain(self):
        series = self.source_resistance + self.base_resistance
        return self.gm * self.load_resistance * self.r_pi / (self.r_pi + series)

    def output_density(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        series = self.source_resistance + self.base_resistance
        base_current = self.collector_current / self.beta
        input_part = thermal_voltage_density(series, self.temp) + series ** 2 * shot_density(base_current)
        load_part = self.load_resistance ** 2 * (
            thermal_current_density(self.load_resistance, self.temp) + shot_density(self.collector_current))
        return self.gain ** 2 * input_part / (1 + (frequency / self.pole_hz) ** 2) + load_part

    def input_noise_rms(self, bandwidth, points=2001):
        """Output noise integrated over the band, referred to the input by the mid-band gain."""
        frequency = np.linspace(0, bandwidth, points)
        return math.sqrt(integrate(frequency, self.output_density(frequency)) / self.gain ** 2)


@dataclass
class DeviceParameters:
    collector_current: float
    base_current: float
    beta: float
    gm: float
    c_pi: float
    c_mu: float
    base_resistance: float
    temp: float

    @property
    def voltage_density(self):
        return thermal_voltage_density(self.base_resistance + 1 / (2 * self.gm), self.temp)


def corner_settings(corner="tt", hbt=None, temp=None):
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner}; known: {', '.join(CORNERS)}")
    corner_hbt, corner_temp = CORNERS[corner]
    return hbt or corner_hbt, corner_temp if temp is None else temp


def device_parameters(collector_current, corner="tt", hbt=None, temp=None, emitters=2,
                      collector_voltage=0.85, folder=None):
    """Operating-point parameters of an npn13G2 from ngspice.

    The collector is held at collector_voltage, and a DC sweep of the base
    finds the base voltage that gives collector_current, because a bias loop
    around the self-heating model fails to converge at 85 C. I_B, beta and g_m are the
    model's own operating-point values. C_pi + C_mu and C_mu come from the
    input admittances at 1 GHz, above the self-heating pole that inflates the
    apparent capacitance below 100 MHz. r_b is taken from .noise as the
    voltage-generator density over 4kT less 1/(2 g_m), so it holds the noise of
    the emitter and collector resistances as well as that of the base.
    """
    if not 1e-6 <= collector_current <= 20e-3:
        raise ValueError(f"collector current {collector_current} A is out of range")
    hbt, temp = corner_settings(corner, hbt, temp)
    base_guess = 0.83 + 0.026 * math.log(collector_current / 0.7e-3) - 1.6e-3 * (temp - 27)
    deck = f"""npn13G2 operating point
.lib cornerHBT.lib hbt_{hbt}
.temp {temp}
XQ1 c b 0 0 npn13G2 Nx={emitters}
Vc c 0 DC {collector_voltage} AC 0
Vb b 0 DC {base_guess:.4f} AC 1
Hsense sense 0 Vc 1000
.control
set num_threads=1
dc Vb {base_guess - 0.25:.4f} {base_guess + 0.2:.4f} 0.5m
meas dc base_voltage find v(b) when i(vc)={-collector_current}
alter Vb dc = $&base_voltage
op
let ic = @q.xq1.qnpn13g2[ic]
let ib = @q.xq1.qnpn13g2[ib]
let gm = @q.xq1.qnpn13g2[gm]
let beta = @q.xq1.qnpn13g2[beta]
echo "ic = $&ic"
echo "ib = $&ib"
echo "gm = $&gm"
echo "beta = $&beta"
ac lin 1 1e9 1e9
let cin = imag(-i(vb))/(2*pi*1e9)
echo "c_in = $&cin"
alter @vb[acmag] = 0
alter @vc[acmag] = 1
ac lin 1 1e9 1e9
let cmu = imag(i(vb))/(2*pi*1e9)
echo "c_mu = $&cmu"
alter @vb[acmag] = 1
alter @vc[acmag] = 0
noise v(sense) Vb lin 2 200e6 400e6
setplot previous
let vn2 = inoise_spectrum[0]^2
echo "vn2 = $&vn2"
.endc
.end
"""
    log = spice.run(deck, folder, "q1_op.sp")
    values = {name: found[-1] for name, found in
              spice.figures(log, ["ic", "ib", "gm", "beta", "c_in", "c_mu", "vn2"]).items()}
    if abs(values["ic"] / collector_current - 1) > 0.01:
        raise spice.SimulationError(f"base sweep missed: I_C {values['ic']:.4g} A against {collector_current:.4g} A")
    temp_k = kelvin(temp)
    c_mu = values["c_mu"]
    c_pi = values["c_in"] - c_mu
    base_resistance = values["vn2"] / (4 * BOLTZMANN * temp_k) - 1 / (2 * values["gm"])
    parameters = DeviceParameters(values["ic"], values["ib"], values["beta"], values["gm"],
                                  c_pi, c_mu, base_resistance, temp_k)
    if min(c_pi, c_mu, base_resistance, values["ib"], values["gm"]) <= 0:
        raise spice.SimulationError(f"implausible device parameters {parameters}")
    return parameters


def input_noise_density(frequency, parameters, feedback_resistance=FEEDBACK_RESISTOR,
                        external_capacitance=PHOTODIODE_CAPACITANCE + WIRE_CAPACITANCE,
                        photodiode_resistance=0.0):
    """Input noise current density of the shunt-feedback stage in A^2/Hz.

    The voltage generator 4kT(r_b + 1/(2 g_m)) drives the whole input
    capacitance, so it becomes a current rising as w^2 C_T^2. The photodiode's
    series resistance, when given, adds its own 4kT R_pd w^2 C_pd^2.
    """
    p = parameters
    omega = 2 * math.pi * np.asarray(frequency, dtype=float)
    c_total = external_capacitance + p.c_pi + p.c_mu
    density = (thermal_current_density(feedback_resistance, p.temp) + shot_density(p.base_current)
               + p.voltage_density * (omega * c_total) ** 2)
    if photodiode_resistance:
        density = density + thermal_voltage_density(photodiode_resistance, p.temp) * (
            omega * PHOTODIODE_CAPACITANCE) ** 2
    return density


def input_noise_rms(parameters, band=BAND, points_per_decade=40, **options):
    decades = math.log10(band[1] / band[0])
    frequency = np.logspace(math.log10(band[0]), math.log10(band[1]), int(decades * points_per_decade) + 1)
    return math.sqrt(integrate(frequency, input_noise_density(frequency, parameters, **options)))


def parameter_table(currents=SWEEP_CURRENTS, **corner):
    return [device_parameters(current, **corner) for current in currents]


def optimum(table, **options):
    """Collector current of least integrated input noise, from kit parameters interpolated in log I_C."""
    currents = np.array([p.collector_current for p in table])
    if currents.size < 4 or np.any(np.diff(currents) <= 0):
        raise ValueError("need four or more rising collector currents")
    fields = ("base_current", "beta", "gm", "c_pi", "c_mu", "base_resistance")
    splines = {name: interpolate.CubicSpline(np.log(currents), [getattr(p, name) for p in table])
               for name in fields}
    temp = table[0].temp

    def at(current):
        values = {name: float(spline(math.log(current))) for name, spline in splines.items()}
        return DeviceParameters(current, temp=temp, **values)

    def cost(log_current):
        return input_noise_rms(at(math.exp(log_current)), **options)

    result = optimize.minimize_scalar(cost, bounds=(math.log(currents[0]), math.log(currents[-1])),
                                      method="bounded", options={"xatol": 1e-4})
    best = math.exp(result.x)
    if best <= currents[0] * 1.01 or best >= currents[-1] * 0.99:
        raise ValueError(f"noise optimum {best:.3g} A sits at the edge of the swept range")
    return best, result.fun, at


def estimate(parameters, band=BAND, external_capacitance=PHOTODIODE_CAPACITANCE + WIRE_CAPACITANCE):
    """Closed form I_C = V_T 2 pi C_T B sqrt(beta/3), with r_b left out."""
    c_total = external_capacitance + parameters.c_pi + parameters.c_mu
    return (thermal_voltage(parameters.temp) * 2 * math.pi * c_total * band[1]
            * math.sqrt(parameters.beta / 3))


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * scale.get(match.group(2) or "", 1.0)


def sweep(corner="tt", hbt=None, temp=None, folder=None, deck=SWEEP_DECK):
    """Run the .noise sweep deck and return [(I_C, integrated input noise in A rms)]."""
    hbt, temp = corner_settings(corner, hbt, temp)
    if not Path(deck).is_file():
        raise FileNotFoundError(f"sweep deck {deck} is missing")
    text = Path(deck).read_text()
    text, libs = re.subn(r"(?m)^\.lib cornerHBT\.lib hbt_\w+", f".lib cornerHBT.lib hbt_{hbt}", text)
    text, temps = re.subn(r"(?m)^\.temp .*$", f".temp {temp}", text)
    if libs != 1 or temps != 1:
        raise ValueError(f"{deck} needs exactly one cornerHBT .lib line and one .temp line")
    folder = Path(folder) if folder else Path(tempfile.mkdtemp(prefix="horlux_q1_"))
    log = spice.run(text, folder, "q1_noise_sweep.sp")
    names = re.findall(r"^q1_noise_file = (\S+)", log, re.MULTILINE)
    if not names:
        raise spice.SimulationError("the sweep deck wrote no spectrum")

    results = []
    for name in names:
        current = spice_number(name.removeprefix("q1_noise_"))
        table = np.loadtxt(folder / name, ndmin=2)
        if table.shape[1] != 2 or table.shape[0] < 10:
            raise RecordError(f"{name}: expected frequency and inoise_spectrum columns")
        frequency, spectrum = table[:, 0], table[:, 1]
        results.append((current, math.sqrt(integrate(frequency, spectrum ** 2))))
    return sorted(results)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m horlux.noise")
    parser.add_argument("command", choices=["optimum", "sweep"])
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--hbt", choices=["typ", "wcs", "bcs"], help="bipolar corner, overrides the corner's")
    parser.add_argument("--temp", type=float, help="temperature in C, overrides the corner's")
    parser.add_argument("--dir", help="run folder for the ngspice decks")
    args = parser.parse_args(argv)
    corner = {"corner": args.corner, "hbt": args.hbt, "temp": args.temp}
    try:
        table = parameter_table(SWEEP_CURRENTS, folder=args.dir, **corner)
        best, best_noise, at = optimum(table)
        chosen = at(CHOSEN_CURRENT)
        if args.command == "optimum":
            print_figure("ic_opt_ma", best * 1e3)
            print_figure("in_rms_opt_na", best_noise * 1e9)
            print_figure("in_rms_chosen_na", input_noise_rms(chosen) * 1e9)
            print_figure("ic_estimate_ma", estimate(at(best)) * 1e3)
            print_figure("beta_chosen", chosen.beta)
            print_figure("rb_chosen_ohm", chosen.base_resistance)
            print_figure("cpi_chosen_ff", chosen.c_pi * 1e15)
            print_figure("cmu_chosen_ff", chosen.c_mu * 1e15)
        else:
            measured = sweep(folder=args.dir, **corner)
            print(f"{'ic_ma':>8} {'sweep_na':>9} {'analytic_na':>12} {'with_pd_na':>11}")
            for current, noise in measured:
                parameters = at(current)
                print(f"{current * 1e3:8.3f} {noise * 1e9:9.2f} {input_noise_rms(parameters) * 1e9:12.2f} "
                      f"{input_noise_rms(parameters, photodiode_resistance=PHOTODIODE_RESISTANCE) * 1e9:11.2f}")
            currents = [current for current, _ in measured]
            sweep_best = currents[int(np.argmin([noise for _, noise in measured]))]
            print_figure("ic_opt_sweep_ma", sweep_best * 1e3)
    except (spice.SimulationError, RecordError, ValueError, FileNotFoundError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
