import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import deck, netlist, stress, wavefile  # noqa: E402
from measure.spectrum import MeasureError  # noqa: E402

# SEQUENCE
# vaux and the refresh clock run 20 periods before vdd and the input rise.
# Every time is counted from the start of the vaux ramp.
PERIOD = 8e-6
CLOCK_START = 20e-6
VDD_START = CLOCK_START + 20 * PERIOD
SETTLED = 1000e-6
FINAL_WINDOW = 10 * PERIOD
# A code reaches the taps five periods after its bits move, so the steps are eight apart.
CODE_STEPS = [SETTLED, SETTLED + 8 * PERIOD, SETTLED + 16 * PERIOD]
TONE_START = SETTLED + 24 * PERIOD
OVERLOAD_START = TONE_START + 100e-6
OVERLOAD_STOP = OVERLOAD_START + 200e-6
STOP = OVERLOAD_STOP + 60e-6
SKEW = 100e-9
QUIET_PHASE = 4.0e-6
STORED_TOLERANCE = 2e-3
OUTPUT_TOLERANCE = 5e-3
SHIFTS = ["ls_inp", "ls_inn", "ls_tail", "ls_load", "ls_on", "ls_op"]
LOGIC_PREFIX = "xvga.xctrl."


def phi1_edge_after(time):
    periods = np.ceil((time - CLOCK_START - 0.5e-6) / PERIOD)
    return CLOCK_START + 0.5e-6 + periods * PERIOD


def stimulus():
    edges = [phi1_edge_after(t) for t in CODE_STEPS]
    # code 0 to 1, then 1 to 2 and 2 to 3 with the bits skewed across a phi1 edge
    g0 = f"pwl(0 0 {edges[0]:.9g} 0 {edges[0] + 20e-9:.9g} {{vaux}} {edges[1] + SKEW:.9g} {{vaux}} {edges[1] + SKEW + 20e-9:.9g} 0 {edges[2] - SKEW:.9g} 0 {edges[2] - SKEW + 20e-9:.9g} {{vaux}})"
    g1 = f"pwl(0 0 {edges[1] - SKEW:.9g} 0 {edges[1] - SKEW + 20e-9:.9g} {{vaux}})"
    full = "{0.3*vdd/8}"
    return "\n".join([
        f".param clock_start={CLOCK_START:.9g}",
        "vvaux vaux 0 pwl(0 0 10u {vaux})",
        f"vvdd vdd 0 pwl(0 0 {VDD_START:.9g} 0 {VDD_START + 10e-6:.9g} {{vdd}})",
        f"vvddo vddo 0 pwl(0 0 {VDD_START:.9g} 0 {VDD_START + 10e-6:.9g} {{vdd}})",
        f"vlevel level 0 pwl(0 0 {VDD_START:.9g} 0 {VDD_START + 10e-6:.9g} {{vdd/2}})",
        f"vtone1 tone1 level sin(0 {full} 10k {TONE_START:.9g})",
        f"vtone2 tone2 tone1 sin(0 {{-0.3*vdd/8}} 10k {OVERLOAD_START:.9g})",
        f"vtone3 tone3 tone2 sin(0 {{0.6*vdd/8}} 10k {OVERLOAD_START:.9g})",
        f"vtone4 source tone3 sin(0 {{-0.6*vdd/8}} 10k {OVERLOAD_STOP:.9g})",
        f"vreset reset_drive 0 pwl(0 0 {CLOCK_START + 10e-6:.9g} 0 {CLOCK_START + 10.02e-6:.9g} {{vaux}})",
        "vhold hold_drive 0 dc 0",
        f"vg1 g1_drive 0 {g1}",
        f"vg0 g0_drive 0 {g0}",
        ".option num_threads=1",
        ".control",
        "set filetype=binary",
        "save all",
        f"tran 20n {STOP:.9g} 0 100n uic",
        "write power_up.raw",
        ".endc",
    ])


def quiet_after(time):
    """The first instant at or after time late in phi1, when every storage capacitor is isolated."""
    periods = np.ceil((time - CLOCK_START - QUIET_PHASE) / PERIOD)
    return CLOCK_START + QUIET_PHASE + periods * PERIOD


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


def main():
    header, cells, folder = deck.environment()
    parts = [("include", header), ("include", cells), ("include", deck.project("cells/vga.spice")),
             ("include", deck.project("benches/fixture.spice")), ("text", stimulus())]
    text = deck.compose("cattail-vga power-up, code steps and overload", parts)
    deck.run(folder, "power_up", text, outputs=["power_up.raw"])
    waves = wavefile.read_raw(os.path.join(folder, "power_up.raw"))
    time = waves["time"]

    flat = "\n".join(open(path).read() for path in (cells, deck.project("cells/vga.spice"),
                                                     deck.project("benches/fixture.spice")))
    flat += "\n" + stimulus()
    devices = netlist.flatten(flat)
    shifts = {d.name.split(".")[-1]: d for d in netlist.instances(flat, "level_shift")}
    missing = [name for name in SHIFTS if f"x{name}" not in shifts]
    if missing:
        raise MeasureError(f"vga_core has no level shift {', '.join(missing)}")

    def node(net):
        return np.zeros_like(time) if net == "0" else waves[f"v({net})"]

    # START-UP
    latest = settle_time(time, node("out"), OUTPUT_TOLERANCE)
    for name in SHIFTS:
        shift = shifts[f"x{name}"]
        stored = node(shift.nets[0]) - node(shift.nets[1])
        latest = max(latest, settle_time(time, stored, STORED_TOLERANCE))
        print(f"stored_{name}_v = {np.interp(SETTLED, time, stored):.5f}")
    print(f"startup_us = {latest * 1e6:.1f}")

    # CODE STEPS
    taps = [node(f"xvga.tap{k}") > 0.5 * node("vaux") for k in range(4)]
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
    for name in SHIFTS:
        shift = shifts[f"x{name}"]
        stored = node(shift.nets[0]) - node(shift.nets[1])
        change = (np.interp(quiet_after(OVERLOAD_STOP), time, stored)
                  - np.interp(quiet_after(OVERLOAD_START), time, stored))
        print(f"overload_{name}_mv = {change * 1e3:.3f}")
        worst = max(worst, abs(change))
    print(f"overload_shift_mv = {worst * 1e3:.3f}")

    # DEVICE SAFETY
    margin, pair, forward, junction = stress.scan(devices, waves)
    print(f"rating_margin_v = {margin:.4f}")
    print(f"forward_mv = {forward * 1e3:.2f}")
    print(f"# least headroom {pair}, largest forward bias {junction}", file=sys.stderr)

    # The same scan without the kit's standard cells, whose stack nodes are pushed
    # past the rails by their own gates' coupling, shows where the analog blocks stand.
    analog = [d for d in devices if not d.name.startswith(LOGIC_PREFIX)]
    if len(analog) == len(devices):
        raise MeasureError(f"no device under {LOGIC_PREFIX} in the netlist")
    margin, pair, forward, junction = stress.scan(analog, waves)
    print(f"rating_margin_analog_v = {margin:.4f}")
    print(f"forward_analog_mv = {forward * 1e3:.2f}")
    print(f"# analog blocks: least headroom {pair}, largest forward bias {junction}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, OSError) as error:
        print(f"power_up: {error}", file=sys.stderr)
        sys.exit(1)
