"""FFE tap weight tests"""

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import ffe  # noqa: E402
import spice  # noqa: E402

LEGS = 24
UNIT_V = 0.35 / LEGS


def ideal_levels(pre_sign=1, post_sign=1):
    """Levels of ideal unit legs for every measured pair. A sign of -1 turns a tap around."""
    levels = {}
    for pre, post in ffe.codes():
        main = LEGS - pre - post
        steady = UNIT_V * (main - pre_sign * pre - post_sign * post)
        transition = UNIT_V * (main - pre_sign * pre + post_sign * post)
        peak = UNIT_V * (main + pre_sign * pre + post_sign * post)
        levels[(pre, post)] = (steady, transition, peak)
    return levels


def settled_wave(values, window_s=ffe.WINDOW_S, tail_s=0.0):
    """Pad voltage holding values[k] through window k, sampled every picosecond."""
    instants = np.arange(0.0, len(values) * window_s + tail_s, 1e-12)
    index = np.minimum((instants // window_s).astype(int), len(values) - 1)
    return instants, np.asarray(values)[index]


# Known answers

def test_ideal_legs_give_the_planned_figures():
    print("ffe: ideal 24-leg driver")
    results = ffe.figures(ideal_levels())
    assert results["post_max_db"] == pytest.approx(20 * math.log10(24 / 10), abs=1e-9)
    assert results["post_max_db"] == pytest.approx(7.6, abs=0.05)
    assert results["pre_max_db"] == pytest.approx(3.5, abs=0.05)
    assert results["joint_post_db"] == pytest.approx(18.1, abs=0.05)
    assert results["joint_pre_db"] == pytest.approx(3.5, abs=0.05)
    assert results["post_zero_db"] == pytest.approx(0.0, abs=1e-12)
    assert results["pre_zero_db"] == pytest.approx(0.0, abs=1e-12)
    assert results["monotonic"] == 1


def test_weights_from_unequal_levels():
    print("ffe: weights from steady 0.1, transition 0.3, peak 0.7 and reversed")
    w_pre, w_main, w_post = ffe.weights(0.1, 0.3, 0.7)
    assert (w_pre, w_main, w_post) == pytest.approx((0.2, 0.4, 0.1))
    assert ffe.weights(0.7, 0.3, 0.1) == pytest.approx((-0.1, 0.4, -0.2))


def test_half_the_post_legs_is_not_the_full_figure():
    print("ffe: post at 7 legs against a factor of 2 in the weight")
    full = ffe.de_emphasis_db(0.0, 17 / 24, 7 / 24)
    half = ffe.de_emphasis_db(0.0, 17 / 24, 3.5 / 24)
    assert full == pytest.approx(7.604, abs=0.01)
    assert half < full - 3


# Swapped signs

def test_swapped_post_sign_shows():
    print("ffe: post legs pulling with main")
    results = ffe.figures(ideal_levels(post_sign=-1))
    assert results["post_max_db"] < -6
    assert results["monotonic"] == 0


def test_swapped_pre_sign_shows():
    print("ffe: pre legs pulling with main")
    results = ffe.figures(ideal_levels(pre_sign=-1))
    assert results["pre_max_db"] < -3
    assert results["monotonic"] == 0


def test_code_zero_is_judged_by_its_size():
    print("ffe: a boost at code 0 reads as a positive figure")
    levels = ideal_levels()
    steady, _, peak = levels[(0, 0)]
    levels[(0, 0)] = (steady, steady * 10 ** (-0.2 / 20), peak)
    results = ffe.figures(levels)
    assert results["post_zero_db"] == pytest.approx(0.2, abs=1e-9)


@pytest.mark.parametrize("pair", [(0, 3), (2, 0)])
def test_flat_step_is_not_monotonic(pair):
    print(f"ffe: pair {pair} repeats the figure of the code below it")
    levels = ideal_levels()
    below = (pair[0] - 1, 0) if pair[1] == 0 else (0, pair[1] - 1)
    levels[pair] = levels[below]
    assert ffe.figures(levels)["monotonic"] == 0


def test_no_steady_level_fails():
    print("ffe: a pair that leaves no steady level")
    with pytest.raises(ffe.FfeError):
        ffe.de_emphasis_db(5 / 24, 12 / 24, 7 / 24)


def test_missing_pair_fails():
    print("ffe: levels without the joint pair")
    levels = ideal_levels()
    del levels[ffe.JOINT]
    with pytest.raises(ffe.FfeError, match="no levels"):
        ffe.figures(levels)


def test_results_need_every_pair():
    print("ffe: tap results from steps that left a pair out")
    levels = ideal_levels()
    del levels[(2, 0)]
    with pytest.raises(ffe.FfeError, match="no levels"):
        ffe.tap_results(levels, 10.0)


def test_results_from_every_pair():
    print("ffe: tap results keep the swing at code 0 and the CPU of the steps")
    results = ffe.tap_results(ideal_levels(), 12.5)
    assert results["cpu_s"] == 12.5
    assert results["swing_mv"] == pytest.approx(1e3 * ideal_levels()[(0, 0)][2])


# Pad waveform

def test_levels_read_in_state_order():
    print("ffe: three windows of pair (4, 7)")
    instants, vdiff = settled_wave([0.029169, 0.2330984, 0.349157])
    assert ffe.levels_from_wave(instants, vdiff) == pytest.approx((0.029169, 0.2330984, 0.349157))


def test_unsettled_level_fails():
    print("ffe: transition level still rising at the end of its window")
    instants, vdiff = settled_wave([0.03, 0.23, 0.35])
    window = (instants >= ffe.WINDOW_S) & (instants < 2 * ffe.WINDOW_S)
    vdiff[window] += 1e-3 * (instants[window] - ffe.WINDOW_S) / ffe.WINDOW_S
    with pytest.raises(ffe.FfeError, match="transition level moved"):
        ffe.levels_from_wave(instants, vdiff)


def test_short_run_fails():
    print("ffe: run stopped inside the peak window")
    instants, vdiff = settled_wave([0.03, 0.23, 0.35])
    keep = instants < 2.5 * ffe.WINDOW_S
    with pytest.raises(ffe.FfeError, match="peak sample"):
        ffe.levels_from_wave(instants[keep], vdiff[keep])


@pytest.mark.parametrize("value", [float("nan"), float("inf")])
def test_garbled_wave_fails(value):
    print(f"ffe: pad waveform holding {value}")
    instants, vdiff = settled_wave([0.03, 0.23, 0.35])
    vdiff[100] = value
    with pytest.raises(ffe.FfeError, match="not finite"):
        ffe.levels_from_wave(instants, vdiff)


def test_missing_wave_file_fails(tmp_path):
    print("ffe: no waveform file from ngspice")
    with pytest.raises(spice.SpiceError):
        spice.waves(tmp_path, "levels_4_7", ["vdiff"], 3 * ffe.WINDOW_S)


def test_garbled_wave_file_fails(tmp_path):
    print("ffe: waveform file with a word in place of a number")
    (tmp_path / "levels_4_7.txt").write_text("0 0.03\n1e-12 abc\n")
    with pytest.raises(spice.SpiceError):
        spice.waves(tmp_path, "levels_4_7", ["vdiff"], 3 * ffe.WINDOW_S)


def test_stream_sources_follow_the_states():
    print("ffe: stream levels of the three windows")
    levels = [ffe.stream_levels(*state[1:]) for state in ffe.STATES]
    assert [level["main"] for level in levels] == [1, 1, 1]
    assert [level["post"] for level in levels] == [1, 0, 0]
    assert [level["pre"] for level in levels] == [1, 1, 0]
    assert all(level[name] + level[name + "b"] == 1 for level in levels
               for name in ("main", "pre", "post"))
    assert ffe.pwl([0.0, 0.7, 0.7]) == "pwl(0.0p 0 500.0p 0 515.0p 0.7)"


# Leg map

def test_selects_follow_the_leg_map():
    print("ffe: selects of pair (4, 7)")
    levels = ffe.static_levels(4, 7, 29, 34)
    assert [leg for leg in range(LEGS) if levels[f"sa{leg}"]] == [0, 1, 2, 3]
    assert [leg for leg in range(LEGS) if levels[f"sb{leg}"]] == list(range(4, 11))
    assert [leg for leg in range(LEGS) if levels[f"sm{leg}"]] == list(range(11, 24))
    assert [levels[f"tp{bit}"] for bit in range(6)] == [1, 0, 1, 1, 1, 0]
    assert [levels[f"tn{bit}"] for bit in range(6)] == [0, 1, 0, 0, 0, 1]
