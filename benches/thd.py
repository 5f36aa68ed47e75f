import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from measure import spectrum, wavefile  # noqa: E402

# WINDOW
# Two 10 kHz periods, which are also 25 whole refresh periods.
START, STOP = 160e-6, 360e-6
POINTS = 8000


def analyse(path, vdd, vaux, power=True):
    waves = wavefile.read_wrdata(path)
    time = waves["time"]
    out = spectrum.resample(time, waves["v(out)"], START, STOP, POINTS)
    thd_db, spur_dbc = spectrum.distortion(out, 2)
    swing = 2 * spectrum.tone(out, 2)
    result = {"thd_db": thd_db, "spur_dbc": spur_dbc, "swing_v": swing}
    if power:
        supply = -(spectrum.resample(time, waves["i(vvdd)"], START, STOP, POINTS)
                   + spectrum.resample(time, waves["i(vvddo)"], START, STOP, POINTS))
        auxiliary = -spectrum.resample(time, waves["i(vvaux)"], START, STOP, POINTS)
        result["power_uw"] = (vdd * np.mean(supply) + vaux * np.mean(auxiliary)) * 1e6
    return result


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    vaux = float(os.environ["SIGNOFF_VAUX"])
    names = sorted(f for f in os.listdir(folder) if f.startswith("thd") and f.endswith(".txt"))
    if not names:
        raise spectrum.MeasureError("the deck wrote no waveform")
    for name in names:
        result = analyse(os.path.join(folder, name), vdd, vaux, power=(name == "thd.txt"))
        for key, value in result.items():
            print(f"{key} = {value:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spectrum.MeasureError, KeyError) as error:
        print(f"thd: {error}", file=sys.stderr)
        sys.exit(1)
