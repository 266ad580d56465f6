"""Tap buffer deck"""

import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import group  # noqa: E402

DECK = ROOT / "benches" / "tap_buf.sp"
STREAMS = ("pre", "preb", "main", "mainb", "post", "postb")
VDD = 0.7
EDGES = (150e-12, 300e-12, 450e-12)


def grouped_copy():
    return (group.grouped_driver(0, 0, name="driver_grouped") + "\n"
            + group.grouped_leg("sst_leg_group"))


def driver_line(text):
    """Words of the xdriver line, its continuation lines joined."""
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith("xdriver "))
    words = lines[start].split()
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        words += line[1:].split()
    return words


def test_grouped_driver_matches_the_leg_of_today():
    print("tap_buf: the deck's grouped driver is what group.py makes of circuits/sst_leg.sp")
    assert grouped_copy() in DECK.read_text(), (
        "replace the deck's driver_grouped and sst_leg_group with a fresh grouped_copy()")


def test_every_leg_shares_its_selects_and_trims():
    print("tap_buf: all 24 legs select main with trims at 31, as one group needs")
    words = driver_line(DECK.read_text())
    assert words[-1] == "driver_grouped" and len(words) == 1 + 6 + 72 + 12 + 4 + 1
    selects, trims = words[7:79], words[79:91]
    assert selects == ["high"] * 24 + ["low"] * 48
    assert trims == ["high"] * 5 + ["low"] + ["high"] * 5 + ["low"]
    legs = [line for line in DECK.read_text().splitlines() if line.startswith("xleg_")]
    assert len(legs) == 2 and all(line.endswith("legs=24") for line in legs)


def measure_deck(waves):
    """The deck's own control section on ideal leg inputs, one PWL a stream."""
    control = re.search(r"^\.control$.*?^\.endc$", DECK.read_text(), re.S | re.M).group(0)
    lines = ["tap_buf measure check", f"vsupply vdd 0 {VDD}", ".subckt legs vdd"]
    for stream in STREAMS:
        points = " ".join(f"{time * 1e12:.4f}p {level:g}" for time, level in waves[stream])
        lines.append(f"v{stream} leg_{stream} 0 pwl({points})")
    lines += [".ends legs", "xdriver vdd legs", control, ".end"]
    return "\n".join(lines) + "\n"


def stream_wave(delays, ramps, start_high=False):
    """Full swing ramps that cross 50% at each edge plus its delay."""
    level = VDD if start_high else 0.0
    points = [(0.0, level)]
    for edge, delay, ramp in zip(EDGES, delays, ramps):
        middle = edge + delay
        points += [(middle - ramp / 2, level), (middle + ramp / 2, VDD - level)]
        level = VDD - level
    return points


def run_measure(tmp_path, waves):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "check.sp").write_text(measure_deck(waves))
    result = subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    values = {}
    for line in result.stdout.splitlines():
        name, mark, value = line.strip().partition(" = ")
        if mark and name in ("skew_ps", "edge_ps"):
            values[name] = float(value)
    return values, result.stdout


def waves_with(late_stream, late_edge, slow_stream, slow_edge):
    """Streams 0.2 ps apart, one at 2 ps at one edge and one with a 25 ps ramp at another."""
    waves = {}
    for index, stream in enumerate(STREAMS):
        delays = [0.2e-12 * index] * 3
        ramps = [20e-12] * 3
        if stream == late_stream:
            delays[late_edge] = 2.0e-12
        if stream == slow_stream:
            ramps[slow_edge] = 25e-12
        waves[stream] = stream_wave(delays, ramps, start_high=index % 2 == 1)
    return waves


@pytest.mark.parametrize("late_stream, late_edge, slow_stream, slow_edge, skew",
                         [("main", 0, "postb", 2, 2.0), ("pre", 2, "pre", 0, 1.8)])
def test_known_skew_and_edge(tmp_path, late_stream, late_edge, slow_stream, slow_edge, skew):
    print(f"tap_buf: {late_stream} at 2 ps at edge {late_edge + 1} and a 25 ps ramp on "
          f"{slow_stream} at edge {slow_edge + 1} read {skew} ps of skew and a 20 ps edge")
    values, output = run_measure(tmp_path, waves_with(late_stream, late_edge, slow_stream, slow_edge))
    assert "FAIL" not in output
    assert values["skew_ps"] == pytest.approx(skew, abs=0.02)
    assert values["edge_ps"] == pytest.approx(20.0, abs=0.05)


def test_even_spread_reads_its_width(tmp_path):
    print("tap_buf: streams 0.2 ps apart read 1.0 ps of skew and a 16 ps edge")
    values, output = run_measure(tmp_path, waves_with(None, 0, None, 0))
    assert values["skew_ps"] == pytest.approx(1.0, abs=0.02)
    assert values["edge_ps"] == pytest.approx(16.0, abs=0.05)


def test_missing_edge_fails(tmp_path):
    print("tap_buf: a stream with no third edge prints FAIL and no figures")
    waves = waves_with(None, 0, None, 0)
    waves["mainb"] = waves["mainb"][:-2]
    values, output = run_measure(tmp_path, waves)
    assert "FAIL tap_buf: 1 streams missed an edge" in output
    assert values == {}
