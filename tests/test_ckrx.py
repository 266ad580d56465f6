"""Clock receiver measurements and settling search"""

import json
import os
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import ckrx  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

PERIOD = 125e-12
STEP = 0.25e-12
VDD = 0.7


def square(stop, duty, delay=0.0, edge=10e-12, period=PERIOD, high=VDD):
    """Trapezoid clock, rising 50% crossings at delay + n * period, falling ones duty later."""
    time = np.arange(0.0, stop, STEP)
    phase = ((time - delay) / period) % 1.0
    ramp = edge / period
    rising = np.clip(0.5 + phase / ramp, 0, 1)
    falling = np.clip(0.5 - (phase - duty) / ramp, 0, 1)
    next_rise = np.clip(0.5 + (phase - 1) / ramp, 0, 1)
    return time, high * np.maximum(np.minimum(rising, falling), next_rise)


def pair(stop, duty, skew_rise=0.0, skew_fall=0.0):
    """A clock and its complement, whose crossings lag the clock's rise and fall by the skews."""
    time, true = square(stop, duty)
    start = duty * PERIOD + skew_fall
    high = (PERIOD + skew_rise - start) / PERIOD
    complement = square(stop, high, delay=start)[1]
    return time, true, complement


def with_streams(waves, true, complement):
    """Waves with every ffe_mux output pair toggling like the given clock pair."""
    for stream, inverse in ckrx.STREAMS:
        waves[stream], waves[inverse] = true, complement
    return waves


def test_square_helper_has_the_asked_duty():
    print("ckrx: the test clock has its duty cycle")
    time, clock = square(2e-9, 0.45)
    assert measure.duty_cycle(time, clock, VDD / 2, 0.2e-9, 1.9e-9) == pytest.approx(0.45, abs=1e-3)


def test_clock_figures_known_duty_and_skew():
    print("ckrx: duty error and skew of a 45% clock with a 2 ps late complement")
    time, true, complement = pair(2e-9, 0.45, skew_rise=2e-12, skew_fall=2e-12)
    columns = {"ck": true, "ckb": complement}
    figures = ckrx.clock_figures(time, columns, VDD, 0.5e-9, 1.9e-9)
    assert figures["duty_error_pct"] == pytest.approx(5.0, abs=0.05)
    assert figures["duty_pct"] == pytest.approx(45.0, abs=0.05)
    assert figures["skew_ps"] == pytest.approx(2.0, abs=0.05)

    # A 45% clock averages 0.45 VDD and its complement 0.55 VDD
    assert figures["difference"] == pytest.approx(-0.1 * VDD, abs=2e-3)
    assert figures["common"] == pytest.approx(VDD / 2, abs=2e-3)


def test_duty_error_is_absolute():
    print("ckrx: 55% and 45% give the same duty error")
    for duty in (0.55, 0.45):
        time, true, complement = pair(2e-9, duty)
        columns = {"ck": true, "ckb": complement}
        figures = ckrx.clock_figures(time, columns, VDD, 0.5e-9, 1.9e-9)
        assert figures["duty_error_pct"] == pytest.approx(5.0, abs=0.05)
        assert figures["skew_ps"] == pytest.approx(0.0, abs=0.05)


@pytest.mark.parametrize("rise_lag, fall_lag", [(3e-12, -1e-12), (-1e-12, 3e-12)])
def test_skew_takes_the_worse_edge(rise_lag, fall_lag):
    print(f"ckrx: skew of {rise_lag * 1e12:+.0f} ps and {fall_lag * 1e12:+.0f} ps reads 3 ps")
    time, true, complement = pair(2e-9, 0.5, skew_rise=rise_lag, skew_fall=fall_lag)
    assert ckrx.skew(time, true, complement, VDD / 2, 0.5e-9, 1.9e-9) == pytest.approx(3e-12, abs=5e-14)


def test_skew_sign_does_not_matter():
    print("ckrx: a complement 2 ps early reads 2 ps")
    time, true, complement = pair(2e-9, 0.5, skew_rise=-2e-12, skew_fall=-2e-12)
    assert ckrx.skew(time, true, complement, VDD / 2, 0.5e-9, 1.9e-9) == pytest.approx(2e-12, abs=5e-14)


def test_flat_clock_fails():
    print("ckrx: a clock that never toggles fails")
    time = np.arange(0.0, 2e-9, STEP)
    flat = np.full_like(time, VDD)
    columns = {"ck": flat, "ckb": flat * 0}
    with pytest.raises(measure.MeasureError):
        ckrx.clock_figures(time, columns, VDD, 0.5e-9, 1.9e-9)


def stream_columns(bad, good_duty=0.5):
    """Stream waves with one pair bad and the others clean, and the clock pins clean."""
    time, true, complement = pair(2e-9, good_duty)
    columns = with_streams({"ck": true, "ckb": complement}, true, complement)
    for stream, (duty, rise_lag, fall_lag) in bad.items():
        inverse = dict(ckrx.STREAMS)[stream]
        _, columns[stream], columns[inverse] = pair(2e-9, duty, skew_rise=rise_lag, skew_fall=fall_lag)
    return time, columns


def test_stream_figures_known_answer():
    print("ckrx: a 48% main stream whose complement falls 2 ps late has 2.8% UI error and 2 ps skew")
    time, columns = stream_columns({"main": (0.48, 2e-12, 0.0)})
    figures = ckrx.stream_figures(time, columns, VDD, 0.5e-9, 1.9e-9)

    # The differential crossing sits halfway between q and qb, so the high UI loses 1 ps of 125
    assert figures["streams"]["main"]["ui_error_pct"] == pytest.approx(2.8, abs=0.05)
    assert figures["streams"]["main"]["skew_ps"] == pytest.approx(2.0, abs=0.05)
    assert figures["streams"]["pre"]["ui_error_pct"] == pytest.approx(0.0, abs=0.05)
    assert figures["stream_duty_error_pct"] == pytest.approx(2.8, abs=0.05)
    assert figures["stream_skew_ps"] == pytest.approx(2.0, abs=0.05)


def test_stream_skew_sign_and_late_fall():
    print("ckrx: a complement that rises 1.5 ps early on a 51% stream gives 0.4% and 1.5 ps")
    time, columns = stream_columns({"post": (0.51, 0.0, -1.5e-12)})
    figures = ckrx.stream_figures(time, columns, VDD, 0.5e-9, 1.9e-9)
    assert figures["streams"]["post"]["ui_error_pct"] == pytest.approx(0.4, abs=0.05)
    assert figures["stream_skew_ps"] == pytest.approx(1.5, abs=0.05)


@pytest.mark.parametrize("first, second", [("pre", "post"), ("post", "pre")])
def test_stream_figures_take_the_worst_pair(first, second):
    print(f"ckrx: the worst UI error comes from {first} and the worst skew from {second}")
    time, columns = stream_columns({first: (0.47, 0.0, 0.0), second: (0.5, 1e-12, 1e-12)})
    figures = ckrx.stream_figures(time, columns, VDD, 0.5e-9, 1.9e-9)
    assert figures["stream_duty_error_pct"] == pytest.approx(3.0, abs=0.05)
    assert figures["stream_skew_ps"] == pytest.approx(1.0, abs=0.05)


@pytest.mark.parametrize("clock, streams, duty, skew", [
    ((0.6, 0.2), (0.3, 1.1), 0.6, 1.1),
    ((0.3, 1.1), (0.6, 0.2), 0.6, 1.1)])
def test_worst_figures_in_both_orders(clock, streams, duty, skew):
    print(f"ckrx: worst of pins {clock} and streams {streams}")
    worst = ckrx.worst_figures({"duty_error_pct": clock[0], "skew_ps": clock[1]},
                               {"stream_duty_error_pct": streams[0], "stream_skew_ps": streams[1]})
    assert worst == {"worst_duty_error_pct": duty, "worst_skew_ps": skew}


def test_stream_figures_fail_on_a_missing_or_garbled_stream():
    print("ckrx: a missing, stopped or garbled stream fails")
    time, columns = stream_columns({})
    missing = dict(columns)
    del missing["postb"]
    with pytest.raises(measure.MeasureError):
        ckrx.stream_figures(time, missing, VDD, 0.5e-9, 1.9e-9)
    stopped = dict(columns, main=np.full_like(time, VDD), mainb=np.zeros_like(time))
    with pytest.raises(measure.MeasureError):
        ckrx.stream_figures(time, stopped, VDD, 0.5e-9, 1.9e-9)
    garbled = dict(columns, pre=np.where(time > 1e-9, np.nan, columns["pre"]))
    with pytest.raises(measure.MeasureError):
        ckrx.stream_figures(time, garbled, VDD, 0.5e-9, 1.9e-9)


def test_missing_and_garbled_waveforms_fail(tmp_path):
    print("ckrx: a missing or garbled wrdata file fails")
    with pytest.raises(spice.SpiceError):
        spice.waves(tmp_path, "absent", ckrx.WAVES, 1e-9)
    garbled = ROOT / "tests" / "cases" / "ckrx_garbled.txt"
    (tmp_path / "garbled.txt").write_text(garbled.read_text())
    with pytest.raises(spice.SpiceError):
        spice.waves(tmp_path, "garbled", ckrx.WAVES, 1e-9)


def test_short_waveform_fails(tmp_path):
    print("ckrx: a run that stopped early fails")
    time, true, complement = pair(1e-9, 0.5)
    waves = with_streams({"ck": true, "ckb": complement}, true, complement)
    rows = np.column_stack([np.column_stack((time, waves[net])) for net in ckrx.WAVES])
    np.savetxt(tmp_path / "short.txt", rows)
    with pytest.raises(spice.SpiceError):
        spice.waves(tmp_path, "short", ckrx.WAVES, 2e-9)


def test_extrapolate_finds_the_rest_of_a_decay():
    print("ckrx: three windows of a decay point to its rest value, rising or falling")
    for rest, first, ratio in ((0.4e-3, -2e-3, 0.5), (-6.8e-3, 0.2e-3, 0.8)):
        values = [rest + (first - rest) * ratio ** index for index in range(3)]
        assert ckrx.extrapolate(values) == pytest.approx(rest, rel=1e-9)


def test_extrapolate_keeps_the_last_value_when_not_decaying():
    print("ckrx: ringing, growth or a flat start leave the last window's value")
    assert ckrx.extrapolate([1e-3, -0.5e-3, 0.25e-3]) == 0.25e-3
    assert ckrx.extrapolate([1e-3, 2e-3, 4e-3]) == 4e-3
    assert ckrx.extrapolate([1e-3, 1e-3, 1.1e-3]) == 1.1e-3
    assert ckrx.extrapolate([0.0, 1e-3, 1.95e-3]) == 1.95e-3
    with pytest.raises(ckrx.ReceiverError):
        ckrx.extrapolate([1e-3, 2e-3])


def test_window_means_of_a_ramp():
    print("ckrx: the three windows before the stop average a ramp at their centres")
    time = np.linspace(0.0, 3e-9, 3001)
    means = ckrx.window_means(time, time * 1e6, 3e-9, window=0.5e-9)
    assert means == pytest.approx([1.75e-3, 2.25e-3, 2.75e-3], rel=1e-6)


LOOP_GAIN = 50


def model_loop(rest, tau, runs, fail_free=False):
    """Fake ngspice run and waves of a one-pole loop whose sensed difference decays to rest.

    Over the run the outputs' mean difference sits at rest - LOOP_GAIN times the sensed
    difference's distance from rest at the end of the run, as a loop of that gain drives it, and
    the clock pair's duty cycle follows from it.
    """
    def held(deck):
        values = {}
        for word in deck.split():
            if word.startswith("v(xckrx.") and "=" in word:
                node, _, volts = word.partition("=")
                values[node[len("v(xckrx."):-1]] = float(volts)
        return values

    def fake_run(folder, name, deck, log=print):
        if fail_free and " uic" not in deck and "v(ck)=" not in deck:
            raise spice.SpiceError(f"ngspice {name} failed (Error: The operating point could "
                                   "not be simulated successfully.)")
        runs.append((name, held(deck), deck))
        return "", 1.0

    def fake_waves(folder, name, columns, stop):
        start = runs[-1][1]
        begin = start["avg_ck"] - start["avg_ckb"]
        output = rest - LOOP_GAIN * (begin - rest) * np.exp(-stop / tau)
        duty = min(max(0.5 + output / (2 * VDD), 0.3), 0.7)
        time, true, complement = pair(stop + STEP, duty)
        sensed = rest + (begin - rest) * np.exp(-time / tau)
        waves = with_streams({"ck": true, "ckb": complement}, true, complement)
        for node in ckrx.BIAS_NODES:
            waves[node] = np.full_like(time, 0.3)
        waves["avg_ck"] = VDD / 2 + sensed / 2
        waves["avg_ckb"] = VDD / 2 - sensed / 2
        return time, {column: waves[column] for column in columns}

    return fake_run, fake_waves


def test_settle_converges_on_a_model_loop(tmp_path, monkeypatch):
    print("ckrx: settle reaches the rest of a slow model loop, from an operating point at first "
          "and from the rest value with the aid next")
    rest, runs = -6.8e-3, []
    fake_run, fake_waves = model_loop(rest, 2e-9, runs, fail_free=True)
    monkeypatch.setattr(spice, "run", fake_run)
    monkeypatch.setattr(spice, "waves", fake_waves)
    result = ckrx.settle({"vdd": VDD, "header": "h", "netlist": "n"}, tmp_path, cells="c")
    assert result["runs"] == 2
    assert result["difference"] == pytest.approx(rest, abs=0.05e-3)
    assert result["duty_error_pct"] == pytest.approx(-100 * rest / (2 * VDD), abs=0.01)
    assert abs(result["rest_gap_half_pct"]) < ckrx.REST_GAP_PCT
    assert result["cpu_s"] == pytest.approx(2.0)
    assert set(result["ic"]) == set(ckrx.BIAS_NODES)

    # The first run holds the slow nodes with the outputs held, the second starts from every
    # bias node with uic and the aid, at the rest that the first points to
    (first_name, first, first_deck), (second_name, second, second_deck) = runs
    assert set(first) == set(ckrx.SLOW_NODES) and "v(ck)=" in first_deck
    assert " uic" not in first_deck and "settle_aid" not in first_deck
    assert first["avg_ck"] - first["avg_ckb"] == pytest.approx(0.0)
    assert set(second) == set(ckrx.BIAS_NODES) and " uic" in second_deck
    assert "settle_aid" in second_deck and f"{ckrx.RESTART_STOP * 1e12:.4f}p" in second_deck
    assert second["avg_ck"] - second["avg_ckb"] == pytest.approx(rest, abs=0.02e-3)


def test_settle_takes_a_seed_near_rest_at_its_rest_figures(tmp_path, monkeypatch):
    print("ckrx: a seed 0.06% from rest after its first run counts at its rest figures, and takes "
          "a second run under a tighter limit")
    rest = 0.5e-3
    start = {node: 0.3 for node in ckrx.BIAS_NODES}
    start["avg_ck"], start["avg_ckb"] = VDD / 2 + 0.5e-3, VDD / 2 - 0.5e-3
    runs = []
    fake_run, fake_waves = model_loop(rest, 1.2e-9, runs)
    monkeypatch.setattr(spice, "run", fake_run)
    monkeypatch.setattr(spice, "waves", fake_waves)
    result = ckrx.settle({"vdd": VDD, "header": "h", "netlist": "n"}, tmp_path, cells="c",
                         start=start, runs=ckrx.SEED_RUNS)
    assert [name for name, held, deck in runs] == ["settle1"]
    assert runs[0][1] == {node: start[node] for node in ckrx.BIAS_NODES}
    assert 0.05 < result["rest_gap_pct"] < 0.08

    # The window's duty cycle sits under rest, and the figures at rest are moved up to it
    window = result["window"]
    assert window["duty_pct"] < 50.0
    assert result["duty_pct"] == pytest.approx(window["duty_pct"] + result["rest_gap_pct"])
    assert result["duty_pct"] == pytest.approx(50 + 100 * rest / (2 * VDD), abs=0.005)
    assert result["stream_duty_error_pct"] == pytest.approx(result["duty_error_pct"], abs=0.005)
    assert result["skew_ps"] == window["skew_ps"]

    # The same loop under a limit of 0.05% takes the second run
    runs.clear()
    result = ckrx.settle({"vdd": VDD, "header": "h", "netlist": "n"}, tmp_path, cells="c",
                         start=start, runs=ckrx.SEED_RUNS, limit=0.05)
    assert result["runs"] == 2


def test_settle_fails_with_the_figure_it_reached(tmp_path, monkeypatch):
    print("ckrx: settle fails when the loop is still moving after its runs, and says where it was")
    count = []

    def fake_run(folder, name, deck, log=print):
        count.append(name)
        return "", 1.0

    def fake_waves(folder, name, columns, stop):
        duty = 0.4 if len(count) % 2 else 0.6
        time, true, complement = pair(stop + STEP, duty)
        waves = with_streams({"ck": true, "ckb": complement}, true, complement)
        for node in ckrx.BIAS_NODES:
            waves[node] = np.full_like(time, 0.3)
        return time, {column: waves[column] for column in columns}

    monkeypatch.setattr(spice, "run", fake_run)
    monkeypatch.setattr(spice, "waves", fake_waves)
    for runs in (ckrx.SETTLE_RUNS, ckrx.SEED_RUNS):
        count.clear()
        with pytest.raises(ckrx.ReceiverError) as caught:
            ckrx.settle({"vdd": VDD, "header": "h", "netlist": "n"}, tmp_path, cells="c", runs=runs)
        assert len(count) == runs
        last = caught.value.last
        assert last["runs"] == runs and last["cpu_s"] == pytest.approx(runs)
        duty = 60.0 if runs % 2 == 0 else 40.0
        assert last["window"]["duty_pct"] == pytest.approx(duty, abs=0.05)
        assert last["rest_gap_half_pct"] == pytest.approx(50.0 - duty, abs=0.05)
        assert f"window duty {last['window']['duty_pct']:.3f}%" in str(caught.value)


def rest_columns(gaps, duty=0.51):
    """A clean clock pair with its sensed difference set for the given gap in each half."""
    time, true, complement = pair(2e-9, duty)
    output = (2 * duty - 1) * VDD
    sensed = np.where(time < 1.25e-9, output + 2 * VDD * gaps[0] / 100,
                      output + 2 * VDD * gaps[1] / 100)
    return time, {"ck": true, "ckb": complement, "avg_ck": VDD / 2 + sensed / 2,
                  "avg_ckb": VDD / 2 - sensed / 2}


def test_rest_gap_known_answer():
    print("ckrx: a 51% clock with nothing sensed still has 1% to fall, and one at rest none")
    time, true, complement = pair(2e-9, 0.51)
    flat = np.full_like(time, VDD / 2)
    columns = {"ck": true, "ckb": complement, "avg_ck": flat, "avg_ckb": flat}
    whole, half = ckrx.rest_gap(time, columns, VDD, 0.5e-9, 1.9e-9)
    assert whole == pytest.approx(-1.0, abs=0.01) and half == pytest.approx(-1.0, abs=0.01)
    time, columns = rest_columns((0.0, 0.0))
    assert ckrx.rest_gap(time, columns, VDD, 0.5e-9, 1.9e-9) == pytest.approx((0.0, 0.0), abs=0.01)


@pytest.mark.parametrize("gaps, whole", [((0.3, -0.1), (6 * 0.3 - 5 * 0.1) / 11),
                                         ((-0.1, 0.3), (-6 * 0.1 + 5 * 0.3) / 11)])
def test_rest_gap_weighs_the_window_and_takes_the_larger_half(gaps, whole):
    print(f"ckrx: halves of {gaps[0]:+.1f}% and {gaps[1]:+.1f}% give {whole:+.3f}% over six and "
          "five periods, and +0.3% in the larger half")
    time, columns = rest_columns(gaps)
    assert ckrx.rest_gap(time, columns, VDD, 0.5e-9, 1.9e-9) == pytest.approx((whole, 0.3), abs=0.01)


def test_rest_gap_fails_on_a_missing_or_garbled_input():
    print("ckrx: a missing average, a garbled one or a stopped clock fails")
    time, columns = rest_columns((0.0, 0.0))
    missing = dict(columns)
    del missing["avg_ckb"]
    with pytest.raises(measure.MeasureError):
        ckrx.rest_gap(time, missing, VDD, 0.5e-9, 1.9e-9)
    garbled = dict(columns, avg_ck=np.where(time > 1e-9, np.nan, columns["avg_ck"]))
    with pytest.raises(measure.MeasureError):
        ckrx.rest_gap(time, garbled, VDD, 0.5e-9, 1.9e-9)
    stopped = dict(columns, ck=np.where(time > 0.9e-9, VDD, columns["ck"]))
    with pytest.raises(measure.MeasureError):
        ckrx.rest_gap(time, stopped, VDD, 0.5e-9, 1.9e-9)


def test_stream_phases_follow_or_oppose_ck():
    print("ckrx: a pair that is high with ck reads +1, one high while ck is low reads -1")
    time, true, complement = pair(2e-9, 0.5)
    columns = with_streams({"ck": true, "ckb": complement}, true, complement)
    columns["main"], columns["mainb"] = complement, true
    assert ckrx.stream_phases(time, columns, VDD, 0.5e-9, 1.9e-9) == {"pre": 1, "main": -1, "post": 1}


def test_stream_phases_fail_on_a_missing_stuck_or_garbled_pair():
    print("ckrx: a missing pair, a pair that keeps no phase with ck or a garbled one fails")
    time, true, complement = pair(2e-9, 0.5)
    columns = with_streams({"ck": true, "ckb": complement}, true, complement)
    missing = dict(columns)
    del missing["preb"]
    with pytest.raises(measure.MeasureError):
        ckrx.stream_phases(time, missing, VDD, 0.5e-9, 1.9e-9)
    half_rate = square(2e-9, 0.5, period=2 * PERIOD)[1]
    stuck = dict(columns, post=half_rate, postb=VDD - half_rate)
    with pytest.raises(measure.MeasureError):
        ckrx.stream_phases(time, stuck, VDD, 0.5e-9, 1.9e-9)
    garbled = dict(columns, main=np.where(time > 1e-9, np.nan, columns["main"]))
    with pytest.raises(measure.MeasureError):
        ckrx.stream_phases(time, garbled, VDD, 0.5e-9, 1.9e-9)


def measured(duty, signed, skews=(0.4, 0.5, 0.6, 0.7)):
    streams = {stream: {"ui_error_pct": abs(value), "signed_pct": value, "skew_ps": skew}
               for (stream, _), value, skew in zip(ckrx.STREAMS, signed, skews[1:])}
    return {"duty_pct": duty, "duty_error_pct": abs(duty - 50), "skew_ps": skews[0],
            "streams": streams, "stream_duty_error_pct": max(abs(value) for value in signed),
            "stream_skew_ps": max(skews[1:])}


def test_at_rest_moves_the_clock_and_each_stream_by_its_phase():
    print("ckrx: 0.3% still to fall takes ck from 50.4% to 50.1% and each stream with or "
          "against it, the skews unchanged")
    rest = ckrx.at_rest(measured(50.4, (0.5, 0.5, -0.2)), -0.3, {"pre": 1, "main": -1, "post": 1})
    assert rest["duty_pct"] == pytest.approx(50.1) and rest["duty_error_pct"] == pytest.approx(0.1)
    assert rest["streams"]["pre"]["ui_error_pct"] == pytest.approx(0.2)
    assert rest["streams"]["main"]["ui_error_pct"] == pytest.approx(0.8)
    assert rest["streams"]["post"]["ui_error_pct"] == pytest.approx(0.5)
    assert rest["stream_duty_error_pct"] == pytest.approx(0.8)
    assert rest["worst_duty_error_pct"] == pytest.approx(0.8)
    assert rest["skew_ps"] == 0.4 and rest["streams"]["post"]["skew_ps"] == 0.7
    assert rest["worst_skew_ps"] == 0.7


@pytest.mark.parametrize("gap, clock, stream", [(0.6, 0.7, 0.5), (-0.6, 0.5, 0.9)])
def test_at_rest_worst_in_both_orders(gap, clock, stream):
    print(f"ckrx: {gap:+.1f}% still to move gives ck {clock}% and the worst stream {stream}%")
    rest = ckrx.at_rest(measured(50.1, (0.2, 0.1, 0.3)), gap, {"pre": -1, "main": -1, "post": -1})
    assert rest["duty_error_pct"] == pytest.approx(clock)
    assert rest["stream_duty_error_pct"] == pytest.approx(stream)
    assert rest["worst_duty_error_pct"] == pytest.approx(max(clock, stream))


def test_decks_start_and_aid_as_their_runs_need():
    print("ckrx: a corner's first run solves an operating point without the aid, a run from "
          "given voltages starts with uic and the aid, and the start-up run has no aid")
    env = {"vdd": VDD, "header": "h", "netlist": "n"}
    first = ckrx.deck(env, "first", ckrx.SETTLE_STOP, ckrx.slow_nodes(VDD, 0.0))
    assert " uic" not in first and "settle_aid" not in first and "v(ckp)=" not in first
    again = ckrx.deck(env, "again", ckrx.RESTART_STOP, {node: 0.3 for node in ckrx.BIAS_NODES},
                      aid=True)
    assert ".tran 1p 4000.0000p 0 1p uic" in again and ".ic v(ckp)=0.45 v(ckn)=0.45" in again
    assert "Vaid settle_aid 0 PWL(0p 0 200p 0 300p 1 2200p 1 2700p 0)" in again
    assert "Baid_ck ck xckrx.avg_ck i=(v(ck)-v(xckrx.avg_ck))*v(settle_aid)/135000" in again
    assert "Baid_ckb ckb xckrx.avg_ckb i=(v(ckb)-v(xckrx.avg_ckb))*v(settle_aid)/135000" in again
    assert ckrx.AID_OUT[1] < ckrx.RESTART_STOP - ckrx.WINDOW
    startup = ckrx.deck(env, "startup", ckrx.STARTUP_STOP, startup=True)
    assert " uic" in startup and "settle_aid" not in startup


def test_startup_time_known_answer():
    print("ckrx: a clock at 60% that corrects at 3 ns starts at 3 ns")
    time, early = square(3e-9, 0.6)
    late_time, late = square(3e-9, 0.5)
    time = np.concatenate((time, late_time + 3e-9))
    clock = np.concatenate((early, late))
    settled = ckrx.startup_time(time, clock, VDD / 2, PERIOD, 1.0, 16)
    assert settled == pytest.approx(3e-9, abs=PERIOD)


def test_startup_fails_when_the_clock_stops():
    print("ckrx: a clock that stops before the end of the run has not started")
    time, clock = square(4e-9, 0.5)
    clock[time > 3e-9] = VDD
    with pytest.raises(measure.MeasureError):
        ckrx.startup_time(time, clock, VDD / 2, PERIOD, 1.0, 16)


def profiled(stop, profile):
    """Clock whose duty cycle steps at given times, from (until, duty) pairs."""
    time, clock = square(stop, profile[-1][1])
    for until, duty in reversed(profile[:-1]):
        early = square(stop, duty)[1]
        clock = np.where(time < until, early, clock)
    return time, clock


def test_startup_progress_known_answer():
    print("ckrx: a clock at 60% until 3 ns and at 50% to 5 ns has 16 good periods after 3 ns")
    time, clock = profiled(5e-9 + STEP, [(3e-9, 0.6), (None, 0.5)])
    settled, good = ckrx.startup_progress(time, clock, VDD / 2, PERIOD, 1.0)
    assert settled == pytest.approx(3e-9, abs=1e-12)
    assert good == 16


@pytest.mark.parametrize("early, late, last", [(0.6, 0.509, 2e-9), (0.509, 0.6, 5e-9)])
def test_startup_progress_takes_the_last_bad_period(early, late, last):
    print(f"ckrx: duty {early} to 2 ns, 50% to 4 ns and {late} to 5 ns is outside the limit "
          f"until {last * 1e9:g} ns")
    time, clock = profiled(8e-9 + STEP, [(2e-9, early), (4e-9, 0.5), (5e-9, late), (None, 0.5)])
    settled, good = ckrx.startup_progress(time, clock, VDD / 2, PERIOD, 1.0)
    assert settled == pytest.approx(last, abs=1e-12)
    assert good == round((8e-9 - last) / PERIOD)


def test_startup_progress_counts_a_stopped_clock_as_bad():
    print("ckrx: a clock that stops is outside the limit up to the end of the run")
    time, clock = square(4e-9, 0.5)
    clock[time > 3e-9] = VDD
    settled, good = ckrx.startup_progress(time, clock, VDD / 2, PERIOD, 1.0)
    assert settled == pytest.approx(time[-1]) and good == 0


def test_startup_progress_fails_on_a_garbled_clock():
    print("ckrx: a clock with a value that is not a number fails the start-up measure")
    time, clock = square(2e-9, 0.5)
    clock[100] = np.nan
    with pytest.raises(measure.MeasureError):
        ckrx.startup_progress(time, clock, VDD / 2, PERIOD, 1.0)
    with pytest.raises(measure.MeasureError):
        ckrx.startup_progress(time[::-1], clock, VDD / 2, PERIOD, 1.0)


def test_piped_deck_drops_only_the_control_block():
    print("ckrx: the piped start-up deck keeps the circuit and the transient, not the control block")
    env = {"vdd": VDD, "header": "h", "netlist": "n"}
    whole = ckrx.deck(env, "startup", ckrx.STARTUP_STOP, startup=True)
    piped = ckrx.piped(whole)
    assert ".control" not in piped and "wrdata" not in piped and "\nrun\n" not in piped
    assert piped.endswith(".options rshunt=1e9\n.tran 1p 40000.0000p 0 1p uic\n.end\n")
    assert whole.startswith(piped[:-len(".end\n")])
    with pytest.raises(ckrx.ReceiverError):
        ckrx.piped(piped)


FAKE_NGSPICE = """#!{python}
import json, os, sys
import numpy as np

profile = json.loads(os.environ["FAKE_PROFILE"])
fault = os.environ.get("FAKE_FAULT", "")
period, edge, high, end = 125e-12, 10e-12, {vdd}, 40e-9
pause, now, runs = None, 0.0, 0
with open("commands.log", "w") as record:
    for line in sys.stdin:
        record.write(line)
        record.flush()
        words = line.split()
        if not words:
            continue
        if words[0] == "stop":
            pause = float(words[-1])
        elif words[:2] == ["delete", "all"]:
            pause = None
        elif words[0] in ("run", "resume"):
            runs += 1
            if fault == "exit":
                sys.exit(3)
            if fault == "timestep" and runs == 2:
                print("doAnalyses: TRAN:  Timestep too small; time = 5e-09")
            now = end if pause is None else pause + 0.1e-12
        elif words[0] == "wrdata":
            points = [(0.0, 0.0)]
            index = 1
            while index * period < now + period:
                start = index * period
                index += 1
                duty = next(duty for until, duty in profile
                            if until is None or start < until - 1e-15)
                for instant, value in ((start - edge / 2, 0.0), (start + edge / 2, high),
                                       (start + duty * period - edge / 2, high),
                                       (start + duty * period + edge / 2, 0.0)):
                    points.append((instant, value))
            time = np.array([point[0] for point in points])
            value = np.array([point[1] for point in points])
            keep = time < now
            time = np.append(time[keep], now)
            value = np.append(value[keep], np.interp(now, *zip(*points)))
            if fault == "nan":
                value[5] = np.nan
            np.savetxt(words[1], np.column_stack((time, value)))
        elif words[0] == "echo":
            print(" ".join(words[1:]), flush=True)
        elif words[0] == "quit":
            print("ngspice-45 done", flush=True)
            sys.exit(0)
"""


def fake_startup(tmp_path, monkeypatch, profile, fault=""):
    """Start-up run against a fake ngspice that serves a clock with the given duty profile."""
    binary = tmp_path / "bin"
    binary.mkdir()
    fake = binary / "ngspice"
    fake.write_text(FAKE_NGSPICE.format(python=sys.executable, vdd=VDD))
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{binary}:{os.environ['PATH']}")
    monkeypatch.setenv("FAKE_PROFILE", json.dumps(profile))
    monkeypatch.setenv("FAKE_FAULT", fault)
    folder = tmp_path / "startup"
    env = {"vdd": VDD, "header": "h", "netlist": "n"}
    return folder, lambda: ckrx.startup(env, folder)


def test_startup_stops_once_the_span_is_held(tmp_path, monkeypatch):
    print("ckrx: a clock that corrects at 3 ns stops the start-up run one span later")
    folder, run = fake_startup(tmp_path, monkeypatch, [[3e-9, 0.6], [None, 0.5]])
    settled, reached, cpu = run()
    assert settled == pytest.approx(3e-9, abs=1e-12)
    assert reached == pytest.approx(3e-9 + ckrx.STARTUP_SPAN + PERIOD, abs=1e-12)
    commands = (folder / "commands.log").read_text()
    assert commands.count("resume") == 1 and "quit" in commands
    assert cpu >= 0


def test_startup_does_not_stop_on_a_short_good_stretch(tmp_path, monkeypatch):
    print("ckrx: a clock that holds 50% for 2 ns and then leaves the limit again starts later")
    folder, run = fake_startup(tmp_path, monkeypatch,
                               [[3e-9, 0.6], [5e-9, 0.5], [9e-9, 0.6], [None, 0.505]])
    settled, reached, cpu = run()
    assert settled == pytest.approx(9e-9, abs=1e-12)
    assert reached == pytest.approx(9e-9 + ckrx.STARTUP_SPAN + PERIOD, abs=1e-12)


def test_startup_near_the_end_takes_the_window_of_a_whole_run(tmp_path, monkeypatch):
    print("ckrx: a clock that corrects at 37 ns runs to 40 ns and starts at 37 ns")
    folder, run = fake_startup(tmp_path, monkeypatch, [[37e-9, 0.6], [None, 0.5]])
    settled, reached, cpu = run()
    assert settled == pytest.approx(37e-9, abs=1e-12)
    assert reached == pytest.approx(ckrx.STARTUP_STOP)


def test_startup_fails_when_the_clock_never_holds_the_limit(tmp_path, monkeypatch):
    print("ckrx: a clock at 52% through 40 ns fails with the duty it reached")
    folder, run = fake_startup(tmp_path, monkeypatch, [[None, 0.52]])
    with pytest.raises(ckrx.ReceiverError, match=r"52\.00% duty"):
        run()


@pytest.mark.parametrize("fault, words", [("exit", "ended during"), ("timestep", "Time step too small"),
                                          ("nan", "not finite")])
def test_startup_fails_when_ngspice_fails(tmp_path, monkeypatch, fault, words):
    print(f"ckrx: a start-up run whose ngspice fails ({fault}) fails the bench")
    folder, run = fake_startup(tmp_path, monkeypatch, [[3e-9, 0.6], [None, 0.5]], fault)
    with pytest.raises(ckrx.ReceiverError, match=words):
        run()


def mismatch_netlist(tmp_path, names=("ckrx", "ckbuf", "hr_latch", "hr_mux")):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join((ROOT / "circuits" / f"{name}.sp").read_text() for name in names))
    return netlist


def cell_devices(name):
    """Devices of a cell, counting each parallel unit of a line with m=K."""
    count = 0
    for line in (ROOT / "circuits" / f"{name}.sp").read_text().splitlines():
        if line.startswith("N"):
            words = line.partition(";")[0].split()
            count += next((int(word[2:]) for word in words if word.startswith("m=")), 1)
    return count


def test_units_write_out_each_parallel_device():
    print("ckrx: a line of 3 one-fin units becomes 3 lines, its comment kept on the first")
    line = "Nmpac ap ckb vdd vdd pmos_rvt l=20n nfin=1 m=3 asej={junction_area(1)} ; three units"
    assert ckrx.units(line) == [
        "Nmpac_0 ap ckb vdd vdd pmos_rvt l=20n nfin=1 asej={junction_area(1)} ; three units",
        "Nmpac_1 ap ckb vdd vdd pmos_rvt l=20n nfin=1 asej={junction_area(1)}",
        "Nmpac_2 ap ckb vdd vdd pmos_rvt l=20n nfin=1 asej={junction_area(1)}"]
    plain = "Nmn0 d0b d0 vss vss nmos_rvt l=20n nfin=4"
    assert ckrx.units(plain) == [plain]


@pytest.mark.parametrize("multiplier", ["m=0", "m=two", "m=2.5", "m=2 m=3"])
def test_units_fail_on_a_garbled_multiplier(multiplier):
    print(f"ckrx: a device with {multiplier} fails")
    with pytest.raises(ckrx.ReceiverError):
        ckrx.units(f"Nx a b c c nmos_rvt l=20n nfin=1 {multiplier}")


def offsets_in(text):
    offsets = []
    for line in text.splitlines():
        if "delvtrand=" in line:
            offsets.append(float(line.partition(";")[0].split("delvtrand=")[1]))
    return offsets


def test_mismatch_copy_draws_every_receiver_device(tmp_path):
    print("ckrx: the mismatch copy draws ckrx and every hr_mux and hr_latch instance, by seed")
    netlist = mismatch_netlist(tmp_path)
    devices = cell_devices("ckrx") + 3 * cell_devices("hr_mux") + 7 * cell_devices("hr_latch")
    first, again, other = (tmp_path / f"{name}.spice" for name in ("first", "again", "other"))
    parents = [tmp_path / f"ffe_{name}.spice" for name in ("first", "again", "other")]
    assert ckrx.mismatch_cells(netlist, 3, first, parent_path=parents[0]) == devices
    ckrx.mismatch_cells(netlist, 3, again, parent_path=parents[1])
    ckrx.mismatch_cells(netlist, 4, other, parent_path=parents[2])
    assert first.read_text() == again.read_text() != other.read_text()
    assert parents[0].read_text() == parents[1].read_text()

    # Offsets sit before any comment, one set for every instance, none in ckbuf
    text = first.read_text()
    offsets = offsets_in(text)
    assert len(offsets) == devices
    assert 0.010 < np.std(offsets) < 0.020
    assert "delvtrand" not in text.split(".subckt ckbuf")[1].split(".ends")[0]
    main = offsets_in(text.split(".subckt hr_mux_xmain")[1].split(".ends")[0])
    pre = offsets_in(text.split(".subckt hr_mux_xpre")[1].split(".ends")[0])
    assert len(main) == len(pre) == cell_devices("hr_mux") and main != pre

    # The ffe_mux copy places each drawn instance in its own place
    placed = parents[0].read_text()
    assert "Xmain e2 o3 ck ckb main mainb vdd vss hr_mux_xmain" in placed
    assert "Xo4 o3 ckb ck o4 vdd vss hr_latch_xo4" in placed
    assert placed.count(".subckt ffe_mux") == 1


def test_amplifier_rows_are_drawn_unit_by_unit(tmp_path):
    print("ckrx: the amplifier's rows of 64 and 16 units are drawn as 160 units, the rest unchanged")
    source = (ROOT / "circuits" / "ckrx.sp").read_text()
    rows = {line.split()[0]: int(line.partition(";")[0].split("m=")[1].split()[0])
            for line in source.splitlines() if line.startswith("Namp") and " m=" in line}
    assert rows == {"Namp1_a": 64, "Namp1_b": 64, "Namp2_a": 16, "Namp2_b": 16}

    netlist = mismatch_netlist(tmp_path)
    copy = tmp_path / "copy.spice"
    ckrx.mismatch_cells(netlist, 5, copy, parent_path=tmp_path / "ffe.spice")
    receiver = ckrx.subcircuits(copy.read_text().splitlines())["ckrx"]
    for stem, count in rows.items():
        drawn = [line for line in receiver if line.startswith(stem + "_")]
        assert [line.split()[0] for line in drawn] == [f"{stem}_{unit}" for unit in range(count)]
        assert all(" m=" not in line and "delvtrand=" in line for line in drawn)
        assert len(set(offsets_in("\n".join(drawn)))) == count

    # Every receiver device is its own line or its row's units, each with one offset added
    drawn = [line.partition(";")[0].split("delvtrand=")[0].split() for line in receiver
             if line.startswith("N")]
    written = [unit.partition(";")[0].split() for line in source.splitlines()
               if line.startswith("N") for unit in ckrx.units(line)]
    assert drawn == written and len(drawn) == cell_devices("ckrx")


@pytest.mark.parametrize("names", [("hr_mux", "hr_latch"), ("ckrx", "hr_latch"), ("ckrx", "hr_mux")])
def test_mismatch_copy_fails_without_a_drawn_cell(tmp_path, names):
    print(f"ckrx: a netlist with only {' and '.join(names)} fails")
    netlist = mismatch_netlist(tmp_path, names)
    with pytest.raises(ckrx.ReceiverError):
        ckrx.mismatch_cells(netlist, 1, tmp_path / "copy.spice", parent_path=tmp_path / "ffe.spice")


def test_mismatch_copy_fails_without_the_ffe_mux_copy(tmp_path):
    print("ckrx: a mismatch copy with no ffe_mux copy leaves hr_mux undrawn and fails")
    with pytest.raises(ckrx.ReceiverError):
        ckrx.mismatch_cells(mismatch_netlist(tmp_path), 1, tmp_path / "copy.spice")


# Clock interface and rank-boundary checks

import clocking  # noqa: E402

RANK_STEP = 1e-12


def clock_wave(time, period, rise_at):
    """Square clock with sharp 50% crossings, rising at rise_at (mod period)."""
    return np.where(((time - rise_at) % period) < period / 2, VDD, 0.0)


def held(time, clock, source, on_rise=True, on_fall=True, delay=20e-12):
    """Wave that takes the value of source at the chosen clock crossings, delay later."""
    rising = np.nonzero((clock[1:] > VDD / 2) & (clock[:-1] <= VDD / 2))[0] + 1
    falling = np.nonzero((clock[1:] <= VDD / 2) & (clock[:-1] > VDD / 2))[0] + 1
    marks = np.sort(np.concatenate(([rising] if on_rise else []) + ([falling] if on_fall else [])))
    out = np.zeros_like(time)
    shift = int(round(delay / RANK_STEP))
    for start, stop in zip(marks, list(marks[1:]) + [len(time)]):
        out[min(start + shift, len(time)):min(stop + shift, len(time))] = source[start]
    return out


def rank_model(shifts=(0.0, 0.0, 0.0), host_shift=0.0):
    """Ideal serializer and latches driven as in the rank bench, for a known answer.

    The pins see ck4 88 ps after a ck8 rise, so ev changes 45.5 ps after a ck8 fall and
    80 ps before the next one.
    """
    shift_byte, shift_ck2, shift_ck4 = shifts
    ck8_at = clocking.CK4G_OFFSET + 18e-12 - 88e-12
    time = np.arange(0.0, clocking.RANK_STOP, RANK_STEP)
    data = clocking.prbs7_bytes(clocking.RANK_BYTES)
    pin = 18e-12
    ck8 = clock_wave(time, clocking.CK8_PERIOD, ck8_at)
    ck4 = clock_wave(time, clocking.CK4_PERIOD, clocking.CK4G_OFFSET + host_shift + shift_ck4 + pin)
    ck2 = clock_wave(time, clocking.CK2_PERIOD,
                     clocking.CK2G_OFFSET + host_shift + shift_ck4 + shift_ck2 + pin)
    changes = clocking.byte_changes(host_shift + shift_ck4 + shift_ck2 + shift_byte, len(data))
    index = np.searchsorted(changes, time, side="right").clip(0, len(data) - 1)
    pins = [np.array([data[n][bit] for n in index]) * VDD for bit in range(8)]

    # Each ser2 takes d0 and d1 at a rise, sends d0 after the fall and d1 after the next rise
    def ser2(clock, first, second):
        taken_first = held(time, clock, first, on_fall=False, delay=0.0)
        taken_second = held(time, clock, second, on_fall=False, delay=0.0)
        kept_second = held(time, clock, taken_second, on_rise=False, delay=0.0)
        output = np.where(clock > VDD / 2, kept_second, taken_first)
        lag = int(round(20e-12 / RANK_STEP))
        return np.concatenate((np.zeros(lag), output[:-lag]))

    columns = {"ck2": ck2, "ck4": ck4, "ck8": ck8}
    for net, (first, second) in clocking.FIRST_RANK.items():
        columns[net] = ser2(ck2, pins[first], pins[second])
    for net, (first, second) in clocking.SECOND_RANK.items():
        columns[net] = ser2(ck4, columns[first], columns[second])
    for stream, (first, second) in clocking.LATCHES.items():
        columns[first] = held(time, ck8, columns[stream], on_rise=False)
        columns[second] = held(time, ck8, columns[first], on_fall=False)
    return time, columns, data


def test_pulse_rises_at_its_offset():
    print("clocking: a host pulse crosses 50% at its offset, also for a negative one")
    for rise_at in (100e-12, -20e-12, 370e-12):
        words = clocking.pulse(clocking.CK4_PERIOD, rise_at, VDD).strip("PULSE()").split()
        delay = float(words[2].rstrip("p")) * 1e-12
        assert 0 <= delay < clocking.CK4_PERIOD
        assert (delay + clocking.CMOS_EDGE / 2 - rise_at) % clocking.CK4_PERIOD == pytest.approx(0, abs=1e-15)


def test_end_margins_move_only_the_8g_boundary():
    print("clocking: the tolerance takes 8% of the 8 GHz period from one side at each end")
    margins = clocking.end_margins([0.30, 0.40, 0.35], [0.50, 0.45, 0.30])
    assert margins[("8g", "late")] == pytest.approx((0.35 - 0.08, 0.30 + 0.08))
    assert margins[("8g", "early")] == pytest.approx((0.35 + 0.08, 0.30 - 0.08))
    assert margins[("8g", "nominal")] == pytest.approx((0.35, 0.30))
    for end in ("early", "nominal", "late"):
        assert margins[("2g", end)] == pytest.approx((0.30, 0.50))
        assert margins[("4g", end)] == pytest.approx((0.40, 0.45))


def test_rank_model_passes_every_check():
    print("clocking: an ideal serializer gives no errors at the nominal phase")
    time, columns, data = rank_model()
    errors, checked = clocking.rank_errors(time, columns, VDD, data, 0.0, [0.0, 0.0, 0.0])
    assert errors == [0, 0, 0]
    assert min(checked) >= 16


def test_rank_errors_find_a_wrong_bit_at_its_boundary():
    print("clocking: a flipped first-rank slot fails the 2 GHz boundary only")
    time, columns, data = rank_model()
    window = (time > 1.0e-9) & (time < 1.2e-9)
    columns["r1a"] = columns["r1a"].copy()
    columns["r1a"][window] = VDD - columns["r1a"][window]
    errors, checked = clocking.rank_errors(time, columns, VDD, data, 0.0, [0.0, 0.0, 0.0])
    assert errors[0] > 0


def test_rank_errors_catch_a_capture_in_the_wrong_slot():
    print("clocking: a latch stream one slot late fails the 8 GHz boundary")
    time, columns, data = rank_model()
    late = int(round(clocking.CK4_PERIOD / 2 / RANK_STEP))
    columns["e1"] = np.concatenate((np.zeros(late), columns["e1"][:-late]))
    errors, checked = clocking.rank_errors(time, columns, VDD, data, 0.0, [0.0, 0.0, 0.0])
    assert errors[2] > 0


def test_rank_errors_fail_on_a_stopped_clock():
    print("clocking: a ck8 that stops fails the run")
    time, columns, data = rank_model()
    columns["ck8"] = np.where(time > 1.5e-9, VDD, columns["ck8"])
    with pytest.raises(clocking.RankError):
        clocking.rank_errors(time, columns, VDD, data, 0.0, [0.0, 0.0, 0.0])


def stream_model(sent, latency, flip=None):
    time = np.arange(0.0, clocking.SERIALIZER_STOP, RANK_STEP)
    ck8 = clock_wave(time, clocking.CK8_PERIOD, 10e-12)
    slot = np.floor((time - 10e-12 - 15e-12) / (clocking.CK8_PERIOD / 2)).astype(int)
    columns = {"ck8": ck8}
    for stream, lead in clocking.STREAMS.items():
        index = slot - latency + lead
        bits = np.array([sent[n] if 0 <= n < len(sent) else 0 for n in index], dtype=float)
        if flip is not None and stream == "main":
            bits[(index == flip)] = 1 - bits[(index == flip)]
        columns[stream] = bits * VDD
        columns[stream + "b"] = (1 - bits) * VDD
    return time, columns


def test_stream_errors_known_latency():
    print("clocking: streams at a 15 UI latency read clean, a flipped main bit reads one error")
    sent = [bit for byte in clocking.prbs7_bytes(clocking.SERIALIZER_BYTES) for bit in byte]
    time, columns = stream_model(sent, 15)
    latency, errors, checked = clocking.stream_errors(time, columns, VDD, sent)

    # Reads start at the first ck8 crossing after RANK_FROM, the sixth one (322.5 ps)
    assert latency == 15 - 5 and errors == {"main": 0, "pre": 0, "post": 0}
    assert checked >= clocking.MIN_STREAM_BITS
    time, columns = stream_model(sent, 15, flip=30)
    latency, errors, checked = clocking.stream_errors(time, columns, VDD, sent)
    assert latency == 10 and errors["main"] == 2 and errors["pre"] == errors["post"] == 0


def test_stream_errors_catch_swapped_taps():
    print("clocking: pre and post swapped read as errors")
    sent = [bit for byte in clocking.prbs7_bytes(clocking.SERIALIZER_BYTES) for bit in byte]
    time, columns = stream_model(sent, 15)
    columns["pre"], columns["post"] = columns["post"], columns["pre"]
    latency, errors, checked = clocking.stream_errors(time, columns, VDD, sent)
    assert errors["pre"] > 10 and errors["post"] > 10


def test_stream_errors_fail_on_a_short_run():
    print("clocking: a run too short for 62 bits fails")
    sent = [bit for byte in clocking.prbs7_bytes(clocking.SERIALIZER_BYTES) for bit in byte]
    time, columns = stream_model(sent, 15)
    keep = time < 2e-9
    with pytest.raises(clocking.RankError):
        clocking.stream_errors(time[keep], {name: wave[keep] for name, wave in columns.items()},
                               VDD, sent)


@pytest.mark.parametrize("shift, fails", [(60e-12, False), (85e-12, True), (-40e-12, False),
                                          (-60e-12, True)])
def test_rank_errors_follow_a_shifted_ck4(shift, fails):
    print(f"clocking: ck4 moved {shift * 1e12:+.0f} ps against ck8 "
          f"{'fails' if fails else 'passes'} the 8 GHz boundary only")
    shifts = [0.0, 0.0, shift]
    time, columns, data = rank_model(shifts=shifts)
    errors, checked = clocking.rank_errors(time, columns, VDD, data, 0.0, shifts)
    assert errors[:2] == [0, 0]
    assert (errors[2] > 0) == fails


def test_settle_fails_without_an_operating_point(tmp_path, monkeypatch):
    print("ckrx: a run with no operating point either way fails, after trying both starts")
    tried = []

    def fake_run(folder, name, deck, log=print):
        tried.append("v(ck)=" in deck)
        raise spice.SpiceError(f"ngspice {name} failed (Error: The operating point could not "
                               "be simulated successfully.)")

    monkeypatch.setattr(spice, "run", fake_run)
    with pytest.raises(ckrx.ReceiverError):
        ckrx.settle({"vdd": VDD, "header": "h", "netlist": "n"}, tmp_path, cells="c")
    assert tried == [False, True]


def test_unsettled_seed_fails_the_bench_with_its_last_run(tmp_path, monkeypatch, capsys):
    print("ckrx: a mismatch seed that does not settle counts with its last run, prints FAIL and "
          "fails the bench")
    cells = mismatch_netlist(tmp_path)
    for name, value in (("HEADER", str(cells)), ("NETLIST", str(cells)), ("DIR", str(tmp_path / "run")),
                        ("CORNER", "tt"), ("VDD", "0.7"), ("TEMP", "25"), ("RES_SCALE", "1"),
                        ("CAP_SCALE", "1"), ("WIRE_SCALE", "1"), ("SEED", "")):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    calls = []

    def fake_settle(env, folder, cells=None, runs=ckrx.SETTLE_RUNS, limit=None, **options):
        calls.append((folder.name, runs, limit))
        ckrx.log(f"{folder.name} settling")
        if folder.name == "seed13":
            error = ckrx.ReceiverError("seed13: loop not at rest after 2 runs, window duty 48.300%")
            error.last = dict(figures(1.7, 0.9, 0.8, 1.3), window=figures(1.9, 0.9, 1.1, 1.3),
                              runs=runs, cpu_s=40.0, rest_gap_pct=0.2, rest_gap_half_pct=0.4)
            raise error
        return dict(figures(0.6, 1.1, 1.2, 0.4), window=figures(0.5, 1.1, 1.3, 0.4), ic={}, runs=1,
                    cpu_s=25.0, difference=0.0, rest_gap_pct=0.01, rest_gap_half_pct=0.02)

    def figures(duty, skew, stream_duty, stream_skew):
        streams = {stream: {"ui_error_pct": stream_duty, "skew_ps": stream_skew}
                   for stream, _ in ckrx.STREAMS}
        return {"duty_error_pct": duty, "duty_pct": 50 - duty, "skew_ps": skew,
                "stream_duty_error_pct": stream_duty, "stream_skew_ps": stream_skew,
                "streams": streams, "worst_duty_error_pct": max(duty, stream_duty),
                "worst_skew_ps": max(skew, stream_skew)}

    monkeypatch.setattr(ckrx, "settle", fake_settle)
    monkeypatch.setattr(ckrx, "MISMATCH_SEEDS", (12, 13))
    monkeypatch.setattr(ckrx, "STARTUP_CORNERS", ())
    monkeypatch.setenv("TEXRA_WORKERS", "2")
    assert ckrx.run_bench() == 1
    output = capsys.readouterr().out
    assert "FAIL seed 13: seed13: loop not at rest after 2 runs, window duty 48.300%" in output
    assert "duty_error_mismatch_pct = 1.7000" in output and "mismatch_seeds_unsettled = 1" in output
    assert "skew_mismatch_ps = 1.300" in output and "stream_duty_error_mismatch_pct = 1.2000" in output
    assert "clock_skew_mismatch_ps = 1.100" in output
    assert "mismatch_runs = 3" in output and "mismatch_cpu_s = 65.0" in output
    assert "duty_error_mismatch_measured_pct = 1.9000" in output
    assert "mismatch_rest_gap_pct = 0.4000" in output
    assert "settle_runs = 1" in output and "settle_cpu_s = 25.0" in output
    assert "\ncpu_s = " in output
    assert calls[0] == ("nominal", ckrx.SETTLE_RUNS, None)
    assert sorted(calls[1:]) == [("seed12", ckrx.SEED_RUNS, None), ("seed13", ckrx.SEED_RUNS, None)]
    assert "on 2 workers" in output and "ckrx: nominal settling" in output
    assert "ckrx [seed 12]: seed12 settling" in output and "ckrx [seed 13]: seed13 settling" in output
    assert "ckrx: seed 12: " in output and "ckrx: seed 13: " in output


def corner_environment(monkeypatch, tmp_path):
    cells = mismatch_netlist(tmp_path)
    for name, value in (("HEADER", str(cells)), ("NETLIST", str(cells)), ("DIR", str(tmp_path / "run")),
                        ("CORNER", "ss_hot"), ("VDD", "0.63"), ("TEMP", "100"), ("RES_SCALE", "1"),
                        ("CAP_SCALE", "1"), ("WIRE_SCALE", "1"), ("SEED", "")):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    return cells


def test_settled_corner_settles_in_its_own_run_folder(tmp_path, monkeypatch):
    print("clocking: the rank benches settle the receiver themselves, on the corner's own cells")
    cells = corner_environment(monkeypatch, tmp_path)
    calls = []

    def fake_settle(env, folder, **options):
        calls.append((env["netlist"], folder, options))
        return {"ic": {"in_bias": 0.41}, "runs": 1, "cpu_s": 20.0, "duty_pct": 50.3}

    monkeypatch.setattr(ckrx, "settle", fake_settle)
    env, folder, settled = clocking.settled_corner()
    assert calls == [(cells.resolve(), (tmp_path / "run").resolve() / "ckrx", {})]
    assert env["netlist"] == cells.resolve() and settled["ic"] == {"in_bias": 0.41}


def test_rank_bench_fails_when_the_receiver_does_not_settle(tmp_path, monkeypatch, capsys):
    print("clocking: a receiver that does not settle fails ser2 and serializer with its figure")
    corner_environment(monkeypatch, tmp_path)

    def fake_settle(env, folder, **options):
        raise ckrx.ReceiverError("settle: loop not at rest after 4 runs, duty 50.900% with "
                                 "+0.200% still to move, skew 0.40 ps")

    def no_run(*args, **options):
        raise AssertionError("no rank run may start without a settled receiver")

    monkeypatch.setattr(ckrx, "settle", fake_settle)
    monkeypatch.setattr(spice, "run", no_run)
    for bench in ("ser2", "serializer"):
        assert clocking.main(["clocking.py", bench]) == 1
        output = capsys.readouterr().out
        assert "FAIL settle: loop not at rest after 4 runs, duty 50.900%" in output
        assert "bit_errors" not in output and "cpu_s" not in output


def test_cpu_seconds_count_a_waited_child():
    print("clocking: the bench's CPU seconds take in a child process that it waited for")
    import subprocess
    before = clocking.cpu_seconds()
    subprocess.run([sys.executable, "-c", "import time\nstop = time.process_time() + 0.4\n"
                    "while time.process_time() < stop:\n    pass"], check=True)
    spent = clocking.cpu_seconds() - before
    assert 0.35 < spent < 2.0
