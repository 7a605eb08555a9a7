"""Output noise floor and noise figure from an ngspice .noise run."""

import math

BOLTZMANN = 1.380649e-23
REFERENCE_K = 290.0


def floor_dbm_hz(onoise_v, load_ohm=50.0):
    """Noise power density delivered to the load: vn^2 / R, in dBm/Hz."""
    density = onoise_v**2 / load_ohm
    if not density > 0:
        raise ValueError(f"output noise {onoise_v} V/rtHz gives no floor")
    return 10 * math.log10(density / 1e-3)


def noise_figure_db(inoise_v, source_ohm=50.0, temp_c=27.0):
    """Noise figure from the noise referred to the source's open-circuit voltage.

    The input-referred density holds the source resistor's own 4kTR at the
    simulated temperature, and the amplifier's part is what lies above it.
    The noise factor takes that part against 4kT0R at 290 K:
    F = 1 + (vn^2 - 4 k T R) / (4 k T0 R).
    """
    source = 4 * BOLTZMANN * (temp_c + 273.15) * source_ohm
    reference = 4 * BOLTZMANN * REFERENCE_K * source_ohm
    factor = 1 + (inoise_v**2 - source) / reference
    if not factor >= 1:
        raise ValueError(f"input noise {inoise_v} V/rtHz is below the source's own")
    return 10 * math.log10(factor)
