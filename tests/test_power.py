"""Power measurement tests"""

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import power  # noqa: E402
import spice  # noqa: E402


def test_resistor_power_from_ngspice(tmp_path):
    print("power: 0.7 V across 1 kohm in ngspice, 0.49 mW by hand")
    deck = "\n".join(["* resistor power", "Vsupply rail 0 0.7", "Rload rail 0 1k",
                      ".tran 1p 100p", ".control", "run", "let i_supply = -i(vsupply)",
                      "wrdata resistor.txt i_supply", ".endc", ".end", ""])
    spice.run(tmp_path, "resistor", deck)
    time, columns = spice.waves(tmp_path, "resistor", ["i_supply"], 100e-12)
    watts = power.mean_power(time, columns["i_supply"], 0.7, 10e-12, 90e-12)
    assert watts == pytest.approx(0.49e-3, rel=1e-6)


def test_pulsed_current_mean():
    print("power: 1 mA for a quarter of each 100 ps period at 0.8 V, 0.2 mW")
    time = np.arange(0, 1e-9 + 1e-15, 0.05e-12)
    current = np.where((time % 100e-12) < 25e-12, 1e-3, 0.0)
    watts = power.mean_power(time, current, 0.8, 0.0, 1e-9)
    assert watts == pytest.approx(0.2e-3, rel=2e-3)


def test_current_into_the_supply_fails():
    print("power: ngspice's own sign, current into the source, must fail")
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(measure.MeasureError):
        power.mean_power(time, np.full(time.shape, -1e-3), 0.7, 0.0, 1e-9)


def test_missing_waveform_fails(tmp_path):
    print("power: a run that wrote no waveform file")
    with pytest.raises(spice.SpiceError):
        spice.waves(tmp_path, "absent", ["i_supply"], 1e-9)


def test_garbled_waveform_fails(tmp_path):
    print("power: a waveform with a value that is not a number")
    (tmp_path / "garbled.txt").write_text("0 1e-3\n1e-12 nan\n2e-12 1e-3\n")
    with pytest.raises(spice.SpiceError):
        spice.waves(tmp_path, "garbled", ["i_supply"], 2e-12)


def test_window_outside_the_run_fails():
    print("power: a window past the end of the waveform")
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(measure.MeasureError):
        power.mean_power(time, np.full(time.shape, 1e-3), 0.7, 0.5e-9, 2e-9)


def test_clock_buffers_moved_to_their_own_supply():
    print("power: both ckbuf instances leave vser for vckb")
    text = "\n".join(["Vser vser 0 {vdd}", "Xck2buf ck2g ck2 ck2b vser vss ckbuf",
                      "Xck4buf ck4g ck4 ck4b vser vss ckbuf",
                      "Xser b0 ck2 ck2b ck4 ck4b ev od vser vss serializer"])
    split = power.split_clock_buffers(text).splitlines()
    assert "Xck2buf ck2g ck2 ck2b vckb vss ckbuf" in split
    assert "Xck4buf ck4g ck4 ck4b vckb vss ckbuf" in split
    assert "Vckb vckb 0 {vdd}" in split
    assert split[-1].endswith("vser vss serializer")


def test_deck_without_split_supplies_fails():
    print("power: a rank deck on one supply must fail")
    text = "Vdd vdd 0 {vdd}\nXck2buf ck2g ck2 ck2b vdd vss ckbuf\n"
    with pytest.raises(power.PowerError):
        power.split_clock_buffers(text)


def test_stream_bits_shift_pre_early_and_post_late():
    print("power: pre carries the next bit and post the previous one")
    streams = power.stream_bits([1, 0, 0, 1, 1, 0])
    assert streams["main"] == [0, 0, 1, 1]
    assert streams["pre"] == [0, 1, 1, 0]
    assert streams["post"] == [1, 0, 0, 1]
    assert streams["mainb"] == [1, 1, 0, 0]
