"""Calibration measurement and sequence tests"""

import math
import pathlib
import sys
import threading

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import zcal  # noqa: E402
import zcal_cmp  # noqa: E402

VDD = 0.7


def replica(base, step):
    """Resistance for each code of a replica whose conductance is (base + step * code) / 300 ohm."""
    return [300.0 / (base + step * code) for code in range(64)]


def linear_offsets(step_v, intrinsic_v):
    return [(code - 31.5) * step_v + intrinsic_v for code in range(64)]


def dac_levels(step_v=1.9e-3, big_step=None):
    """DAC minus tref against code, falling one step a code, with one larger step if asked."""
    levels, level = [], 31.5 * step_v
    for code in range(64):
        levels.append(level)
        level -= big_step[1] if big_step and code == big_step[0] else step_v
    return levels


# Calibration sequence

def test_known_codes():
    print("stepping the three calibration steps on linear tables with a 5 mV comparator offset")
    tables = {"up": replica(0.7, 0.01), "down": replica(0.6, 0.0125)}
    result = zcal.calibrate(tables, linear_offsets(2e-3, 5e-3), VDD, 300.0)
    assert (result["cmp_trim"], result["trim_p"], result["trim_n"]) == (30, 29, 32)
    assert result["timeout"] == 0 and result["converged"] == 1
    assert [result["steps"][name]["decisions"] for name in ("offset", "pullup", "pulldown")] == [5, 6, 3]
    assert result["decisions"] == 14


def test_reference_scales_the_pullup_code():
    print("checking that a 250 ohm reference asks for more pull-up conductance than 300 ohm")
    tables = {"up": replica(0.7, 0.01), "down": replica(0.6, 0.0125)}
    offsets = linear_offsets(2e-3, 0.0)
    nominal = zcal.calibrate(tables, offsets, VDD, 300.0)
    stronger = zcal.calibrate(tables, offsets, VDD, 250.0)
    assert nominal["trim_p"] in (29, 30)
    assert stronger["trim_p"] in (49, 50)
    assert stronger["trim_n"] > nominal["trim_n"]


def test_pulldown_faces_replica_one():
    print("checking that the pull-down step uses replica 1, not replica 0")
    tables = {"up": replica(0.7, 0.01), "down": replica(0.6, 0.0125)}
    offsets = linear_offsets(2e-3, 0.0)
    weak = dict(tables, up_internal=replica(0.5, 0.01))
    assert zcal.calibrate(weak, offsets, VDD, 300.0)["trim_n"] < zcal.calibrate(tables, offsets, VDD, 300.0)["trim_n"]


@pytest.mark.parametrize("rref_ohm, direction", [(1200.0, 1), (75.0, 63)])
def test_out_of_range_reference_times_out(rref_ohm, direction):
    print(f"checking that a {rref_ohm:g} ohm reference times out in the pull-up step")
    tables = {"up": replica(0.68, 0.0108), "down": replica(0.68, 0.0108)}
    result = zcal.calibrate(tables, linear_offsets(1.9e-3, 0.0), VDD, rref_ohm)
    assert result["timeout"] == 1 and result["converged"] == 0
    assert result["timeout_step"] == "pullup"
    assert result["trim_p"] == (0 if direction == 1 else 63)


def test_offset_out_of_trim_range_times_out():
    print("checking that an offset beyond the trim range times out in the offset step")
    tables = {"up": replica(0.7, 0.01), "down": replica(0.6, 0.0125)}
    result = zcal.calibrate(tables, linear_offsets(1.9e-3, 80e-3), VDD, 300.0)
    assert result["timeout_step"] == "offset" and result["cmp_trim"] == 0


@pytest.mark.parametrize("change", ["short", "nan", "negative", "missing"])
def test_bad_tables_fail(change):
    print(f"checking that a {change} table is refused")
    tables = {"up": replica(0.7, 0.01), "down": replica(0.6, 0.0125)}
    if change == "short":
        tables["up"] = tables["up"][:63]
    elif change == "nan":
        tables["down"][5] = math.nan
    elif change == "negative":
        tables["up"][40] = -300.0
    else:
        del tables["down"]
    with pytest.raises(zcal.ZcalError):
        zcal.calibrate(tables, linear_offsets(2e-3, 0.0), VDD, 300.0)


def test_bad_offsets_fail():
    print("checking that garbled offsets are refused")
    tables = {"up": replica(0.7, 0.01), "down": replica(0.6, 0.0125)}
    for offsets in (linear_offsets(2e-3, 0.0)[:10], ["x"] * 64, [None] * 64):
        with pytest.raises(zcal.ZcalError):
            zcal.calibrate(tables, offsets, VDD, 300.0)


# Replica and DAC parsing

SWEEP_STOP = len(zcal.SWEEP_CODES) * zcal.HOLD_S


def replica_text(up, down, vdd=VDD, stop=SWEEP_STOP, codes=zcal.SWEEP_CODES):
    lines = ["Circuit: replica resistance", f"finish {stop:.6e}"]
    for code in codes:
        for name, table in (("up", up), ("down", down)):
            current = 0.5 * vdd / table[code]
            lines.append(f"row {code} {name} {current:.9e} {current:.9e}")
    return "\n".join(lines)


def read_tables(text, vdd=VDD):
    return zcal.added_tables(zcal.parse_replicas(text, ["up", "down"], SWEEP_STOP), vdd)


def test_replica_rows_known_answer():
    print("reading replica rows back to resistance at every code, VDD/2 over the summed current")
    up, down = replica(0.7, 0.01), replica(0.6, 0.0125)
    tables, largest = read_tables(replica_text(up, down))
    assert tables["up"][30] == pytest.approx(300.0, rel=1e-6)
    assert tables["down"][32] == pytest.approx(300.0, rel=1e-6)
    assert tables["up"][0] == pytest.approx(300.0 / 0.7, rel=1e-6)
    assert tables["up"] == pytest.approx(up, rel=1e-6) and tables["down"] == pytest.approx(down, rel=1e-6)
    assert largest < 1e-6


def test_replica_bits_carry_their_own_weight():
    print("checking that each bit adds its own step, with the two lowest bits given unequal steps")
    steps = [0.001, 0.004, 0.0, 0.0, 0.0, 0.0]
    for first, second in ((0, 1), (1, 0)):
        weights = list(steps)
        weights[first], weights[second] = steps[0], steps[1]
        table = [300.0 / (0.7 + sum(weight for bit, weight in enumerate(weights) if code >> bit & 1))
                 for code in range(64)]
        text = replica_text(table, table, codes=zcal.BASIS_CODES) + "".join(
            f"\nrow {code} {name} {0.5 * VDD / table[code]:.9e} {0.5 * VDD / table[code]:.9e}"
            for code in zcal.CHECK_CODES for name in ("up", "down"))
        tables, _ = read_tables(text)
        assert tables["up"][1 << first] == pytest.approx(300.0 / 0.701, rel=1e-6)
        assert tables["up"][1 << second] == pytest.approx(300.0 / 0.704, rel=1e-6)
        assert tables["up"][3] == pytest.approx(300.0 / 0.705, rel=1e-6)


def test_replica_branches_that_do_not_add_fail():
    print("refusing a replica whose check code is 0.1% off the sum of its bits, both ways")
    up = replica(0.7, 0.01)
    for factor in (1.001, 0.999):
        moved = list(up)
        moved[63] *= factor
        with pytest.raises(zcal.ZcalError, match="do not add"):
            read_tables(replica_text(moved, replica(0.6, 0.0125)))
    nearly = list(up)
    nearly[63] *= 1.0002
    assert read_tables(replica_text(nearly, replica(0.6, 0.0125)))[1] == pytest.approx(2e-4, rel=1e-3)


@pytest.mark.parametrize("damage", ["missing_row", "garbled", "unsettled", "no_finish", "short_run",
                                    "code_not_swept"])
def test_replica_rows_damaged_fail(damage):
    print(f"checking that replica output with {damage} is refused")
    text = replica_text(replica(0.7, 0.01), replica(0.6, 0.0125))
    if damage == "missing_row":
        text = "\n".join(line for line in text.splitlines() if not line.startswith("row 16 down"))
    elif damage == "garbled":
        text = text.replace("row 4 up ", "row 4 up 1.0e-3x ", 1)
    elif damage == "unsettled":
        lines = text.splitlines()
        words = lines[10].split()
        words[4] = f"{float(words[3]) * 1.01:.9e}"
        lines[10] = " ".join(words)
        text = "\n".join(lines)
    elif damage == "no_finish":
        text = "\n".join(line for line in text.splitlines() if not line.startswith("finish"))
    elif damage == "short_run":
        text = text.replace(f"finish {SWEEP_STOP:.6e}", "finish 1.0e-09")
    else:
        text = text.replace("row 21 up ", "row 22 up ", 1)
    with pytest.raises(zcal.ZcalError):
        read_tables(text)


def test_added_tables_need_every_basis_code():
    print("refusing currents without a single-bit code")
    currents = zcal.parse_replicas(replica_text(replica(0.7, 0.01), replica(0.6, 0.0125)),
                                   ["up", "down"], SWEEP_STOP)
    del currents["down"][8]
    with pytest.raises(zcal.ZcalError, match="codes \\[8\\]"):
        zcal.added_tables(currents, VDD)


def dac_text(levels, stop=160e-9, unsettled=None):
    lines = [f"finish {stop:.6e}"]
    for code, level in enumerate(levels):
        early = level + 1e-4 if code == unsettled else level
        lines.append(f"dac {code} {level:.9e} {early:.9e}")
    return "\n".join(lines)


def test_dac_rows_known_answer_and_damage():
    print("reading DAC rows, then refusing a missing and an unsettled code")
    levels = dac_levels()
    assert zcal.parse_dac(dac_text(levels), 160e-9)[63] == pytest.approx(-31.5 * 1.9e-3)
    with pytest.raises(zcal.ZcalError):
        zcal.parse_dac(dac_text(levels).replace("dac 40 ", "skip 40 "), 160e-9)
    with pytest.raises(zcal.ZcalError):
        zcal.parse_dac(dac_text(levels, unsettled=3), 160e-9)


# Trip search parsing

def search_text(bits, start, found, levels=None, stop=50e-9, name="code16"):
    lines = [f"finish {stop:.6e}"]
    for index, bit in enumerate(bits):
        level = levels[index] if levels else (VDD if bit else 0.0)
        lines.append(f"decision {name} {index} {level:.6e}")
    lines.append(f"trip {name} {start:.6e} {found:.6e}")
    return "\n".join(lines)


def test_search_known_answer():
    print("reading a trip search whose integrator ended 1.5 mV under a 30 mV start")
    plan = [("code16", 16, 0.030)]
    bits = [1, 0, 1, 1, 0, 0, 1, 0, 1, 0]
    result = zcal.parse_search(search_text(bits, 0.030, -1.5e-3), VDD, plan, (), 50e-9)
    assert result["code16"]["trip_v"] == pytest.approx(0.0285, abs=1e-9)
    assert result["code16"]["bits"] == bits


@pytest.mark.parametrize("damage", ["never_toggles", "mid_rail", "missing", "no_finish"])
def test_search_damaged_fails(damage):
    print(f"checking that a trip search with {damage} is refused")
    plan = [("code16", 16, 0.030)]
    bits = [1, 0, 1, 1, 0, 0, 1, 0, 1, 0]
    text = search_text(bits, 0.030, -1.5e-3)
    if damage == "never_toggles":
        text = search_text([1] * 10, 0.030, -40e-3)
    elif damage == "mid_rail":
        text = search_text(bits, 0.030, -1.5e-3, levels=[VDD] * 5 + [0.35] + [0.0] * 4)
    elif damage == "missing":
        text = "\n".join(line for line in text.splitlines() if not line.startswith("trip"))
    else:
        text = "\n".join(line for line in text.splitlines() if not line.startswith("finish"))
    expected = zcal.OutOfReach if damage == "never_toggles" else zcal.ZcalError
    with pytest.raises(expected):
        zcal.parse_search(text, VDD, plan, (), 50e-9)
    if damage != "never_toggles":
        with pytest.raises(zcal.ZcalError) as caught:
            zcal.parse_search(text, VDD, plan, (), 50e-9)
        assert not isinstance(caught.value, zcal.OutOfReach)


def test_resolved_overdrive():
    print("finding the smallest overdrive from which every check decision is right")
    overdrives = (0.5e-3,) * 4 + (1e-3,) * 2 + (2e-3,) * 2
    search = [1, 0] * 5
    assert zcal.resolved_overdrive(search + [1, 0, 1, 0, 1, 0, 1, 0], overdrives) == 0.5e-3
    assert zcal.resolved_overdrive(search + [1, 0, 0, 0, 1, 0, 1, 0], overdrives) == 1e-3
    assert zcal.resolved_overdrive(search + [1, 0, 1, 0, 1, None, 1, 0], overdrives) == 2e-3
    assert zcal.resolved_overdrive(search + [1, 0, 1, 0, 1, 0, 0, 1], overdrives) is None


# Offset table

def test_offsets_from_known_line():
    print("fitting the offset table through two trip points on a DAC of 1.9 mV a code")
    levels = dac_levels()
    trips = {16: 1.02 * levels[16] + 3e-3, 47: 1.02 * levels[47] + 3e-3}
    offsets, gain = zcal.offsets_from(levels, trips)
    assert gain == pytest.approx(1.02, rel=1e-9)
    assert offsets[32] == pytest.approx(-(1.02 * levels[32] + 3e-3), abs=1e-12)
    assert offsets[63] > offsets[0]


def test_offsets_from_takes_a_large_gain():
    print("fitting a trip point that moves twice the DAC, as mismatch can make it")
    levels = dac_levels()
    offsets, gain = zcal.offsets_from(levels, {16: 2 * levels[16], 47: 2 * levels[47]})
    assert gain == pytest.approx(2.0, rel=1e-9)
    assert offsets[0] == pytest.approx(-2 * levels[0], abs=1e-12)


def test_offsets_from_refuses_bad_input():
    print("refusing a trim that works the wrong way, one trip point and a garbled DAC level")
    levels = dac_levels()
    with pytest.raises(zcal.ZcalError):
        zcal.offsets_from(levels, {16: -levels[16], 47: -levels[47]})
    with pytest.raises(zcal.ZcalError):
        zcal.offsets_from(levels, {16: levels[16]})
    with pytest.raises(zcal.ZcalError):
        zcal.offsets_from(levels[:-1] + [math.inf], {16: levels[16], 47: levels[47]})


def test_span_must_include_zero():
    print("accepting a trim that crosses zero and refusing one that stays on either side")
    zcal.check_span(linear_offsets(1.9e-3, 30e-3))
    zcal.check_span(linear_offsets(1.9e-3, -30e-3))
    for intrinsic in (70e-3, -70e-3):
        with pytest.raises(zcal.ZcalError, match="cannot cancel"):
            zcal.check_span(linear_offsets(1.9e-3, intrinsic))


def test_offset_search_reaches_past_the_trim():
    print("checking that the offset search reaches 96 mV either way of the DAC level from its start")
    reach = zcal.search_reach(zcal.OFFSET_DECISIONS, zcal.OFFSET_STEP_V)
    start = zcal.search_resolution(zcal.OFFSET_DECISIONS, zcal.OFFSET_STEP_V)
    assert start == pytest.approx(0.18824e-3, rel=1e-4)
    assert reach - start == pytest.approx(96e-3, rel=1e-9)
    assert reach + start == pytest.approx(96.376e-3, rel=1e-4)
    assert reach - start > 1.5 * 63e-3
    assert zcal.search_reach(3) == pytest.approx(42e-3, rel=1e-9)


# Bench figures

def test_trim_range_takes_the_smaller_direction_in_both_orders():
    print("checking that the trim range is the smaller of the two directions")
    levels = dac_levels()
    for low, high in ((-0.058, 0.061), (-0.061, 0.058)):
        trips = {0: -low, 63: -high, 31: 0.95e-3, 32: -0.95e-3}
        figures = zcal_cmp.trim_figures(levels, trips)
        assert figures["range_mv"] == pytest.approx(58.0, abs=1e-9)
    assert figures["range_up_mv"] == pytest.approx(58.0) and figures["range_down_mv"] == pytest.approx(61.0)


def test_largest_step_in_either_half():
    print("checking that the largest step is found below and above mid-code")
    for code in (10, 50):
        levels = dac_levels(1.9e-3, (code, 2.5e-3))
        trips = {0: levels[0], 63: levels[63], 31: levels[31], 32: levels[32]}
        figures = zcal_cmp.trim_figures(levels, trips)
        assert figures["step_max_mv"] == pytest.approx(2.5, abs=1e-6)
        assert figures["monotonic"] == 1


def test_trim_figures_need_every_code():
    print("refusing trip points without code 32")
    levels = dac_levels()
    with pytest.raises(zcal.ZcalError):
        zcal_cmp.trim_figures(levels, {0: levels[0], 63: levels[63], 31: levels[31]})


# Mismatch copies

def test_mismatched_copy_and_seed():
    print("copying a cell with one delvtrand a FinFET, drawn the same for the same seed")
    lines = [".subckt cell a b vdd vss", "N1 a b vss vss nmos_rvt l=20n nfin=2 ; unit",
             "R1 a b {1k*res_scale}", "N2 b a vdd vdd pmos_rvt l=20n nfin=1", ".ends cell"]
    values = zcal.draw(7, "cell_copy", 3, zcal.device_count(lines))
    assert values == zcal.draw(7, "cell_copy", 3, 2)
    assert values != zcal.draw(8, "cell_copy", 3, 2)
    copy = zcal.mismatched_copy(lines, "cell_copy", values)
    assert copy[0].startswith(".subckt cell_copy ") and copy[-1] == ".ends cell_copy"
    assert copy[1].endswith(f"delvtrand={values[0]:.6f} ; unit")
    assert "delvtrand" not in copy[2]
    assert copy[3].endswith(f"delvtrand={values[1]:.6f}")
    with pytest.raises(zcal.ZcalError):
        zcal.draw({"cell_copy": [0.01]}, "cell_copy", 3, 2)
    with pytest.raises(zcal.ZcalError):
        zcal.draw({"other": [0.01, 0.02]}, "cell_copy", 3, 2)


# Decks

def pwl_points(wave):
    values = [float(token) for token in wave[wave.index("(") + 1:wave.index(")")].split()]
    return list(zip(values[0::2], values[1::2]))


def test_search_steps_halve():
    print("integrating the search current over each window, which must give 24 mV, 12 mV, ...")
    points = pwl_points(zcal.gain_wave(4))
    charges = []
    for (t0, i0), (t1, i1) in zip(points, points[1:]):
        if i0 or i1:
            charges.append((t1 - t0) * (i0 + i1) / 2)
    windows = [sum(charges[index:index + 3]) for index in range(0, len(charges), 3)]
    steps = [charge / zcal.ACCUMULATOR_F for charge in windows]
    assert steps == pytest.approx([24e-3, 12e-3, 6e-3, 3e-3], rel=1e-5)
    wide = pwl_points(zcal.gain_wave(2, 64e-3))
    assert max(level for _, level in wide) == pytest.approx(
        64e-3 / 24e-3 * max(level for _, level in points), rel=1e-5)
    starts = [t0 for (t0, i0), (t1, i1) in zip(points, points[1:]) if i0 == 0 and i1 > 0]
    for decision, start in enumerate(starts):
        assert zcal.edge_time(decision) + 2e-9 < start < zcal.edge_time(decision + 1) - 0.5e-9


def corner_files(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n")
    netlist = tmp_path / "cells.spice"
    root = pathlib.Path(__file__).resolve().parent.parent
    netlist.write_text((root / "circuits" / "sst_leg.sp").read_text()
                       + (root / "circuits" / "zcal_cmp.sp").read_text())
    return {"header": header, "netlist": netlist, "vdd": VDD, "corner": "tt"}


def test_replica_deck_pins(tmp_path):
    print("checking that each replica leg takes the stepped code on tp and on tn")
    deck, stop, names = zcal.replica_deck(corner_files(tmp_path))
    assert names == ["up", "down"] and stop == pytest.approx(13 * 200e-12)
    legs = [line.split() for line in deck.splitlines() if line.startswith("xup") or line.startswith("xdown")]
    assert len(legs) == 2
    trims = [f"trim{bit}" for bit in range(6)]
    for words in legs:
        assert words[7:19] == trims + trims
        assert words[-2:] == ["sst_leg_replica", "legs=4"]
    assert legs[0][1] == "high" and legs[1][1] == "0"


def test_replica_sweep_holds_each_code_in_turn(tmp_path):
    print("reading back the code that the trim sources hold in each window, and where it is sampled")
    deck, _, _ = zcal.replica_deck(corner_files(tmp_path))
    waves = {}
    for line in deck.splitlines():
        if line.startswith("vtrim"):
            numbers = [float(word) for word in line.split("pwl(")[1].rstrip(")").split()]
            waves[int(line[5])] = list(zip(numbers[0::2], numbers[1::2]))
    held = []
    for index in range(len(zcal.SWEEP_CODES)):
        at = (index + 1) * zcal.HOLD_S - zcal.SETTLE_S
        code = 0
        for bit, points in waves.items():
            level = [value for time, value in points if time <= at][-1]
            code |= (level > VDD / 2) << bit
        held.append(code)
    assert held == list(zcal.SWEEP_CODES)
    assert zcal.SWEEP_CODES[:7] == (0, 1, 2, 4, 8, 16, 32)
    samples = [line for line in deck.splitlines() if line.startswith("echo row")]
    assert [int(line.split()[2]) for line in samples[::2]] == list(zcal.SWEEP_CODES)
    assert "at=3.99e-10" in deck and "at=2.599e-09" in deck


def test_replica_deck_with_mismatch(tmp_path):
    print("checking that a seed gives twelve legs, each its own copy with offsets")
    deck, _, names = zcal.replica_deck(corner_files(tmp_path), mismatch=3)
    assert names == ["up", "up_internal", "down"]
    legs = [line for line in deck.splitlines() if line.startswith("x")]
    assert len(legs) == 12 and len({line.split()[-1] for line in legs}) == 12
    devices = [line for line in deck.splitlines() if line.startswith("N")]
    assert devices and all("delvtrand=" in line for line in devices)


def test_dac_deck_holds_pins_from_sources(tmp_path):
    print("checking that the DAC sweep holds clk and the trims straight from their sources")
    deck, stop = zcal.dac_deck(corner_files(tmp_path))
    lines = deck.splitlines()
    assert "vclock clk 0 0" in lines
    assert not any(line.startswith("rclock") or line.startswith("rtrim") for line in lines)
    assert [line.split()[1] for line in lines if line.startswith("vtrim")] == [f"trim{bit}" for bit in range(6)]
    assert f"tran 1p {stop:.6g} 0 100p" in lines
    fine, _ = zcal.dac_deck(corner_files(tmp_path), max_step=5e-12)
    assert f"tran 1p {stop:.6g} 0 5p" in fine.splitlines()
    assert zcal.DAC_MAX_STEPS_S == (100e-12, 20e-12, 5e-12)


def test_replica_deck_starts(tmp_path):
    print("checking that the replica sweep starts by source stepping, then by gmin stepping")
    first, _, _ = zcal.replica_deck(corner_files(tmp_path))
    second, _, _ = zcal.replica_deck(corner_files(tmp_path), start="gmin stepping")
    assert ".options noopiter gminsteps=0 rshunt=1e9 method=gear" in first.splitlines()
    assert ".options noopiter rshunt=1e9 method=gear" in second.splitlines()
    with pytest.raises(zcal.ZcalError):
        zcal.replica_deck(corner_files(tmp_path), start="pseudo-transient")


def test_run_tries_in_order(tmp_path, monkeypatch):
    print("running a failing first try, then a clean second one, then three failing tries")
    calls, messages = [], []

    def fake_run(folder, name, deck, log=None):
        calls.append(deck)
        if deck.startswith("bad"):
            raise zcal.spice.FailedRun(f"ngspice {name} failed (time step too small)", 1.5)
        return f"finish of {deck}", 2.0

    monkeypatch.setattr(zcal.spice, "run", fake_run)
    output, cpu, label = zcal.run_tries(tmp_path, "dac", [("coarse", "bad 1"), ("fine", "good 2")],
                                        messages.append)
    assert (output, label, calls) == ("finish of good 2", "fine", ["bad 1", "good 2"])
    assert cpu == pytest.approx(3.5)
    assert len(messages) == 1 and "coarse" in messages[0] and "fine" in messages[0]
    with pytest.raises(zcal.spice.SpiceError):
        zcal.run_tries(tmp_path, "dac", [("a", "bad a"), ("b", "bad b"), ("c", "bad c")],
                       messages.append)
    assert calls[-3:] == ["bad a", "bad b", "bad c"]


def test_run_tries_charge_their_own_thread(tmp_path, monkeypatch):
    print("charging each thread with the CPU of its own tries, failed ones included")

    def fake_run(folder, name, deck, log=None):
        if deck == "bad":
            raise zcal.spice.FailedRun(f"ngspice {name} failed (singular matrix)", 4.0)
        return "finish", 0.5

    monkeypatch.setattr(zcal.spice, "run", fake_run)
    started = zcal.charged_cpu()
    zcal.run_tries(tmp_path, "replicas", [("first", "bad"), ("second", "good")], lambda _: None)
    assert zcal.charged_cpu() - started == pytest.approx(4.5)

    # Charge a second thread with its own tries alone
    seen = []
    worker = threading.Thread(target=lambda: seen.append(
        (zcal.charged_cpu(), zcal.run_tries(tmp_path, "dac", [("only", "good")])[1],
         zcal.charged_cpu())))
    worker.start()
    worker.join()
    assert seen == [(0.0, 0.5, 0.5)]
    assert zcal.charged_cpu() - started == pytest.approx(4.5)


def fake_process(text, returncode, cpu):
    """Stand-in for spice.run_process that writes text as the simulator's output."""
    def run_process(command, folder, output_path, name, log=print, env=None):
        assert command == ["ngspice", "-b", f"{pathlib.Path(output_path).stem}.sp"]
        pathlib.Path(output_path).write_text(text)
        return returncode, cpu
    return run_process


def test_failed_run_keeps_its_cpu(tmp_path, monkeypatch):
    print("reading a clean run, and refusing a run that complains or exits non-zero with its CPU")
    monkeypatch.setattr(zcal.spice, "run_process", fake_process("finish 1e-9\n", 0, 3.0))
    assert zcal.spice.run(tmp_path, "clean", "* deck\n") == ("finish 1e-9\n", 3.0)
    assert (tmp_path / "clean.sp").read_text() == "* deck\n"
    for text, returncode, words in (("doAnalyses: TRAN:  Timestep too small\n", 0, "time step too small"),
                                    ("finish 1e-9\n", 1, "exit code 1"),
                                    ("Error: unknown subckt: x1 a b no_such\n", 0, "unknown subckt")):
        monkeypatch.setattr(zcal.spice, "run_process", fake_process(text, returncode, 7.0))
        with pytest.raises(zcal.spice.FailedRun, match=words) as failure:
            zcal.spice.run(tmp_path, "broken", "* deck\n")
        assert failure.value.cpu == 7.0
        assert "Timestep" not in str(failure.value)


# Paced offset search

def pace_times(wave):
    """Times and levels of a PWL written by spice.pwl, times in picoseconds."""
    tokens = wave.replace("+", " ").replace("PWL(", " ").replace(")", " ").split()
    return [float(token[:-1]) * 1e-12 for token in tokens[0::2]], [float(token) for token in tokens[1::2]]


def test_pace_wave_spacing():
    print("checking the forced time points: 2 ps through 100 ps after each rising edge, 20 ps to "
          "300 ps, 5 ps through 50 ps after each falling edge")
    times, levels = pace_times(zcal.pace_wave(2))
    assert set(levels) == {0.0}
    assert times == sorted(set(times)) and times[0] == 0.0
    assert len(times) == 1 + 2 * (51 + 10 + 11)
    for decision in range(2):
        rise = zcal.edge_time(decision)
        fall = rise + zcal.PERIOD_S / 2
        after_rise = [time - rise for time in times if rise - 1e-15 <= time <= rise + 300e-12 + 1e-15]
        gaps = [b - a for a, b in zip(after_rise, after_rise[1:])]
        assert after_rise[0] == pytest.approx(0.0, abs=1e-15)
        assert max(gaps[:50]) == pytest.approx(2e-12, rel=1e-6)
        assert min(gaps[50:]) == pytest.approx(20e-12, rel=1e-6)
        assert after_rise[-1] == pytest.approx(300e-12, rel=1e-9)
        after_fall = [time - fall for time in times if fall - 1e-15 <= time <= fall + 1e-9]
        assert len(after_fall) == 11 and after_fall[-1] == pytest.approx(50e-12, rel=1e-9)
    assert not [time for time in times if zcal.edge_time(0) + 300.5e-12 < time < zcal.edge_time(0) + 1.999e-9]


def test_paced_and_unpaced_search_decks(tmp_path):
    print("checking that only the paced deck forces time points, starts the hold latch low and "
          "lets the step grow to 50 ps")
    env = corner_files(tmp_path)
    plan = [("code16", 16, 0.03), ("code47", 47, -0.03)]
    paced, stop = zcal.search_deck(env, plan, None, (), 9, zcal.OFFSET_STEP_V, paced=True)
    plain, same_stop = zcal.search_deck(env, plan, None, (), 9, zcal.OFFSET_STEP_V)
    assert stop == same_stop == pytest.approx(zcal.edge_time(8) + 3.4e-9)
    lines = paced.splitlines()
    assert f"tran 1p {stop:.6g} 0 50p" in lines
    assert ".ic v(xcode16.qb)=0.7" in lines and ".ic v(xcode47.qb)=0.7" in lines
    assert any(line.startswith("vpace pace 0 PWL(") for line in lines)
    assert "rclock clock_source clk 100" in lines
    lines = plain.splitlines()
    assert f"tran 1p {stop:.6g} 0 1p" in lines
    assert not any(line.startswith((".ic", "vpace")) for line in lines)
    assert [line for line in paced.splitlines() if line.startswith(("x", "rtrim", "einp"))] == \
        [line for line in lines if line.startswith(("x", "rtrim", "einp"))]


def fake_comparator(trips, fail_paced=False):
    """Stand-in for ngspice: DAC rows, and decisions of an ideal comparator with given trip points."""
    calls = []

    def run(folder, name, deck, log=None):
        calls.append((name, deck))
        if name == "dac":
            return dac_text(dac_levels(), stop=zcal.CODES * zcal.DAC_HOLD_S), 1.0
        if fail_paced and "vpace" in deck:
            raise zcal.spice.FailedRun("ngspice search failed (time step too small)", 3.0)
        stop = zcal.edge_time(zcal.OFFSET_DECISIONS - 1) + zcal.WINDOW_START_S + zcal.WINDOW_S + 0.2e-9
        lines = [f"finish {stop:.9e}"]
        for name_code, code in (("code16", 16), ("code47", 47)):
            line = next(line for line in deck.splitlines() if line.startswith(f"einp_{name_code} "))
            start = float(line.split("+")[1])
            level = start
            for decision in range(zcal.OFFSET_DECISIONS):
                high = level > trips[code]
                lines.append(f"decision {name_code} {decision} {VDD if high else 0.0}")
                step = zcal.OFFSET_STEP_V / 2 ** decision
                level += -step if high else step
            lines.append(f"trip {name_code} {start:.9e} {level - start:.9e}")
        return "\n".join(lines), 2.0

    return run, calls


def test_comparator_offsets_start_above_the_dac_level(tmp_path, monkeypatch):
    print("running the offset table on an ideal comparator that trips at the DAC level")
    levels = dac_levels()
    run, calls = fake_comparator({16: levels[16], 47: levels[47]})
    monkeypatch.setattr(zcal.spice, "run", run)
    messages = []
    offsets = zcal.comparator_offsets(corner_files(tmp_path), tmp_path, log=messages.append)
    starts = [float(line.split("+")[1]) for line in calls[1][1].splitlines() if line.startswith("einp_")]
    resolution = zcal.search_resolution(zcal.OFFSET_DECISIONS, zcal.OFFSET_STEP_V)
    assert starts == pytest.approx([levels[16] + resolution, levels[47] + resolution], abs=1e-8)
    assert [name for name, _ in calls] == ["dac", "search"] and "vpace" in calls[1][1]
    assert offsets == pytest.approx([-level for level in levels], abs=1e-8)
    assert "paced steps" in messages[-1] and "gain 1.0000" in messages[-1]


def test_comparator_offsets_follow_a_moved_trip_point(tmp_path, monkeypatch):
    print("running the offset table on a comparator moved 20 mV down, then 50 mV up, then beyond reach")
    levels = dac_levels()
    resolution = zcal.search_resolution(zcal.OFFSET_DECISIONS, zcal.OFFSET_STEP_V)
    for shift in (-20e-3, 50e-3):
        run, _ = fake_comparator({16: levels[16] + shift, 47: levels[47] + shift})
        monkeypatch.setattr(zcal.spice, "run", run)
        offsets = zcal.comparator_offsets(corner_files(tmp_path), tmp_path, log=lambda _: None)
        assert offsets[16] == pytest.approx(-(levels[16] + shift), abs=resolution * 1.001)
        assert offsets[47] == pytest.approx(-(levels[47] + shift), abs=resolution * 1.001)
    run, _ = fake_comparator({16: levels[16] - 97e-3, 47: levels[47] - 97e-3})
    monkeypatch.setattr(zcal.spice, "run", run)
    with pytest.raises(zcal.ZcalError, match="96 mV"):
        zcal.comparator_offsets(corner_files(tmp_path), tmp_path, log=lambda _: None)


def test_comparator_offsets_fall_back_to_one_picosecond(tmp_path, monkeypatch):
    print("checking that a paced search that fails runs again unpaced and says so")
    levels = dac_levels()
    run, calls = fake_comparator({16: levels[16], 47: levels[47]}, fail_paced=True)
    monkeypatch.setattr(zcal.spice, "run", run)
    messages = []
    offsets = zcal.comparator_offsets(corner_files(tmp_path), tmp_path, log=messages.append)
    assert [name for name, _ in calls] == ["dac", "search", "search"]
    assert "vpace" in calls[1][1] and "vpace" not in calls[2][1]
    assert "tran 1p" in calls[2][1] and " 0 1p" in calls[2][1]
    assert any("paced steps did not run clean" in message for message in messages)
    assert "a 1 ps step" in messages[-1]
    assert offsets[32] == pytest.approx(-levels[32], abs=1e-8)


def test_comparator_offsets_refuse_a_garbled_search(tmp_path, monkeypatch):
    print("refusing a search output without its trip lines")
    levels = dac_levels()
    run, _ = fake_comparator({16: levels[16], 47: levels[47]})

    def garbled(folder, name, deck, log=None):
        output, cpu = run(folder, name, deck)
        return "\n".join(line for line in output.splitlines() if not line.startswith("trip")), cpu

    monkeypatch.setattr(zcal.spice, "run", garbled)
    with pytest.raises(zcal.ZcalError, match="missing results"):
        zcal.comparator_offsets(corner_files(tmp_path), tmp_path, log=lambda _: None)
