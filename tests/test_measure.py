"""Lane measurement tests"""

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

UI = 62.5e-12
STEP = 0.25e-12


def prbs7(count, seed=0x7F):
    state, bits = seed, []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return np.array(bits)


def nrz(bits, delay, edge, high, low, stop):
    """Trapezoid NRZ with linear edges of length edge centred on the bit boundaries."""
    time = np.arange(0.0, stop, STEP)
    levels = np.where(np.asarray(bits) == 1, high, low)
    position = (time - delay) / UI
    index = np.clip(np.floor(position).astype(int), 0, len(bits) - 1)
    voltage = levels[index]

    # Ramp across each boundary where the level changes
    for n in range(1, len(bits)):
        if levels[n] == levels[n - 1]:
            continue
        centre = delay + n * UI
        ramp = (time > centre - edge / 2) & (time < centre + edge / 2)
        share = (time[ramp] - (centre - edge / 2)) / edge
        voltage[ramp] = levels[n - 1] + (levels[n] - levels[n - 1]) * share
    return time, voltage


def test_eye_of_known_nrz():
    print("measure: NRZ with 20 ps edges, levels +0.2 and -0.1 V, 7 UI delay")
    bits = prbs7(200)
    delay = 7 * UI + 10e-12
    time, voltage = nrz(bits, delay, 20e-12, 0.2, -0.1, 200 * UI)
    result = measure.eye(time, voltage, bits, UI, 20 * UI, 180 * UI, range(0, 20))

    assert result["errors"] == 0
    assert result["bits"] == 160
    assert result["latency"] == 7
    # Levels differ, so the height is the full gap and does not depend on the sign of either
    assert result["height"] == pytest.approx(0.3, abs=1e-3)
    # Rising edges cross 0 V 3.33 ps before the boundary and falling edges 3.33 ps after
    assert result["width"] == pytest.approx(1 - 6.667e-12 / UI, abs=0.004)


def test_eye_width_with_jittered_crossings():
    print("measure: crossings spread over 12.5 ps give a width of 0.8 UI")
    bits = prbs7(200)
    time, clean = nrz(bits, 3 * UI, 10e-12, 0.15, -0.15, 200 * UI)

    # Move every other edge 12.5 ps late
    shifted_time, late = nrz(bits, 3 * UI + 12.5e-12, 10e-12, 0.15, -0.15, 200 * UI)
    cycle = np.floor((time - 3 * UI) / (2 * UI)).astype(int) % 2
    voltage = np.where(cycle == 1, late, clean)

    result = measure.eye(time, voltage, bits, UI, 10 * UI, 190 * UI, range(0, 10))
    assert result["errors"] == 0
    assert result["width"] == pytest.approx(0.8, abs=0.01)
    assert result["height"] == pytest.approx(0.3, abs=1e-3)


def test_inverted_waveform_finds_errors():
    print("measure: an inverted waveform must not pass as a clean eye")
    bits = prbs7(200)
    time, voltage = nrz(bits, 4 * UI, 20e-12, 0.2, -0.2, 200 * UI)
    result = measure.compare_bits(time, -voltage, bits, UI, 20 * UI, 180 * UI, range(0, 10))
    assert result["errors"] > 40
    assert result["height"] < 0


def test_single_flipped_bit_counts_once():
    print("measure: one flipped bit in the compare window")
    bits = prbs7(200)
    received = bits.copy()
    received[100] ^= 1
    time, voltage = nrz(received, 5 * UI, 20e-12, 0.2, -0.2, 200 * UI)
    result = measure.compare_bits(time, voltage, bits, UI, 20 * UI, 180 * UI, range(0, 12))
    assert result["latency"] == 5
    assert result["errors"] == 1


def test_crossing_times():
    print("measure: crossing of a ramp from -1 V to 1 V over 2 ps")
    time = np.array([0.0, 1e-12, 3e-12, 4e-12])
    voltage = np.array([-1.0, -1.0, 1.0, 1.0])
    found = measure.crossings(time, voltage, 0.0, 4e-12)
    assert found == pytest.approx([2e-12], abs=1e-16)


def test_energy_known_current():
    print("measure: 2 mA for 10 ns at 0.7 V over 160 bits is 87.5 fJ a bit")
    time = np.linspace(0.0, 20e-9, 2001)
    current = np.full_like(time, 2e-3)
    current[time < 5e-9] = 10e-3
    energy = measure.energy_per_bit(time, current, 0.7, 8e-9, 18e-9, 160)
    assert energy == pytest.approx(2e-3 * 10e-9 * 0.7 / 160, rel=1e-6)


def test_energy_sign_fails():
    print("measure: a supply that sinks charge must fail")
    time = np.linspace(0.0, 20e-9, 201)
    with pytest.raises(measure.MeasureError):
        measure.energy_per_bit(time, np.full_like(time, -1e-3), 0.7, 1e-9, 10e-9, 100)


def test_missing_file_fails(tmp_path):
    print("measure: a missing waveform file must fail")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(tmp_path / "absent.txt", ["vdiff"])


def test_truncated_file_fails(tmp_path):
    print("measure: a file with a missing column must fail")
    path = tmp_path / "short.txt"
    path.write_text("0 0.1 0\n1e-12 0.2 1e-12\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(path, ["vdiff", "current"])


def test_nan_fails(tmp_path):
    print("measure: a NaN in the waveform must fail")
    path = tmp_path / "nan.txt"
    path.write_text("0 0.1\n1e-12 nan\n2e-12 0.3\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(path, ["vdiff"])
    time = np.arange(0.0, 10e-9, 1e-12)
    voltage = np.sin(time * 1e10)
    voltage[500] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.compare_bits(time, voltage, prbs7(160), UI, 1e-9, 9e-9, range(0, 5))


def test_short_waveform_fails():
    print("measure: a waveform that stops before the compare window must fail")
    bits = prbs7(200)
    time, voltage = nrz(bits, 0, 20e-12, 0.2, -0.2, 100 * UI)
    with pytest.raises(measure.MeasureError):
        measure.compare_bits(time, voltage, bits, UI, 20 * UI, 180 * UI, range(0, 5))


def test_bench_stimulus():
    print("lane bench: PRBS7 period, leg selects and PWL edges")
    import lane

    bits = lane.prbs(7, 0x7F, 254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert bits[:127] == list(prbs7(127))

    # Legs 0..pre-1 take pre, the next post legs take post, the rest main
    levels = lane.leg_selects(2, 3)
    assert [levels[f"sa{leg}"] for leg in range(6)] == [1, 1, 0, 0, 0, 0]
    assert [levels[f"sb{leg}"] for leg in range(6)] == [0, 0, 1, 1, 1, 0]
    assert sum(levels[f"sm{leg}"] for leg in range(24)) == 19
    assert all(levels[f"sm{leg}"] + levels[f"sa{leg}"] + levels[f"sb{leg}"] == 1 for leg in range(24))

    # A rising edge centred on the second boundary
    points = lane.edges([0, 1, 1], 100e-12, 500e-12, 20e-12, 0.0, 0.7)
    assert points == [(0.0, 0.0), (pytest.approx(590e-12), 0.0), (pytest.approx(610e-12), 0.7)]


def test_behavioural_scan(tmp_path):
    print("lane bench: a B-source inside a subcircuit is found, a transistor is not")
    path = tmp_path / "cells.sp"
    path.write_text("* cells\n.subckt inv a y vdd vss\nNp y a vdd vdd pmos_rvt l=20n nfin=2\n"
                    "Nn y a vss vss nmos_rvt l=20n nfin=2\n.ends\n"
                    ".subckt fake a y vdd vss\nBy y vss V=v(a)\n.ends\nVtop top 0 1\n")
    import lane
    found = lane.behavioural_elements([path])
    assert len(found) == 1 and "By" in found[0]


def square_clock(duty, period, edge, stop, level_low=0.0, level_high=0.7):
    time = np.arange(0.0, stop, STEP)
    phase = np.mod(time, period)
    rise_end = edge
    fall_start = duty * period
    voltage = np.where(phase < rise_end, level_low + (level_high - level_low) * phase / edge,
                       np.where(phase < fall_start, level_high,
                                np.where(phase < fall_start + edge,
                                         level_high - (level_high - level_low)
                                         * (phase - fall_start) / edge, level_low)))
    return time, voltage


@pytest.mark.parametrize("duty", [0.47, 0.53])
def test_duty_cycle_known_clock(duty):
    print(f"measure: 8 GHz clock at {duty:.0%} duty cycle")
    time, voltage = square_clock(duty, 125e-12, 10e-12, 3e-9)
    found = measure.duty_cycle(time, voltage, 0.35, 0.2e-9, 2.9e-9)
    assert found == pytest.approx(duty, abs=0.002)


def test_duty_cycle_inverted_clock():
    print("measure: the inverted clock reads one minus the duty cycle")
    time, voltage = square_clock(0.45, 125e-12, 10e-12, 3e-9)
    found = measure.duty_cycle(time, 0.7 - voltage, 0.35, 0.2e-9, 2.9e-9)
    assert found == pytest.approx(0.55, abs=0.002)


def test_duty_cycle_silent_or_irregular_clock_fails():
    print("measure: a flat clock and a clock with a runt pulse must fail")
    time = np.arange(0.0, 2e-9, STEP)
    with pytest.raises(measure.MeasureError):
        measure.duty_cycle(time, np.full(time.size, 0.7), 0.35, 0.1e-9, 1.9e-9)
    time, voltage = square_clock(0.5, 125e-12, 10e-12, 2e-9)
    voltage = voltage.copy()
    voltage[(time > 1.0e-9) & (time < 1.03e-9)] = 0.7
    voltage[(time > 1.01e-9) & (time < 1.02e-9)] = 0.0
    with pytest.raises(measure.MeasureError):
        measure.duty_cycle(time, voltage, 0.35, 0.1e-9, 1.9e-9)
    with pytest.raises(measure.MeasureError):
        measure.duty_cycle(time, voltage, 0.35, 0.1e-9, 2.5e-9)


def test_eye_centre_past_the_phase_range():
    print("measure: slow edges with the eye centre a quarter UI into the next latency")
    bits = prbs7(200)
    time, voltage = nrz(bits, 7.75 * UI, 60e-12, 0.2, -0.2, 200 * UI)
    result = measure.compare_bits(time, voltage, bits, UI, 20 * UI, 180 * UI, range(0, 12))
    assert result["errors"] == 0
    assert result["latency"] == 8
    assert result["phase"] == pytest.approx(0.25 * UI, abs=1.5e-12)
    assert result["height"] == pytest.approx(0.4, abs=0.01)
