#----------------------------------------------------------------------
# noise.py   thermal noise of resistors, capacitors and channels
#----------------------------------------------------------------------

import math
import numbers

import numpy as np
from scipy.integrate import quad

BOLTZMANN          = 1.380649e-23                # J/K, exact in SI
ZERO_CELSIUS       = 273.15                      # K
LONG_CHANNEL_GAMMA = 2.0 / 3.0

# quad sweep of a gain callable
DECADES            = np.logspace(-3, 15, 19)     # Hz
QUAD_TOLERANCE     = 1e-4                        # relative


#----------------------------------------------------------------------
# argument checks
#----------------------------------------------------------------------

def _real(name, value):
    if isinstance(value, (bool, np.bool_, str)) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a real number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value!r}")
    return value


def _positive(name, value):
    value = _real(name, value)
    if value <= 0:
        raise ValueError(f"{name} must be positive, got {value!r}")
    return value


#----------------------------------------------------------------------
# temperature
#----------------------------------------------------------------------

def kelvin(celsius):
    temperature = _real("celsius", celsius) + ZERO_CELSIUS
    if temperature <= 0:
        raise ValueError(f"celsius must be above absolute zero, got {celsius!r}")
    return temperature


#----------------------------------------------------------------------
# resistor and capacitor
#----------------------------------------------------------------------

def resistor_voltage_density(resistance, temperature):
    """4kTR in V^2/Hz."""
    return 4 * BOLTZMANN * _positive("temperature", temperature) * _positive("resistance", resistance)


def resistor_current_density(resistance, temperature):
    """4kT/R in A^2/Hz."""
    return 4 * BOLTZMANN * _positive("temperature", temperature) / _positive("resistance", resistance)


def capacitor_variance(capacitance, temperature):
    """kT/C in V^2."""
    return BOLTZMANN * _positive("temperature", temperature) / _positive("capacitance", capacitance)


def open_circuit_voltage(resistance, bandwidth, temperature):
    """rms voltage sqrt(4kTRB) of an unloaded resistor."""
    return math.sqrt(resistor_voltage_density(resistance, temperature) * _positive("bandwidth", bandwidth))


def matched_load_voltage(resistance, bandwidth, temperature):
    """rms voltage across a noiseless load equal to the resistor."""
    return open_circuit_voltage(resistance, bandwidth, temperature) / 2


#----------------------------------------------------------------------
# available power
#----------------------------------------------------------------------

def available_power(bandwidth, temperature):
    """kTB in W."""
    return BOLTZMANN * _positive("temperature", temperature) * _positive("bandwidth", bandwidth)


def available_power_dbm(bandwidth, temperature):
    return 10 * math.log10(available_power(bandwidth, temperature) / 1e-3)


#----------------------------------------------------------------------
# channel noise
#----------------------------------------------------------------------

def channel_current_density(gm, temperature, gamma=LONG_CHANNEL_GAMMA):
    """4kT gamma gm in A^2/Hz at the drain."""
    return 4 * BOLTZMANN * _positive("temperature", temperature) * _positive("gamma", gamma) * _positive("gm", gm)


def channel_voltage_density(gm, temperature, gamma=LONG_CHANNEL_GAMMA):
    """4kT gamma / gm in V^2/Hz at the gate."""
    return channel_current_density(gm, temperature, gamma) / _positive("gm", gm) ** 2


#----------------------------------------------------------------------
# noise bandwidth
#----------------------------------------------------------------------

def single_pole_noise_bandwidth(corner):
    """pi/2 times the 3 dB frequency."""
    return math.pi / 2 * _positive("corner", corner)


def noise_bandwidth(gain, frequency=None, g0=None):
    """(1/G0) times the integral of the power gain from 0 Hz up.

    gain is either a callable G(f) or an array sampled at frequency (Hz).
    G0 defaults to the gain at 0 Hz.
    """
    if g0 is not None:
        g0 = _positive("g0", g0)

    if callable(gain):
        if frequency is not None:
            raise ValueError("frequency must be left out when gain is a callable")
        area = _integral_of_callable(gain)
        if g0 is None:
            g0 = _sample(gain, 0.0)
    else:
        if frequency is None:
            raise ValueError("frequency is needed when gain is sampled")
        gain, frequency = _samples(gain, frequency)
        area = float(np.trapezoid(gain, frequency))
        if g0 is None:
            if frequency[0] != 0:
                raise ValueError(f"g0 must be given when frequency starts above 0 Hz ({frequency[0]:g})")
            g0 = float(gain[0])

    if area <= 0:
        raise ValueError("gain integrates to zero")
    if g0 == 0:
        raise ValueError("g0 must be given when the gain at 0 Hz is 0")
    return area / g0


def _sample(gain, f):
    try:
        value = float(gain(f))
    except (TypeError, ValueError, ArithmeticError) as error:
        raise ValueError(f"gain at {f:g} Hz is not a number ({error})") from None
    if not math.isfinite(value) or value < 0:
        raise ValueError(f"gain at {f:g} Hz is {value!r}, not a finite value of at least 0")
    return value


def _integral_of_callable(gain):
    # Split at every decade and map everything above the last one onto (0, 1].
    # A single quad over (0, inf) works on a 1 Hz scale and gives up on a pole at 1 MHz or above.
    top = DECADES[-1]
    below = quad(lambda f: _sample(gain, f), 0.0, top, points=DECADES[:-1], limit=1000, full_output=1)
    above = quad(lambda t: _sample(gain, top / t) * top / t ** 2, 0.0, 1.0, limit=200, full_output=1)

    area = below[0] + above[0]
    error = below[1] + above[1]
    messages = [part[3].splitlines()[0] for part in (below, above) if len(part) > 3]
    if messages or not math.isfinite(area) or error > QUAD_TOLERANCE * abs(area):
        reason = messages[0] if messages else f"error estimate {error:.3g} against integral {area:.3g}"
        raise ValueError(f"gain: integral does not converge ({reason})")
    return area


def _samples(gain, frequency):
    gain = _array("gain", gain)
    frequency = _array("frequency", frequency)
    if len(gain) != len(frequency):
        raise ValueError(f"gain has {len(gain)} samples, frequency has {len(frequency)}")

    if np.any(gain < 0):
        index = int(np.argmax(gain < 0))
        raise ValueError(f"gain sample {index} is negative ({gain[index]:g})")
    if frequency[0] < 0:
        raise ValueError(f"frequency starts below 0 Hz ({frequency[0]:g})")
    steps = np.diff(frequency)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0)) + 1
        raise ValueError(f"frequency must rise strictly, sample {index} is {frequency[index]:g} after {frequency[index - 1]:g}")
    return gain, frequency


def _array(name, values):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be an array of numbers") from None
    if values.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {values.shape}")
    if len(values) < 2:
        raise ValueError(f"{name} needs at least two samples, got {len(values)}")
    if not np.all(np.isfinite(values)):
        index = int(np.argmax(~np.isfinite(values)))
        raise ValueError(f"{name} sample {index} is not finite ({values[index]})")
    return values
