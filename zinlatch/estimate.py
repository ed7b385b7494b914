#----------------------------------------------------------------------
# estimate.py   hand estimates of the amplifier's figures
#----------------------------------------------------------------------

from . import sizes as sizing

# oxide capacitance of the 1.8 V devices, from toxe = 4.148 nm
OXIDE_F_PER_UM2 = 3.9 * 8.854e-12 / 4.148e-9 * 1e-12


def load_energy(load_farad, vdd):
    """One output rises each decision, so one load is charged from the supply."""
    return load_farad * vdd ** 2


def enable_capacitance(sizes):
    """Intrinsic gate capacitance on the enable: the tail and every precharge switch, overlaps left out."""
    area = sum(sizes[role]["w"] * sizes[role]["l"] for name, role, drain, gate, *_ in sizing.devices(sizes) if gate == "clk")
    return OXIDE_F_PER_UM2 * area


def enable_energy(sizes, vdd):
    return enable_capacitance(sizes) * vdd ** 2
