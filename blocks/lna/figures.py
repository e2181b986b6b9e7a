# ----------------------------------------------------------------------------
# figures.py           noise and power efficiency factors
# ----------------------------------------------------------------------------

import math

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ROOM = 300.15


def nef(noise_vrms, total_current, bandwidth, temperature=ROOM):
    """Noise efficiency factor.

    NEF = V_irn sqrt(2 I_tot / (pi U_T 4kT BW)), as defined in High-density
    neural recording system design, section "Figure of merit for neural
    recording", equation 5.

    noise_vrms is the amplifier's output noise integrated over its whole band
    (to the top of the AC sweep) divided by the midband gain, and bandwidth
    is the -3 dB bandwidth in Hz of that same response. The input-referred
    spectrum must not be integrated instead, because it rises outside the
    band. total_current is the supply current in A and temperature is in K.
    """
    for name, value in (("noise", noise_vrms), ("current", total_current),
                        ("bandwidth", bandwidth), ("temperature", temperature)):
        if not value > 0:
            raise ValueError(f"{name} must be positive, got {value}")
    thermal_voltage = BOLTZMANN * temperature / CHARGE
    return noise_vrms * math.sqrt(
        2 * total_current
        / (math.pi * thermal_voltage * 4 * BOLTZMANN * temperature * bandwidth))


def pef(noise_vrms, total_current, bandwidth, supply, temperature=ROOM):
    """Power efficiency factor, PEF = NEF^2 VDD (same section, equation 6).

    The arguments are those of nef(), with the supply voltage in V.
    """
    if not supply > 0:
        raise ValueError(f"supply must be positive, got {supply}")
    return nef(noise_vrms, total_current, bandwidth, temperature) ** 2 * supply
