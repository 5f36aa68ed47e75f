import subprocess
import sys

import numpy as np
import pytest

from measure import deck, held, netlist
from measure.spectrum import MeasureError

sys.path.insert(0, deck.project("benches"))
import recovery  # noqa: E402
import start  # noqa: E402

NETS = {"d": "d", "g": "g", "hi": "hi", "lo": "lo", "top": "top"}


def run_of(stored, pair=0.8, stop=recovery.STOP, points=2001):
    """Waves of one shift whose stored voltage follows `stored(time)`, with lo at 20 mV, the
    drive node at 0.25 V and the flying plate 1 mV above lo."""
    time = np.linspace(0, stop, points)
    d = np.full(points, 0.25)
    lo = np.full(points, 0.02)
    g = d - stored(time)
    top = lo + 1e-3
    waves = {"time": time, "v(d)": d, "v(g)": g, "v(hi)": lo + pair, "v(lo)": lo, "v(top)": top}
    return waves


def test_error_known_answer():
    waves = run_of(lambda t: 0.8 + 3e-3 + 0 * t)
    assert recovery.stored_error(waves, NETS, recovery.READ_AT) == pytest.approx(3e-3, abs=1e-9)


def test_error_follows_time():
    # 20 mV at the start falling linearly to 1 mV at the read instant
    def stored(t):
        return 0.8 + 20e-3 - 19e-3 * t / recovery.READ_AT
    waves = run_of(stored)
    assert recovery.stored_error(waves, NETS, recovery.GAP) == pytest.approx(20e-3 - 19e-3 * recovery.GAP / recovery.READ_AT, abs=1e-6)
    assert recovery.stored_error(waves, NETS, recovery.READ_AT) == pytest.approx(1e-3, abs=1e-6)


def test_turned_shift_reads_gate_less_drive():
    # A turned shift has the op-amp's gate on d: (gate - drive) - (hi - lo).
    time = np.linspace(0, recovery.STOP, 101)
    waves = {"time": time, "v(gate)": np.full(101, 0.6 + 0.32 + 4e-3), "v(drive)": np.full(101, 0.6),
             "v(hi)": np.full(101, 0.6), "v(lo)": np.full(101, 0.28)}
    nets = {"d": "gate", "g": "drive", "hi": "hi", "lo": "lo"}
    assert recovery.stored_error(waves, nets, recovery.READ_AT) == pytest.approx(4e-3, abs=1e-9)


def test_recovery_is_half_the_difference_in_both_orders():
    plus = {"xls_inp": 1.3e-3, "xls_tail": 0.4e-3}
    minus = {"xls_inp": -0.9e-3, "xls_tail": -0.2e-3}
    left = recovery.recovery(plus, minus)
    assert left["xls_inp"] == pytest.approx(1.1e-3)
    assert left["xls_tail"] == pytest.approx(0.3e-3)
    # swapped runs give the same magnitude, and a common error drops out
    assert recovery.recovery(minus, plus)["xls_inp"] == pytest.approx(1.1e-3)
    shifted = recovery.recovery({k: v + 5e-3 for k, v in plus.items()}, {k: v + 5e-3 for k, v in minus.items()})
    assert shifted["xls_tail"] == pytest.approx(0.3e-3)


def test_recovery_fails_on_missing_or_garbled_values():
    with pytest.raises(MeasureError):
        recovery.recovery({"xls_inp": 1e-3}, {"xls_tail": -1e-3})
    with pytest.raises(MeasureError):
        recovery.recovery({}, {})
    with pytest.raises(MeasureError):
        recovery.recovery({"xls_inp": float("nan")}, {"xls_inp": -1e-3})


def test_common_error_known_answer_and_limit():
    held = recovery.common({"xls_inp": 1.3e-3, "xls_tail": 2e-3}, {"xls_inp": -0.9e-3, "xls_tail": 4e-3})
    assert held["xls_inp"] == pytest.approx(0.2e-3)
    assert held["xls_tail"] == pytest.approx(3e-3)
    # a refresh that pulls both runs far from the replica fails, in either sign
    for sign in (1, -1):
        with pytest.raises(MeasureError):
            recovery.common({"xls_inp": sign * 30e-3}, {"xls_inp": sign * 28e-3})
    with pytest.raises(MeasureError):
        recovery.common({"xls_inp": float("nan")}, {"xls_inp": 0.0})


def test_start_check_needs_the_offset_in_its_sign():
    recovery.check_start({"xls_inp": 19.5e-3}, {"xls_inp": -20.3e-3})
    # a run that did not take its offset, one that took it twice, or swapped runs fail
    with pytest.raises(MeasureError):
        recovery.check_start({"xls_inp": 0.1e-3}, {"xls_inp": -0.1e-3})
    with pytest.raises(MeasureError):
        recovery.check_start({"xls_inp": 40e-3}, {"xls_inp": -40e-3})
    with pytest.raises(MeasureError):
        recovery.check_start({"xls_inp": -20e-3}, {"xls_inp": 20e-3})


def test_phase_ends_known_answer():
    waves = run_of(lambda t: 0.8 + 0 * t)
    waves["v(top)"] = np.where(waves["time"] < recovery.PHI1_END + 1e-6, waves["v(lo)"] + 2e-3,
                               waves["v(g)"] - 3e-3)
    top1, top2 = recovery.phase_ends(waves, NETS)
    assert top1 == pytest.approx(2e-3, abs=1e-9)
    assert top2 == pytest.approx(-3e-3, abs=1e-9)


def test_missing_vector_short_run_and_garbled_values_fail():
    waves = run_of(lambda t: 0.8 + 0 * t)
    del waves["v(hi)"]
    with pytest.raises(MeasureError):
        recovery.stored_error(waves, NETS, recovery.READ_AT)
    short = run_of(lambda t: 0.8 + 0 * t, stop=recovery.READ_AT / 2)
    with pytest.raises(MeasureError):
        recovery.stored_error(short, NETS, recovery.READ_AT)
    garbled = run_of(lambda t: 0.8 + 0 * t)
    garbled["v(g)"] = np.full(garbled["time"].size, np.nan)
    with pytest.raises(MeasureError):
        recovery.stored_error(garbled, NETS, recovery.READ_AT)


def test_plate_net_of_the_schematic_and_an_unnamed_extracted_plate():
    device = netlist.Device("xvga.xcore.xls_inp", "level_shift", ["vcm", "xvga.xcore.g_inp", "hi", "lo"])
    schematic = ".subckt vga_core a b\nxls_inp a b level_shift\n.ends vga_core\n"
    assert held.plate_net(schematic, device) == "xvga.xcore.xls_inp.top"
    assert held.plate_net(schematic, device, "bottom") == "xvga.xcore.xls_inp.bottom"
    flat = ".subckt vga_core a b\nm1 a b xls_inp/top 0 nfet\n.ends vga_core\n"
    assert held.plate_net(flat, device) == "xvga.xcore.xls_inp/top"
    with pytest.raises(MeasureError):
        held.plate_net(flat, device, "bottom")


def test_flying_names_both_plates_of_every_shift_of_the_schematic():
    import glob
    paths = sorted(glob.glob(deck.project("cells/*.spice")))
    text = netlist.expand_includes("\n".join(open(path).read() for path in [deck.kit_cells()] + paths), deck.ROOT)
    plates = start.flying(text)
    shifts, _ = start.walk()
    assert set(plates) == {device.name for device in shifts}
    assert plates["xvga.xcore.xls_inp"] == ("xvga.xcore.xls_inp.top", "xvga.xcore.xls_inp.bottom")
    # an extracted core keeps the schematic's names joined with an underscore
    names = sorted(name.split(".")[-1] for name in plates)
    lines = [f"m{k} a b {name}_top {name}_bottom nfet" for k, name in enumerate(names)]
    flat = held.replace_core(text, "\n".join([".subckt vga_core a b"] + lines + [".ends vga_core"]))
    assert start.flying(flat)["xvga.xcore.xls_op"] == ("xvga.xcore.xls_op_top", "xvga.xcore.xls_op_bottom")
    # one plate missing from the drawn core fails
    with pytest.raises(MeasureError):
        start.flying(flat.replace("xls_op_bottom", "xls_op_floor"))


# START WITH AN OFFSET
# The start's lines run on a stand-in with one shift of each orientation, whose held
# voltages have a known answer.

def stand_in(offset, plates):
    shift = netlist.Device("xls_tail", "level_shift", ["drive", "gate", "hi", "lo"])
    turned = netlist.Device("xls_load", "level_shift_n", ["gate2", "drive2", "hi2", "lo2"])
    lines = start.lines([shift, turned], ["gate", "gate2"], offset=offset,
                        plates={"xls_tail": ("top", "bottom")} if plates else None)
    return "\n".join(["start stand-in",
                      "vdrive drive 0 dc 0.25", "vhi hi 0 dc 0.85", "vlo lo 0 dc 0.03",
                      "cs drive gate 1p", "cf top bottom 0.2p",
                      "vdrive2 drive2 0 dc 0.6", "vhi2 hi2 0 dc 0.62", "vlo2 lo2 0 dc 0.3",
                      "cs2 gate2 drive2 1p"] + lines + [
                      ".control", "tran 1n 10n",
                      "let stored = v(drive)[1] - v(gate)[1]", 'echo "stored = $&stored"',
                      "let turned = v(gate2)[1] - v(drive2)[1]", 'echo "turned = $&turned"',
                      "let flying = v(bottom)[1] - v(top)[1]", 'echo "flying = $&flying"',
                      ".endc", ".end"])


@pytest.mark.parametrize("offset", [20e-3, -20e-3])
def test_start_offset_sets_both_orientations(tmp_path, offset):
    path = tmp_path / "start.sp"
    path.write_text(stand_in(offset, plates=True))
    out = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True).stdout
    read = deck.values(out, ["stored", "turned", "flying"])
    assert read["stored"] == pytest.approx(0.82 + offset, abs=1e-5)
    assert read["turned"] == pytest.approx(0.32 + offset, abs=1e-5)
    # the flying capacitor starts across its storage
    assert read["flying"] == pytest.approx(0.82 + offset, abs=1e-5)


def test_start_without_offset_is_unchanged():
    shift = netlist.Device("xls_tail", "level_shift", ["drive", "gate", "hi", "lo"])
    plain = start.lines([shift], ["gate"])
    assert start.lines([shift], ["gate"], offset=0.0) == plain
    assert not any(line.startswith("voffset") or "top" in line for line in plain)


def test_start_fails_on_a_plate_of_no_shift():
    shift = netlist.Device("xls_tail", "level_shift", ["drive", "gate", "hi", "lo"])
    with pytest.raises(MeasureError):
        start.lines([shift], ["gate"], plates={"xls_op": ("top", "bottom")})


# THE WHOLE BENCH ON STAND-IN WAVES
# main() runs on the project's own netlist with the simulations replaced by waves whose
# errors have a known answer.

def test_main_prints_each_shift_from_stand_in_runs(tmp_path, monkeypatch, capsys):
    import glob
    paths = sorted(glob.glob(deck.project("cells/*.spice")))
    text = "\n".join(open(path).read() for path in [deck.kit_cells()] + paths)
    cells = tmp_path / "circuit_cells.spice"
    cells.write_text(netlist.expand_includes(text, deck.ROOT))
    monkeypatch.setattr(recovery.deck, "environment", lambda logic="transistors": ("header.spice", str(cells), str(tmp_path)))
    shifts, gates = recovery.held.shifts_of(cells.read_text())
    left = {"plus": 1.0e-3, "minus": -0.6e-3}
    saved = {}

    def simulate(header, cells_path, folder, name, offset, nets, plates):
        saved[name] = (offset, set(nets), plates)
        path = tmp_path / f"{name}.raw"
        path.write_text("")
        return str(path)

    def waves(path):
        name = "plus" if path.endswith("plus.raw") else "minus"
        time = np.linspace(0, recovery.STOP, 4001)
        # each error falls linearly from the offset to its value at the read instant
        error = saved[name][0] + (left[name] - saved[name][0]) * time / recovery.READ_AT
        found = {"time": time}
        for net in saved[name][1]:
            found[f"v({net})"] = np.zeros_like(time)
        # the error rides on each op-amp gate alone, since drive nodes are shared
        for device in shifts.values():
            gate, _, turned = recovery.held.held_ends(device, gates)
            found[f"v({gate})"] = error if turned else -error
        return found

    monkeypatch.setattr(recovery, "simulate", simulate)
    monkeypatch.setattr(recovery.wavefile, "read_raw", waves)
    recovery.main()
    out = capsys.readouterr().out
    read = deck.values(out, [f"recovery_{name[1:]}_mv" for name in shifts] + [f"common_{name[1:]}_mv" for name in shifts])
    assert len(shifts) == 6
    for name in shifts:
        assert read[f"recovery_{name[1:]}_mv"] == pytest.approx(0.8, abs=1e-3)
        assert read[f"common_{name[1:]}_mv"] == pytest.approx(0.2, abs=1e-3)
    assert saved["plus"][0] == pytest.approx(recovery.OFFSET) and saved["minus"][0] == pytest.approx(-recovery.OFFSET)
    # every flying capacitor starts across its storage
    assert set(saved["plus"][2]) == {device.name for device in shifts.values()}
