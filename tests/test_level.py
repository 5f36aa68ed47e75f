import subprocess

import sys

import pytest

from measure import deck, spectrum, wavefile

sys.path.insert(0, deck.project("benches"))
import thd  # noqa: E402

# LEVEL OF THE THD TONE
# The THD deck's own control runs on a stand-in whose gain is known, so the tone it sets
# must give 0.6 x vdd peak to peak at the output whatever that gain is.


def control():
    text = open(deck.project("benches/thd.spice")).read()
    return text[text.index(".control"):]


def run(tmp_path, gain, vdd=0.5):
    text = "\n".join([
        "level stand-in",
        f".param vdd={vdd}",
        "vvdd vdd 0 dc {vdd}",
        "vvddo vddo 0 dc {vdd}",
        "vvaux vaux 0 dc 1.8",
        "vsource source 0 dc {vdd/2} sin({vdd/2} {0.3*vdd*101/800} 10k 0 0 0)",
        f"eamp lift 0 source 0 {-gain}",
        "vmid out lift dc {vdd/2*(1+" + f"{gain}" + ")}",
        "rload out 0 1meg",
        control(),
        ".end",
    ])
    path = tmp_path / "level.sp"
    path.write_text(text)
    subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True, timeout=None)
    out = tmp_path / "thd.txt"
    if not out.exists():
        raise spectrum.MeasureError("the stand-in wrote no waveform")
    waves = wavefile.read_wrdata(str(out))
    window = spectrum.resample(waves["time"], waves["v(out)"], 160e-6, 360e-6, 4000)
    return 2 * spectrum.tone(window, 2)


@pytest.mark.parametrize("gain", [7.92, 7.5, 8.3])
def test_tone_gives_the_swing_at_any_gain(tmp_path, gain):
    assert run(tmp_path, gain) == pytest.approx(0.3, rel=2e-3)


def test_tone_follows_vdd(tmp_path):
    assert run(tmp_path, 7.7, vdd=0.45) == pytest.approx(0.27, rel=2e-3)


def test_a_dead_output_fails_the_swing_check(tmp_path):
    swing = run(tmp_path, 0.0)
    with pytest.raises(spectrum.MeasureError):
        thd.check_swing(swing, 0.5)
