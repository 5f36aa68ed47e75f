import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import deck, held, netlist, stress, wavefile  # noqa: E402
from measure.spectrum import MeasureError  # noqa: E402

# SEQUENCE
# Two runs go side by side. The start-up run begins with the storage capacitors discharged
# and the code at 0 dB. The step run begins from the replica-held start with the rails
# up, steps the code and then clips the output both ways.
PERIOD = 8e-6
QUIET_PHASE = 4.0e-6
STORED_TOLERANCE = 2e-3
OUTPUT_TOLERANCE = 5e-3
SHIFTS = ["ls_inp", "ls_inn", "ls_tail", "ls_load", "ls_on", "ls_op"]
LOGIC_PREFIX = "xvga.xctrl."

# START-UP RUN
# vaux and the refresh clock run 20 periods before vdd and the input rise.
# Every time is counted from the start of the vaux ramp.
CLOCK_START = 20e-6
VDD_START = CLOCK_START + 20 * PERIOD
SETTLED = 1000e-6
FINAL_WINDOW = 10 * PERIOD
STARTUP_STOP = SETTLED + PERIOD

# STEP RUN
# A code reaches the taps five periods after its bits move, so the steps are eight apart.
STEP_CLOCK_START = 0.0
CODE_STEPS = [12 * PERIOD, 20 * PERIOD, 28 * PERIOD]
TONE_START = 36 * PERIOD
OVERLOAD_START = TONE_START + 100e-6
OVERLOAD_STOP = OVERLOAD_START + 200e-6
STEP_STOP = OVERLOAD_STOP + 60e-6
SKEW = 100e-9
# The held start is not a state the circuit passes through, and its first refresh edges
# forward-bias the clamps for a moment, so the step run is scanned from here on.
# The start-up run, scanned whole, covers the way to the settled state.
STEP_SCAN_START = 8 * PERIOD


def phi1_edge_after(time, clock_start):
    periods = np.ceil((time - clock_start - 0.5e-6) / PERIOD)
    return clock_start + 0.5e-6 + periods * PERIOD


def control(name, stop, uic):
    return [
        ".option num_threads=1",
        ".control",
        "set filetype=binary",
        "save all",
        f"tran 20n {stop:.9g} 0 100n{' uic' if uic else ''}",
        f"write {name}.raw",
        ".endc",
    ]


def startup_stimulus():
    return "\n".join([
        f".param clock_start={CLOCK_START:.9g}",
        "vvaux vaux 0 pwl(0 0 10u {vaux})",
        f"vvdd vdd 0 pwl(0 0 {VDD_START:.9g} 0 {VDD_START + 10e-6:.9g} {{vdd}})",
        f"vvddo vddo 0 pwl(0 0 {VDD_START:.9g} 0 {VDD_START + 10e-6:.9g} {{vdd}})",
        f"vsource source 0 pwl(0 0 {VDD_START:.9g} 0 {VDD_START + 10e-6:.9g} {{vdd/2}})",
        f"vreset reset_drive 0 pwl(0 0 {CLOCK_START + 10e-6:.9g} 0 {CLOCK_START + 10.02e-6:.9g} {{vaux}})",
        "vhold hold_drive 0 dc 0",
        "vg1 g1_drive 0 dc 0",
        "vg0 g0_drive 0 dc 0",
    ] + control("startup", STARTUP_STOP, uic=True))


def step_stimulus():
    edges = [phi1_edge_after(t, STEP_CLOCK_START) for t in CODE_STEPS]
    # code 0 to 1 half a period before a phi1 edge, then 1 to 2 and 2 to 3 with the bits
    # skewed across a phi1 edge
    first = edges[0] - PERIOD / 2
    g0 = f"pwl(0 0 {first:.9g} 0 {first + 20e-9:.9g} {{vaux}} {edges[1] + SKEW:.9g} {{vaux}} {edges[1] + SKEW + 20e-9:.9g} 0 {edges[2] - SKEW:.9g} 0 {edges[2] - SKEW + 20e-9:.9g} {{vaux}})"
    g1 = f"pwl(0 0 {edges[1] - SKEW:.9g} 0 {edges[1] - SKEW + 20e-9:.9g} {{vaux}})"
    full = "{0.3*vdd/8}"
    return "\n".join([
        f".param clock_start={STEP_CLOCK_START:.9g}",
        "vlevel level 0 dc {vdd/2}",
        f"vtone1 tone1 level sin(0 {full} 10k {TONE_START:.9g})",
        f"vtone2 tone2 tone1 sin(0 {{-0.3*vdd/8}} 10k {OVERLOAD_START:.9g})",
        f"vtone3 tone3 tone2 sin(0 {{0.6*vdd/8}} 10k {OVERLOAD_START:.9g})",
        f"vtone4 source tone3 sin(0 {{-0.6*vdd/8}} 10k {OVERLOAD_STOP:.9g})",
        "vreset reset_drive 0 pwl(0 0 1u 0 1.02u {vaux})",
        "vhold hold_drive 0 dc 0",
        f"vg1 g1_drive 0 {g1}",
        f"vg0 g0_drive 0 {g0}",
    ] + control("step", STEP_STOP, uic=False))


def quiet_after(time, clock_start):
    """The first instant at or after time late in phi1, when every storage capacitor is isolated."""
    periods = np.ceil((time - clock_start - QUIET_PHASE) / PERIOD)
    return clock_start + QUIET_PHASE + periods * PERIOD


def period_means(time, wave, start, stop):
    edges = np.arange(start, stop + PERIOD / 2, PERIOD)
    means = []
    for low, high in zip(edges[:-1], edges[1:]):
        grid = np.linspace(low, high, 161)
        means.append(np.mean(np.interp(grid, time, wave)))
    return edges[1:], np.array(means)


def settle_time(time, wave, tolerance):
    ends, means = period_means(time, wave, CLOCK_START, SETTLED)
    final = np.mean(means[ends > SETTLED - FINAL_WINDOW])
    outside = np.nonzero(np.abs(means - final) > tolerance)[0]
    return 0.0 if outside.size == 0 else float(ends[outside[-1]])


def simulate(header, cells, folder, name, rails, stimulus):
    parts = deck.circuit(header, cells, rails=rails, start=rails) + [("text", stimulus)]
    text = deck.compose(f"cattail-vga power-up bench, {name} run", parts)
    deck.run(folder, name, text, outputs=[f"{name}.raw"])
    return os.path.join(folder, f"{name}.raw")


def stored_voltage(waves, shift):
    return waves[f"v({shift.nets[0]})"] - waves[f"v({shift.nets[1]})"]


def main():
    header, cells, folder = deck.environment()
    runs = {"startup": (False, startup_stimulus()), "step": (True, step_stimulus())}
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        futures = {name: pool.submit(simulate, header, cells, folder, name, rails, stimulus)
                   for name, (rails, stimulus) in runs.items()}
        paths = {name: future.result() for name, future in futures.items()}
    waves = {name: wavefile.read_raw(path) for name, path in paths.items()}

    flat = "\n".join(open(path).read() for path in (cells, deck.project("cells/vga.spice"),
                                                     deck.project("benches/fixture.spice")))
    devices = netlist.flatten(flat)
    shifts, _ = held.shifts_of(open(cells).read())
    missing = [name for name in SHIFTS if f"x{name}" not in shifts]
    if missing:
        raise MeasureError(f"vga_core has no level shift {', '.join(missing)}")

    # START-UP
    start = waves["startup"]
    time = start["time"]
    latest = settle_time(time, start["v(out)"], OUTPUT_TOLERANCE)
    for name in SHIFTS:
        stored = stored_voltage(start, shifts[f"x{name}"])
        latest = max(latest, settle_time(time, stored, STORED_TOLERANCE))
        print(f"stored_{name}_v = {np.interp(SETTLED, time, stored):.5f}")
    print(f"startup_us = {latest * 1e6:.1f}")

    # CODE STEPS
    step = waves["step"]
    time = step["time"]
    taps = [step[f"v(xvga.tap{k})"] > 0.5 * step["v(vaux)"] for k in range(4)]
    allowed = [(0, 1), (1, 2), (2, 3)]
    wrong = np.zeros_like(time, dtype=bool)
    window = (time >= CODE_STEPS[0]) & (time < TONE_START)
    bounds = CODE_STEPS + [TONE_START]
    for (low, high), (old, new) in zip(zip(bounds[:-1], bounds[1:]), allowed):
        span = (time >= low) & (time < high)
        others = np.zeros_like(time, dtype=bool)
        for k in range(4):
            if k not in (old, new):
                others |= taps[k]
        none = ~(taps[old] | taps[new])
        wrong |= span & (others | none)
    steps = np.diff(time, append=time[-1])
    print(f"tap_glitch_us = {np.sum(steps[wrong & window]) * 1e6:.3f}")

    # OVERLOAD
    worst = 0.0
    before = quiet_after(OVERLOAD_START, STEP_CLOCK_START)
    after = quiet_after(OVERLOAD_STOP, STEP_CLOCK_START)
    for name in SHIFTS:
        stored = stored_voltage(step, shifts[f"x{name}"])
        change = np.interp(after, time, stored) - np.interp(before, time, stored)
        print(f"overload_{name}_mv = {change * 1e3:.3f}")
        worst = max(worst, abs(change))
    print(f"overload_shift_mv = {worst * 1e3:.3f}")

    # DEVICE SAFETY
    # Both runs are scanned, and the worst of the two is the figure.
    first = int(np.searchsorted(step["time"], STEP_SCAN_START))
    scanned = {"startup": start, "step": {name: wave[first:] for name, wave in step.items()}}
    # The same scan without the kit's standard cells, whose stack nodes are pushed
    # past the rails by their own gates' coupling, shows where the analog blocks stand.
    analog = [d for d in devices if not d.name.startswith(LOGIC_PREFIX)]
    if len(analog) == len(devices):
        raise MeasureError(f"no device under {LOGIC_PREFIX} in the netlist")
    for suffix, subset, label in (("", devices, "every device"), ("_analog", analog, "analog blocks")):
        found = [(name,) + stress.scan(subset, run) for name, run in scanned.items()]
        least = min(found, key=lambda item: item[1])
        most = max(found, key=lambda item: item[3])
        print(f"rating_margin{suffix}_v = {least[1]:.4f}")
        print(f"forward{suffix}_mv = {most[3] * 1e3:.2f}")
        print(f"# {label}: least headroom {least[2]} in the {least[0]} run, "
              f"largest forward bias {most[4]} in the {most[0]} run", file=sys.stderr)

    # The raw files of three corners take gigabytes, so they go once read.
    for path in paths.values():
        os.remove(path)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, OSError) as error:
        print(f"power_up: {error}", file=sys.stderr)
        sys.exit(1)
