import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from measure import spectrum, wavefile  # noqa: E402

# WINDOW
# Two 10 kHz periods, which are also 25 whole refresh periods.
START, STOP = 160e-6, 360e-6
POINTS = 8000

# SWING
# The specification's swing is 0.6 x vdd peak to peak, and a run more than 1% off it is no THD figure.
SWING_SHARE = 0.6
SWING_TOLERANCE = 0.01


def check_swing(swing, vdd):
    target = SWING_SHARE * vdd
    if not abs(swing / target - 1) <= SWING_TOLERANCE:
        raise spectrum.MeasureError(f"output swing {swing:.4f} V is {100 * (swing / target - 1):+.2f}% off {target:.4f} V")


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
    results = [analyse(os.path.join(folder, name), vdd, vaux, power=(name == "thd.txt")) for name in names]
    for result in results:
        for key, value in result.items():
            print(f"{key} = {value:.4f}" if key == "swing_v" else f"{key} = {value:.3f}")
    for result in results:
        check_swing(result["swing_v"], vdd)


if __name__ == "__main__":
    try:
        main()
    except (spectrum.MeasureError, KeyError) as error:
        print(f"thd: {error}", file=sys.stderr)
        sys.exit(1)
