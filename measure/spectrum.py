import numpy as np


class MeasureError(Exception):
    pass


def resample(time, value, start, stop, points):
    """Uniform samples of a simulator waveform over [start, stop)."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("waveform needs matching time and value vectors")
    if not np.all(np.isfinite(value)) or not np.all(np.isfinite(time)):
        raise MeasureError("waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time does not increase")
    if start < time[0] or stop > time[-1] * (1 + 1e-9) or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s is outside the run ({time[0]:g} to {time[-1]:g} s)")
    grid = start + (stop - start) * np.arange(points) / points
    return np.interp(grid, time, value)


def bins(samples):
    """Single-sided amplitude of each DFT bin (peak volts)."""
    samples = np.asarray(samples, dtype=float)
    if samples.size < 8:
        raise MeasureError("too few samples for a spectrum")
    spectrum = np.fft.rfft(samples - samples.mean()) / samples.size
    amplitude = 2 * np.abs(spectrum)
    amplitude[0] = abs(samples.mean())
    return amplitude


def tone(samples, cycles):
    """Peak amplitude of the tone that makes `cycles` whole periods in the window."""
    amplitude = bins(samples)
    if cycles < 1 or cycles >= amplitude.size:
        raise MeasureError(f"tone bin {cycles} is outside the spectrum")
    return amplitude[cycles]


def distortion(samples, cycles, harmonics=10):
    """THD in dB from harmonics 2 to `harmonics`, and the largest spur
    on odd bins relative to the carrier in dBc.

    The window holds `cycles` periods of the tone; with cycles = 2 the
    harmonics fall on even bins and the refresh products on odd ones."""
    amplitude = bins(samples)
    if cycles < 1 or cycles * harmonics >= amplitude.size:
        raise MeasureError("too few samples for the harmonics asked for")
    carrier = amplitude[cycles]
    if carrier <= 0:
        raise MeasureError("no carrier")
    harmonic = amplitude[[cycles * k for k in range(2, harmonics + 1)]]
    thd_db = 10 * np.log10(np.sum(harmonic ** 2) / carrier ** 2)
    others = [b for b in range(1, amplitude.size) if b % cycles != 0]
    if not others:
        raise MeasureError("no bins between harmonics")
    spur_dbc = 20 * np.log10(amplitude[others].max() / carrier)
    return thd_db, spur_dbc
