import numpy as np

from .spectrum import MeasureError

BOLTZMANN = 1.380649e-23


def integrate(frequency, density, low, high):
    """RMS over [low, high] of a noise density in V/sqrt(Hz), trapezoids on the sweep points."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 2:
        raise MeasureError("noise sweep and density differ in length")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise MeasureError("noise density is negative or not finite")
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise MeasureError(f"noise sweep {frequency[0]:g} to {frequency[-1]:g} Hz does not span {low:g} to {high:g} Hz")
    inside = (frequency >= low) & (frequency <= high)
    grid = np.concatenate(([low], frequency[inside], [high]))
    power = np.interp(grid, frequency, density ** 2)
    return float(np.sqrt(np.trapezoid(power, grid)))


def sampled(capacitances, temperature_c, input_gain):
    """Input-referred RMS of kT/C sampled on each storage capacitor.

    `input_gain` is the signal gain from the amplifier's input to the op-amp
    input (Rf/Rin over 1 + Rf/Rin), so a capacitor's noise, seen as op-amp
    input noise, is divided by it. The whole kT/C is counted in band."""
    if not capacitances or any(c <= 0 for c in capacitances):
        raise MeasureError("a storage capacitance is missing or not positive")
    if input_gain <= 0:
        raise MeasureError("input gain must be positive")
    kelvin = temperature_c + 273.15
    if kelvin <= 0:
        raise MeasureError("temperature below absolute zero")
    power = sum(BOLTZMANN * kelvin / c for c in capacitances)
    return float(np.sqrt(power) / input_gain)


def total(*parts):
    """Root sum of squares of independent RMS parts."""
    if not parts or any((not np.isfinite(p)) or p < 0 for p in parts):
        raise MeasureError("a noise part is missing, negative or not finite")
    return float(np.sqrt(sum(p * p for p in parts)))
