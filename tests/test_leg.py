"""Leg trim search tests"""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import leg  # noqa: E402

VDD = 0.7


def path_table(base, step):
    """Resistance for each code of a path whose conductance is (base + step * code) / 1200 ohm."""
    return [1200.0 / (base + step * code) for code in range(64)]


def sweep_text(up, down, vdd=VDD):
    """ngspice echo rows for two resistance tables, settled."""
    lines = ["Circuit: leg trim sweep"]
    for code, (r_up, r_down) in enumerate(zip(up, down)):
        i_up = 0.25 * vdd / r_up
        i_down = 0.25 * vdd / r_down
        lines.append(f"row {code} {i_up:.9e} {i_down:.9e} {i_up:.9e} {i_down:.9e}")
    return "\n".join(lines)


def pwl_level(wave, time):
    """Level of an ngspice pwl(...) string at a time, by linear interpolation."""
    values = [float(token) for token in wave[wave.index("(") + 1:wave.index(")")].split()]
    points = list(zip(values[0::2], values[1::2]))
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


# Code search on known tables

def test_known_codes_margin_and_step():
    print("checking codes, margin and step on two linear tables")
    table = {"up": path_table(0.7, 0.01), "down": path_table(0.6, 0.0125)}
    figures = leg.analyse(table)
    assert figures["code_p"] == 30
    assert figures["code_n"] == 32
    assert figures["margin_codes"] == 30
    assert figures["step_max_pct"] == pytest.approx(1.25, abs=1e-9)
    assert figures["monotonic"] == 1


def test_worst_step_and_margin_in_both_orders():
    print("checking that the worst path is picked whichever side it is on")
    steep = path_table(0.3, 0.02)        # 1200 ohm at code 35, 2% a step
    gentle = path_table(0.95, 0.0025)    # 1200 ohm at code 20, 0.25% a step
    for up, down in ((steep, gentle), (gentle, steep)):
        figures = leg.analyse({"up": up, "down": down})
        assert figures["step_max_pct"] == pytest.approx(2.0, abs=1e-9)
        assert figures["margin_codes"] == 20
    assert leg.analyse({"up": steep, "down": gentle})["code_p"] == 35
    assert leg.analyse({"up": gentle, "down": steep})["code_p"] == 20


def test_margin_near_the_top_end():
    print("checking the margin when the code sits near 63")
    table = {"up": path_table(0.39, 0.01), "down": path_table(0.7, 0.01)}
    figures = leg.analyse(table)
    assert figures["code_p"] == 61
    assert figures["margin_codes"] == 2


def test_nearest_code_prefers_lower_on_tie():
    print("checking the nearest code and its tie rule")
    assert leg.nearest_code([1300.0, 1210.0, 1190.0, 1100.0]) == 1
    assert leg.nearest_code([1300.0, 1250.0, 1150.0, 1100.0]) == 1


def test_dip_is_not_monotonic():
    print("checking that a conductance dip clears monotonic")
    up = path_table(0.7, 0.01)
    up[40] = up[38]
    figures = leg.analyse({"up": up, "down": path_table(0.7, 0.01)})
    assert figures["monotonic"] == 0


def test_bad_tables_fail():
    print("checking that short or broken tables fail")
    good = path_table(0.7, 0.01)
    with pytest.raises(leg.LegError):
        leg.analyse({"up": good[:63], "down": good})
    broken = list(good)
    broken[5] = float("nan")
    with pytest.raises(leg.LegError):
        leg.analyse({"up": good, "down": broken})
    with pytest.raises(KeyError):
        leg.analyse({"up": good})


# Parsing of the ngspice output

def test_parse_sweep_known_answer():
    print("checking that currents turn back into the path resistances")
    up = path_table(0.7, 0.01)
    down = path_table(0.6, 0.0125)
    table = leg.parse_sweep(sweep_text(up, down), VDD)
    assert table["up"][30] == pytest.approx(1200.0, rel=1e-6)
    assert table["down"][0] == pytest.approx(2000.0, rel=1e-6)
    assert table["down"][63] == pytest.approx(down[63], rel=1e-6)


def test_parse_sweep_fails_on_missing_or_garbled_rows():
    print("checking that missing, garbled, dead or unsettled rows fail")
    up = path_table(0.7, 0.01)
    text = sweep_text(up, up)
    lines = text.splitlines()

    with pytest.raises(leg.LegError, match="no result"):
        leg.parse_sweep("\n".join(line for line in lines if not line.startswith("row 17 ")), VDD)
    with pytest.raises(leg.LegError, match="garbled"):
        leg.parse_sweep(text.replace("row 5 ", "row 5 abc "), VDD)
    with pytest.raises(leg.LegError, match="garbled"):
        leg.parse_sweep(text + "\nrow 3 1e-4", VDD)
    with pytest.raises(leg.LegError, match="does not conduct"):
        leg.parse_sweep(text + "\nrow 9 0 1e-4 0 1e-4", VDD)
    with pytest.raises(leg.LegError, match="not settled"):
        leg.parse_sweep(text + "\nrow 9 1.00e-4 1e-4 1.02e-4 1e-4", VDD)
    with pytest.raises(leg.LegError):
        leg.parse_sweep("", VDD)


def test_parse_shares():
    print("checking the switch shares and their range")
    lines = [f"share {branch} 0.18 0.12" for branch in leg.BRANCHES]
    shares = leg.parse_shares("\n".join(lines))
    assert max(shares.values()) == pytest.approx(0.18)
    assert shares["n_base"] == pytest.approx(0.12)
    with pytest.raises(leg.LegError, match="missing"):
        leg.parse_shares("\n".join(lines[:-1]))
    with pytest.raises(leg.LegError, match="outside"):
        leg.parse_shares("\n".join(lines[:-1] + ["share 5 9.4 0.1"]))


def test_header_without_vdd_fails(tmp_path):
    print("checking that a header without vdd fails")
    header = tmp_path / "header.spice"
    header.write_text("* nokit\n.temp 25\n")
    with pytest.raises(leg.LegError):
        leg.read_vdd(str(header))
    header.write_text("* nokit\n.param vdd=0.665\n")
    assert leg.read_vdd(str(header)) == pytest.approx(0.665)


# Trim stimulus

def test_trim_waves_step_through_every_code():
    print("checking that the trim waves hold each code, bit 0 the least significant")
    waves = [leg.trim_wave(k, VDD) for k in range(6)]
    for code in range(64):
        middle = (code + 0.5) * leg.HOLD_S
        bits = [pwl_level(wave, middle) > VDD / 2 for wave in waves]
        assert sum(bit << k for k, bit in enumerate(bits)) == code
