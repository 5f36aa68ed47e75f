import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import deck, held, netlist, noise, wavefile  # noqa: E402
from measure.spectrum import MeasureError  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import start  # noqa: E402

CODE = 3
INPUT_GAIN = 8 / 9
BAND = (20.0, 20e3)
INPUT_SHIFTS = ["xls_inp", "xls_inn"]


def storage_capacitors(cells_text, shifts):
    """ngspice names of the MIM capacitors that join each input shift's drive and gate nets.
    The drawn core splits each storage capacitor into an array of units."""
    flat = "\n".join([cells_text, open(deck.project("cells/vga.spice")).read(),
                      open(deck.project("benches/fixture.spice")).read()])
    devices = [d for d in netlist.flatten(flat) if "cap_mim" in d.model]
    found = {}
    for name in INPUT_SHIFTS:
        ends = set(shifts[name].nets[:2])
        found[name] = [f"@c.{d.name}.c1[capacitance]" for d in devices if set(d.nets[:2]) == ends]
        if not found[name]:
            raise MeasureError(f"no MIM capacitor joins the drive and gate of {name}")
    return found


def main():
    header, cells, folder = deck.environment("digital")
    cells_text = open(cells).read()
    waves = held.settle(header, cells, folder, [CODE], start=start.settled(cells))
    shifts, opamp = held.shifts_of(cells_text)
    vaux = float(os.environ["SIGNOFF_VAUX"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    capacitors = storage_capacitors(cells_text, shifts)

    instant, stored, gates = held.read_state(waves, shifts, opamp, [CODE], 0)
    held_cells = os.path.join(folder, "held_noise.spice")
    with open(held_cells, "w") as handle:
        core = held.replace_core(cells_text, held.held_core(cells_text, stored, probe=False))
        handle.write(held.held_logic(core, held.logic_levels(waves, instant)))
    capacitance_lines = []
    for name, caps in capacitors.items():
        for index, cap in enumerate(caps):
            capacitance_lines += [f"let cap_{name}_{index} = {cap}", f'echo "cap_{name}_{index} = $&cap_{name}_{index}"']
    control = "\n".join([
        held.held_stimulus(CODE),
        ".param source_ac=1",
        ".option sparse",
        held.nodesets(waves, instant),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        held.checks(gates),
        "\n".join(capacitance_lines),
        "noise v(out) vsource dec 40 10 100k",
        "setplot noise1",
        "wrdata noise.txt inoise_spectrum",
        ".endc",
    ])
    parts = deck.circuit(header, held_cells, start=False) + [("text", control)]
    transcript = deck.run(folder, "noise", deck.compose("cattail-vga held noise at 18 dB", parts), outputs=["noise.txt"])
    cap_names = [f"cap_{n}_{k}" for n, caps in capacitors.items() for k in range(len(caps))]
    read = deck.values(transcript, held.check_names(gates) + cap_names)
    held.judge(read, gates, vaux, CODE)

    spectrum = wavefile.read_wrdata(os.path.join(folder, "noise.txt"))
    amplifier = noise.integrate(spectrum["frequency"], spectrum["inoise_spectrum"], *BAND)
    storage = [sum(read[f"cap_{n}_{k}"] for k in range(len(capacitors[n]))) for n in INPUT_SHIFTS]
    sampled = noise.sampled(storage, temperature, INPUT_GAIN)
    for name, value in zip(INPUT_SHIFTS, storage):
        print(f"storage_pf_{name} = {value * 1e12:.3f}")
    print(f"noise_amplifier_uvrms = {amplifier * 1e6:.2f}")
    print(f"noise_sampled_uvrms = {sampled * 1e6:.2f}")
    print(f"noise_uvrms = {noise.total(amplifier, sampled) * 1e6:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, OSError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
