# Link budget
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "budget"))
import link_budget  # noqa: E402
import model  # noqa: E402

SYNTHETIC = ROOT / "tests" / "cases" / "model_synthetic_tt.txt"
SAMPLES = 32
CODES = {"trim_p": 32, "trim_n": 32, "pre": 0, "post": 0}


def say(message):
    print(f"test_budget: {message}", file=sys.stderr, flush=True)


def q(x):
    return 0.5 * math.erfc(x / math.sqrt(2))


def flat(main_v, fext1_v=0.0, fext2_v=0.0, duty_pct=0.0, common_v=0.0, common_ui=3):
    """Flat edges: the victim symbol gives main_v at the cursor over 24 legs, from a step 3 UI
    after the boundary, and rise and fall share common_v over 24 legs in UI common_ui."""
    params = model.read_params(SYNTHETIC)
    linear = np.zeros(SAMPLES * 32)
    linear[3 * SAMPLES:] = 2 * main_v / 24
    common = np.zeros(SAMPLES * 32)
    common[common_ui * SAMPLES:(common_ui + 1) * SAMPLES] = common_v / 24
    first, second = np.zeros(SAMPLES * 32), np.zeros(SAMPLES * 32)
    first[3 * SAMPLES:4 * SAMPLES] = 2 * fext1_v
    second[3 * SAMPLES:4 * SAMPLES] = 2 * fext2_v
    params.update(leg_rise_v=linear + common, leg_fall_v=-linear + common, fext1_v=first,
                  fext2_v=second, duty_error_pct=duty_pct, pulse_trim_p=32, pulse_trim_n=32)
    return params


def test_weight_known_answer():
    say("leg weight: 1 at the characterised codes, 24 legs into 50 ohm otherwise")
    params = flat(0.01)
    assert link_budget.leg_weight(params, 24, 32, 32) == pytest.approx(1.0)
    params["leg_up_ohm"] = np.full(64, 1200.0)
    params["leg_down_ohm"] = np.full(64, 1200.0)
    params["leg_up_ohm"][10] = 600.0
    params["leg_down_ohm"][10] = 600.0
    # 24 legs of 600 ohm give 25 ohm against 50 ohm a side, so the swing grows by (50/75) / (50/100)
    assert link_budget.leg_weight(params, 24, 10, 10) == pytest.approx((50 / 75) / (50 / 100))


def test_noise_only_known_answer():
    say("a clean 10 mV cursor with 2 mV rms noise gives Q(5) at the eye centre")
    log10_ber, phases, ber = link_budget.estimate(flat(0.010), CODES, [0.0, 0.0])
    assert log10_ber == pytest.approx(math.log10(q(5)), abs=0.05)

    # The flat top runs one UI from the cursor, so its middle lies half a UI later
    assert 10 ** ber[np.argmin(np.abs(phases - 31.25e-12))] == pytest.approx(q(5), rel=0.1)
    assert link_budget.estimate(flat(0.020), CODES, [0.0, 0.0])[0] == \
        pytest.approx(math.log10(q(10)), abs=0.05)


def test_jitter_closes_the_edges():
    say("random jitter raises the BER at the edges of the bathtub, not at its centre")
    phases, sharp = link_budget.bathtub(flat(0.010), CODES, [0.0, 0.0], rj_s=0.1e-12)
    phases, blurred = link_budget.bathtub(flat(0.010), CODES, [0.0, 0.0], rj_s=5e-12)
    centre = np.argmin(np.abs(phases - 31.25e-12))
    assert blurred[centre] == pytest.approx(sharp[centre], abs=0.02)
    edge = np.argmin(np.abs(phases - 2e-12))
    assert blurred[edge] > sharp[edge] + 1


@pytest.mark.parametrize("first, second", [(0.003, 0.0), (0.0, 0.003), (0.003, 0.001), (0.001, 0.003)])
def test_crosstalk_in_both_orders(first, second):
    say(f"aggressors of {first * 1e3:g} and {second * 1e3:g} mV on a 10 mV cursor")
    log10_ber = link_budget.estimate(flat(0.010, first, second), CODES, [0.0, 0.0])[0]
    expected = 0.0
    for sign1 in (-1, 1):
        for sign2 in (-1, 1):
            expected += 0.25 * q((0.010 + sign1 * first + sign2 * second) / 0.002)
    assert log10_ber == pytest.approx(math.log10(expected), abs=0.05)


def test_edges_split_into_symbol_and_transition_responses():
    say("responses: the symbol from (R - F) / 2 and the transition from (R + F) / 2, taps in place")
    params = flat(0.010, common_v=0.004)
    codes = dict(CODES, pre=1, post=2)
    victim, transition, _, weight = link_budget.symbol_responses(params, codes)
    assert weight == pytest.approx(1.0)
    middle = {ui: ui * SAMPLES + SAMPLES // 2 for ui in range(2, 6)}

    # 21 main legs at the cursor, pre one UI early and post one UI late, both against main
    assert victim[middle[3]] == pytest.approx(21 * 0.010 / 24)
    assert victim[middle[2]] == pytest.approx(-1 * 0.010 / 24)
    assert victim[middle[4]] == pytest.approx(-2 * 0.010 / 24)
    assert victim[middle[5]] == pytest.approx(0.0)

    # Every group adds the common part at its own transition, pre early and post late
    assert transition[middle[3]] == pytest.approx(21 * 0.004 / 24)
    assert transition[middle[2]] == pytest.approx(1 * 0.004 / 24)
    assert transition[middle[4]] == pytest.approx(2 * 0.004 / 24)
    assert transition[middle[5]] == pytest.approx(0.0)

    # Equal edges leave no transition response and the symbol of the first flat pulse
    victim_equal, transition_equal, _, _ = link_budget.symbol_responses(flat(0.010), codes)
    assert np.array_equal(victim_equal, victim)
    assert not np.any(transition_equal)


@pytest.mark.parametrize("common", [0.004, -0.004])
def test_asymmetric_edges_known_answer(common):
    say(f"a {common * 1e3:g} mV common part at the cursor shifts by half and spreads by half")
    log10_ber = link_budget.estimate(flat(0.010, common_v=common), CODES, [0.0, 0.0])[0]
    expected = 0.25 * (q((0.010 + 0.004) / 0.002) + 2 * q(0.010 / 0.002)
                       + q((0.010 - 0.004) / 0.002))
    assert log10_ber == pytest.approx(math.log10(expected), abs=0.05)

    # Twice the common part, or all of it as a shift, gives another rate
    doubled = 0.25 * (q(0.018 / 0.002) + 2 * q(0.010 / 0.002) + q(0.002 / 0.002))
    shifted = 0.5 * (q(0.014 / 0.002) + q(0.006 / 0.002))
    for other in (doubled, shifted):
        assert abs(math.log10(other) - log10_ber) > 0.25


def test_common_part_of_a_later_ui_spreads_the_cursor():
    say("a common part one UI after the cursor lands on the bit before with half its value")
    log10_ber = link_budget.estimate(flat(0.010, common_v=0.004, common_ui=4), CODES,
                                     [0.0, 0.0])[0]
    expected = 0.25 * (q((0.010 + 0.004) / 0.002) + 2 * q(0.010 / 0.002)
                       + q((0.010 - 0.004) / 0.002))
    assert log10_ber == pytest.approx(math.log10(expected), abs=0.05)


def test_tail_below_double_range():
    say("a 400 mV cursor with 2 mV noise gives a finite log10 BER far below 1e-300")
    log10_ber = link_budget.estimate(flat(0.400), CODES, [0.0, 0.0], rj_s=0.1e-12)[0]
    expected = link_budget.log10_q(np.array([200.0]))[0]
    assert math.isfinite(log10_ber)
    assert log10_ber == pytest.approx(expected, rel=0.01)
    assert expected == pytest.approx(-8690.0, rel=0.01)

    # With 1.5 ps of jitter the edges half a UI away set the rate
    log10_ber = link_budget.estimate(flat(0.400), CODES, [0.0, 0.0])[0]
    assert log10_ber == pytest.approx(link_budget.log10_q(np.array([31.25 / 1.5]))[0], abs=0.3)


def test_bad_inputs_fail():
    say("zero noise, a missing record and too few legs fail")
    with pytest.raises(link_budget.BudgetError):
        link_budget.bathtub(flat(0.01), CODES, [0.0, 0.0], noise_v=0.0)
    with pytest.raises(link_budget.BudgetError):
        link_budget.leg_weight(flat(0.01), 0, 32, 32)
    params = flat(0.01)
    del params["fext2_v"]
    with pytest.raises(KeyError):
        link_budget.estimate(params, CODES, [0.0, 0.0])


def test_check_deck_launches_one_volt():
    say("the channel check deck drives the victim pair with 1 V and -1 V behind 50 ohm")
    deck = link_budget.check_deck(ROOT / "channel" / "channel.sp", 2e-9)
    assert "Vvp s2 0 PWL(0 0 2e-11 1.0" in deck
    assert "Vvn s3 0 PWL(0 0 2e-11 -1.0" in deck
    assert deck.count(" 50\n") >= 10
