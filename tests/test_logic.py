import numpy as np
import pytest

from measure import deck, logic
from measure.spectrum import MeasureError

VAUX = 1.8
PERIOD = 8e-6


# TAP SEQUENCE

def test_rising_edges_interpolate():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    wave = np.array([0.0, 0.0, 2.0, 2.0, 0.0])
    assert logic.rising_edges(time, wave, 0.5) == pytest.approx([1.25])


def test_expected_taps_take_a_code_after_two_equal_samples():
    # reset, then code 1 from the first edge on
    words = logic.expected_taps([0] * 7, [1] * 7, [True] + [False] * 6)
    assert words == [0b0001, 0b0001, 0b0001, 0b0001, 0b0011, 0b0010, 0b0010]


def test_expected_taps_from_code_2_to_code_1():
    g1 = [1] * 7 + [0] * 7
    g0 = [0] * 7 + [1] * 7
    words = logic.expected_taps(g1, g0, [True] + [False] * 13)
    assert words[4:7] == [0b0101, 0b0100, 0b0100]
    assert words[9:] == [0b0100, 0b0110, 0b0010, 0b0010, 0b0010]


def run(periods=12, step=0.1e-6, swap=False, late=0, ref_low_at=None, early=20e-9):
    """A clock, g0 rising after the second edge, and taps as the RTL gives them."""
    time = np.arange(0, periods * PERIOD, step)
    edges = 0.5e-6 + PERIOD * np.arange(periods)
    phase = (time - 0.5e-6) % PERIOD
    phi1 = np.where((time >= 0.5e-6) & (phase < 4.5e-6), VAUX, 0.0)
    rst_n = np.where(time > 1e-6, VAUX, 0.0)
    g0 = np.where(time > 10e-6, VAUX, 0.0)
    words = logic.expected_taps([0] * periods, [1 if e > 10e-6 else 0 for e in edges], [e < 1e-6 for e in edges])
    index = np.clip(np.searchsorted(edges, time + early) - 1 - late, 0, None)
    word = np.array(words)[index]
    waves = {"time": time, "v(phi1)": phi1, "v(rst_n)": rst_n, "v(g1)": np.zeros_like(time), "v(g0)": g0,
             "v(hold)": np.zeros_like(time), "v(xvga.ref)": np.full_like(time, VAUX)}
    order = [0, 2, 1, 3] if swap else [0, 1, 2, 3]
    for k in range(4):
        waves[f"v(xvga.tap{order[k]})"] = np.where((word >> k) & 1, VAUX, 0.0)
    if ref_low_at is not None:
        waves["v(xvga.ref)"][(time > ref_low_at) & (time < ref_low_at + 1e-6)] = 0.0
    return waves


def test_taps_as_the_rtl_give_no_fault():
    assert logic.tap_faults(run(), VAUX) == 0.0


def test_taps_switching_just_before_the_clock_crossing_are_no_fault():
    assert logic.tap_faults(run(step=5e-9, early=10e-9), VAUX) == 0.0
    assert logic.tap_faults(run(step=5e-9, early=100e-9), VAUX) > 0.5 * 100e-9


def test_swapped_taps_are_caught():
    assert logic.tap_faults(run(swap=True), VAUX) > PERIOD


def test_taps_a_period_late_are_caught():
    assert logic.tap_faults(run(late=1), VAUX) >= 2 * PERIOD * 0.9


def test_ref_dropping_for_a_microsecond_is_caught():
    assert logic.tap_faults(run(ref_low_at=50e-6), VAUX) == pytest.approx(1e-6, abs=0.15e-6)


def test_missing_or_garbled_waves_fail():
    waves = run()
    del waves["v(xvga.tap2)"]
    with pytest.raises(MeasureError):
        logic.tap_faults(waves, VAUX)
    waves = run()
    waves["v(phi1)"][5] = np.nan
    with pytest.raises(MeasureError):
        logic.tap_faults(waves, VAUX)
    waves = run()
    waves["v(phi1)"][:] = 0.0
    with pytest.raises(MeasureError):
        logic.tap_faults(waves, VAUX)


# LEVELS ABOVE THE LEAVES

LEAVES = ".subckt inv a y vdd vss\nxn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n"


def test_join_levels_keeps_both_texts():
    level = ".subckt ctrl a y vdd vss\nx1 a y vdd vss inv\n.ends\n"
    text = deck.join_levels(LEAVES, [level])
    assert text.index(".subckt inv") < text.index(".subckt ctrl")


def test_join_levels_fails_on_an_undefined_cell():
    level = ".subckt ctrl a y vdd vss\nx1 a y vdd vss inv\nx2 a y vdd vss nand\n.ends\n"
    with pytest.raises(MeasureError, match="nand"):
        deck.join_levels(LEAVES, [level])


# KIT CELLS OF THE LOGIC

def test_every_kit_cell_of_the_logic_is_an_extracted_leaf():
    import re
    import tomllib

    text = open(deck.project("cells/vga_ctrl.spice")).read()
    used = set(re.findall(r"\b(sky130_fd_sc_hd__\w+)", text))
    assert used
    with open(deck.project("signoff/vga.toml"), "rb") as handle:
        config = tomllib.load(handle)
    extracted = {c["name"] for c in config.get("cell", []) if c.get("parasitics") == "c"}
    assert used <= set(config["library"]["cells"])
    assert used <= extracted
    for bench in config["bench"]:
        if "command" in bench:
            assert used <= set(bench["cell"]), bench["name"]


# LOGIC VIEW OF THE THD RUNS

@pytest.mark.parametrize("corner, vdd, temp, seed, view", [
    ("tt", "0.5", "27", "", "transistors"),
    ("tt", "0.45", "70.0", "", "digital"),
    ("tt", "0.5", "70.0", "", "digital"),
    ("tt", "0.5", "27", "3", "digital"),
    ("ss_cold", "0.45", "0", "", "digital"),
])
def test_thd_keeps_the_kit_cells_only_at_the_typical_corner_itself(monkeypatch, corner, vdd, temp, seed, view):
    from benches import thd

    for name, value in [("CORNER", corner), ("VDD", vdd), ("TEMP", temp), ("SEED", seed)]:
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    assert thd.logic_view() == view


# DIGITAL VIEW

def xspice():
    import importlib.util

    spec = importlib.util.spec_from_file_location("xspice_netlist", deck.project("rtl/xspice_netlist.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


LIBRARY = {
    "sky130_fd_sc_hd__inv_2": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
    "sky130_fd_sc_hd__o21ai_0": ["A1", "A2", "B1", "VGND", "VNB", "VPB", "VPWR", "Y"],
    "sky130_fd_sc_hd__dfrtp_2": ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"],
    "sky130_fd_sc_hd__dfstp_2": ["CLK", "D", "SET_B", "VGND", "VNB", "VPB", "VPWR", "Q"],
}


def test_digital_view_maps_each_cell_kind():
    lines = [
        "x1 code_1 vss vss vaux vaux net1 sky130_fd_sc_hd__inv_2",
        "x2 net6 net7 net5 vss vss vaux vaux net8 sky130_fd_sc_hd__o21ai_0",
        "x3 clock g0 rst_n vss vss vaux vaux gain_meta_0 sky130_fd_sc_hd__dfrtp_2",
        "x4 clock net20 rst_n vss vss vaux vaux tap0 sky130_fd_sc_hd__dfstp_2",
    ]
    assert xspice().translate(lines, LIBRARY) == [
        "a1 code_1 net1 d_inverter",
        "a2_or [net6 net7] or_2 d_or",
        "a2 [or_2 net5] net8 d_nand",
        "a3 g0_logic clock null ~rst_n_logic gain_meta_0 null d_dff",
        "a4 net20 clock ~rst_n_logic null tap0_logic null d_dff",
    ]


def test_digital_view_refuses_a_cell_it_cannot_model():
    library = dict(LIBRARY, sky130_fd_sc_hd__nokit_1=["A", "VGND", "VNB", "VPB", "VPWR", "Y"])
    with pytest.raises(SystemExit):
        xspice().translate(["x1 a vss vss vaux vaux y sky130_fd_sc_hd__nokit_1"], library)


def test_digital_view_holds_every_mapped_cell():
    import re

    cells = open(deck.project("cells/vga_ctrl.spice")).read()
    digital = open(deck.project("benches/vga_ctrl_digital.spice")).read()
    mapped = re.findall(r"^x(\d+) .* (sky130_fd_sc_hd__\w+)$", cells, re.M)
    assert mapped
    for number, cell in mapped:
        assert re.search(rf"^a{number} ", digital, re.M), cell


def test_digital_view_follows_the_rtl(tmp_path):
    """The committed digital view alone, clocked as in the benches, against the RTL's taps:
    code 1 from 10 us, then code 2 with the bits skewed 100 ns across an edge."""
    import shutil
    import subprocess

    from measure import wavefile

    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    inverter = ".subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y\nbinv Y VGND v = V(VPWR) * (V(A) < V(VPWR) / 2)\n.ends\n"
    deck_text = "\n".join([
        "digital view of vga_ctrl",
        f".param vaux={VAUX}",
        inverter,
        f".include {deck.project('benches/vga_ctrl_digital.spice')}",
        f"vaux vaux 0 {VAUX}",
        f"vphi phi1 0 pulse(0 {VAUX} 0.5u 20n 20n 4.5u 8u)",
        f"vrst rst_n 0 pwl(0 0 1u 0 1.02u {VAUX})",
        f"vg1 g1 0 pwl(0 0 48.6u 0 48.62u {VAUX})",
        f"vg0 g0 0 pwl(0 0 10u 0 10.02u {VAUX} 48.4u {VAUX} 48.42u 0)",
        "vhold hold 0 0",
        "xctrl phi1 rst_n g1 g0 hold tap3 tap2 tap1 tap0 ref vaux 0 vga_ctrl",
        *[f"r{k} tap{k} 0 1meg" for k in range(4)],
        "rref ref 0 1meg",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "tran 20n 120u",
        "wrdata taps.txt v(phi1) v(rst_n) v(g1) v(g0) v(hold) v(tap0) v(tap1) v(tap2) v(tap3) v(ref)",
        ".endc",
        ".end",
    ])
    (tmp_path / "view.sp").write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", "view.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    waves = wavefile.read_wrdata(str(tmp_path / "taps.txt"))
    for name in ["tap0", "tap1", "tap2", "tap3", "ref"]:
        waves[f"v(xvga.{name})"] = waves.pop(f"v({name})")
    assert logic.tap_faults(waves, VAUX) == 0.0
    assert np.max(waves["v(xvga.tap2)"]) > 0.9 * VAUX
