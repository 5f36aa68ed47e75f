import numpy as np

from . import netlist
from .spectrum import MeasureError

LOW_VOLTAGE = 1.95
THICK_OXIDE = 5.0
SUBSTRATE = "0"


def rating(model):
    """Voltage rating of a kit MOS, or None for a device without one here."""
    if "g5v0d10v5" in model:
        return THICK_OXIDE
    if "fet_01v8" in model:
        return LOW_VOLTAGE
    return None


def junctions(device):
    """(anode, cathode) net pairs of the device's junctions."""
    model, nets = device.model, device.nets
    if "nfet" in model:
        drain, _, source, body = _four(device)
        return [(body, drain), (body, source)]
    if "pfet" in model:
        drain, _, source, body = _four(device)
        return [(drain, body), (source, body), (SUBSTRATE, body)]
    if "diode" in model:
        if len(nets) != 2:
            raise MeasureError(f"{device.name} is a diode with {len(nets)} nets")
        return [(nets[0], nets[1])]
    return []


def _four(device):
    if len(device.nets) != 4:
        raise MeasureError(f"{device.name} is a MOS with {len(device.nets)} nets")
    return device.nets


def _wave(waves, net, length):
    if net == SUBSTRATE:
        return np.zeros(length)
    key = f"v({net})"
    if key not in waves:
        raise MeasureError(f"no waveform for net {net}")
    return waves[key]


class Stress:
    """Worst rating headroom and junction forward bias of a set of devices over one run.

    pair is (device, net, net) and junction (device, anode, cathode); forward is 0, with no
    junction, where none is forward-biased. Times are in seconds."""

    def __init__(self, margin, pair, margin_time, forward, junction, forward_time):
        self.margin, self.pair, self.margin_time = margin, pair, margin_time
        self.forward, self.junction, self.forward_time = forward, junction, forward_time


def scan(devices, waves):
    """Least margin to rating over every MOS terminal pair, and the largest junction forward bias."""
    if not devices:
        raise MeasureError("no devices to scan")
    if "time" not in waves:
        raise MeasureError("waveforms have no time vector")
    time = waves["time"]
    length = len(time)
    margin, worst_pair, margin_time = None, None, None
    forward, worst_junction, forward_time = 0.0, None, None
    rated = 0
    for device in devices:
        limit = rating(device.model)
        if limit is not None:
            rated += 1
            nets = _four(device)
            for a in range(4):
                for b in range(a + 1, 4):
                    if nets[a] == nets[b]:
                        continue
                    across = np.abs(_wave(waves, nets[a], length) - _wave(waves, nets[b], length))
                    index = int(np.argmax(across))
                    if not np.isfinite(across[index]):
                        raise MeasureError(f"{device.name} has a terminal waveform that is not finite")
                    headroom = limit - float(across[index])
                    if margin is None or headroom < margin:
                        margin, worst_pair, margin_time = headroom, (device.name, nets[a], nets[b]), float(time[index])
        for anode, cathode in junctions(device):
            if anode == cathode:
                continue
            bias = _wave(waves, anode, length) - _wave(waves, cathode, length)
            index = int(np.argmax(bias))
            if not np.isfinite(bias[index]):
                raise MeasureError(f"{device.name} has a junction waveform that is not finite")
            if bias[index] > forward:
                forward, worst_junction, forward_time = float(bias[index]), (device.name, anode, cathode), float(time[index])
    if rated == 0:
        raise MeasureError("no rated MOS among the devices")
    return Stress(float(margin), worst_pair, margin_time, forward, worst_junction, forward_time)


def worst(results):
    """The least headroom and the largest forward bias over several (label, Stress) results:
    (label, Stress) for each."""
    if not results:
        raise MeasureError("no scan to judge")
    least = min(results, key=lambda item: item[1].margin)
    most = max(results, key=lambda item: item[1].forward)
    return least, most


def kit_cell_devices(devices, text):
    """The devices that lie inside one of the kit's standard cells, and the others."""
    subckts, _, _ = netlist.parse(text)
    cells = [name for name in subckts if name.startswith(netlist.KIT_CELL_PREFIX)]
    roots = tuple(instance.name + "." for cell in cells for instance in netlist.instances(text, cell))
    inside = [device for device in devices if device.name.startswith(roots)] if roots else []
    outside = [device for device in devices if not (roots and device.name.startswith(roots))]
    return inside, outside
