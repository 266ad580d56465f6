"""Characterisation deck and its clock phase"""

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import model  # noqa: E402

PERIOD = 125e-12


def square(rise_at, duty=0.5, periods=12, step=0.25e-12, vdd=0.7):
    """Clock with 10 ps ramps whose rising 50% crossings fall at rise_at + n * PERIOD."""
    ramp = 10e-12
    time = np.arange(0.0, periods * PERIOD, step)
    since = (time - rise_at + ramp / 2) % PERIOD
    fall = duty * PERIOD
    wave = np.select([since < ramp, since < fall, since < fall + ramp],
                     [since / ramp, 1.0, 1 - (since - fall) / ramp], 0.0)
    return time, vdd * wave


@pytest.mark.parametrize("rise_at", [30e-12, 80e-12, 115.5e-12])
def test_clock_phase_known_answer(rise_at):
    print(f"characterise: a clock rising at {rise_at * 1e12:.1f} ps gives that phase")
    time, wave = square(rise_at)
    phase = model.clock_phase(time, wave, 0.35, 0.2e-9, time[-1], PERIOD)
    assert phase == pytest.approx(rise_at, abs=0.05e-12)


def test_clock_phase_wraps_round_the_period():
    print("characterise: rises either side of the period boundary average to the boundary")
    time, early = square(124e-12)
    _, late = square(1e-12)
    wave = np.where(time < 6 * PERIOD, early, late)
    phase = model.clock_phase(time, wave, 0.35, 0.2e-9, time[-1], PERIOD)
    assert min(phase, PERIOD - phase) < 1.5e-12


def test_clock_phase_takes_rising_edges_only():
    print("characterise: the complement of a clock rising at 30 ps rises half a period later")
    time, wave = square(30e-12, duty=0.4)
    phase = model.clock_phase(time, 0.7 - wave, 0.35, 0.2e-9, time[-1], PERIOD)
    assert phase == pytest.approx(30e-12 + 0.4 * PERIOD, abs=0.05e-12)


def test_clock_phase_without_rises_fails():
    print("characterise: a clock that never rises in the window fails")
    time = np.linspace(0, 1e-9, 1001)
    with pytest.raises(model.ModelError):
        model.clock_phase(time, np.full_like(time, 0.7), 0.35, 0.0, 1e-9, PERIOD)


def test_clock_phase_of_a_garbled_wave_fails():
    print("characterise: a clock wave holding a value that is not a number fails")
    time, wave = square(30e-12)
    wave[100] = math.nan
    with pytest.raises(measure.MeasureError):
        model.clock_phase(time, wave, 0.35, 0.2e-9, time[-1], PERIOD)


@pytest.mark.parametrize("rise_at", [0.0, 20e-12, 100e-12])
def test_host_clock_rises_at_its_phase(rise_at):
    print(f"characterise: ckp - ckn rises through zero at {rise_at * 1e12:.0f} ps")
    lines = model.host_clock_lines(rise_at)
    phases = []
    for pin in ("ckp", "ckn"):
        line = next(line for line in lines if line.startswith(f"V{pin} "))
        words = line[line.index("SIN(") + 4:-1].split()
        phases.append(float(words[5]))
    frequency = 1 / PERIOD

    def difference(at):
        return sum(sign * math.sin(2 * math.pi * frequency * at + math.radians(phase))
                   for sign, phase in zip((1, -1), phases))
    assert abs(difference(rise_at)) < 1e-9
    assert difference(rise_at + 5e-12) > 0 > difference(rise_at - 5e-12)
    assert any(line.startswith(".ic v(ckp)=") for line in lines)


def test_receiver_start_lines():
    print("characterise: the receiver's start voltages go on .ic lines of four nodes")
    start = {f"node{index}": 0.1 * index for index in range(6)}
    lines = model.receiver_ic_lines("xckrx", start)
    assert lines == [".ic v(xckrx.node0)=0 v(xckrx.node1)=0.1 v(xckrx.node2)=0.2 "
                     "v(xckrx.node3)=0.3", ".ic v(xckrx.node4)=0.4 v(xckrx.node5)=0.5"]


def test_prbs_deck_runs_the_receiver_from_its_settled_state(tmp_path):
    print("characterise: the PRBS deck clocks the ffe_mux from the receiver and starts it settled")
    env = {"header": tmp_path / "header.spice", "vdd": 0.7}
    receiver = {"ic": {"in_bias": 0.455, "avg_ck": 0.35}, "ck_rise_s": 115e-12}
    bits = model.prbs(7, 0x7F, 40)
    text = model.prbs_deck(env, [tmp_path / "cells.spice"], receiver, 30, 31, bits, 3e-9)
    assert "Xckrx ckp ckn iref ck8 ck8b vddip 0 ckrx" in text
    assert ".ic v(xckrx.in_bias)=0.455 v(xckrx.avg_ck)=0.35" in text
    assert "Xffe ev od ck8 ck8b pre preb main mainb post postb vddip 0 ffe_mux" in text
    assert f".tran 1p 3000.0000p 0 {model.PRBS_MAX_STEP_S * 1e12:g}p uic" in text
    assert ".tran 1p 3000.0000p 0 1p uic" in model.prbs_deck(env, [tmp_path / "cells.spice"],
                                                             receiver, 30, 31, bits, 3e-9,
                                                             max_step_s=1e-12)
    assert "Rtp0 tp0 0 1000" in text and "Rtp1 tp1 vbench 1000" in text
    source = text[text.index("Bev evs 0 V=pwl(time,"):].split("\nR", 1)[0]
    numbers = [float(word) for word in source.replace("\n+", " ").replace(",", " ")
               .replace(")", " ").split()[4:]]
    corners = numbers[0::2]
    change = receiver["ck_rise_s"] + model.STREAM_CHANGE_S
    starts = np.array(corners[1:-1:2]) + 7.5e-12 - change
    assert len(starts) > 3
    assert np.allclose(starts / 125e-12, np.round(starts / 125e-12), atol=1e-6)
