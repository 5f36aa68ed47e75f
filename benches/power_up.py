import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import deck, held, netlist, stress, wavefile  # noqa: E402
from measure.spectrum import MeasureError  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import start  # noqa: E402

# SEQUENCE
# Four runs go side by side. The start-up run begins with the storage capacitors discharged
# and the code at 0 dB, with vga_ctrl in its digital view. The ramp run repeats its first
# periods with vga_ctrl's kit cells as transistors, so the stress scan sees them while the
# rails come up. The step run, also with the kit cells as transistors, begins from the
# replica-held start with the rails up and steps the code. The overload run, in the digital
# view, begins from the same start at 18 dB and clips the output both ways.
PERIOD = 8e-6
QUIET_PHASE = 4.0e-6
STORED_TOLERANCE = 2e-3
OUTPUT_TOLERANCE = 5e-3
SHIFTS = ["ls_inp", "ls_inn", "ls_tail", "ls_load", "ls_on", "ls_op"]

# START-UP RUN
# vaux and the refresh clock run 20 periods before vdd and the input rise.
# Every time is counted from the start of the vaux ramp.
CLOCK_START = 20e-6
VDD_START = CLOCK_START + 20 * PERIOD
# The final periods begin just after the limit of 1000 us, so a start-up up to the limit
# gives a figure.
STARTUP_PERIODS = 127
SETTLED = CLOCK_START + STARTUP_PERIODS * PERIOD
STARTUP_STOP = SETTLED + PERIOD / 2
# Each waveform is compared, phase by phase, with the mean of its last periods, so the
# refresh's own ripple is part of the final value. A run whose waveform is still off
# inside those periods has not settled, and gives no figure.
FINAL_PERIODS = 4
# The ramp run holds the vaux ramp, the reset's release and the refresh's first periods.
RAMP_STOP = CLOCK_START + 5 * PERIOD
POINTS_PER_PERIOD = 400
REPLICA_TOLERANCE = 10e-3
PRESET = "xvga.preset"
ENABLE = "xvga.ref_core"

# STEP RUN
# A code reaches the taps five periods after its bits move and the old tap opens a period
# later, so the steps are seven apart.
STEP_CLOCK_START = 0.0
CODE_STEPS = [6 * PERIOD, 13 * PERIOD, 20 * PERIOD]
STEP_STOP = 27 * PERIOD
SKEW = 100e-9

# OVERLOAD RUN
# The held start leaves the replica pairs unloaded, and under the refresh's plate load the
# input pair then sags by about 18 mV with a mode near 165 us at ss_cold. A clip read from
# 316 us caught 1.75 mV of that sag, so the tone now starts at 500 us and the clip at 600 us,
# where about 0.5 mV of it is left at ss_cold.
TONE_START = 500e-6
OVERLOAD_START = TONE_START + 100e-6
# Clipped for one tone period instead of two, the largest stored-voltage change fell from
# 0.89 to 0.67 mV at tt on the schematic core, so the clip keeps two. The run ends two
# periods after it, just after the last instant read.
OVERLOAD_STOP = OVERLOAD_START + 200e-6
OVERLOAD_RUN_STOP = OVERLOAD_STOP + 2 * PERIOD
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
        "rusage time tranpoints",
        f"write {name}.raw",
        ".endc",
    ]


def startup_stimulus(stop=STARTUP_STOP, name="startup"):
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
    ] + control(name, stop, uic=True))


def step_stimulus():
    edges = [phi1_edge_after(t, STEP_CLOCK_START) for t in CODE_STEPS]
    # code 0 to 1 half a period before a phi1 edge, then 1 to 2 and 2 to 3 with the bits
    # skewed across a phi1 edge
    first = edges[0] - PERIOD / 2
    g0 = f"pwl(0 0 {first:.9g} 0 {first + 20e-9:.9g} {{vaux}} {edges[1] + SKEW:.9g} {{vaux}} {edges[1] + SKEW + 20e-9:.9g} 0 {edges[2] - SKEW:.9g} 0 {edges[2] - SKEW + 20e-9:.9g} {{vaux}})"
    g1 = f"pwl(0 0 {edges[1] - SKEW:.9g} 0 {edges[1] - SKEW + 20e-9:.9g} {{vaux}})"
    return "\n".join([
        f".param clock_start={STEP_CLOCK_START:.9g}",
        "vsource source 0 dc {vdd/2}",
        "vreset reset_drive 0 pwl(0 0 1u 0 1.02u {vaux})",
        "vhold hold_drive 0 dc 0",
        f"vg1 g1_drive 0 {g1}",
        f"vg0 g0_drive 0 {g0}",
    ] + control("step", STEP_STOP, uic=False))


def overload_stimulus():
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
        "vg1 g1_drive 0 dc {vaux}",
        "vg0 g0_drive 0 dc {vaux}",
    ] + control("overload", OVERLOAD_RUN_STOP, uic=False))


def quiet_after(time, clock_start):
    """The first instant at or after time late in phi1, when every storage capacitor is isolated."""
    periods = np.ceil((time - clock_start - QUIET_PHASE) / PERIOD)
    return clock_start + QUIET_PHASE + periods * PERIOD


def phase_grid(start, periods):
    """Sample instants of whole refresh periods from start, one row a period."""
    steps = np.arange(periods * POINTS_PER_PERIOD) / POINTS_PER_PERIOD
    return (start + steps * PERIOD).reshape(periods, POINTS_PER_PERIOD)


def settle_time(time, wave, tolerance, start, stop):
    """Last instant in [start, stop) at which the wave is more than tolerance off its final
    waveform, the mean of its last FINAL_PERIODS periods at the same phase; start where it
    never is."""
    periods = int(round((stop - start) / PERIOD))
    if periods <= FINAL_PERIODS or time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise MeasureError(f"the run from {time[0]:g} to {time[-1]:g} s does not hold {start:g} to {stop:g} s")
    if not np.all(np.isfinite(wave)):
        raise MeasureError("a start-up waveform holds a value that is not finite")
    grid = phase_grid(start, periods)
    samples = np.interp(grid, time, wave)
    final = samples[-FINAL_PERIODS:].mean(axis=0)
    outside = np.abs(samples - final) > tolerance
    if not outside.any():
        return start
    last = np.nonzero(outside.ravel())[0][-1]
    if last >= (periods - FINAL_PERIODS) * POINTS_PER_PERIOD:
        raise MeasureError(f"still more than {tolerance * 1e3:g} mV off at {grid.ravel()[last] * 1e6:.1f} us, inside the final periods")
    return float(grid.ravel()[last + 1])


def replica_residue(waves, shift, instant):
    """Stored voltage less its replica pair's, V(d) - V(g) - (V(hi) - V(lo)), at one instant."""
    time = waves["time"]
    hi, lo = shift.nets[2:4]
    return float(np.interp(instant, time, stored_voltage(waves, shift))
                 - np.interp(instant, time, waves[f"v({hi})"] - waves[f"v({lo})"]))


def largest_above(time, high, low):
    """Largest of high - low and the instant where it falls."""
    difference = np.asarray(high) - np.asarray(low)
    if difference.size == 0 or not np.all(np.isfinite(difference)):
        raise MeasureError("no finite waveform to scan")
    index = int(np.argmax(difference))
    return float(difference[index]), float(time[index])


def crossing(time, wave, level, rising, last=False):
    """First (or last) instant at which the wave crosses level in one direction."""
    above = np.asarray(wave) > level
    found = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    if found.size == 0:
        raise MeasureError(f"the wave never {'rises' if rising else 'falls'} through {level:g} V")
    k = found[-1] if last else found[0]
    share = (level - wave[k]) / (wave[k + 1] - wave[k])
    return float(time[k] + share * (time[k + 1] - time[k]))


def simulate(header, cells, folder, name, rails, stimulus):
    begin = start.settled(cells) if rails else False
    parts = deck.circuit(header, cells, rails=rails, start=begin) + [("text", stimulus)]
    text = deck.compose(f"cattail-vga power-up bench, {name} run", parts)
    deck.run(folder, name, text, outputs=[f"{name}.raw"])
    return os.path.join(folder, f"{name}.raw")


def stored_voltage(waves, shift):
    """V(d) - V(g) of the cell, which the refresh makes V(hi) - V(lo) in either orientation."""
    return waves[f"v({shift.nets[0]})"] - waves[f"v({shift.nets[1]})"]


def main():
    header, cells, folder = deck.environment()
    _, digital, _ = deck.environment("digital")
    runs = {"startup": (digital, False, startup_stimulus()),
            "ramp": (cells, False, startup_stimulus(RAMP_STOP, "ramp")),
            "step": (cells, True, step_stimulus()),
            "overload": (digital, True, overload_stimulus())}
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        futures = {name: pool.submit(simulate, header, run_cells, folder, name, rails, stimulus)
                   for name, (run_cells, rails, stimulus) in runs.items()}
        paths = {name: future.result() for name, future in futures.items()}
    waves = {name: wavefile.read_raw(path) for name, path in paths.items()}

    # Two runs share each netlist, so each is flattened once.
    flats = {run_cells: "\n".join(open(path).read() for path in (run_cells, deck.project("cells/vga.spice"),
                                                                 deck.project("benches/fixture.spice")))
             for run_cells in (cells, digital)}
    shifts, opamp = held.shifts_of(open(cells).read())
    missing = [name for name in SHIFTS if f"x{name}" not in shifts]
    if missing:
        raise MeasureError(f"vga_core has no level shift {', '.join(missing)}")

    # START-UP
    # Each stored voltage must end at its own replica pair's, read late in the last phi1,
    # when every storage capacitor is isolated. A fill that goes flat short of it gives no figure.
    start = waves["startup"]
    time = start["time"]
    end = quiet_after(SETTLED - PERIOD, CLOCK_START)
    short = []
    for name in SHIFTS:
        shift = shifts[f"x{name}"]
        residue = replica_residue(start, shift, end)
        print(f"stored_{name}_v = {np.interp(end, time, stored_voltage(start, shift)):.5f}")
        print(f"residue_{name}_mv = {residue * 1e3:.3f}")
        if abs(residue) > REPLICA_TOLERANCE:
            short.append(f"{name} ends {residue * 1e3:.1f} mV from its replica pair")
    settled = {"out": (start["v(out)"], OUTPUT_TOLERANCE)}
    settled.update({name: (stored_voltage(start, shifts[f"x{name}"]), STORED_TOLERANCE) for name in SHIFTS})
    latest = CLOCK_START
    for name, (wave, tolerance) in settled.items():
        try:
            instant = settle_time(time, wave, tolerance, CLOCK_START, SETTLED)
        except MeasureError as error:
            short.append(f"{name}: {error}")
            continue
        print(f"settled_{name}_us = {instant * 1e6:.1f}")
        latest = max(latest, instant)

    # RELEASE
    # The largest bias of each PMOS gate over its shift's lo, and when preset lets go and
    # the refresh starts.
    for name in SHIFTS:
        gate, _, turned = held.held_ends(shifts[f"x{name}"], opamp)
        if turned:
            continue
        bias, instant = largest_above(time, start[f"v({gate})"], start[f"v({shifts[f'x{name}'].nets[3]})"])
        print(f"gate_over_lo_{name}_mv = {bias * 1e3:.2f}")
        print(f"gate_over_lo_{name}_us = {instant * 1e6:.2f}")
    half = 0.5 * float(start["v(vaux)"][-1])
    print(f"preset_fall_us = {crossing(time, start[f'v({PRESET})'], half, rising=False, last=True) * 1e6:.2f}")
    print(f"ref_core_rise_us = {crossing(time, start[f'v({ENABLE})'], half, rising=True) * 1e6:.2f}")
    if not short:
        print(f"startup_us = {latest * 1e6:.1f}")

    # CODE STEPS
    step = waves["step"]
    time = step["time"]
    taps = [step[f"v(xvga.tap{k})"] > 0.5 * step["v(vaux)"] for k in range(4)]
    allowed = [(0, 1), (1, 2), (2, 3)]
    wrong = np.zeros_like(time, dtype=bool)
    window = (time >= CODE_STEPS[0]) & (time < STEP_STOP)
    bounds = CODE_STEPS + [STEP_STOP]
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
    overload = waves["overload"]
    time = overload["time"]
    worst = 0.0
    before = quiet_after(OVERLOAD_START, STEP_CLOCK_START)
    after = quiet_after(OVERLOAD_STOP, STEP_CLOCK_START)
    for name in SHIFTS:
        stored = stored_voltage(overload, shifts[f"x{name}"])
        change = np.interp(after, time, stored) - np.interp(before, time, stored)
        print(f"overload_{name}_mv = {change * 1e3:.3f}")
        worst = max(worst, abs(change))
    print(f"overload_shift_mv = {worst * 1e3:.3f}")

    # DEVICE SAFETY
    # Every run is scanned over its own netlist, and the worst is the figure. The analog
    # blocks and the kit's standard cells, whose stack nodes their own gates push past the
    # rails, are also given apart.
    scanned = {"startup": start, "ramp": waves["ramp"]}
    for name in ("step", "overload"):
        first = int(np.searchsorted(waves[name]["time"], STEP_SCAN_START))
        scanned[name] = {vector: wave[first:] for vector, wave in waves[name].items()}
    by_cells = {}
    for run_cells, flat in flats.items():
        devices = netlist.flatten(flat)
        logic, analog = stress.kit_cell_devices(devices, flat)
        if not logic or not analog:
            raise MeasureError(f"the netlist {run_cells} holds {len(logic)} devices in kit cells and {len(analog)} others")
        by_cells[run_cells] = {"": devices, "_analog": analog, "_logic": logic}
    subsets = {name: by_cells[run_cells] for name, (run_cells, _, _) in runs.items()}
    for suffix in ("", "_analog", "_logic"):
        least, most = stress.worst([(name, stress.scan(subsets[name][suffix], run)) for name, run in scanned.items()])
        print(f"rating_margin{suffix}_v = {least[1].margin:.4f}")
        print(f"forward{suffix}_mv = {most[1].forward * 1e3:.2f}")
        if suffix:
            print(f"rating_margin{suffix}_us = {least[1].margin_time * 1e6:.3f}")
            print(f"forward{suffix}_us = {most[1].forward_time * 1e6:.3f}")
            print(f"# {suffix[1:]}: least headroom {least[1].margin:.4f} V across {least[1].pair[1]} and "
                  f"{least[1].pair[2]} of {least[1].pair[0]} at {least[1].margin_time * 1e6:.3f} us of the {least[0]} run", file=sys.stderr)
            if most[1].junction:
                print(f"# {suffix[1:]}: largest forward bias {most[1].forward * 1e3:.2f} mV from {most[1].junction[1]} to "
                      f"{most[1].junction[2]} of {most[1].junction[0]} at {most[1].forward_time * 1e6:.3f} us of the {most[0]} run", file=sys.stderr)

    # The raw files of three corners take gigabytes, so they go once read.
    for path in paths.values():
        os.remove(path)
    if short:
        raise MeasureError("; ".join(short))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, OSError) as error:
        print(f"power_up: {error}", file=sys.stderr)
        sys.exit(1)
