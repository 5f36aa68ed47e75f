import os
import re

from .spectrum import MeasureError

KIT_PREFIX = "sky130_fd_pr__"
KIT_CELL_PREFIX = "sky130_fd_sc_hd__"


class Device:
    def __init__(self, name, model, nets):
        self.name = name
        self.model = model
        self.nets = nets

    def __repr__(self):
        return f"Device({self.name}, {self.model}, {self.nets})"


def expand_includes(text, root, depth=0):
    """Text with each `.include` of a project file (relative to root) written in its place."""
    if depth > 8:
        raise MeasureError("includes nest too deep")
    out = []
    for line in text.splitlines():
        parts = line.split()
        if len(parts) == 2 and parts[0].lower() == ".include" and not os.path.isabs(parts[1]):
            path = os.path.join(root, parts[1])
            if not os.path.isfile(path):
                raise MeasureError(f"included file {parts[1]} is missing")
            with open(path) as handle:
                out.append(expand_includes(handle.read(), root, depth + 1))
        else:
            out.append(line)
    return "\n".join(out)


def logical_lines(text):
    """SPICE lines with comments dropped and continuations joined, .control blocks skipped."""
    lines = []
    in_control = False
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        for mark in (" ;", "\t;", " $ ", "\t$ "):
            cut = line.find(mark)
            if cut >= 0:
                line = line[:cut].rstrip()
        lower = line.lower()
        if lower.startswith(".control"):
            in_control = True
            continue
        if lower.startswith(".endc"):
            in_control = False
            continue
        if in_control:
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError("netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _split(line):
    line = re.sub(r"\s*=\s*", "=", line)
    tokens = []
    depth = 0
    current = ""
    for char in line:
        if char in "{(":
            depth += 1
        elif char in "})":
            depth -= 1
        if char.isspace() and depth == 0:
            if current:
                tokens.append(current)
            current = ""
        else:
            current += char
    if current:
        tokens.append(current)
    return tokens


def parse(text):
    """Subcircuit definitions and top-level instance lines of a flat deck."""
    subckts = {}
    top = []
    globals_ = {"0", "gnd"}
    current = None
    for line in logical_lines(text):
        tokens = _split(line.lower())
        head = tokens[0]
        if head == ".subckt":
            if len(tokens) < 2:
                raise MeasureError(f"subcircuit line without a name: {line}")
            ports = [t for t in tokens[2:] if "=" not in t and t != "params:"]
            current = (tokens[1], ports, [])
            continue
        if head == ".ends":
            if current is None:
                raise MeasureError(".ends without .subckt")
            subckts[current[0]] = (current[1], current[2])
            current = None
            continue
        if head == ".global":
            globals_.update(tokens[1:])
            continue
        if head.startswith("."):
            continue
        (current[2] if current else top).append(tokens)
    if current is not None:
        raise MeasureError(f"subcircuit {current[0]} has no .ends")
    return subckts, top, globals_


def _instance(tokens, subckts):
    name = tokens[0]
    positional = [t for t in tokens[1:] if "=" not in t]
    if name[0] != "x":
        return name, None, positional
    if len(positional) < 2:
        raise MeasureError(f"instance {name} has no subcircuit name")
    return name, positional[-1], positional[:-1]


def instance_models(text):
    """Name and subcircuit of each x instance in the text, lower case, in order."""
    found = []
    for line in logical_lines(text):
        tokens = line.lower().split()
        if tokens[0].startswith("x"):
            found.append((tokens[0], [t for t in tokens[1:] if "=" not in t][-1]))
    return found


def flatten(text):
    """Every kit device of the deck, with its nets named as ngspice names them."""
    return _walk(text)[0]


def instances(text, model):
    """Every instance of one subcircuit, as Devices whose nets are its port nets."""
    return _walk(text)[1].get(model.lower(), [])


def _walk(text):
    subckts, top, globals_ = parse(text)
    devices = []
    placed = {}

    def walk(lines, path, mapping, stack):
        for tokens in lines:
            name, model, nets = _instance(tokens, subckts)
            full = path + name

            def resolve(net):
                if net in globals_:
                    return "0" if net == "gnd" else net
                if net in mapping:
                    return mapping[net]
                return path + net if path else net

            if model is None:
                continue
            if model in subckts:
                ports, body = subckts[model]
                if len(ports) != len(nets):
                    raise MeasureError(f"{full} gives {len(nets)} nets to {model}, which has {len(ports)} ports")
                if model in stack:
                    raise MeasureError(f"{model} instantiates itself")
                placed.setdefault(model, []).append(Device(full, model, [resolve(n) for n in nets]))
                walk(body, full + ".", dict(zip(ports, map(resolve, nets))), stack + [model])
            elif model.startswith(KIT_PREFIX):
                devices.append(Device(full, model, [resolve(n) for n in nets]))
            else:
                raise MeasureError(f"{full} names {model}, which is neither defined nor a kit device")

    walk(top, "", {}, [])
    return devices, placed
