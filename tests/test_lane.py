"""Lane deck"""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import clocking  # noqa: E402
import lane  # noqa: E402


def environment(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    return {"header": header, "netlist": netlist, "run_dir": tmp_path, "vdd": 0.7,
            "corner": "tt", "parents": [ROOT / name for name in lane.PARENTS]}


def setup(pre=1, post=5):
    return {"code_p": 29, "code_n": 30, "pre": pre, "post": post, "launches": [10e-12, 20e-12],
            "sources": lane.clock_sources(),
            "statics": {**lane.leg_selects(pre, post), **lane.trim_levels(29, 30)},
            "receiver_ic": {"in_bias": 0.45, "avg_ck": 0.35}}


def test_clock_sources_follow_the_nominal_relation():
    print("lane: bench clocks at the nominal offsets, byte grid one byte before the first change")
    sources = lane.clock_sources()
    edges = clocking.rising_edges(0.0)
    assert sources["ck8"] == 0.0
    assert sources["ck4"] == pytest.approx(edges["ck4"])
    assert sources["ck2"] == pytest.approx(edges["ck2"])
    assert sources["byte"] == pytest.approx(edges["byte"] - lane.BYTE)


def test_grouped_deck_holds_six_legs(tmp_path):
    print("lane: the grouped deck includes a generated driver with six multiplied legs")
    env = environment(tmp_path)
    text = lane.deck(env, setup(), "grouped", "lane", 1e-9, [[0, 1]] * 8, None, [])
    assert "circuits/driver.sp" not in text
    driver = tmp_path / "driver_grouped_1_5.sp"
    assert f".include {driver}" in text
    legs = [line for line in driver.read_text().splitlines() if line.startswith("xleg_")]
    assert len(legs) == 6
    assert sorted(line.split()[-1] for line in legs) == ["legs=1"] * 2 + ["legs=18"] * 2 + [
        "legs=5"] * 2


def test_full_deck_keeps_the_driver(tmp_path):
    print("lane: the full deck includes the 48-leg driver")
    env = environment(tmp_path)
    text = lane.deck(env, setup(), "full", "lane", 1e-9, [[0, 1]] * 8, None, [])
    assert f".include {ROOT / 'circuits' / 'driver.sp'}" in text
    assert not list(tmp_path.glob("driver_grouped_*"))


def test_deck_drives_clocks_and_receiver_start(tmp_path):
    print("lane: clock sources, source resistors and receiver start in the deck")
    env = environment(tmp_path)
    text = lane.deck(env, setup(), "grouped", "lane", 1e-9, [[0, 1]] * 8, None, [])
    assert f"Rck2 ck2s ck2g {clocking.CMOS_SOURCE_OHM}" in text
    assert f"Rckp ckps ckp {clocking.CK8_SOURCE_OHM}" in text
    assert "SIN(0.45 0.15 8e+09 0 0 0.0000)" in text
    assert ".ic v(xlane.xckrx.in_bias)=0.45 v(xlane.xckrx.avg_ck)=0.35" in text
    assert "Rsa0 sa0 vbench 1000" in text and "Rsm0 sm0 0 1000" in text


def test_unknown_mode_fails(capsys):
    print("lane: an unknown mode must fail")
    assert lane.main(["lane.py", "nomode"]) == 2
    assert "\nFAIL usage" in capsys.readouterr().out


def test_crosstalk_known_answer():
    print("xtalk: 200 mV switching against 250 mV quiet gives 0.8 and 50 mV")
    ratio, penalty = lane.crosstalk(0.200, 0.250)
    assert ratio == pytest.approx(0.8, abs=1e-9)
    assert penalty == pytest.approx(0.050, abs=1e-12)


def test_crosstalk_keeps_its_sign():
    print("xtalk: a switching eye above the quiet one gives a ratio over 1 and a negative penalty")
    ratio, penalty = lane.crosstalk(0.250, 0.200)
    assert ratio == pytest.approx(1.25, abs=1e-9)
    assert penalty == pytest.approx(-0.050, abs=1e-12)


@pytest.mark.parametrize("quiet", [None, "0.25", float("nan"), float("inf"), 0.0, -0.01, True])
def test_crosstalk_without_a_quiet_eye_fails(quiet):
    print(f"xtalk: a quiet eye of {quiet!r} must fail")
    with pytest.raises(lane.LaneFailure):
        lane.crosstalk(0.2, quiet)


@pytest.mark.parametrize("switching", [None, float("nan"), float("-inf")])
def test_crosstalk_without_a_switching_eye_fails(switching):
    print(f"xtalk: a switching eye of {switching!r} must fail")
    with pytest.raises(lane.LaneFailure):
        lane.crosstalk(switching, 0.25)


def test_quiet_deck_differs_only_in_its_aggressors(tmp_path):
    print("lane: the quiet deck holds its aggressors at DC and keeps every other line")
    env = environment(tmp_path)
    start = {**setup(), "near_phase": 20e-12}
    switching, sent = lane.lane_deck(env, start, "grouped", "run", True, [])
    quiet, quiet_sent = lane.lane_deck(env, start, "grouped", "run", False, [])
    assert sent == quiet_sent
    switching_lines = switching.splitlines()
    quiet_lines = quiet.splitlines()
    kept = [line for line in switching_lines if line in quiet_lines]
    assert len(kept) > 100
    changed = [line.split()[0] for line in quiet_lines if line not in switching_lines]
    assert sorted(changed) == ["Va1n", "Va1p", "Va2n", "Va2p"]
    for index in (1, 2):
        assert f"Va{index}p a{index}ps 0 0" in quiet_lines
        assert f"Va{index}n a{index}ns 0 0.7" in quiet_lines
        assert f"Ra{index}p a{index}ps a{index}p 50" in quiet_lines
        assert f"Rf{index}n fa{index}n fa{index}mid 50" in quiet_lines
    assert any(line.startswith("Ba1p a1ps 0 V=pwl(time,") for line in switching_lines)


@pytest.mark.parametrize("mode", ["lane", "model"])
def test_mode_without_a_corner_fails(monkeypatch, capsys, mode):
    print(f"lane: the {mode} mode without the corner variables must fail")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert lane.main(["lane.py", mode]) == 1
    assert "\nFAIL missing corner variables" in "\n" + capsys.readouterr().out


def test_doubled_driver_wires_in_the_deck(tmp_path, monkeypatch):
    print("lane: the bench option includes copies with the driver and final mux wires doubled")
    env = environment(tmp_path)
    cells = tmp_path / "cells.spice"
    cells.write_text((ROOT / "circuits" / "hr_mux.sp").read_text()
                     + (ROOT / "circuits" / "tap_buf.sp").read_text()
                     + (ROOT / "circuits" / "ckbuf.sp").read_text())
    monkeypatch.setenv(lane.DOUBLE_VARIABLE, "1")
    text = lane.deck(env, setup(), "grouped", "lane", 1e-9, [[0, 1]] * 8, None, [])
    copies = tmp_path / "doubled_wires"
    for name in ("cells.spice", "driver_grouped_1_5.sp", "tx_lane.sp"):
        assert f".include {copies / name}" in text
    assert f".include {ROOT / 'circuits' / 'ffe_mux.sp'}" in text
    doubled = (copies / "cells.spice").read_text()
    assert doubled.count("2*wire_scale") == 14 and doubled.count("{0.15f*wire_scale}") == 4


def test_doubled_driver_wires_fail_without_the_cells(tmp_path, monkeypatch):
    print("lane: the bench option fails when a cell to double is missing")
    env = environment(tmp_path)
    monkeypatch.setenv(lane.DOUBLE_VARIABLE, "1")
    with pytest.raises(lane.LaneFailure):
        lane.deck(env, setup(), "grouped", "lane", 1e-9, [[0, 1]] * 8, None, [])


def test_doubled_driver_wires_refuse_an_unknown_value(tmp_path, monkeypatch):
    print("lane: the bench option takes only 0 or 1")
    monkeypatch.setenv(lane.DOUBLE_VARIABLE, "2")
    with pytest.raises(lane.LaneFailure):
        lane.deck(environment(tmp_path), setup(), "grouped", "lane", 1e-9, [[0, 1]] * 8,
                  None, [])


@pytest.mark.parametrize("corner, wire_scale, driver, quiet", [
    ("tt", 1.0, "grouped", True), ("ss_hot", 1.0, "grouped", False),
    ("tt", 2.0, "grouped", False), ("tt", 1.0, "full", False)])
def test_quiet_lane_only_at_typical(monkeypatch, corner, wire_scale, driver, quiet):
    print(f"lane: quiet lane at {corner}, wire_scale {wire_scale}, {driver} driver: {quiet}")
    monkeypatch.delenv(lane.DOUBLE_VARIABLE, raising=False)
    env = {"corner": corner, "wire_scale": wire_scale}
    assert lane.with_quiet_lane(env, driver) is quiet


def test_clock_corners_match_a_pulse():
    print("lane: clock corners low until the first rising edge, which is centred on rise_at")
    points = lane.clock(250e-12, 49e-12, 15e-12, 0.7, 600e-12)
    assert points[:5] == [(0.0, 0.0), (pytest.approx(41.5e-12), 0.0),
                          (pytest.approx(56.5e-12), 0.7), (pytest.approx(166.5e-12), 0.7),
                          (pytest.approx(181.5e-12), 0.0)]
    assert points[-1][0] > 600e-12
    rises = [time for (time, level), (_, before) in zip(points[1:], points) if level > before]
    assert [rise - 7.5e-12 for rise in rises] == pytest.approx([49e-12, 299e-12, 549e-12, 799e-12])


def test_held_wave_holds_its_last_level(tmp_path):
    print("lane: a behavioural source holds its last level past the run")
    import spice
    points = [(0.0, 0.0), (100e-12, 0.0), (120e-12, 0.7)]
    text = "\n".join(["* held wave", spice.held_wave("x", "a", "0", points, 300e-12),
                      "R1 a 0 1k", ".control", "tran 1p 600p 0 5p",
                      "meas tran early find v(a) at=50p", "meas tran mid find v(a) at=110p",
                      "meas tran late find v(a) at=550p", ".endc", ".end", ""])
    output, _ = spice.run(tmp_path, "held", text)
    values = {line.split()[0]: float(line.split()[2]) for line in output.splitlines()
              if line.split()[:1] in (["early"], ["mid"], ["late"])}
    assert values == {"early": pytest.approx(0.0, abs=1e-9), "mid": pytest.approx(0.35),
                      "late": pytest.approx(0.7)}


def near_end(sent, latency, near_phase, stop, level=0.3):
    """Near end that carries sent[m - latency] over the UI from near_phase + m UI, 5 ps edges."""
    import numpy as np
    instants = np.arange(0.0, stop, 0.25e-12)
    index = np.floor((instants - near_phase) / lane.UI).astype(int) - latency
    inside = (index >= 0) & (index < len(sent))
    levels = np.where(inside, np.take(sent, np.clip(index, 0, len(sent) - 1)), 0) * 2 - 1.0
    ramp = np.clip(((instants - near_phase) % lane.UI) / 5e-12, 0, 1)
    previous = np.roll(levels, int(lane.UI / 0.25e-12))
    return instants, level * (previous + (levels - previous) * ramp)


@pytest.mark.parametrize("latency", [15, 16])
def test_pad_latency_known_answer(latency):
    print(f"lane: a near end that carries sent bit j in UI j + {latency} reads latency {latency}")
    sent = lane.prbs(7, 0x7F, 190)
    instants, near = near_end(sent, latency, 56e-12, lane.RUN_BITS * lane.UI)
    assert lane.pad_latency(instants, near, sent, 56e-12, lane.SETTLE,
                            lane.RUN_BITS * lane.UI) == latency


def test_pad_latency_refuses_inverted_or_garbled_near_end():
    print("lane: an inverted or unreadable near end gives no latency")
    import numpy as np
    sent = lane.prbs(7, 0x7F, 190)
    instants, near = near_end(sent, 15, 56e-12, lane.RUN_BITS * lane.UI)
    with pytest.raises(lane.LaneFailure):
        lane.pad_latency(instants, -near, sent, 56e-12, lane.SETTLE, lane.RUN_BITS * lane.UI)
    garbled = near.copy()
    garbled[len(garbled) // 2] = np.nan
    with pytest.raises(lane.LaneFailure):
        lane.pad_latency(instants, garbled, sent, 56e-12, lane.SETTLE, lane.RUN_BITS * lane.UI)
    with pytest.raises(lane.LaneFailure):
        lane.pad_latency(instants, near, sent, 56e-12, 5e-9, 4e-9)


def test_model_aggressors_meet_the_victim_bits_of_the_lane():
    print("lane: the model's aggressor bit j is the lane's bit that starts launch after victim bit j")
    near_phase, launch, latency = 56e-12, 27e-12, 15
    first_edge = near_phase + launch - lane.UI
    patterns = [lane.prbs(15, seed, 300) for seed in lane.AGGRESSOR_SEEDS]
    aligned = lane.model_aggressors(120, latency)
    for pattern, bits in zip(patterns, aligned):
        assert len(bits) == 120
        for j in (0, 1, 57, 119):
            victim_boundary = near_phase + (j + latency) * lane.UI
            k = round((victim_boundary + launch - first_edge) / lane.UI)
            assert bits[j] == pattern[k]
    assert aligned[0] != lane.model_aggressors(120, latency + 1)[0]
    with pytest.raises(lane.LaneFailure):
        lane.model_aggressors(120, -1)
