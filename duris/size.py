# ==============================================================================
# size.py  unit count, stub and lines of the SPDT
# ==============================================================================

import math

LIGHT_M_S = 299792458.0


# ------------------------------------------------------------------------------
# Stub and line equations
# ------------------------------------------------------------------------------

def stub_inductance_h(coff_f, frequency_hz):
    """Shunt inductance that resonates coff_f at frequency_hz."""
    if coff_f <= 0 or frequency_hz <= 0:
        raise ValueError(f"no stub resonates {coff_f:g} F at {frequency_hz:g} Hz")
    omega = 2 * math.pi * frequency_hz
    return 1 / (omega ** 2 * coff_f)


def stub_length_m(inductance_h, x_end_ohm, z_ohm, frequency_hz, eps_eff):
    """Shorted stub of impedance z_ohm whose end reactance x_end_ohm is taken off
    the reactance of inductance_h: l = lambda / (2 pi) atan((omega L - X) / Z)."""
    if z_ohm <= 0 or frequency_hz <= 0 or eps_eff < 1:
        raise ValueError(f"no stub of {z_ohm:g} Ohm at {frequency_hz:g} Hz, eps_eff {eps_eff:g}")
    omega = 2 * math.pi * frequency_hz
    reactance = omega * inductance_h - x_end_ohm
    if reactance <= 0:
        raise ValueError(f"the stub end's {x_end_ohm:.3g} Ohm exceeds the stub's "
                         f"{omega * inductance_h:.3g} Ohm at {frequency_hz / 1e9:g} GHz")
    wavelength = LIGHT_M_S / (frequency_hz * math.sqrt(eps_eff))
    return wavelength / (2 * math.pi) * math.atan(reactance / z_ohm)


def line_impedance_ohm(load_ohm, source_ohm):
    """Quarter-wave transformer between two real impedances."""
    if load_ohm <= 0 or source_ohm <= 0:
        raise ValueError(f"no quarter-wave line between {load_ohm:g} and {source_ohm:g} Ohm")
    return math.sqrt(load_ohm * source_ohm)


def quarter_wave_m(frequency_hz, eps_eff):
    if frequency_hz <= 0 or eps_eff < 1:
        raise ValueError(f"no quarter wave at {frequency_hz:g} Hz, eps_eff {eps_eff:g}")
    return LIGHT_M_S / (4 * frequency_hz * math.sqrt(eps_eff))
