import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from measure import logic, spectrum, wavefile  # noqa: E402

# WINDOWS
# One tone period per code, in code order 0, 6, 12 and 18 dB.
WINDOWS = [(48e-6, 112e-6), (160e-6, 224e-6), (272e-6, 336e-6), (384e-6, 448e-6)]
TONE_BIN = 1
RATIOS = [1, 2, 4, 8]
POINTS = 4000


def main():
    waves = wavefile.read_wrdata(os.path.join(os.environ["SIGNOFF_DIR"], "gain.txt"))
    time = waves["time"]
    # A flip-flop upset in the simulation would pass as a gain figure, so the taps are held to the RTL.
    wrong = logic.tap_faults(waves, float(os.environ["SIGNOFF_VAUX"]))
    if wrong > 0:
        raise spectrum.MeasureError(f"the taps or ref differ from the RTL's for {wrong * 1e6:.3f} us")
    for code, ((start, stop), ratio) in enumerate(zip(WINDOWS, RATIOS)):
        out = spectrum.resample(time, waves["v(out)"], start, stop, POINTS)
        source = spectrum.resample(time, waves["v(source)"], start, stop, POINTS)
        out_bin = np.fft.rfft(out)[TONE_BIN]
        source_bin = np.fft.rfft(source)[TONE_BIN]
        phase = np.degrees(np.angle(out_bin / source_bin))
        if abs(abs(phase) - 180) > 30:
            raise spectrum.MeasureError(f"code {code}: output is not inverted (phase {phase:.1f} deg)")
        gain = abs(out_bin) / abs(source_bin)
        error = 20 * np.log10(gain / ratio)
        print(f"gain_db_code{code} = {20 * np.log10(gain):.4f}")
        print(f"gain_error_db = {abs(error):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spectrum.MeasureError, KeyError) as error:
        print(f"gain: {error}", file=sys.stderr)
        sys.exit(1)
