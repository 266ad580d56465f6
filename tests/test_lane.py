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
            "receiver_ic": {"in_bias": "0.45", "avg_ck": "0.35"}}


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
