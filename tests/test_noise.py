#----------------------------------------------------------------------
# test_noise.py   thermal noise figures against hand numbers
#----------------------------------------------------------------------

# Hand figures follow "Noise in Linear and Non-Linear Circuits and Systems"
# (Ulrich L. Rohde), by section heading as given at each test.

import math

import numpy as np
import pytest

from zinlatch import noise

K = 1.380649e-23


# pytest.approx keeps an absolute tolerance of 1e-12 beside rel, so a density
# near 1e-23 would match any value. Every comparison here is relative only.
def approx(expected, rel):
    return pytest.approx(expected, rel=rel, abs=0)


def one_pole(corner):
    return lambda f: 1 / (1 + (f / corner) ** 2)


#----------------------------------------------------------------------
# constants and temperature
#----------------------------------------------------------------------

def test_boltzmann_constant():
    assert noise.BOLTZMANN == 1.380649e-23


def test_celsius_to_kelvin():
    assert noise.kelvin(27) == approx(300.15, rel=1e-12)
    assert noise.kelvin(-273.14) == approx(0.01, rel=1e-6)


#----------------------------------------------------------------------
# available power
#----------------------------------------------------------------------

# "Noise in Linear Circuits, Cont'd.": -174 dBm in 1 Hz at 290 K
def test_minus_174_dbm_in_one_hertz_at_290_k():
    assert abs(noise.available_power_dbm(1.0, 290) - (-174)) < 0.05


# "Available Noise Power and Equivalent Noise Temperature": P = kT df.
# "Noise in 2-Port", Signal-To-Noise Ratio: kT = 4e-21 W/Hz at 290 K.
# The section "Noise in Linear Circuits, Cont'd." prints the same product as 4e-18 W.
def test_available_power_against_hand_figure():
    assert noise.available_power(1.0, 290) == approx(4.0e-21, rel=0.01)
    assert noise.available_power(1e6, 290) == approx(K * 290 * 1e6, rel=1e-12)
    assert noise.available_power_dbm(1e6, 290) == approx(-114, rel=0.05 / 114)


#----------------------------------------------------------------------
# resistor and capacitor
#----------------------------------------------------------------------

# "Noise in Linear Circuits, Cont'd.": 75 ohm, 10 MHz, 290 K.
# The section gives 1.73 uV, the voltage into a matched load, and labels it EMF.
# The open-circuit voltage (the EMF by its own definition) is 3.46 uV.
def test_75_ohm_example():
    open_circuit = noise.open_circuit_voltage(75, 10e6, 290)
    matched = noise.matched_load_voltage(75, 10e6, 290)
    assert abs(open_circuit - 3.46e-6) < 0.01e-6
    assert abs(matched - 1.73e-6) < 0.01e-6
    assert matched == approx(open_circuit / 2, rel=1e-12)


# "Noise in Linear Electronic Components", Resistor: S_v = 4kTR and S_i = 4kT/R
def test_resistor_densities_against_hand_figures():
    assert noise.resistor_voltage_density(1e3, 300) == approx(1.65678e-17, rel=1e-5)
    assert noise.resistor_current_density(1e3, 300) == approx(1.65678e-23, rel=1e-5)
    assert noise.resistor_current_density(4e3, 300) == approx(noise.resistor_voltage_density(4e3, 300) / 4e3 ** 2, rel=1e-12)


# "Noise in Linear Electronic Components", Thermal Noise of a Low pass RC circuit
def test_kt_over_c_does_not_depend_on_r():
    capacitance = 1e-12
    temperature = 300
    assert noise.capacitor_variance(capacitance, temperature) == approx(4.14195e-9, rel=1e-5)

    spectra = {}
    for resistance in (1e3, 1e6):
        white = noise.resistor_voltage_density(resistance, temperature)
        spectrum = lambda f, r=resistance, s=white: s / (1 + (2 * math.pi * f * r * capacitance) ** 2)
        variance = spectrum(0.0) * noise.noise_bandwidth(spectrum)
        assert variance == approx(K * temperature / capacitance, rel=1e-3), resistance
        spectra[resistance] = spectrum

    assert spectra[1e3](0.0) == approx(spectra[1e6](0.0) / 1000, rel=1e-12)
    assert spectra[1e3](1e6) < spectra[1e6](1e6) / 10


#----------------------------------------------------------------------
# noise bandwidth
#----------------------------------------------------------------------

# "Noise in 2-Port", Noise Bandwidth: B_n = (1/G0) times the integral of G(f)
def test_single_pole_closed_form():
    assert noise.single_pole_noise_bandwidth(1e6) == approx(1.5708e6, rel=1e-4)


@pytest.mark.parametrize("corner", [1.0, 1e3, 1e6, 1e9, 1e12])
def test_single_pole_from_callable(corner):
    expected = noise.single_pole_noise_bandwidth(corner)
    assert noise.noise_bandwidth(one_pole(corner)) == approx(expected, rel=1e-6)


def test_single_pole_from_samples():
    corner = 1e6
    frequency = np.concatenate([[0.0], corner * np.logspace(-4, 5, 9001)])
    gain = one_pole(corner)(frequency)
    assert noise.noise_bandwidth(gain, frequency) == approx(noise.single_pole_noise_bandwidth(corner), rel=0.01)


def test_bandwidth_is_normalised_to_g0():
    corner = 1e6
    scaled = lambda f: 4 * one_pole(corner)(f)
    assert noise.noise_bandwidth(scaled) == approx(noise.single_pole_noise_bandwidth(corner), rel=1e-6)
    assert noise.noise_bandwidth(scaled, g0=8) == approx(noise.single_pole_noise_bandwidth(corner) / 2, rel=1e-6)


def test_band_pass_with_given_g0():
    low, ratio = 1e3, 10.0
    band_pass = lambda f: (f / low) ** 2 / (1 + (f / low) ** 2) / (1 + (f / low / ratio) ** 2)
    expected = low * math.pi * ratio ** 2 / (2 * (1 + ratio))
    assert noise.noise_bandwidth(band_pass, g0=1.0) == approx(expected, rel=1e-6)
    with pytest.raises(ValueError, match="g0"):
        noise.noise_bandwidth(band_pass)


#----------------------------------------------------------------------
# channel noise
#----------------------------------------------------------------------

# "Mixer Noise Model": 4kT gamma / gm, gamma = 2/3 for a long channel
def test_channel_current_density_against_hand_figure():
    assert noise.LONG_CHANNEL_GAMMA == approx(2 / 3, rel=1e-15)
    assert noise.channel_current_density(1e-3, 300) == approx(1.1046e-23, rel=1e-4)
    assert noise.channel_current_density(1e-3, 300, gamma=1.0) == approx(1.65678e-23, rel=1e-5)


def test_channel_voltage_density_is_drain_density_over_gm_squared():
    gm = 2.5e-3
    drain = noise.channel_current_density(gm, 300)
    assert noise.channel_voltage_density(gm, 300) == approx(drain / gm ** 2, rel=1e-12)
    assert noise.channel_voltage_density(1e-3, 300) == approx(1.1046e-17, rel=1e-4)


#----------------------------------------------------------------------
# refused arguments
#----------------------------------------------------------------------

SCALARS = [
    ("resistance",  lambda value: noise.resistor_voltage_density(value, 300)),
    ("resistance",  lambda value: noise.resistor_current_density(value, 300)),
    ("capacitance", lambda value: noise.capacitor_variance(value, 300)),
    ("bandwidth",   lambda value: noise.available_power(value, 300)),
    ("bandwidth",   lambda value: noise.open_circuit_voltage(75, value, 300)),
    ("gm",          lambda value: noise.channel_current_density(value, 300)),
    ("gm",          lambda value: noise.channel_voltage_density(value, 300)),
    ("gamma",       lambda value: noise.channel_current_density(1e-3, 300, gamma=value)),
    ("temperature", lambda value: noise.available_power_dbm(1.0, value)),
    ("temperature", lambda value: noise.matched_load_voltage(75, 1.0, value)),
    ("corner",      lambda value: noise.single_pole_noise_bandwidth(value)),
    ("g0",          lambda value: noise.noise_bandwidth(one_pole(1e3), g0=value)),
]


@pytest.mark.parametrize("value", [0.0, -1e-300, -1.0, math.nan, math.inf, "1k", True])
@pytest.mark.parametrize("name, call", SCALARS, ids=[f"{name}-{index}" for index, (name, _) in enumerate(SCALARS)])
def test_bad_scalar_fails(name, call, value):
    with pytest.raises(ValueError, match=name):
        call(value)


@pytest.mark.parametrize("celsius", [-273.15, -300.0, math.nan])
def test_celsius_at_or_below_absolute_zero_fails(celsius):
    with pytest.raises(ValueError, match="celsius"):
        noise.kelvin(celsius)


FREQUENCY = [0.0, 1.0, 2.0, 3.0]
GAIN = [1.0, 0.5, 0.2, 0.1]


@pytest.mark.parametrize("gain, frequency, name", [
    ([1.0, 0.5, -0.2, 0.1],  FREQUENCY,              "gain sample 2 is negative"),
    ([1.0, 0.5, math.nan, 0.1], FREQUENCY,           "gain sample 2 is not finite"),
    (GAIN,                   [0.0, 2.0, 1.0, 3.0],   "frequency must rise"),
    (GAIN,                   [3.0, 2.0, 1.0, 0.0],   "frequency must rise"),
    (GAIN,                   [0.0, 1.0, 1.0, 3.0],   "frequency must rise"),
    (GAIN,                   [-1.0, 1.0, 2.0, 3.0],  "frequency starts below 0"),
    (GAIN,                   [0.5, 1.0, 2.0, 3.0],   "g0 must be given"),
    ([1.0],                  [0.0],                  "gain needs at least two samples"),
    (GAIN,                   FREQUENCY[:3],          "gain has 4 samples, frequency has 3"),
    ([[1.0, 0.5]],           [0.0, 1.0],             "gain must be one-dimensional"),
    (["a", "b"],             [0.0, 1.0],             "gain must be an array"),
    ([0.0, 0.0, 0.0, 0.0],   FREQUENCY,              "gain integrates to zero"),
    (GAIN,                   None,                   "frequency is needed"),
])
def test_bad_samples_fail(gain, frequency, name):
    with pytest.raises(ValueError, match=name):
        noise.noise_bandwidth(gain, frequency)


def test_zero_gain_with_g0_fails():
    with pytest.raises(ValueError, match="gain integrates to zero"):
        noise.noise_bandwidth([0.0, 0.0], [0.0, 1.0], g0=1.0)
    with pytest.raises(ValueError, match="gain integrates to zero"):
        noise.noise_bandwidth(lambda f: 0.0, g0=1.0)


@pytest.mark.parametrize("gain, name", [
    pytest.param(lambda f: 1.0,                      "gain: integral does not converge", id="constant"),
    pytest.param(lambda f: 1 / (1 + f),              "gain: integral does not converge", id="one-over-f"),
    pytest.param(lambda f: 1 / math.sqrt(1 + f * f), "gain: integral does not converge", id="half-pole"),
    pytest.param(lambda f: 1 - f / 1e3,              "gain at .* Hz is -",               id="negative"),
    pytest.param(lambda f: math.nan,                 "gain at .* Hz is nan",             id="nan"),
    pytest.param(lambda f: "x",                      "gain at .* Hz is not a number",    id="text"),
    pytest.param(lambda f: 0.0,                      "gain integrates to zero",          id="zero"),
])
def test_bad_callable_fails(gain, name):
    with pytest.raises(ValueError, match=name):
        noise.noise_bandwidth(gain)


# A pole this far below the 1 mHz first break leaves quad's error estimate above tolerance
def test_microhertz_pole_fails_on_the_error_estimate():
    with pytest.raises(ValueError, match="does not converge .error estimate"):
        noise.noise_bandwidth(one_pole(1e-6))


def test_callable_with_frequency_fails():
    with pytest.raises(ValueError, match="frequency must be left out"):
        noise.noise_bandwidth(one_pole(1e3), FREQUENCY)
