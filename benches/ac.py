import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import deck, held, loop, wavefile  # noqa: E402
from measure.spectrum import MeasureError  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import start  # noqa: E402

CODES = [0, 1, 2, 3]
SWEEP = "dec 40 100 100meg"
CVG_FREQUENCY = 100e3


def main():
    header, cells, folder = deck.environment("digital")
    cells_text = open(cells).read()
    extracted = held.is_extracted(cells_text)
    waves = held.settle(header, cells, folder, CODES, start=start.settled(cells))
    shifts, opamp = held.shifts_of(cells_text)
    vaux = float(os.environ["SIGNOFF_VAUX"])
    # An extracted core has no op-amp or storage instances left to report on.
    devices = {} if extracted else held.opamp_devices(cells_text)
    storage = {} if extracted else {name: f"@c.{shift.name}.xcs.c1[capacitance]" for name, shift in shifts.items()}

    # DROOP WHILE HELD
    droop = held.droop(waves, shifts, opamp, CODES, 0, len(CODES) - 1)
    for name, rate in droop.items():
        print(f"droop_mv_per_ms_{name} = {rate:.4f}")
    print(f"droop_mv_per_ms = {max(abs(rate) for rate in droop.values()):.4f}")

    for index, code in enumerate(CODES):
        instant, stored, gates = held.read_state(waves, shifts, opamp, CODES, index)
        held_cells = os.path.join(folder, f"held_{code}.spice")
        with open(held_cells, "w") as handle:
            core = held.replace_core(cells_text, held.held_core(cells_text, stored))
            handle.write(held.held_logic(core, held.logic_levels(waves, instant)))
        control = "\n".join([
            held.held_stimulus(code),
            ".param probe_v=0 probe_i=0 couple=1e-18 vg_ac=0 source_ac=0",
            held.nodesets(waves, instant),
            ".control",
            "set wr_singlescale",
            "set wr_vecnames",
            "op",
            held.checks(gates),
            held.operating_report(gates, devices) if index == 0 else "",
            "\n".join(f"let storage_{name} = {cap}\necho \"storage_{name} = $&storage_{name}\"" for name, cap in storage.items()) if index == 0 else "",
            "let iq2 = -i(vvddo)",
            "echo \"iq2 = $&iq2\"",
            "alterparam probe_v=1",
            "reset",
            f"ac {SWEEP}",
            "let v1r = real(v(out))", "let v1i = imag(v(out))",
            "let i1r = real(i(v.xvga.xcore.vprobe))", "let i1i = imag(i(v.xvga.xcore.vprobe))",
            "wrdata probe_v.txt v1r v1i i1r i1i",
            "alterparam probe_v=0",
            "alterparam probe_i=1",
            "reset",
            f"ac {SWEEP}",
            "let v2r = real(v(out))", "let v2i = imag(v(out))",
            "let i2r = real(i(v.xvga.xcore.vprobe))", "let i2i = imag(i(v.xvga.xcore.vprobe))",
            "wrdata probe_i.txt v2r v2i i2r i2i",
            "alterparam probe_i=0",
            "alterparam couple=1",
            "alterparam vg_ac=1",
            "reset",
            f"ac lin 1 {CVG_FREQUENCY:g} {CVG_FREQUENCY:g}",
            "let cvg = imag(-i(v.xvga.xcore.vvg_drive)) / (2 * pi * frequency)",
            "echo \"cvg = $&cvg\"",
            "alterparam couple=1e-18",
            "alterparam vg_ac=0",
            "alterparam source_ac=1",
            "reset",
            f"ac {SWEEP}",
            "let cr = real(v(out))", "let ci = imag(v(out))",
            "wrdata closed.txt cr ci",
            ".endc",
        ])
        parts = deck.circuit(header, held_cells, start=False) + [("text", control)]
        transcript = deck.run(folder, f"ac_{code}", deck.compose(f"cattail-vga held AC, code {code}", parts),
                              outputs=["probe_v.txt", "probe_i.txt", "closed.txt"])
        report = held.operating_names(gates, devices) + [f"storage_{name}" for name in storage] if index == 0 else []
        read = deck.values(transcript, held.check_names(gates) + ["iq2", "cvg"] + report)
        held.judge(read, gates, vaux, code)
        if index == 0:
            # OPERATING POINT
            for name in held.operating_names(gates, devices):
                print(f"{name} = {read[name]:.4f}")
            for name in storage:
                print(f"storage_pf_{name} = {read[f'storage_{name}'] * 1e12:.3f}")
        first = wavefile.read_wrdata(os.path.join(folder, "probe_v.txt"))
        second = wavefile.read_wrdata(os.path.join(folder, "probe_i.txt"))
        frequency = first["frequency"]
        gain = loop.tian(first["v1r"] + 1j * first["v1i"], first["i1r"] + 1j * first["i1i"],
                         second["v2r"] + 1j * second["v2i"], second["i2r"] + 1j * second["i2i"])
        margin, unity = loop.phase_margin(frequency, gain)
        phase = np.degrees(np.unwrap(np.angle(gain)))
        below = np.nonzero(phase <= -135)[0]
        pole = frequency[below[0]] if below.size else float("nan")
        print(f"pm_deg = {margin:.2f}")
        print(f"crossover_khz_code{code} = {unity / 1e3:.1f}")
        print(f"phase_135_khz_code{code} = {pole / 1e3:.1f}")
        print(f"cvg_ff_code{code} = {read['cvg'] * 1e15:.1f}")
        print(f"iq2_ua_code{code} = {read['iq2'] * 1e6:.3f}")
        if code == 3:
            closed = wavefile.read_wrdata(os.path.join(folder, "closed.txt"))
            response = closed["cr"] + 1j * closed["ci"]
            print(f"bw_khz = {loop.bandwidth(closed['frequency'], response) / 1e3:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, OSError) as error:
        print(f"ac: {error}", file=sys.stderr)
        sys.exit(1)
