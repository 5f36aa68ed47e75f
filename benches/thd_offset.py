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


def simulate(header, cells, folder, name, sign):
    sub = os.path.join(folder, name)
    os.makedirs(sub, exist_ok=True)
    return thd.simulate(header, cells, sub, f"cattail-vga THD at 18 dB with the input offset budget, {name}", sign * SHIFT)


def main():
    header, cells, folder = deck.environment("digital")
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
