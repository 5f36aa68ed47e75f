import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from benches import preset, thd  # noqa: E402
from measure import deck, wavefile  # noqa: E402
from measure.spectrum import MeasureError  # noqa: E402

# CASES
# The THD deck at 18 dB, once with every shift refreshing and once for each shift
# refreshing alone, the others held at their preset storage voltages with ref low.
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
    """The THD deck's own stimulus and control lines."""
    text = open(deck.project("benches/thd.sp")).read()
    body = text.split("\n", 1)[1]
    return "\n".join(line for line in body.splitlines()
                     if not re.match(r"^\s*\.(include|end)\b", line, re.I))


def compose(corner, folder, alone):
    core = os.path.join(folder, "vga_core.spice")
    with open(core, "w") as handle:
        handle.write(core_text(alone))
    kit = os.environ["PDK_ROOT"]
    parts = [("text", preset.header(corner)),
             ("include", f"{kit}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")]
    parts += [("include", core if name == "vga_core" else deck.project(f"cells/{name}.spice"))
              for name in preset.cells()]
    parts += [("include", deck.project(path)) for path in
              ("cells/vga.spice", "benches/rails.spice", "benches/fixture.spice", "benches/preset.spice")]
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
    corners = {c["name"]: c for c in preset.corners()}
    unknown = [name for name in names if name not in corners]
    if unknown:
        raise MeasureError(f"no corner {', '.join(unknown)}")
    for name in names:
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            results = list(pool.map(lambda alone: simulate(corners[name], alone), [None] + SHIFTS))
        for case, result in results:
            print(f"{name} {case}: spur_dbc = {result['spur_dbc']:.2f}, thd_db = {result['thd_db']:.2f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:] or ["tt"])
    except (MeasureError, KeyError, OSError) as error:
        print(f"spur_split: {error}", file=sys.stderr)
        sys.exit(1)
