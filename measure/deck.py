import os
import re
import subprocess
import tomllib

from . import netlist
from .spectrum import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FATAL = re.compile(r"^(error|.*\berror\b:|.*timestep too small|.*singular matrix|.*no convergence|.*could not find)", re.I | re.M)


def project(path):
    return os.path.join(ROOT, path)


# Levels between the leaf cells that signoff supplies and the top, vga.
# vga_ctrl is one, since its leaves are the kit cells it maps to. Its digital view holds
# the same mapped cells as XSPICE gates, with kit inverters as its output stage.
LOGIC = {"transistors": "cells/vga_ctrl.spice", "digital": "benches/vga_ctrl_digital.spice"}
LEVELS = [LOGIC["transistors"]]


def corners():
    """The locked corners by name."""
    with open(project("signoff/vga.limits.toml"), "rb") as handle:
        return {c["name"]: c for c in tomllib.load(handle).get("corner", [])}


# A row's `at` reaches parameters only, and the locked corners pair ss with high passives.
# The parameter low_rc = 1 moves the header's resistors and capacitors to their low corner.
PASSIVES = [
    (re.compile(r"parameters_res_\w+?\.spice"), "parameters_res_low.spice"),
    (re.compile(r"parameters_cap_\w+?\.spice"), "parameters_cap_low.spice"),
    (re.compile(r"rescap/res_\w+?__cap_\w+?__lin\.spice"), "rescap/res_low__cap_low__lin.spice"),
    (re.compile(r"rescap/res_\w+?__cap_\w+?(?<!__lin)\.spice"), "rescap/res_low__cap_low.spice"),
]


def passives(header, folder, setting):
    """The kit header with its passives at their low corner where `setting` (low_rc) is 1,
    written into the run folder, or the header itself where it is unset or 0."""
    if setting is None:
        return header
    try:
        low = float(setting)
    except ValueError as error:
        raise MeasureError(f"low_rc is {setting!r}, not 0 or 1") from error
    if low not in (0, 1):
        raise MeasureError(f"low_rc is {setting}, not 0 or 1")
    if not low:
        return header
    text = open(header).read()
    for pattern, replacement in PASSIVES:
        found = [line for line in text.splitlines() if line.lstrip().lower().startswith(".include") and pattern.search(line)]
        if len(found) != 1:
            raise MeasureError(f"{header} has {len(found)} includes like {replacement}, not one")
        text = text.replace(found[0], pattern.sub(replacement, found[0]))
    moved = os.path.join(folder, "header_low_rc.spice")
    with open(moved, "w") as handle:
        handle.write("* passives at their low corner (low_rc = 1)\n" + text)
    return moved


def kit_cells():
    """The kit's SPICE netlist of its standard cells."""
    return os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")


def environment(logic="transistors"):
    """Header, cells and run folder of a command bench.

    The cells file joins the leaf cells that signoff gives the bench with the levels above them,
    with vga_ctrl in the view that `logic` names."""
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
    except KeyError as error:
        raise MeasureError(f"{error.args[0]} is not set: run this bench through signoff") from error
    if logic not in LOGIC:
        raise MeasureError(f"vga_ctrl has no {logic} view")
    levels = [LOGIC[logic]]
    for path in [header, netlist] + [project(level) for level in levels]:
        if not os.path.isfile(path):
            raise MeasureError(f"{path} is missing")
    header = passives(header, folder, os.environ.get("SIGNOFF_LOW_RC"))
    cells = os.path.join(folder, "circuit_cells.spice" if logic == "transistors" else f"circuit_cells_{logic}.spice")
    levels = [open(project(level)).read() for level in levels]
    leaves = open(netlist).read()
    with open(cells, "w") as handle:
        handle.write(join_levels(leaves + around(leaves, levels), levels))
    return header, cells, folder


def around(leaves, levels):
    """Schematics of the blocks that signoff did not give the bench, and the kit's own netlist
    of each standard cell it did not give. A configuration that lists the drawn core alone
    still simulates the whole amplifier around it."""
    defined, _, _ = netlist.parse("\n".join([leaves] + levels))
    used = {model for text in [open(project("cells/vga.spice")).read()] + levels
            for _, model in netlist.instance_models(text)}
    parts = []
    kit = None
    for model in sorted(used - set(defined)):
        if model.startswith(netlist.KIT_CELL_PREFIX):
            if kit is None:
                kit = open(kit_cells()).read()
            match = re.search(rf"^\.subckt\s+{re.escape(model)}\s.*?^\.ends\b[^\n]*$", kit, re.I | re.M | re.S)
            if not match:
                raise MeasureError(f"the kit has no standard cell {model}")
            parts.append(match.group(0))
        elif os.path.isfile(project(f"cells/{model}.spice")):
            parts.append(open(project(f"cells/{model}.spice")).read())
    return "\n" + "\n".join(parts) + "\n" if parts else ""


def join_levels(leaves, levels):
    """The leaf cells' text followed by each level's, failing where a level uses a cell that is defined nowhere."""
    text = "\n".join([leaves] + levels) + "\n"
    subckts, _, _ = netlist.parse(text)
    for level in levels:
        for name, model in netlist.instance_models(level):
            if model not in subckts:
                raise MeasureError(f"{name} uses {model}, which the bench's cells do not define")
    return text


def circuit(header, cells, rails=True, start=True):
    """Include parts of the whole circuit under test: the kit header, the cells, the top, the
    rails, the bench fixture and the replica-held start of the storage capacitors. A deck without rails drives its own.
    `start` may also be the start's own text, such as one that places the flying capacitors."""
    parts = [("include", header), ("include", cells), ("include", project("cells/vga.spice"))]
    if rails:
        parts.append(("include", project("benches/rails.spice")))
    parts.append(("include", project("benches/fixture.spice")))
    if isinstance(start, str):
        parts.append(("text", start))
    elif start:
        parts.append(("include", project("benches/start.spice")))
    return parts


def compose(title, parts):
    """A deck from a title and a list of (kind, text) parts: 'include' names a file, 'text' is literal."""
    lines = [title]
    for kind, text in parts:
        if kind == "include":
            if not os.path.isfile(text):
                raise MeasureError(f"{text} is missing")
            lines.append(f".include {text}")
        elif kind == "text":
            lines.append(text)
        else:
            raise MeasureError(f"unknown deck part {kind}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def run(folder, name, text, outputs=(), cwd=None):
    """Write and run one deck with ngspice; fail on a bad exit, an error line or a missing output.

    ngspice starts in `cwd` (the run folder by default), which relative includes count from."""
    path = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(path, "w") as handle:
        handle.write(text)
    for output in outputs:
        target = os.path.join(folder, output)
        if os.path.exists(target):
            os.remove(target)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path], cwd=cwd or folder, stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        transcript = handle.read()
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited {result.returncode} on {name}; see {log}")
    found = FATAL.search(transcript)
    if found:
        raise MeasureError(f"ngspice reported '{found.group(0).strip()}' on {name}; see {log}")
    for output in outputs:
        if not os.path.isfile(os.path.join(folder, output)):
            raise MeasureError(f"{name} wrote no {output}; see {log}")
    return transcript


def values(transcript, names):
    """Numbers that a deck printed as 'name = value'."""
    found = {}
    for name in names:
        match = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", transcript, re.M)
        if not match:
            raise MeasureError(f"deck printed no {name}")
        try:
            found[name] = float(match[-1])
        except ValueError as error:
            raise MeasureError(f"{name} is not a number: {match[-1]}") from error
    return found
