import numpy as np

from .spectrum import MeasureError


def tian(voltage_1, current_1, voltage_2, current_2):
    """Loop gain from the two runs of a Tian probe.

    The probe's voltage source has its plus node on the load side (y) and its
    minus node on the amplifier side; the current source pushes into y.
    Run 1 drives the voltage source, run 2 the current source. Each run gives
    v(y) and the current i(probe) that ngspice reports for the voltage source,
    which flows from its plus node through it to the amplifier side."""
    v1, i1, v2, i2 = (np.asarray(x, dtype=complex) for x in (voltage_1, current_1, voltage_2, current_2))
    if not (v1.shape == i1.shape == v2.shape == i2.shape) or v1.size < 2:
        raise MeasureError("probe runs differ in length or are empty")
    if not all(np.all(np.isfinite(x)) for x in (v1, i1, v2, i2)):
        raise MeasureError("probe run holds a value that is not finite")
    return -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))


def crossover(frequency, gain):
    """Frequency where |gain| first falls through 1, interpolated on log axes."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(gain))
    if frequency.shape != magnitude.shape or frequency.size < 2:
        raise MeasureError("sweep and gain differ in length")
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below 1 at the start of the sweep")
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise MeasureError("loop gain never falls to 1 in the sweep")
    k = below[0]
    x0, x1 = np.log(frequency[k - 1]), np.log(frequency[k])
    y0, y1 = np.log(magnitude[k - 1]), np.log(magnitude[k])
    return float(np.exp(x0 + (0 - y0) * (x1 - x0) / (y1 - y0))), k


def phase_margin(frequency, gain):
    """Phase margin in degrees of a loop gain that is positive at low frequency."""
    gain = np.asarray(gain, dtype=complex)
    if np.real(gain[0]) <= 0:
        raise MeasureError("loop gain is not positive at the start of the sweep: check the probe's sign")
    unity, k = crossover(frequency, gain)
    phase = np.unwrap(np.angle(gain))
    frequency = np.asarray(frequency, dtype=float)
    at_unity = np.interp(np.log(unity), np.log(frequency[k - 1:k + 1]), phase[k - 1:k + 1])
    return float(180 + np.degrees(at_unity)), unity


def bandwidth(frequency, response):
    """-3 dB frequency of a response, relative to its first point."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(response))
    if frequency.shape != magnitude.shape or frequency.size < 2:
        raise MeasureError("sweep and response differ in length")
    if not np.all(np.isfinite(magnitude)) or magnitude[0] <= 0:
        raise MeasureError("response is empty or not finite")
    relative = magnitude / magnitude[0] * np.sqrt(2)
    unity, _ = crossover(frequency, relative)
    return unity
