import os
import re

import numpy as np

from . import deck, netlist, wavefile
from .spectrum import MeasureError

HOLD_RESISTANCE = "10meg"
# The shift below ground and the one on NMOS gates, entered turned round.
SHIFT_CELLS = ("level_shift", "level_shift_n")
OPAMP_GATES = 6
OPAMP_OUT = 9


def subckt_block(text, name):
    """Text of one .subckt ... .ends block."""
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\b.*?^\.ends\b[^\n]*$", text, re.I | re.M | re.S)
    if not match:
        raise MeasureError(f"no subcircuit {name} in the netlist")
    return match.group(0)


def held_core(text, stored, probe=True, shifts=None):
    """vga_core with every storage capacitor held and, optionally, the small-signal probes.

    `stored` maps each level-shift instance name to its read voltage V(d) - V(g). Each is held
    by a source in series with a noiseless 10 MOhm resistor from d to g. The Tian probe's voltage
    source has its plus node on the load (out) and its current source pushes into out. For the
    virtual-ground capacitance, {couple} farads join inn to a drive source and out to ground; at
    1e-18 they are out of the way.

    An extracted core is flat, so its shifts' drive and gate nets come from `shifts` (name ->
    (d, g)), by default the schematic's, and the probe cuts the core's own out port, which
    inside the core reaches only the op-amp."""
    block = subckt_block(text, "vga_core")
    lines = netlist.logical_lines(block)
    body = []
    found = set()
    opamps = 0
    for line in lines:
        tokens = line.split()
        head = tokens[0].lower()
        model = [t for t in tokens if "=" not in t][-1].lower() if head.startswith("x") else ""
        if model in SHIFT_CELLS:
            name = tokens[0].lower()
            if name not in stored:
                raise MeasureError(f"no read voltage for {name}")
            d, g = tokens[1], tokens[2]
            body.append(line)
            body += hold_lines(name, d, g, stored[name])
            found.add(name)
            continue
        if model == "opamp" and probe:
            opamps += 1
            out = tokens[1 + OPAMP_OUT]
            tokens[1 + OPAMP_OUT] = "out_amp"
            body.append(" ".join(tokens))
            body.append(f"vprobe {out} out_amp dc 0 ac {{probe_v}}")
            body.append(f"iprobe 0 {out} dc 0 ac {{probe_i}}")
            continue
        body.append(line)
    ports = lines[0].split()
    flat = not found and opamps == 0
    if flat:
        if shifts is None:
            shifts = schematic_shift_nets()
        if not shifts:
            raise MeasureError("vga_core holds no level shift")
        for name, (d, g) in shifts.items():
            if name not in stored:
                raise MeasureError(f"no read voltage for {name}")
            body[-1:-1] = hold_lines(name, d, g, stored[name])
            found.add(name)
        if probe:
            out = ports[4]
            body = [body[0]] + [cut_net(line, out, "out_amp") for line in body[1:-1]] + [body[-1]]
            body.insert(-1, f"vprobe {out} out_amp dc 0 ac {{probe_v}}")
            body.insert(-1, f"iprobe 0 {out} dc 0 ac {{probe_i}}")
            opamps = 1
    if probe:
        inn, out = ports[3], ports[4]
        body.insert(-1, f"cvg_drive {inn} vg_drive {{couple}}")
        body.insert(-1, "vvg_drive vg_drive 0 dc 0 ac {vg_ac}")
        body.insert(-1, f"cout_ground {out} 0 {{couple}}")
    missing = set(stored) - found
    if missing:
        raise MeasureError(f"vga_core has no level shift {', '.join(sorted(missing))}")
    if probe and opamps != 1:
        raise MeasureError(f"vga_core holds {opamps} op-amps, not one")
    return "\n".join(body) + "\n"


def hold_lines(name, d, g, value):
    return [f"vhold_{name} {d} hold_{name} dc {value:.6f}", f"rhold_{name} hold_{name} {g} {HOLD_RESISTANCE} noisy=0"]


def cut_net(line, net, other):
    """An element line with one net renamed; directives and parameters are left alone."""
    tokens = line.split()
    if tokens[0].startswith("."):
        return line
    return " ".join([tokens[0]] + [other if token == net else token for token in tokens[1:]])


def is_extracted(text):
    """Whether vga_core's block is flat, with no level shift or op-amp instance."""
    block = subckt_block(text, "vga_core")
    for line in netlist.logical_lines(block)[1:]:
        tokens = line.split()
        if tokens[0].lower().startswith("x"):
            model = [t for t in tokens if "=" not in t][-1].lower()
            if model in SHIFT_CELLS + ("opamp",):
                return False
    return True


def schematic_text():
    return netlist.expand_includes(open(deck.project("cells/vga_core.spice")).read(), deck.ROOT)


def schematic_shift_nets():
    """Drive and gate nets of each level shift, as vga_core's schematic names them."""
    nets = {}
    for line in netlist.logical_lines(subckt_block(schematic_text(), "vga_core"))[1:]:
        tokens = line.split()
        if [t for t in tokens if "=" not in t][-1].lower() in SHIFT_CELLS:
            nets[tokens[0].lower()] = (tokens[1], tokens[2])
    return nets


def replace_core(text, core):
    """The netlist with vga_core's block replaced."""
    block = subckt_block(text, "vga_core")
    return text.replace(block, core.rstrip("\n"))


def nodesets(waves, time):
    """.nodeset lines for every node of a transient at one instant."""
    t = waves["time"]
    if time < t[0] or time > t[-1]:
        raise MeasureError(f"snapshot at {time:g} s is outside the run")
    lines = []
    for key, wave in waves.items():
        if not key.startswith("v("):
            continue
        lines.append(f".nodeset {key}={np.interp(time, t, wave):.6f}")
    if not lines:
        raise MeasureError("transient saved no node voltages")
    return "\n".join(lines)


# SETTLED STATE

PERIOD = 8e-6
# With 10 periods of settling, each code read six periods after hold and the flying
# capacitors started where the operating point left them (CI run of commit c1bf0e5), the
# worst phase margin at tt on the extracted core was 66.39 deg against 65.64 now, the
# bandwidth 377.2 kHz against 375.2 and the largest droop 0.765 mV per ms against 0.783.
SETTLE_PERIODS = 6
HOLD_AT = SETTLE_PERIODS * PERIOD
# hold rises a period before HOLD_AT and ref drops two phi1 edges after it, so the refresh
# is held from here on.
HELD = HOLD_AT + 2 * PERIOD
# A code reaches the taps five periods after its bits move, and the old tap opens a period later.
CODE_SPACING = 6 * PERIOD
# Both phases are low for the first 0.5 us of each period.
GAP = 0.25e-6
RESET_CODE = 0
LOGIC_OUTPUTS = ["tap3", "tap2", "tap1", "tap0", "ref"]


def schedule(codes):
    """Instants at which the gain bits move, with the code they move to, and at which each
    code's held state is read. A code that differs from the one before waits out the logic."""
    steps, reads = [], []
    instant = HELD
    previous = RESET_CODE
    for code in codes:
        if code != previous:
            steps.append((instant + PERIOD / 2, code))
            instant += CODE_SPACING
        reads.append(instant + GAP)
        previous = code
    return steps, reads


def stimulus(codes):
    """Transient stimulus: settle at the reset code, assert hold, then step through the codes."""
    steps, reads = schedule(codes)

    def bit(k):
        points = ["0 0"]
        level = "0"
        for start, code in steps:
            value = "{vaux}" if (code >> k) & 1 else "0"
            points += [f"{start:.9g} {level}", f"{start + 20e-9:.9g} {value}"]
            level = value
        return f"pwl({' '.join(points)})"
    stop = reads[-1] + PERIOD
    return "\n".join([
        ".param clock_start=0",
        "vsource source 0 dc {vdd/2}",
        "vreset reset_drive 0 pwl(0 0 1u 0 1.02u {vaux})",
        f"vhold hold_drive 0 pwl(0 0 {HOLD_AT - PERIOD:.9g} 0 {HOLD_AT - PERIOD + 20e-9:.9g} {{vaux}})",
        f"vg1 g1_drive 0 {bit(1)}",
        f"vg0 g0_drive 0 {bit(0)}",
        ".option num_threads=1",
        ".control",
        "set filetype=binary",
        "save all",
        # No tone. The clock edges carry breakpoints, so the step limit only spans the quiet phases.
        f"tran 20n {stop:.9g} 0 1u",
        "write settle.raw",
        ".endc",
    ])


def held_stimulus(code):
    """DC levels of the held state at one code: reset released, hold asserted, clocks low."""
    g1 = "{vaux}" if code & 2 else "0"
    g0 = "{vaux}" if code & 1 else "0"
    return "\n".join([
        ".param clock_start=0",
        "vsource source 0 dc {vdd/2} ac {source_ac}",
        "vreset reset_drive 0 dc {vaux}",
        "vhold hold_drive 0 dc {vaux}",
        f"vg1 g1_drive 0 dc {g1}",
        f"vg0 g0_drive 0 dc {g0}",
        ".option num_threads=1",
    ])


def settle(header, cells, folder, codes, start=True):
    parts = deck.circuit(header, cells, start=start) + [("text", stimulus(codes))]
    deck.run(folder, "settle", deck.compose("cattail-vga settle and hold", parts), outputs=["settle.raw"])
    return wavefile.read_raw(os.path.join(folder, "settle.raw"))


def schematic_core(cells_text):
    """The cells with vga_core's block replaced by its schematic's blocks."""
    schematic = schematic_text()
    return replace_core(cells_text, "\n".join(subckt_block(schematic, name) for name in ("opamp",) + SHIFT_CELLS + ("vga_core",)))


def shifts_of(cells_text):
    """Each level shift of the bench's circuit, keyed by its name inside vga_core, and the
    op-amp's gate nets."""
    if is_extracted(cells_text):
        # The extracted core keeps the schematic's net names, so its shifts are the schematic's.
        cells_text = schematic_core(cells_text)
    flat = "\n".join([cells_text, open(deck.project("cells/vga.spice")).read(),
                      open(deck.project("benches/fixture.spice")).read()])
    found = {d.name.split(".")[-1]: d for d in shift_instances(flat)}
    if not found:
        raise MeasureError("vga_core holds no level shift")
    return found, opamp_gates(flat)


def plate_net(core_text, device, plate="top"):
    """ngspice name of a plate of a shift's flying capacitor, `top` (gate side) or `bottom`."""
    if not is_extracted(core_text):
        return f"{device.name}.{plate}"
    local = device.name.split(".")[-1]
    nets = set()
    for line in netlist.logical_lines(subckt_block(core_text, "vga_core"))[1:]:
        nets.update(token.lower() for token in line.split()[1:] if "=" not in token)
    path = device.name[: -len(local)]
    for candidate in (f"{local}.{plate}", f"{local}/{plate}", f"{local}_{plate}"):
        if candidate in nets:
            return path + candidate
    raise MeasureError(f"the extracted core names no {plate} plate of {local}")


def shift_instances(text):
    """Every level shift of a netlist, of either kind."""
    return [device for cell in SHIFT_CELLS for device in netlist.instances(text, cell)]


def opamp_gates(text):
    """Nets on the op-amp's gate ports, which come first in its port list."""
    opamps = netlist.instances(text, "opamp")
    if len(opamps) != 1:
        raise MeasureError(f"the circuit holds {len(opamps)} op-amps, not one")
    return opamps[0].nets[:OPAMP_GATES]


def held_ends(device, gates):
    """Gate and drive net of one shift, and whether it enters turned round, with the
    op-amp's gate on its d port (then V(gate) - V(drive) is the replica pair's voltage)."""
    d, g = device.nets[:2]
    if g in gates and d not in gates:
        return g, d, False
    if d in gates and g not in gates:
        return d, g, True
    raise MeasureError(f"{device.name} does not join one op-amp gate to a drive node")


def read_state(waves, shifts, gates, codes, index):
    """Stored voltages and gate voltages of every level shift at the index-th code's snapshot."""
    instant = schedule(codes)[1][index]
    time = waves["time"]

    def at(net):
        return 0.0 if net == "0" else float(np.interp(instant, time, waves[f"v({net})"]))

    stored, held = {}, {}
    for name, device in shifts.items():
        d, g = device.nets[:2]
        stored[name] = at(d) - at(g)
        gate = held_ends(device, gates)[0]
        held[name] = (gate, at(gate))
    return instant, stored, held


def droop(waves, shifts, gates, codes, first, last):
    """Change of each stored voltage while the refresh is held, in mV per ms, between the
    first-th and the last-th code's snapshots."""
    if last <= first:
        raise MeasureError("droop needs a later snapshot than its first")
    start, early, _ = read_state(waves, shifts, gates, codes, first)
    stop, late, _ = read_state(waves, shifts, gates, codes, last)
    return {name: (late[name] - early[name]) * 1e3 / ((stop - start) * 1e3) for name in early}


def checks(gates):
    """Control lines that print each held gate less its read value and each logic output."""
    lines = []
    for name, (net, value) in gates.items():
        lines += [f"let gate_{name} = v({net}) - {value:.6f}", f'echo "gate_{name} = $&gate_{name}"']
    for output in LOGIC_OUTPUTS:
        lines += [f"let logic_{output} = v(xvga.{output})", f'echo "logic_{output} = $&logic_{output}"']
    return "\n".join(lines)


def judge(read, gates, vaux, code, tolerance=1e-3, share=0.1):
    """Fail where a held gate left its read value, or a logic output is not at the rail that
    the held state at this code needs: its own tap closed, the others open, ref low."""
    for name in gates:
        if abs(read[f"gate_{name}"]) > tolerance:
            raise MeasureError(f"code {code}: held gate {name} is {read[f'gate_{name}'] * 1e3:.2f} mV from its read value")
    for output in LOGIC_OUTPUTS:
        level = read[f"logic_{output}"]
        high = output == f"tap{code}"
        if high and not level > (1 - share) * vaux:
            raise MeasureError(f"code {code}: logic output {output} sits at {level:.3f} V, not at vaux")
        if not high and not level < share * vaux:
            raise MeasureError(f"code {code}: logic output {output} sits at {level:.3f} V, not at vss")


def check_names(gates):
    return [f"gate_{n}" for n in gates] + [f"logic_{o}" for o in LOGIC_OUTPUTS]


# OPERATING POINT REPORT

def opamp_devices(cells_text, path="xvga.xcore.xop"):
    """ngspice names of the op-amp's transistors, keyed by their instance names."""
    block = subckt_block(netlist.expand_includes(cells_text, deck.ROOT), "opamp")
    devices = {}
    for line in netlist.logical_lines(block)[1:]:
        tokens = line.split()
        model = [t for t in tokens[1:] if "=" not in t][-1].lower()
        if tokens[0].lower().startswith("x") and re.fullmatch(r"sky130_fd_pr__[np]fet_01v8", model):
            devices[tokens[0].lower()] = f"@m.{path}.{tokens[0].lower()}.m{model}"
    if not devices:
        raise MeasureError("the op-amp holds no transistor")
    return devices


def operating_report(gates, devices):
    """Control lines printing each gate voltage and each transistor's Vds - Vdsat in mV."""
    lines = []
    for name, (net, _) in gates.items():
        lines += [f"let op_{name}_v = v({net})", f'echo "op_{name}_v = $&op_{name}_v"']
    for name, device in devices.items():
        lines += [f"let headroom_{name}_mv = (abs({device}[vds]) - abs({device}[vdsat])) * 1e3",
                  f'echo "headroom_{name}_mv = $&headroom_{name}_mv"']
    return "\n".join(lines)


def operating_names(gates, devices):
    return [f"op_{n}_v" for n in gates] + [f"headroom_{n}_mv" for n in devices]


def held_logic(cells_text, levels):
    """vga_ctrl replaced by DC sources at its read output levels.

    ngspice's .noise gives a wrong transfer, by a factor near a thousand at 18 dB,
    whenever the kit's standard cells are in the netlist, and the held operating point
    can find the flip-flops in other states than the settling run left them in. The
    logic's outputs stay still in the held state, so both held decks drive them with
    sources at the levels read from the settling run."""
    block = subckt_block(cells_text, "vga_ctrl")
    ports = netlist.logical_lines(block)[0].split()[2:]
    if "vss" not in ports:
        raise MeasureError("vga_ctrl has no vss port")
    lines = [" ".join([".subckt", "vga_ctrl"] + ports)]
    for output in LOGIC_OUTPUTS:
        if output not in ports:
            raise MeasureError(f"vga_ctrl has no output {output}")
        lines.append(f"vheld_{output} {output} vss dc {levels[output]:.6f}")
    lines.append(".ends vga_ctrl")
    return cells_text.replace(block, "\n".join(lines))


def logic_levels(waves, instant):
    """Each logic output's voltage at one instant of the settling run."""
    time = waves["time"]
    return {output: float(np.interp(instant, time, waves[f"v(xvga.{output})"])) for output in LOGIC_OUTPUTS}
