import os
import re
import subprocess
import sys
import tomllib

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import deck, held, netlist, wavefile  # noqa: E402
from measure.spectrum import MeasureError  # noqa: E402

# SETTLING RUNS
# The storage gates are preset from the end of a long run at each corner that starts from
# zero. They are read late in phi1, when the loop has settled from the phase edges' kicks.
PERIOD = 8e-6
STOP = 100 * PERIOD
SNAPSHOT = STOP - PERIOD + 4.0e-6
CORNERS = ["tt", "ss_cold", "ff_hot"]
RESET_DONE = 2e-6
WORKERS = 2
CELLS = re.compile(r'^cells = \[(.*?)\]', re.M)


def cells():
    text = open(deck.project("signoff/vga.toml")).read()
    listed = CELLS.search(text)
    if not listed:
        raise MeasureError("signoff/vga.toml lists no cells")
    return [name.strip().strip('"') for name in listed.group(1).split(",")]


def corners():
    with open(deck.project("signoff/vga.limits.toml"), "rb") as handle:
        found = {c["name"]: c for c in tomllib.load(handle).get("corner", [])}
    missing = [name for name in CORNERS if name not in found]
    if missing:
        raise MeasureError(f"the limits name no corner {', '.join(missing)}")
    return [found[name] for name in CORNERS]


def header(corner):
    """Kit models of one corner, as the continuous model set gives them."""
    kit = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined")
    process = corner["process"]
    res = corner.get("res", "nom")
    cap = corner.get("cap", "nom")
    rescap = "res_typical__cap_typical" if (res, cap) == ("nom", "nom") else f"res_{res}__cap_{cap}"
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {kit}/continuous/{name}.spice" for name in
              (f"parameters_fet_{process}", f"parameters_res_{res}", f"parameters_cap_{cap}", "models_global",
               "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors")]
    lines += [f".include {kit}/corners/{process}.spice", f".include {kit}/corners/{process}/specialized_cells.spice",
              f".include {kit}/rescap/{rescap}.spice", f".include {kit}/rescap/{rescap}__lin.spice",
              f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {key}={value}" for key, value in corner.get("params", {}).items()]
    return "\n".join(lines)


def compose(corner, folder):
    kit = os.environ["PDK_ROOT"]
    parts = [("text", header(corner)),
             ("include", f"{kit}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")]
    parts += [("include", deck.project(f"cells/{name}.spice")) for name in cells()]
    parts += [("include", deck.project("cells/vga.spice")), ("include", deck.project("benches/rails.spice")),
              ("include", deck.project("benches/fixture.spice")),
              ("text", "\n".join([
                  ".param clock_start=0",
                  "vsource source 0 dc {vdd/2}",
                  "vreset reset_drive 0 pwl(0 0 1u 0 1.02u {vaux})",
                  "vhold hold_drive 0 dc 0",
                  "vg1 g1_drive 0 dc 0",
                  "vg0 g0_drive 0 dc 0",
                  ".option num_threads=1",
                  ".control",
                  "set filetype=binary",
                  "save all",
                  f"tran 20n {STOP:.9g} 0 100n",
                  f"write {os.path.join(folder, 'preset.raw')}",
                  ".endc"]))]
    return parts


def check_logic(waves, corner):
    """Fail unless the taps and ref hold their reset levels for the whole run."""
    time = waves["time"]
    after = time > RESET_DONE
    expected = {"tap0": True, "tap1": False, "tap2": False, "tap3": False, "ref": True}
    for output, high in expected.items():
        level = waves[f"v(xvga.{output})"][after] > 0.5 * corner["params"]["vaux"]
        wrong = np.nonzero(level != high)[0]
        if wrong.size:
            raise MeasureError(f"{output} left its reset level at {time[after][wrong[0]] * 1e6:.2f} us "
                               f"in the preset run at {corner['name']}")


def main(target):
    write(target, simulate())


def simulate():
    runs = []
    for corner in corners():
        folder = deck.project(f"build/preset/{corner['name']}")
        os.makedirs(folder, exist_ok=True)
        parts = compose(corner, folder)
        with open(os.path.join(folder, "preset.sp"), "w") as handle:
            handle.write(deck.compose(f"cattail-vga preset run at {corner['name']}", parts))
        # ngspice reads its start-up file from HOME, so each run gets its own, set as signoff sets its runs.
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(f"set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
                         f"setcs sourcepath = ( $sourcepath '{deck.ROOT}' )\n")
        log = open(os.path.join(folder, "preset.log"), "w")
        # Two runs at a time, so the preset shares a machine with other benches.
        if len(runs) >= WORKERS:
            runs[len(runs) - WORKERS][4].wait()
        runs.append((corner, folder, parts, log,
                     subprocess.Popen(["ngspice", "-b", "preset.sp"], cwd=folder, env=dict(os.environ, HOME=folder),
                                      stdout=log, stderr=subprocess.STDOUT)))
    values = {}
    for corner, folder, parts, log, process in runs:
        process.wait()
        log.close()
        if process.returncode != 0:
            raise MeasureError(f"the preset run at {corner['name']} failed; see {folder}/preset.log")
        waves = wavefile.read_raw(os.path.join(folder, "preset.raw"))
        if waves["time"][-1] < SNAPSHOT:
            raise MeasureError(f"the preset run at {corner['name']} stopped at {waves['time'][-1]:g} s")
        check_logic(waves, corner)
        flat = netlist.expand_includes("\n".join(open(path).read() for kind, path in parts
                                                 if kind == "include"), deck.ROOT)
        shifts = netlist.instances(flat, "level_shift")
        if not shifts:
            raise MeasureError("no level shift in the netlist")
        for device in shifts:
            gate = held.gate_net(device)
            values.setdefault(gate, {})[corner["name"]] = float(np.interp(SNAPSHOT, waves["time"], waves[f"v({gate})"]))
    return values


def write(target, values):
    supply = {c["name"]: c["vdd"] for c in corners()}
    low, typical, high = supply["ss_cold"], supply["tt"], supply["ff_hot"]
    lines = ["* Generated by benches/preset.py (make preset) from runs of "
             f"{STOP * 1e6:.0f} us at tt, ss_cold and ff_hot; edit the generator, not this file.",
             "* STORAGE GATES",
             f"* The corner is told by its supply: {low} V is ss_cold, {high} V is ff_hot, any other is tt."]
    below = (low + typical) / 2
    above = (typical + high) / 2
    for gate in sorted(values):
        v = values[gate]
        lines.append(f".ic v({gate})={{vdd < {below:g} ? {v['ss_cold']:.4f} : vdd > {above:g} ? {v['ff_hot']:.4f} : {v['tt']:.4f}}}")
    with open(target, "w") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    try:
        main(deck.project("benches/preset.spice"))
    except (MeasureError, KeyError, OSError) as error:
        print(f"preset: {error}", file=sys.stderr)
        sys.exit(1)
