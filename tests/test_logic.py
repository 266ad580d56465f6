"""Tests of the logic and reset bench parsers"""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import logic  # noqa: E402
import reset  # noqa: E402


def link_output(pairs=40, timeout=0, extra=""):
    lines = ["zcal_model: reference 300.0 ohm", "cmp_trim = 31", "trim_p = 30", "trim_n = 34",
             "zcal_timeout = 0", "pre = 1", "post = 3", "margin_mv = 190",
             f"train_timeout = {timeout}", "converged = 1"]
    lines += [f"trace {k // 8} {k % 8} {2 * k}" for k in range(pairs)]
    return "\n".join(lines) + "\n" + extra


def test_link_figures_and_trace():
    print("parsing a whole link run")
    figures = logic.parse_link(link_output())
    assert figures["trim_p"] == 30 and figures["trim_n"] == 34 and figures["cmp_trim"] == 31
    assert (figures["pre"], figures["post"], figures["margin_mv"]) == (1, 3, 190)
    assert len(figures["trace"]) == 40
    assert figures["trace"][11] == (1, 3, 22)


def test_link_calibration_only():
    print("parsing a calibration-only run")
    output = "cmp_trim = 32\ntrim_p = 32\ntrim_n = 32\nzcal_timeout = 1\n"
    figures = logic.parse_link(output)
    assert figures["zcal_timeout"] == 1 and figures["trace"] == []


def test_link_failure_line_raises():
    print("a FAIL line must raise")
    with pytest.raises(logic.LogicError):
        logic.parse_link(link_output(extra="FAIL link_run: training did not finish\n"))


def test_link_missing_figure_raises():
    print("a missing figure must raise")
    with pytest.raises(logic.LogicError):
        logic.parse_link(link_output().replace("trim_n = 34\n", ""))
    with pytest.raises(logic.LogicError):
        logic.parse_link(link_output().replace("converged = 1\n", ""))


def test_link_short_trace_raises():
    print("a trace without every pair must raise, unless training timed out")
    with pytest.raises(logic.LogicError):
        logic.parse_link(link_output(pairs=39))
    assert logic.parse_link(link_output(pairs=1, timeout=1))["train_timeout"] == 1


def test_reset_parse():
    print("parsing the reset test")
    assert reset.parse("samples = 717\nunknown_bits = 3\nchecked_bits = 158\n") == \
        {"samples": 717, "unknown_bits": 3, "checked_bits": 158}
    assert reset.parse("samples = 717\nchecked_bits = 158\n") is None
    assert reset.parse("samples = 717\nunknown_bits = x\nchecked_bits = 158\n") is None
