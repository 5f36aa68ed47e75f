import struct

import numpy as np
import pytest

from measure import held, loop, netlist, noise, spectrum, stress, wavefile
from measure.spectrum import MeasureError

# SPECTRUM


def two_periods(points=2000, carrier=0.1, second=0.0, third=0.0, odd_bin=None, odd=0.0, offset=0.25):
    t = np.arange(points) / points * 200e-6
    w = 2 * np.pi * 10e3
    x = offset + carrier * np.sin(w * t) + second * np.sin(2 * w * t + 0.3) + third * np.sin(3 * w * t)
    if odd_bin:
        x += odd * np.cos(2 * np.pi * 5e3 * odd_bin * t)
    return t, x


def test_tone_amplitude_is_peak_volts():
    _, x = two_periods(carrier=0.1)
    assert spectrum.tone(x, 2) == pytest.approx(0.1, rel=1e-9)


def test_thd_and_spur_known_answer():
    _, x = two_periods(carrier=0.1, second=1e-3, third=5e-4, odd_bin=25, odd=1e-4)
    thd, spur = spectrum.distortion(x, 2)
    assert thd == pytest.approx(10 * np.log10((1e-6 + 2.5e-7) / 1e-2), abs=0.01)
    assert spur == pytest.approx(-60.0, abs=0.01)


def test_spur_picks_the_larger_in_both_orders():
    _, base = two_periods(carrier=0.1)
    t = np.arange(base.size) / base.size * 200e-6
    low = 1e-4 * np.cos(2 * np.pi * 125e3 * t)
    high = 3e-4 * np.cos(2 * np.pi * 135e3 * t)
    for first, second in ((low, high), (high, low)):
        _, spur = spectrum.distortion(base + first + second, 2)
        assert spur == pytest.approx(20 * np.log10(3e-3), abs=0.01)


def test_resample_rejects_window_outside_run():
    t, x = two_periods()
    with pytest.raises(MeasureError):
        spectrum.resample(t, x, 0, 1e-3, 1000)


def test_resample_rejects_garbled_values():
    t, x = two_periods()
    x[10] = np.nan
    with pytest.raises(MeasureError):
        spectrum.resample(t, x, 0, 100e-6, 100)
    with pytest.raises(MeasureError):
        spectrum.resample(t[:-1], x, 0, 100e-6, 100)


# WAVE FILES


def test_wrdata_round_trip(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text(" time v(out) v(in)\n 0 1 2\n 1e-6 3 4\n")
    waves = wavefile.read_wrdata(path)
    assert list(waves["v(out)"]) == [1, 3]
    assert list(waves["time"]) == [0, 1e-6]


def test_wrdata_garbled_and_missing(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text(" time v(out)\n 0 1\n 1e-6 nonsense\n")
    with pytest.raises(MeasureError):
        wavefile.read_wrdata(path)
    with pytest.raises(MeasureError):
        wavefile.read_wrdata(tmp_path / "absent.txt")


def test_wrdata_without_names(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text(" 1e2 1 1e2 2\n 2e2 3 2e2 4\n 3e2 5 3e2 6\n")
    with pytest.raises(MeasureError):
        wavefile.read_wrdata(path)


def write_raw(path, names, rows, cut=0):
    header = [
        "Title: test",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(rows)}",
        "Variables:",
    ] + [f"\t{k}\t{n}\tvoltage" for k, n in enumerate(names)] + ["Binary:", ""]
    data = b"".join(struct.pack("<" + "d" * len(r), *r) for r in rows)
    path.write_bytes("\n".join(header).encode() + data[: len(data) - cut])


def test_raw_reader(tmp_path):
    path = tmp_path / "r.raw"
    write_raw(path, ["time", "v(a)", "v(x1.b)"], [(0, 1.5, -0.5), (1e-6, 1.25, -0.75)])
    waves = wavefile.read_raw(path)
    assert list(waves["v(x1.b)"]) == [-0.5, -0.75]


def test_raw_reader_cut_short(tmp_path):
    path = tmp_path / "r.raw"
    write_raw(path, ["time", "v(a)"], [(0, 1.0), (1e-6, 2.0)], cut=8)
    with pytest.raises(MeasureError):
        wavefile.read_raw(path)


# LOOP GAIN


def probe_runs(frequency, a0=1000.0, p1=1e3, p2=3e6, zo=2e3, zl=50e3, beta=0.5):
    s = 2j * np.pi * frequency
    k = a0 * beta / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)))
    results = []
    for vs, current in ((1, 0), (0, 1)):
        out = []
        for kk in k:
            # nodes x (amplifier side), y (load side) and the probe's branch current i, which
            # flows from its plus node y through it to x, as ngspice reports it; current pushed into y
            a = np.array([[-1 / zo, -kk / zo, 1], [0, 1 / zl, 1], [-1, 1, 0]], dtype=complex)
            b = np.array([0, current, vs], dtype=complex)
            out.append(np.linalg.solve(a, b))
        out = np.array(out)
        results.append((out[:, 1], out[:, 2]))
    true = k * zl / (zo + zl)
    return results, true


def test_tian_returns_the_true_loop_gain():
    f = np.logspace(1, 8, 300)
    ((v1, i1), (v2, i2)), true = probe_runs(f)
    assert np.allclose(loop.tian(v1, i1, v2, i2), true, rtol=1e-9)


def test_phase_margin_known_answer():
    f = np.logspace(1, 8, 2000)
    ((v1, i1), (v2, i2)), true = probe_runs(f)
    margin, unity = loop.phase_margin(f, loop.tian(v1, i1, v2, i2))
    dense = np.logspace(4, 8, 200000)
    s = 2j * np.pi * dense
    model = 1000 * 0.5 * (50e3 / 52e3) / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 3e6)))
    k = np.argmin(np.abs(np.abs(model) - 1))
    assert margin == pytest.approx(180 + np.degrees(np.angle(model[k])), abs=0.2)
    assert unity == pytest.approx(dense[k], rel=0.01)


def test_swapped_probe_sign_is_caught():
    f = np.logspace(1, 8, 300)
    ((v1, i1), (v2, i2)), _ = probe_runs(f)
    with pytest.raises(MeasureError):
        loop.phase_margin(f, loop.tian(v1, -i1, v2, -i2))


def test_bandwidth_single_pole():
    f = np.logspace(2, 7, 500)
    response = 8 / (1 + 1j * f / 300e3)
    assert loop.bandwidth(f, response) == pytest.approx(300e3, rel=0.01)


def test_loop_rejects_garbled_sweep():
    f = np.logspace(1, 8, 300)
    with pytest.raises(MeasureError):
        loop.tian(np.ones(3), np.ones(3), np.ones(2), np.ones(3))
    with pytest.raises(MeasureError):
        loop.crossover(f, np.full(f.size, 0.5))


# NOISE


def test_integrate_white_noise():
    f = np.logspace(0, 6, 400)
    rms = noise.integrate(f, np.full(f.size, 10e-9), 20, 20e3)
    assert rms == pytest.approx(10e-9 * np.sqrt(20e3 - 20), rel=1e-3)


def test_sampled_kt_over_c_input_referred():
    rms = noise.sampled([10e-12, 10e-12], 27, 8 / 9)
    assert rms == pytest.approx(32.39e-6, rel=2e-3)


def test_noise_rejects_short_sweep_and_bad_parts():
    f = np.logspace(2, 4, 50)
    with pytest.raises(MeasureError):
        noise.integrate(f, np.ones(f.size), 20, 20e3)
    with pytest.raises(MeasureError):
        noise.sampled([], 27, 1)
    with pytest.raises(MeasureError):
        noise.total(1e-6, float("nan"))
    assert noise.total(3e-6, 4e-6) == pytest.approx(5e-6)


# DEVICE STRESS AND JUNCTIONS

DECK = """test deck
.subckt cell a b well vdd vss
xn a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
xs a b vss well sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xp a b vdd vdd sky130_fd_pr__pfet_01v8 w=1
+ l=1
.ends
x1 n1 n2 n3 vdd 0 cell
x2 n4 n2 n3 vdd 0 cell
.control
tran 1n 1u
.endc
.end
"""


def waves(**values):
    t = np.array([0.0, 1e-6, 2e-6])
    out = {"time": t}
    for net, v in values.items():
        out[f"v({net})"] = np.asarray(v, dtype=float) * np.ones(3)
    return out


def test_flatten_names_nets_as_ngspice():
    devices = netlist.flatten(DECK)
    names = {d.name: d.nets for d in devices}
    assert names["x1.xn"] == ["n1", "n2", "0", "0"]
    assert names["x2.xp"] == ["n4", "n2", "vdd", "vdd"]
    assert len(devices) == 6


def test_rating_margin_known_answer_both_orders():
    devices = netlist.flatten(DECK)
    for n1, n4 in ((2.0, 1.0), (1.0, 2.0)):
        found = stress.scan(devices, waves(n1=n1, n2=0.0, n3=0.0, n4=n4, vdd=0.5))
        assert found.margin == pytest.approx(-0.05)
        assert found.pair[0].startswith("x1." if n1 > n4 else "x2.")


def test_junction_forward_bias_known_answer():
    devices = netlist.flatten(DECK)
    # the g5v0d10v5 body (well, n3) sits 30 mV above its source at vss
    found = stress.scan(devices, waves(n1=0.1, n2=0.0, n3=0.03, n4=0.1, vdd=0.5))
    assert found.forward == pytest.approx(0.03)
    assert found.junction[1] == "n3"
    found = stress.scan(devices, waves(n1=0.1, n2=0.0, n3=-0.4, n4=0.1, vdd=0.5))
    assert found.forward == 0.0 and found.junction is None


def test_scan_gives_the_instant_of_the_worst():
    devices = netlist.flatten(DECK)
    t = np.array([0.0, 1e-6, 2e-6, 3e-6])
    # the PMOS gate n2 dips to 2.0 V under vdd at 1 us; n3 peaks 40 mV over vss at 3 us
    run = {"time": t, "v(n1)": np.full(4, 0.1), "v(n2)": np.array([0.0, -1.5, 0.0, 0.0]),
           "v(n3)": np.array([0.0, 0.0, 0.01, 0.04]), "v(n4)": np.full(4, 0.1), "v(vdd)": np.full(4, 0.5)}
    found = stress.scan(devices, run)
    assert found.margin == pytest.approx(-0.05)
    assert found.margin_time == pytest.approx(1e-6)
    assert found.forward == pytest.approx(0.04)
    assert found.forward_time == pytest.approx(3e-6)
    # a value that is not finite on any device's net fails, wherever the device comes
    for net in ("n1", "n4"):
        garbled = dict(run)
        garbled[f"v({net})"] = np.array([0.1, 0.1, 0.1, float("nan")])
        with pytest.raises(MeasureError):
            stress.scan(devices, garbled)


def test_worst_of_several_scans_in_both_orders():
    low = stress.Stress(0.3, ("a", "n1", "n2"), 1e-6, 0.010, ("a", "n3", "0"), 2e-6)
    high = stress.Stress(-0.1, ("b", "n1", "n2"), 3e-6, 0.002, ("b", "n3", "0"), 4e-6)
    for order in ([("startup", low), ("step", high)], [("step", high), ("startup", low)]):
        least, most = stress.worst(order)
        assert least[0] == "step" and least[1].margin == -0.1
        assert most[0] == "startup" and most[1].forward == 0.010
    with pytest.raises(MeasureError):
        stress.worst([])


KIT_DECK = """test deck
.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y
xn Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
.subckt ctrl a y vdd
x1 a 0 0 vdd vdd y sky130_fd_sc_hd__inv_2
.ends
.subckt amp a y vdd
xn y a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
xctrl in mid vdd ctrl
xamp mid out vdd amp
"""


def test_kit_cell_devices_are_told_from_the_analog_blocks():
    devices = netlist.flatten(KIT_DECK)
    logic, analog = stress.kit_cell_devices(devices, KIT_DECK)
    assert sorted(d.name for d in logic) == ["xctrl.x1.xn", "xctrl.x1.xp"]
    assert [d.name for d in analog] == ["xamp.xn"]
    # a deck with no kit cell has everything outside them
    plain = KIT_DECK.replace("x1 a 0 0 vdd vdd y sky130_fd_sc_hd__inv_2", "")
    logic, analog = stress.kit_cell_devices(netlist.flatten(plain), plain)
    assert logic == [] and [d.name for d in analog] == ["xamp.xn"]


def test_scan_fails_on_missing_net_and_unknown_device():
    devices = netlist.flatten(DECK)
    with pytest.raises(MeasureError):
        stress.scan(devices, waves(n1=0.1, n2=0.0, n4=0.1, vdd=0.5))
    with pytest.raises(MeasureError):
        netlist.flatten(DECK.replace("sky130_fd_pr__pfet_01v8", "nokit_pfet"))
    with pytest.raises(MeasureError):
        netlist.flatten(DECK.replace(".ends\n", ""))


def test_instances_resolve_port_nets():
    placed = netlist.instances(DECK, "cell")
    assert [(d.name, d.nets[2]) for d in placed] == [("x1", "n3"), ("x2", "n3")]


# HELD CIRCUIT

CORE = """.subckt vga_core inp inn out vdd vddo vaux vss phi1 phi2 ref a b
xls_inp inp g1 a b phi1 phi2 ref vaux vss g1 level_shift cs=10
xls_inn inn g2 a b phi1 phi2 ref vaux vss g2 level_shift
+ cs=10
xamp g1 g2 t l on op vss dl dout out vdd vddo vss opamp
.ends vga_core
"""


def test_held_core_holds_every_shift_and_places_the_probe():
    core = held.held_core(CORE, {"xls_inp": -0.8, "xls_inn": -0.79})
    assert "vhold_xls_inp inp hold_xls_inp dc -0.800000" in core
    assert "rhold_xls_inn hold_xls_inn g2 10meg noisy=0" in core
    assert "dout out_amp vdd" in core
    assert "vprobe out out_amp dc 0 ac {probe_v}" in core
    assert "iprobe 0 out dc 0 ac {probe_i}" in core


def test_held_core_fails_on_a_missing_read_value():
    with pytest.raises(MeasureError):
        held.held_core(CORE, {"xls_inp": -0.8})
    with pytest.raises(MeasureError):
        held.held_core(CORE, {"xls_inp": -0.8, "xls_inn": -0.8, "xls_tail": -0.7})
    with pytest.raises(MeasureError):
        held.held_core("* no core\n", {})


def test_held_ends_of_a_shift_in_either_orientation():
    gates = ["x.g_op", "x.g_on", "x.g1"]
    upright = netlist.Device("x.xls_op", "level_shift", ["x.d_out", "x.g_op", "hi", "lo"])
    turned = netlist.Device("x.xls_on", "level_shift", ["x.g_on", "x.d_out", "hi", "lo"])
    plain = netlist.Device("x.xls_inp", "level_shift", ["x.inp", "x.g1", "hi", "lo"])
    assert held.held_ends(upright, gates) == ("x.g_op", "x.d_out", False)
    assert held.held_ends(turned, gates) == ("x.g_on", "x.d_out", True)
    assert held.held_ends(plain, gates) == ("x.g1", "x.inp", False)
    # the op-amp's ports decide, not the net's name
    assert held.held_ends(turned, ["x.d_out"]) == ("x.d_out", "x.g_on", False)
    with pytest.raises(MeasureError):
        held.held_ends(plain, ["x.g_op"])
    with pytest.raises(MeasureError):
        held.held_ends(turned, ["x.g_on", "x.d_out"])


def test_opamp_gates_are_its_first_six_ports():
    text = """.subckt opamp a b c d e f g h i j k l m
.ends opamp
.subckt core n1 n2
xop g1 g2 g3 g4 g5 g6 d1 d2 d3 out vdd vddo vss opamp
.ends core
xc n1 n2 core
"""
    assert held.opamp_gates(text) == ["xc.g1", "xc.g2", "xc.g3", "xc.g4", "xc.g5", "xc.g6"]
    with pytest.raises(MeasureError):
        held.opamp_gates(text + "xc2 n1 n2 core\n")
    with pytest.raises(MeasureError):
        held.opamp_gates(".subckt core n1\n.ends core\nxc n1 core\n")


def test_nodesets_at_an_instant():
    w = {"time": np.array([0.0, 1.0]), "v(a)": np.array([0.0, 2.0]), "i(v1)": np.array([1.0, 1.0])}
    assert held.nodesets(w, 0.25) == ".nodeset v(a)=0.500000"
    with pytest.raises(MeasureError):
        held.nodesets(w, 2.0)


def test_held_core_couples_the_virtual_ground_inside_the_block():
    core = held.held_core(CORE, {"xls_inp": -0.8, "xls_inn": -0.79})
    lines = core.splitlines()
    assert lines[-1].startswith(".ends")
    assert "cvg_drive inn vg_drive {couple}" in lines
    assert "cout_ground out 0 {couple}" in lines
    assert held.held_core(CORE, {"xls_inp": -0.8, "xls_inn": -0.79}, probe=False).count("couple") == 0


FLAT_CORE = """.subckt vga_core inp inn out vdd vddo vaux vss phi1 phi2 ref a b
X0 out g_on vss vss sky130_fd_pr__nfet_01v8 w=11 l=1
X1 g1 inp sky130_fd_pr__cap_mim_m3_1 l=25 w=25
X2 g2 inn sky130_fd_pr__cap_mim_m3_1 l=25 w=25
C0 out vss 12f
C1 d_out outer 3f
.ends
"""


def test_held_flat_core_holds_the_given_nets_and_cuts_out():
    core = held.held_core(FLAT_CORE, {"xls_inp": -0.8, "xls_inn": -0.79},
                          shifts={"xls_inp": ("inp", "g1"), "xls_inn": ("inn", "g2")})
    lines = core.splitlines()
    assert lines[0].split()[4] == "out"
    assert "X0 out_amp g_on vss vss sky130_fd_pr__nfet_01v8 w=11 l=1" in lines
    assert "C0 out_amp vss 12f" in lines
    assert "C1 d_out outer 3f" in lines
    assert "vhold_xls_inn inn hold_xls_inn dc -0.790000" in lines
    assert "rhold_xls_inp hold_xls_inp g1 10meg noisy=0" in lines
    assert "vprobe out out_amp dc 0 ac {probe_v}" in lines
    assert lines[-1].startswith(".ends")


def test_held_flat_core_fails_on_a_missing_shift():
    with pytest.raises(MeasureError):
        held.held_core(FLAT_CORE, {"xls_inp": -0.8}, shifts={"xls_inp": ("inp", "g1"), "xls_inn": ("inn", "g2")})
    with pytest.raises(MeasureError):
        held.held_core(FLAT_CORE, {"xls_inp": -0.8, "xls_tail": -0.7}, shifts={"xls_inp": ("inp", "g1")})
    with pytest.raises(MeasureError):
        held.held_core(FLAT_CORE, {}, shifts={})


def test_extracted_core_is_told_from_the_schematic():
    assert held.is_extracted(FLAT_CORE)
    assert not held.is_extracted(CORE)
    with pytest.raises(MeasureError):
        held.is_extracted("* no core\n")


def test_expand_includes(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "inner.spice").write_text(".subckt inner a\n.ends\n")
    text = netlist.expand_includes(".include cells/inner.spice\n.include /abs/kit.spice\n", str(tmp_path))
    assert ".subckt inner a" in text and ".include /abs/kit.spice" in text
    with pytest.raises(MeasureError):
        netlist.expand_includes(".include cells/absent.spice\n", str(tmp_path))


# SWING AND START

def _bench(name):
    import importlib.util
    import os
    path = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches", f"{name}.py")
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_swing_check_known_answer():
    thd = _bench("thd")
    thd.check_swing(0.300, 0.5)
    thd.check_swing(0.3029, 0.5)
    thd.check_swing(0.2971, 0.5)
    # the 8/7.92 shortfall of a source sized for a gain of 8 is caught
    with pytest.raises(MeasureError):
        thd.check_swing(0.297, 0.5)
    with pytest.raises(MeasureError):
        thd.check_swing(0.304, 0.5)
    # a swing read at the wrong supply, or a peak taken for peak to peak, is caught
    with pytest.raises(MeasureError):
        thd.check_swing(0.300, 0.55)
    with pytest.raises(MeasureError):
        thd.check_swing(0.150, 0.5)
    with pytest.raises(MeasureError):
        thd.check_swing(float("nan"), 0.5)


def test_start_holds_each_gate_at_its_pair():
    start = _bench("start")
    gates = ["xvga.xcore.g_tail", "xvga.xcore.g_load"]
    shift = netlist.Device("xvga.xcore.xls_tail", "level_shift", ["xvga.xcore.d_tail", "xvga.xcore.g_tail", "xvga.rp_hi", "xvga.rp_lo"])
    turned = netlist.Device("xvga.xcore.xls_load", "level_shift", ["xvga.xcore.g_load", "xvga.xcore.d_load", "xvga.rn_hi", "xvga.rn_lo"])
    text = "\n".join(start.lines([turned, shift], gates))
    # V(d) - V(start) = V(hi) - V(lo), and the source pulls the gate to start
    assert "estart_xls_tail xvga.xcore.d_tail start_xls_tail xvga.rp_hi xvga.rp_lo 1" in text
    assert "rstart_xls_tail start_xls_tail xvga.xcore.g_tail {start_hold}" in text
    assert ".ic v(xvga.xcore.g_tail)={start_gate_xls_tail}" in text
    assert "let start_gate_xls_tail = v(xvga.xcore.g_tail)" in text
    # turned round: V(start) - V(drive) = V(hi) - V(lo), and the gate, not the drive node, is held
    assert "estart_xls_load start_xls_load xvga.xcore.d_load xvga.rn_hi xvga.rn_lo 1" in text
    assert "rstart_xls_load start_xls_load xvga.xcore.g_load {start_hold}" in text
    assert "let start_gate_xls_load = v(xvga.xcore.g_load)" in text
    # the operating point comes first, then the hold is let go and the circuit reset
    listed = text.splitlines()
    order = [listed.index(line) for line in (".control", "op", "alterparam start_hold = 1e15", "reset", ".endc")]
    assert order == sorted(order)


def test_start_fails_on_a_shift_with_no_gate_or_two():
    start = _bench("start")
    loose = netlist.Device("xvga.xcore.xls_tail", "level_shift", ["a", "b", "hi", "lo"])
    with pytest.raises(MeasureError):
        start.lines([loose], ["g"])
    both = netlist.Device("xvga.xcore.xls_tail", "level_shift", ["g1", "g2", "hi", "lo"])
    with pytest.raises(MeasureError):
        start.lines([both], ["g1", "g2"])


def test_start_fails_without_a_level_shift(monkeypatch):
    start = _bench("start")
    monkeypatch.setattr(netlist, "instances", lambda text, model: [])
    with pytest.raises(MeasureError):
        start.walk()


def test_droop_known_answer_and_sign():
    shift = netlist.Device("xvga.xcore.xls_tail", "level_shift", ["d", "g", "hi", "lo"])
    other = netlist.Device("xvga.xcore.xls_op", "level_shift", ["d2", "g2", "hi", "lo"])
    time = np.linspace(0, 1e-3, 2001)
    # g falls 2 mV per ms under a still d (stored rises), g2 rises 0.5 mV per ms
    waves = {"time": time, "v(d)": np.full_like(time, 0.3), "v(g)": -0.5 - 2.0 * time,
             "v(d2)": np.full_like(time, 0.4), "v(g2)": -0.4 + 0.5 * time}
    codes = [0, 1, 2, 3]
    rates = held.droop(waves, {"xls_tail": shift, "xls_op": other}, ["g", "g2"], codes, 0, 3)
    assert rates["xls_tail"] == pytest.approx(2.0, rel=1e-3)
    assert rates["xls_op"] == pytest.approx(-0.5, rel=1e-3)
    with pytest.raises(MeasureError):
        held.droop(waves, {"xls_tail": shift}, ["g"], codes, 2, 2)
    with pytest.raises(KeyError):
        held.droop({"time": time, "v(d)": time}, {"xls_tail": shift}, ["g"], codes, 0, 3)


def test_schedule_waits_out_the_logic_only_for_a_new_code():
    steps, reads = held.schedule([0, 1, 1, 3])
    assert [code for _, code in steps] == [1, 3]
    assert reads[0] == pytest.approx(held.HELD + held.GAP)
    assert reads[1] - reads[0] == pytest.approx(held.CODE_SPACING)
    assert reads[2] == pytest.approx(reads[1])
    # each step comes half a period after the read before it, and its read a code spacing later
    assert steps[1][0] == pytest.approx(reads[2] - held.GAP + held.PERIOD / 2)
    assert reads[3] - steps[1][0] == pytest.approx(held.CODE_SPACING - held.PERIOD / 2 + held.GAP)
    steps, reads = held.schedule([3])
    assert steps == [(pytest.approx(held.HELD + held.PERIOD / 2), 3)]
    assert reads == [pytest.approx(held.HELD + held.CODE_SPACING + held.GAP)]


def test_around_adds_what_signoff_did_not_give():
    from measure import deck
    levels = [".subckt vga_ctrl a b\nx1 a b sky130_fd_sc_hd__inv_2\n.ends vga_ctrl"]
    leaves = ".subckt vga_core a b\n.ends vga_core\n"
    text = deck.around(leaves, levels)
    # the blocks around the core from their schematics, the kit cell from the kit's netlist
    assert ".subckt ladder" in text and ".subckt vt_replica_n" in text
    assert ".subckt sky130_fd_sc_hd__inv_2 " in text.lower()
    assert ".subckt vga_core" not in text
    # a cell that signoff gave is not added again
    assert ".subckt ladder" not in deck.around(leaves + text, levels)
    with pytest.raises(MeasureError):
        deck.around(leaves, [".subckt vga_ctrl a b\nx1 a b sky130_fd_sc_hd__nokit_9\n.ends vga_ctrl"])


# PASSIVES AT THEIR LOW CORNER

HEADER = """* ss_cold
.include /kit/combined/continuous/parameters_fet_ss.spice
.include /kit/combined/continuous/parameters_res_high.spice
.include /kit/combined/continuous/parameters_cap_high.spice
.include /kit/combined/continuous/models_resistors.spice
.include /kit/combined/rescap/res_high__cap_high.spice
.include /kit/combined/rescap/res_high__cap_high__lin.spice
.temp 0
"""


def test_low_rc_moves_only_the_passives(tmp_path):
    from measure import deck
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    moved = open(deck.passives(str(header), str(tmp_path), "1.0")).read()
    lines = [line for line in moved.splitlines() if line.startswith(".include")]
    assert lines == [
        ".include /kit/combined/continuous/parameters_fet_ss.spice",
        ".include /kit/combined/continuous/parameters_res_low.spice",
        ".include /kit/combined/continuous/parameters_cap_low.spice",
        ".include /kit/combined/continuous/models_resistors.spice",
        ".include /kit/combined/rescap/res_low__cap_low.spice",
        ".include /kit/combined/rescap/res_low__cap_low__lin.spice",
    ]
    assert ".temp 0" in moved
    # unset or 0 leaves the header as signoff wrote it
    assert deck.passives(str(header), str(tmp_path), None) == str(header)
    assert deck.passives(str(header), str(tmp_path), "0") == str(header)


def test_low_rc_from_the_typical_corner(tmp_path):
    from measure import deck
    header = tmp_path / "header.spice"
    header.write_text(HEADER.replace("res_high", "res_nom").replace("cap_high", "cap_nom")
                      .replace("res_nom__cap_nom", "res_typical__cap_typical"))
    moved = open(deck.passives(str(header), str(tmp_path), "1")).read()
    assert "res_low__cap_low.spice" in moved and "res_low__cap_low__lin.spice" in moved
    assert "typical" not in moved and "_nom" not in moved


def test_low_rc_fails_on_a_garbled_value_or_header(tmp_path):
    from measure import deck
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    for setting in ["low", "2", "-1"]:
        with pytest.raises(MeasureError):
            deck.passives(str(header), str(tmp_path), setting)
    header.write_text(HEADER.replace(".include /kit/combined/rescap/res_high__cap_high.spice\n", ""))
    with pytest.raises(MeasureError):
        deck.passives(str(header), str(tmp_path), "1")
    header.write_text(HEADER + ".include /kit/combined/continuous/parameters_cap_low.spice\n")
    with pytest.raises(MeasureError):
        deck.passives(str(header), str(tmp_path), "1")


# START-UP

PERIOD = 8e-6


def _startup_wave(tau, ripple=1e-3, stop=None):
    """A fill from 0 to 0.8 V with time constant tau after 20 us, a refresh ripple in each
    period and a sample every 20 ns."""
    stop = stop or 20e-6 + 60 * PERIOD
    t = np.arange(0, stop + 1e-9, 20e-9)
    fill = 0.8 * (1 - np.exp(-np.maximum(t - 20e-6, 0) / tau))
    phase = np.mod(t - 20e-6, PERIOD)
    return t, fill + ripple * np.sin(2 * np.pi * phase / PERIOD) ** 8


def test_settle_time_known_answer_with_ripple():
    power_up = _bench("power_up")
    stop = 20e-6 + 60 * PERIOD
    t, wave = _startup_wave(30e-6)
    # 0.8 exp(-x / 30 us) falls to 2 mV at x = 30 us x ln 400 = 179.7 us; the ripple, the same
    # every period, is part of the final waveform and counts for nothing
    found = power_up.settle_time(t, wave, 2e-3, 20e-6, stop)
    assert found == pytest.approx(20e-6 + 30e-6 * np.log(400), abs=0.1e-6)
    # a looser tolerance settles earlier, and a slower fill later
    assert power_up.settle_time(t, wave, 5e-3, 20e-6, stop) == pytest.approx(20e-6 + 30e-6 * np.log(160), abs=0.1e-6)
    t, slow = _startup_wave(40e-6)
    assert power_up.settle_time(t, slow, 2e-3, 20e-6, stop) == pytest.approx(20e-6 + 40e-6 * np.log(400), abs=0.3e-6)


def test_settle_time_takes_the_last_excursion():
    power_up = _bench("power_up")
    stop = 20e-6 + 60 * PERIOD
    t, wave = _startup_wave(50e-6)
    # a 3 mV step from 402 us to 410 us, after the fill has settled, sets the figure
    bumped = wave + 3e-3 * ((t >= 402e-6) & (t < 410e-6))
    assert power_up.settle_time(t, bumped, 2e-3, 20e-6, stop) == pytest.approx(410e-6, abs=40e-9)
    # the same step falling is off by as much
    dipped = wave - 3e-3 * ((t >= 402e-6) & (t < 410e-6))
    assert power_up.settle_time(t, dipped, 2e-3, 20e-6, stop) == pytest.approx(410e-6, abs=40e-9)


def test_settle_time_fails_on_a_run_that_has_not_settled_or_is_short():
    power_up = _bench("power_up")
    stop = 20e-6 + 60 * PERIOD
    t, wave = _startup_wave(150e-6)
    # still 4 mV off in the final periods
    with pytest.raises(MeasureError):
        power_up.settle_time(t, wave, 2e-3, 20e-6, stop)
    t, wave = _startup_wave(50e-6, stop=20e-6 + 40 * PERIOD)
    with pytest.raises(MeasureError):
        power_up.settle_time(t, wave, 2e-3, 20e-6, stop)
    t, wave = _startup_wave(50e-6)
    wave[5000] = float("nan")
    with pytest.raises(MeasureError):
        power_up.settle_time(t, wave, 2e-3, 20e-6, stop)


def test_replica_residue_in_either_orientation():
    power_up = _bench("power_up")
    t = np.array([0.0, 1e-6, 2e-6])
    # a PMOS-gate shift: d 0.25 V, g -0.57 V, stored 0.82 V against a pair of 0.83 V
    shift = netlist.Device("xvga.xcore.xls_inp", "level_shift", ["d", "g", "hi", "lo"])
    run = {"time": t, "v(d)": np.full(3, 0.25), "v(g)": np.full(3, -0.57),
           "v(hi)": np.full(3, 1.0), "v(lo)": np.full(3, 0.17)}
    assert power_up.replica_residue(run, shift, 1.5e-6) == pytest.approx(-0.01)
    # turned round: the gate on d sits 0.44 V over the drive node on g, the pair gives 0.43 V
    turned = netlist.Device("xvga.xcore.xls_on", "level_shift_n", ["gate", "drive", "hi", "lo"])
    run = {"time": t, "v(gate)": np.full(3, 0.64), "v(drive)": np.full(3, 0.2),
           "v(hi)": np.full(3, 0.63), "v(lo)": np.full(3, 0.2)}
    assert power_up.replica_residue(run, turned, 0.5e-6) == pytest.approx(0.01)
    del run["v(lo)"]
    with pytest.raises(KeyError):
        power_up.replica_residue(run, turned, 0.5e-6)


def test_largest_above_and_its_instant_in_both_orders():
    power_up = _bench("power_up")
    t = np.array([0.0, 1e-6, 2e-6, 3e-6])
    gate = np.array([0.0, 0.30, 0.05, 0.10])
    lo = np.array([0.0, 0.0, 0.0, 0.0])
    assert power_up.largest_above(t, gate, lo) == (pytest.approx(0.30), pytest.approx(1e-6))
    assert power_up.largest_above(t, gate[::-1], lo) == (pytest.approx(0.30), pytest.approx(2e-6))
    # the sign is kept: lo over the gate is no forward bias
    assert power_up.largest_above(t, lo, gate)[0] == pytest.approx(0.0)
    with pytest.raises(MeasureError):
        power_up.largest_above(t, np.array([0.0, float("nan"), 0.0, 0.0]), lo)


def test_crossing_picks_the_edge_and_the_direction():
    power_up = _bench("power_up")
    t = np.arange(6) * 1e-6
    wave = np.array([0.0, 1.8, 1.8, 0.0, 1.8, 0.0])
    assert power_up.crossing(t, wave, 0.9, rising=True) == pytest.approx(0.5e-6)
    assert power_up.crossing(t, wave, 0.9, rising=True, last=True) == pytest.approx(3.5e-6)
    assert power_up.crossing(t, wave, 0.9, rising=False) == pytest.approx(2.5e-6)
    assert power_up.crossing(t, wave, 0.9, rising=False, last=True) == pytest.approx(4.5e-6)
    with pytest.raises(MeasureError):
        power_up.crossing(t, np.zeros(6), 0.9, rising=True)
