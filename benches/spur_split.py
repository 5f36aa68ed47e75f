import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from benches import thd  # noqa: E402
from measure import deck, netlist  # noqa: E402
from measure.spectrum import MeasureError  # noqa: E402

# CASES
# The THD deck at 18 dB, once with every shift refreshing and once for each shift
# refreshing alone, the others held at their start voltages with ref low.
SHIFTS = ["xls_inp", "xls_inn", "xls_tail", "xls_load", "xls_on", "xls_op"]
REF_PORT = 7
WORKERS = 2


def core_text(alone):
    """vga_core with the ref port of every level shift but `alone` tied to vss (None keeps all)."""
    lines = open(deck.project("cells/vga_core.spice")).read().splitlines()
    found = set()
    for index, line in enumerate(lines):
        tokens = line.split()
        if tokens and tokens[0].lower() in SHIFTS:
            found.add(tokens[0].lower())
            if tokens[REF_PORT] != "ref":
                raise MeasureError(f"{tokens[0]} has {tokens[REF_PORT]} where ref was expected")
            if alone is not None and tokens[0].lower() != alone:
                tokens[REF_PORT] = "vss"
                lines[index] = " ".join(tokens)
    missing = set(SHIFTS) - found
    if missing:
        raise MeasureError(f"vga_core has no level shift {', '.join(sorted(missing))}")
    return "\n".join(lines) + "\n"


def stimulus():
    """The THD bench's own stimulus and control lines."""
    return open(deck.project("benches/thd.spice")).read()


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


def compose(corner, folder, alone):
    """The THD deck with the changed core; the blocks around it and the logic's kit cells
    come as the command benches take them."""
    leaves = netlist.expand_includes(core_text(alone), deck.ROOT)
    levels = [open(deck.project(level)).read() for level in deck.LEVELS]
    cells = os.path.join(folder, "cells.spice")
    with open(cells, "w") as handle:
        handle.write(deck.join_levels(leaves + deck.around(leaves, levels), levels))
    parts = [("text", header(corner)), ("include", cells)]
    parts += [("include", deck.project(path)) for path in
              ("cells/vga.spice", "benches/rails.spice", "benches/fixture.spice", "benches/start.spice")]
    parts.append(("text", stimulus()))
    return deck.compose(f"cattail-vga refresh spur, {alone or 'every shift'} refreshing", parts)


def simulate(corner, alone):
    name = alone or "all"
    folder = deck.project(f"build/spur_split/{corner['name']}/{name}")
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "spur.sp"), "w") as handle:
        handle.write(compose(corner, folder, alone))
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(f"set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
                     f"setcs sourcepath = ( $sourcepath '{deck.ROOT}' )\n")
    with open(os.path.join(folder, "spur.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", "spur.sp"], cwd=folder, env=dict(os.environ, HOME=folder),
                                stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MeasureError(f"the {name} run failed; see {folder}/spur.log")
    path = os.path.join(folder, "thd.txt")
    if not os.path.isfile(path):
        raise MeasureError(f"the {name} run wrote no waveform; see {folder}/spur.log")
    return name, thd.analyse(path, corner["vdd"], corner["params"]["vaux"], power=False)


def main(names):
    found = deck.corners()
    unknown = [name for name in names if name not in found]
    if unknown:
        raise MeasureError(f"no corner {', '.join(unknown)}")
    for name in names:
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            results = list(pool.map(lambda alone: simulate(found[name], alone), [None] + SHIFTS))
        for case, result in results:
            print(f"{name} {case}: spur_dbc = {result['spur_dbc']:.2f}, thd_db = {result['thd_db']:.2f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:] or ["tt"])
    except (MeasureError, KeyError, OSError) as error:
        print(f"spur_split: {error}", file=sys.stderr)
        sys.exit(1)
