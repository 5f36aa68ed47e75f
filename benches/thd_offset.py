import os
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import deck, spectrum  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import thd  # noqa: E402

# OFFSET
# An op-amp input offset of 1.5 mV moves the output as 9/8 of it does at the source,
# so the source's DC is moved by 1.6875 mV in each sign, the two runs side by side.
SHIFT = 1.6875e-3
SIGNS = {"plus": 1, "minus": -1}


def stimulus(shift):
    """The THD deck's stimulus and control, with the offset source between the tone and the input."""
    text = open(deck.project("benches/thd.sp")).read()
    body = text[text.index("* STIMULUS"):text.rindex(".end")]
    tone = "vsource source 0 "
    if body.count(tone) != 1:
        raise spectrum.MeasureError("the THD deck has no single tone source")
    body = body.replace(tone, "vsource tone 0 ").replace(
        "vsource tone 0 ", f"voffset source tone dc {shift:.6g}\nvsource tone 0 ", 1)
    return "\n".join([".param clock_start=0", ".option num_threads=1", body])


def simulate(header, cells, folder, name, sign):
    sub = os.path.join(folder, name)
    os.makedirs(sub, exist_ok=True)
    parts = deck.circuit(header, cells) + [("text", stimulus(sign * SHIFT))]
    text = deck.compose(f"cattail-vga THD at 18 dB with the input offset budget, {name}", parts)
    deck.run(sub, "thd_offset", text, outputs=["thd.txt"])
    return os.path.join(sub, "thd.txt")


def main():
    header, cells, folder = deck.environment()
    vdd = float(os.environ["SIGNOFF_VDD"])
    vaux = float(os.environ["SIGNOFF_VAUX"])
    with ThreadPoolExecutor(max_workers=len(SIGNS)) as pool:
        waves = {name: pool.submit(simulate, header, cells, folder, name, sign) for name, sign in SIGNS.items()}
        paths = {name: future.result() for name, future in waves.items()}
    results = {name: thd.analyse(path, vdd, vaux, power=False) for name, path in paths.items()}
    for name, result in results.items():
        print(f"thd_db_{name} = {result['thd_db']:.3f}")
        print(f"thd_db = {result['thd_db']:.3f}")
        print(f"swing_v_{name} = {result['swing_v']:.4f}")
    for result in results.values():
        thd.check_swing(result['swing_v'], vdd)


if __name__ == "__main__":
    try:
        main()
    except (spectrum.MeasureError, KeyError, OSError) as error:
        print(f"thd_offset: {error}", file=sys.stderr)
        sys.exit(1)
