"""Rank-boundary search and serializer run"""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import clocking  # noqa: E402

CELL = clocking.SEARCH_LIMIT / 2 ** clocking.SEARCH_STEPS


def threshold_test(setup, hold, calls=None):
    """Rank run stand-in whose boundaries fail beyond the given setup and hold shifts."""
    def test(name, fractions):
        if calls is not None:
            calls.append((name, list(fractions)))
        errors = []
        for fraction, most_setup, most_hold in zip(fractions, setup, hold):
            limit = most_setup if fraction >= 0 else most_hold
            errors.append(3 if abs(fraction) > limit else 0)
        return errors
    return test


def test_search_finds_the_grid_point_below_each_threshold():
    print("clocking: the search keeps the largest passing multiple of 3.9% on each side")
    calls = []
    low_setup, low_hold = clocking.search_margins(
        threshold_test([0.40, 0.30, 0.50], [0.20, 0.45, 0.35], calls))
    assert CELL == pytest.approx(0.0390625)
    assert low_setup == pytest.approx([10 * CELL, 7 * CELL, 12 * CELL])
    assert low_hold == pytest.approx([5 * CELL, 11 * CELL, 8 * CELL])

    # Four setup runs toward later data, then four hold runs toward earlier data
    assert [name for name, _ in calls] == [f"rank_setup{n}" for n in range(1, 5)] + [
        f"rank_hold{n}" for n in range(1, 5)]
    assert all(f > 0 for _, fractions in calls[:4] for f in fractions)
    assert all(f < 0 for _, fractions in calls[4:] for f in fractions)


def test_search_follows_each_boundary_in_both_orders():
    print("clocking: swapping two boundaries' thresholds swaps their margins")
    first = clocking.search_margins(threshold_test([0.20, 0.50, 0.33], [0.50, 0.20, 0.33]))
    second = clocking.search_margins(threshold_test([0.50, 0.20, 0.33], [0.20, 0.50, 0.33]))
    assert first[0] == pytest.approx([second[0][1], second[0][0], second[0][2]])
    assert first[1] == pytest.approx([second[1][1], second[1][0], second[1][2]])
    assert first[0][0] == pytest.approx(5 * CELL) and first[0][1] == pytest.approx(12 * CELL)


def test_search_tops_out_below_its_limit_and_bottoms_out_at_zero():
    print("clocking: a boundary that always passes reads 58.6%, one that always fails 0%")
    low_setup, low_hold = clocking.search_margins(threshold_test([1.0, 0.0, 1.0], [0.0, 1.0, 1.0]))
    assert low_setup == pytest.approx([15 * CELL, 0.0, 15 * CELL])
    assert low_hold == pytest.approx([0.0, 15 * CELL, 15 * CELL])


def test_search_fails_on_a_run_that_misses_a_boundary():
    print("clocking: a rank run that reports two boundaries fails the search")
    with pytest.raises(clocking.RankError):
        clocking.search_margins(lambda name, fractions: [0, 0])


def fake_bench(monkeypatch, setup, hold, end_errors=(0, 0)):
    """ser2 bench on a threshold stand-in; returns the runs it made."""
    runs = []
    monkeypatch.setattr(clocking, "settled_corner", lambda: (
        {"vdd": 0.7}, pathlib.Path("."), {"cpu_s": 1.0, "ic": {}, "duty_error_pct": 0.1}))

    def rank_run(env, folder, name, receiver_ic, host_shift, fractions, data):
        runs.append((name, host_shift, list(fractions)))
        moved = list(fractions)
        moved[2] += host_shift / clocking.CK8_PERIOD
        errors = threshold_test(setup, hold)(name, moved)
        if host_shift:
            errors[0] += end_errors[0 if host_shift < 0 else 1]
        return errors, [24, 24, 44], 1.0

    monkeypatch.setattr(clocking, "rank_run", rank_run)
    monkeypatch.setattr(clocking, "cpu_seconds", lambda: 12.0)
    return runs


def printed(text):
    values = {}
    for line in text.splitlines():
        name, mark, value = line.partition(" = ")
        if mark:
            values[name] = float(value)
    return values


def test_bench_runs_both_ends_then_the_search(monkeypatch, capsys):
    print("clocking: ser2 runs the early and the late end, then eight search runs at nominal")
    runs = fake_bench(monkeypatch, [0.40, 0.30, 0.50], [0.20, 0.45, 0.35])
    assert clocking.run_ser2() == 0
    assert [(name, host) for name, host, _ in runs[:2]] == [("rank_early", -10e-12),
                                                            ("rank_late", 10e-12)]
    assert all(fractions == [0.0, 0.0, 0.0] for _, _, fractions in runs[:2])
    assert len(runs) == 2 + 2 * clocking.SEARCH_STEPS
    assert all(host == 0.0 for _, host, _ in runs[2:])

    # The late end takes 8% of the 8 GHz setup margin, the early end as much of its hold
    values = printed(capsys.readouterr().out)
    assert values["bit_errors"] == 0
    assert values["setup_margin_8g_nominal_pct"] == pytest.approx(100 * 12 * CELL, abs=0.01)
    assert values["setup_margin_8g_pct"] == pytest.approx(100 * 12 * CELL - 8, abs=0.01)
    assert values["hold_margin_8g_pct"] == pytest.approx(100 * 8 * CELL - 8, abs=0.01)
    assert values["setup_margin_2g_pct"] == pytest.approx(100 * 10 * CELL, abs=0.01)
    assert values["hold_margin_4g_pct"] == pytest.approx(100 * 11 * CELL, abs=0.01)


@pytest.mark.parametrize("end_errors", [(2, 0), (0, 5)])
def test_errors_at_either_end_fail_every_margin(monkeypatch, capsys, end_errors):
    print(f"clocking: end errors {end_errors} print FAIL and zero every margin")
    fake_bench(monkeypatch, [0.40, 0.30, 0.50], [0.20, 0.45, 0.35], end_errors)
    assert clocking.run_ser2() == 0
    captured = capsys.readouterr().out
    assert "FAIL" in captured
    values = printed(captured)
    assert values["bit_errors"] == sum(end_errors)
    assert all(value == 0 for name, value in values.items() if "margin" in name)


def test_rank_deck_takes_the_given_maximum_step():
    print("clocking: the serializer deck steps at 4 ps and the rank deck at its own step")
    env = {"vdd": 0.7, "header": "header.spice", "netlist": "cells.spice"}
    data = clocking.prbs7_bytes(2)
    serializer = clocking.rank_deck(env, "serializer", {"n": 0.1}, 0.0, [0.0, 0.0, 0.0], data,
                                    clocking.SERIALIZER_STOP, clocking.SERIALIZER_WAVES,
                                    split_supplies=True, max_step=clocking.SERIALIZER_MAX_STEP)
    assert ".tran 1p 5000.0p 0 4p uic" in serializer
    rank = clocking.rank_deck(env, "rank", {"n": 0.1}, 0.0, [0.0, 0.0, 0.0], data,
                              max_step=clocking.RANK_MAX_STEP)
    assert f".tran 1p 2400.0p 0 {clocking.RANK_MAX_STEP * 1e12:g}p uic" in rank
