import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import deck, spectrum, wavefile  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import start  # noqa: E402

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


def stimulus(offset=0.0):
    """The tone, code and control of a THD run; a nonzero offset, in volts, moves the source's DC."""
    text = open(deck.project("benches/thd.spice")).read()
    if not offset:
        return text
    tone = "vsource source 0 "
    if text.count(tone) != 1:
        raise spectrum.MeasureError("the THD stimulus has no single tone source")
    return text.replace(tone, f"voffset source tone dc {offset:.6g}\nvsource tone 0 ")


def simulate(header, cells, folder, title, offset=0.0):
    """One THD run in folder, each flying capacitor started across its storage; the path of its waveforms."""
    parts = deck.circuit(header, cells, start=start.settled(cells)) + [("text", stimulus(offset))]
    deck.run(folder, "thd", deck.compose(title, parts), outputs=["thd.txt"])
    return os.path.join(folder, "thd.txt")


def logic_view():
    """The power row reads the run at tt, so that run keeps vga_ctrl's kit cells as transistors
    and counts their supply current. The other corners, the runs at tt with another supply or
    temperature, and the mismatch samples run its digital view."""
    if os.environ.get("SIGNOFF_CORNER") != "tt" or os.environ.get("SIGNOFF_SEED"):
        return "digital"
    typical = deck.corners()["tt"]
    nominal = (float(os.environ["SIGNOFF_VDD"]) == typical["vdd"]
               and float(os.environ["SIGNOFF_TEMP"]) == typical["temp"])
    return "transistors" if nominal else "digital"


def main():
    header, cells, folder = deck.environment(logic_view())
    vdd = float(os.environ["SIGNOFF_VDD"])
    vaux = float(os.environ["SIGNOFF_VAUX"])
    result = analyse(simulate(header, cells, folder, "cattail-vga THD at 18 dB"), vdd, vaux)
    for key, value in result.items():
        print(f"{key} = {value:.4f}" if key == "swing_v" else f"{key} = {value:.3f}")
    check_swing(result["swing_v"], vdd)


if __name__ == "__main__":
    try:
        main()
    except (spectrum.MeasureError, KeyError, OSError) as error:
        print(f"thd: {error}", file=sys.stderr)
        sys.exit(1)
