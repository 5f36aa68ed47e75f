import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import deck  # noqa: E402
from measure.spectrum import MeasureError  # noqa: E402

# CROSSINGS
# The specification's crossings, outside CI: the fast, hot corner at the low supply, and
# each process corner with its passives at the other end. Slow and cold is ss_cold itself.
CORNERS = {
    "ff_hot_low_supply": {"process": "ff", "vdd": 0.45, "temp": 70, "res": "low", "cap": "low", "vaux": 1.9},
    "ss_cold_low_rc": {"process": "ss", "vdd": 0.45, "temp": 0, "res": "low", "cap": "low", "vaux": 1.7},
    "ff_hot_high_rc": {"process": "ff", "vdd": 0.55, "temp": 70, "res": "high", "cap": "high", "vaux": 1.9},
}
BENCHES = ["gain", "thd", "ac", "iq2"]
WORKERS = 2
CONFIG = "build/crossings/crossings.toml"


def configuration():
    """The project's configuration with the crossings as more corners."""
    lines = [open(deck.project("signoff/vga.toml")).read(), '', '# CROSSINGS']
    for name, corner in CORNERS.items():
        lines += ["[[corner]]", f'name = "{name}"', f'process = "{corner["process"]}"', f'vdd = {corner["vdd"]}',
                  f'temp = {corner["temp"]}', f'res = "{corner["res"]}"', f'cap = "{corner["cap"]}"',
                  f'params = {{vaux = {corner["vaux"]}}}', ""]
    return 'name = "crossings"\n' + "\n".join(lines)


def simulate(bench, corner):
    # The mismatch samples of thd stay at ss_cold, where CI judges them. THD runs at the
    # crossing's own supply and temperature, since its rows at 70 C and 0.45 V would repeat CI's.
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0"]
    if bench == "thd":
        command += ["--at", f"vdd={CORNERS[corner]['vdd']}", "--at", f"temp={CORNERS[corner]['temp']}"]
    # Each crossing sets its passives itself, so the low-passives row is not repeated there.
    if bench == "ac":
        command += ["--at", "low_rc=0"]
    done = subprocess.run(command, cwd=deck.ROOT, capture_output=True, text=True)
    return " ".join(command), done.returncode, done.stdout + done.stderr


def main():
    os.makedirs(deck.project("build/crossings"), exist_ok=True)
    with open(deck.project(CONFIG), "w") as handle:
        handle.write(configuration())
    jobs = [(bench, corner) for corner in CORNERS for bench in BENCHES]
    failed = 0
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for command, code, text in pool.map(lambda job: simulate(*job), jobs):
            print(f"$ {command}")
            print(text.rstrip())
            print(f"exit {code}\n", flush=True)
            failed += code != 0
    if failed:
        raise MeasureError(f"{failed} of {len(jobs)} crossing runs missed a row or gave no figure")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        sys.exit(1)
