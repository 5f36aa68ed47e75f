import numpy as np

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


def scan(devices, waves):
    """Least margin to rating over every MOS terminal pair, and the largest junction forward bias.

    Returns (margin_v, worst_pair, forward_v, worst_junction); forward_v is 0 where no junction
    is forward-biased."""
    if not devices:
        raise MeasureError("no devices to scan")
    if "time" not in waves:
        raise MeasureError("waveforms have no time vector")
    length = len(waves["time"])
    margin, worst_pair = None, None
    forward, worst_junction = 0.0, None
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
                    stress = np.max(np.abs(_wave(waves, nets[a], length) - _wave(waves, nets[b], length)))
                    headroom = limit - stress
                    if margin is None or headroom < margin:
                        margin, worst_pair = headroom, (device.name, nets[a], nets[b])
        for anode, cathode in junctions(device):
            if anode == cathode:
                continue
            bias = np.max(_wave(waves, anode, length) - _wave(waves, cathode, length))
            if bias > forward:
                forward, worst_junction = float(bias), (device.name, anode, cathode)
    if rated == 0:
        raise MeasureError("no rated MOS among the devices")
    return float(margin), worst_pair, forward, worst_junction
