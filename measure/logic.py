import numpy as np

from .spectrum import MeasureError

TAPS = 4


def rising_edges(time, wave, threshold):
    """Times at which a wave rises through a threshold, interpolated between points."""
    above = wave > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    share = (threshold - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + share * (time[index + 1] - time[index])


def expected_taps(g1, g0, reset):
    """The tap word that vga_ctrl's RTL holds after each clock edge.

    g1, g0 and reset are the levels at each edge (reset true holds the reset state)."""
    meta = sync = last = code = 0
    tap = 1
    words = []
    for bit1, bit0, held in zip(g1, g0, reset):
        if held:
            meta = sync = last = code = 0
            tap = 1
        else:
            accept = sync == last and sync != code
            tap = (1 << code) | (1 << sync) if accept else 1 << code
            code = sync if accept else code
            meta, sync, last = (int(bit1) << 1) | int(bit0), meta, sync
        words.append(tap)
    return words


def tap_faults(waves, vaux, settle=200e-9, guard=50e-9):
    """Time in seconds that the taps differ from the RTL's word, or ref is not high.

    Each edge's word is judged from `settle` after that edge to `guard` before the next, since
    the clock buffer may switch before the clock reaches half of vaux."""
    for name in ["time", "v(phi1)", "v(rst_n)", "v(g1)", "v(g0)", "v(hold)", "v(xvga.ref)"] + \
            [f"v(xvga.tap{k})" for k in range(TAPS)]:
        if name not in waves:
            raise MeasureError(f"no waveform {name}")
    time = waves["time"]
    if not np.all(np.isfinite(waves["v(phi1)"])):
        raise MeasureError("the clock waveform holds values that are not numbers")
    if np.any(waves["v(hold)"] > vaux / 2):
        raise MeasureError("hold is high; the check knows ref only with hold low")
    edges = rising_edges(time, waves["v(phi1)"], vaux / 2)
    if len(edges) < 2:
        raise MeasureError("the clock has fewer than two rising edges")

    def high(name, at):
        return np.interp(at, time, waves[name]) > vaux / 2

    words = expected_taps(high("v(g1)", edges), high("v(g0)", edges), ~high("v(rst_n)", edges))
    taps = sum(((waves[f"v(xvga.tap{k})"] > vaux / 2).astype(int) << k) for k in range(TAPS))
    ref = waves["v(xvga.ref)"] > vaux / 2
    steps = np.diff(time, append=time[-1])
    wrong = 0.0
    for start, stop, word in zip(edges[:-1], edges[1:], words[:-1]):
        span = (time >= start + settle) & (time < stop - guard)
        wrong += np.sum(steps[span & ((taps != word) | ~ref)])
    return float(wrong)
