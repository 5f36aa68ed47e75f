import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import deck, held, netlist, wavefile  # noqa: E402
from measure.spectrum import MeasureError  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import start  # noqa: E402

# RECOVERY FROM A STORED ERROR
# Two runs go side by side, with every storage capacitor started 20 mV above its replica
# pair's voltage and 20 mV below. Half the difference of the two runs' errors after 25
# refresh periods is what the refresh has left of the 20 mV. Charge injection and any
# steady error of the refresh are common to both runs and drop out.
# With ideal switches Cf/(Cs + Cf) of 0.11 a period leaves about 1.1 mV.
OFFSET = 20e-3
RUNS = {"plus": 1, "minus": -1}
PERIOD = 8e-6
PERIODS = 25
# Both phases are low from 8.02 us to 8.5 us of each period, so every storage is isolated.
GAP = 0.25e-6
READ_AT = PERIODS * PERIOD + GAP
STOP = READ_AT + GAP
# Ends of phi1 and phi2 of the last period, on the clock's breakpoints 40 ns before each edge.
PHI1_END = (PERIODS - 1) * PERIOD + 4.96e-6
PHI2_END = (PERIODS - 1) * PERIOD + 7.96e-6
# The start must be found within this share of the offset, or the run did not start from it.
START_SHARE = 0.1
# Half the sum of the two runs' errors is what the refresh holds in both. Past this the
# refresh does not hold its replica pair's voltage, which half the difference cannot show.
COMMON_LIMIT = 10e-3


def nodes(shifts, plates):
    """Nets each shift needs: drive side d, gate side g, the replica pair and the plate."""
    found = {}
    for name, device in shifts.items():
        d, g, hi, lo = device.nets[:4]
        found[name] = {"d": d, "g": g, "hi": hi, "lo": lo, "top": plates[name]}
    return found


def stimulus(saved):
    """0 dB code from reset, hold low, no tone, so nothing but the refresh moves a stored voltage."""
    vectors = " ".join(f"v({net})" for net in sorted(saved))
    return "\n".join([
        ".param clock_start=0",
        ".option num_threads=1",
        "vsource source 0 dc {vdd/2}",
        "vreset reset_drive 0 pwl(0 0 1u 0 1.02u {vaux})",
        "vhold hold_drive 0 dc 0",
        "vg1 g1_drive 0 dc 0",
        "vg0 g0_drive 0 dc 0",
        ".control",
        "set filetype=binary",
        f"save {vectors}",
        # The clock edges carry breakpoints, so the step limit only spans the quiet phases.
        f"tran 20n {STOP:.9g} 0 1u",
        "write recovery.raw",
        ".endc",
    ])


def simulate(header, cells, folder, name, offset, saved, plates):
    sub = os.path.join(folder, name)
    os.makedirs(sub, exist_ok=True)
    begin = "\n".join(start.lines(*start.walk(), offset=offset, plates=plates))
    parts = deck.circuit(header, cells, start=False) + [("text", begin), ("text", stimulus(saved))]
    text = deck.compose(f"cattail-vga recovery from a stored error, {name}", parts)
    deck.run(sub, "recovery", text, outputs=["recovery.raw"])
    return os.path.join(sub, "recovery.raw")


def level(waves, net, instant):
    if net == "0":
        return 0.0
    key = f"v({net})"
    if key not in waves:
        raise MeasureError(f"the run saved no {key}")
    time = waves["time"]
    if instant < time[0] or instant > time[-1]:
        raise MeasureError(f"the run stops at {time[-1]:g} s, before {instant:g} s")
    value = float(np.interp(instant, time, waves[key]))
    if not np.isfinite(value):
        raise MeasureError(f"{key} is not a number at {instant:g} s")
    return value


def stored_error(waves, nets, instant):
    """Stored voltage less the replica pair's, V(d) - V(g) - (V(hi) - V(lo)), in volts.

    Either kind of shift holds V(d) - V(g) at its pair's voltage: a turned shift has the
    op-amp's gate on d, so this is (gate - drive) - (hi - lo) there."""
    at = {role: level(waves, net, instant) for role, net in nets.items() if role != "top"}
    return (at["d"] - at["g"]) - (at["hi"] - at["lo"])


def phase_ends(waves, nets):
    """V(top) - V(lo) at the end of phi1 and V(top) - V(g) at the end of phi2 of the last period."""
    top1 = level(waves, nets["top"], PHI1_END) - level(waves, nets["lo"], PHI1_END)
    top2 = level(waves, nets["top"], PHI2_END) - level(waves, nets["g"], PHI2_END)
    return top1, top2


def recovery(plus, minus):
    """Half the difference of the two runs' errors, each shift's magnitude in volts."""
    if set(plus) != set(minus) or not plus:
        raise MeasureError("the two runs read different shifts")
    found = {}
    for name in plus:
        value = (plus[name] - minus[name]) / 2
        if not np.isfinite(value):
            raise MeasureError(f"{name}: the error is not a number")
        found[name] = abs(value)
    return found


def common(plus, minus, limit=COMMON_LIMIT):
    """Half the sum of the two runs' errors, each shift's in volts; fail past the limit."""
    if set(plus) != set(minus) or not plus:
        raise MeasureError("the two runs read different shifts")
    found = {}
    for name in plus:
        value = (plus[name] + minus[name]) / 2
        if not np.isfinite(value) or abs(value) > limit:
            raise MeasureError(f"{name} holds {value * 1e3:.2f} mV off its replica pair in both runs")
        found[name] = value
    return found


def check_start(plus, minus, offset=OFFSET, share=START_SHARE):
    """Fail where a run did not start from its offset: half the difference of the errors at
    the start must be the offset."""
    for name, value in recovery(plus, minus).items():
        if abs(value - offset) > share * offset or plus[name] < minus[name]:
            raise MeasureError(f"{name} starts {(plus[name] - minus[name]) / 2 * 1e3:.2f} mV off, "
                               f"not {offset * 1e3:.0f} mV")


def main():
    header, cells, folder = deck.environment("digital")
    core_text = open(cells).read()
    shifts, _ = held.shifts_of(core_text)
    plates = {name: held.plate_net(core_text, device) for name, device in shifts.items()}
    # Each flying capacitor starts across its storage, as a settled refresh leaves it.
    flying = start.flying(core_text)
    roles = nodes(shifts, plates)
    saved = {net for nets in roles.values() for net in nets.values() if net != "0"}
    with ThreadPoolExecutor(max_workers=len(RUNS)) as pool:
        futures = {run: pool.submit(simulate, header, cells, folder, run, sign * OFFSET, saved, flying)
                   for run, sign in RUNS.items()}
        paths = {run: future.result() for run, future in futures.items()}
    waves = {run: wavefile.read_raw(path) for run, path in paths.items()}

    first = {run: {name: stored_error(waves[run], nets, GAP) for name, nets in roles.items()} for run in RUNS}
    check_start(first["plus"], first["minus"])
    last = {run: {name: stored_error(waves[run], nets, READ_AT) for name, nets in roles.items()} for run in RUNS}
    left = recovery(last["plus"], last["minus"])
    kept = common(last["plus"], last["minus"])
    for name in sorted(left):
        label = name[1:] if name.startswith("x") else name
        print(f"# {label}: {left[name] * 1e3:.3f} mV of {OFFSET * 1e3:.0f} mV left after {PERIODS} periods")
        print(f"recovery_{label}_mv = {left[name] * 1e3:.4f}")
        print(f"recovery_mv = {left[name] * 1e3:.4f}")
        print(f"common_{label}_mv = {kept[name] * 1e3:.4f}")
    for run in RUNS:
        for name in sorted(roles):
            label = name[1:] if name.startswith("x") else name
            top1, top2 = phase_ends(waves[run], roles[name])
            print(f"phi1_top_lo_{label}_{run}_mv = {top1 * 1e3:.4f}")
            print(f"phi2_top_g_{label}_{run}_mv = {top2 * 1e3:.4f}")
    # The raw files go once read.
    for path in paths.values():
        os.remove(path)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, OSError) as error:
        print(f"recovery: {error}", file=sys.stderr)
        sys.exit(1)
