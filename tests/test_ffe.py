"""FFE tap weight tests"""

import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import ffe  # noqa: E402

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


def op_output(pre, post, values, plots=("op1", "op2", "op3")):
    lines = ["Note: Starting dynamic gmin stepping", "No. of Data Rows : 1"]
    for (state, *_), value, plot in zip(ffe.STATES, values, plots):
        lines += [f"level {state} {pre}_{post} {plot}", f"vdiff = {value}"]
    return "\n".join(lines) + "\n"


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


# Operating point output

def test_levels_parse_in_state_order():
    print("ffe: three operating points of pair (4, 7)")
    text = op_output(4, 7, ["2.9169e-02", "2.330984e-01", "3.49157e-01"])
    assert ffe.parse_levels(text, 4, 7) == pytest.approx((0.029169, 0.2330984, 0.349157))


def test_missing_level_fails():
    print("ffe: no peak level")
    text = op_output(4, 7, ["0.03", "0.23", "0.35"]).replace("level peak 4_7 op3\nvdiff = 0.35\n", "")
    with pytest.raises(ffe.FfeError, match="no peak"):
        ffe.parse_levels(text, 4, 7)


@pytest.mark.parametrize("value", ["nan", "0.2x3", "inf"])
def test_garbled_level_fails(value):
    print(f"ffe: level value {value!r}")
    with pytest.raises(ffe.FfeError):
        ffe.parse_levels(op_output(4, 7, ["0.03", value, "0.35"]), 4, 7)


def test_level_without_value_fails():
    print("ffe: label with no value line")
    text = op_output(4, 7, ["0.03", "0.23", "0.35"]).replace("vdiff = 0.23\n", "")
    with pytest.raises(ffe.FfeError):
        ffe.parse_levels(text, 4, 7)


def test_repeated_plot_fails():
    print("ffe: a failed operating point leaves the plot of the one before")
    text = op_output(4, 7, ["0.03", "0.23", "0.35"], plots=("op1", "op1", "op2"))
    with pytest.raises(ffe.FfeError, match="share a plot"):
        ffe.parse_levels(text, 4, 7)


def test_other_pair_fails():
    print("ffe: levels of pair (4, 6) read for (4, 7)")
    with pytest.raises(ffe.FfeError, match="another case"):
        ffe.parse_levels(op_output(4, 6, ["0.03", "0.23", "0.35"]), 4, 7)


# Leg map

def test_selects_follow_the_leg_map():
    print("ffe: selects of pair (4, 7)")
    levels = ffe.static_levels(4, 7, 29, 34)
    assert [leg for leg in range(LEGS) if levels[f"sa{leg}"]] == [0, 1, 2, 3]
    assert [leg for leg in range(LEGS) if levels[f"sb{leg}"]] == list(range(4, 11))
    assert [leg for leg in range(LEGS) if levels[f"sm{leg}"]] == list(range(11, 24))
    assert [levels[f"tp{bit}"] for bit in range(6)] == [1, 0, 1, 1, 1, 0]
    assert [levels[f"tn{bit}"] for bit in range(6)] == [0, 1, 0, 0, 0, 1]
