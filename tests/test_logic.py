"""Tests of the logic and reset benches"""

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


# Provenance of the corner parameter files
TREE = "ab" * 32
OTHER = "cd" * 32
LINE = "# circuits, channel and characterisation sha256 "


def corner_copy(folder, line=None, name="model_tt.txt"):
    source = logic.corner_files()["tt"].read_text().splitlines()
    kept = [text for text in source if not text.startswith("# circuits")]
    if line is not None:
        kept.insert(1, line)
    path = folder / name
    path.write_text("\n".join(kept) + "\n")
    return path


def test_provenance_right_digest(tmp_path):
    print("a corner file with the tree's digest passes")
    logic.check_provenance(corner_copy(tmp_path, LINE + TREE), TREE)


def test_provenance_wrong_digest(tmp_path):
    print("a corner file with another digest fails, naming both digests and the make target")
    with pytest.raises(logic.LogicError) as caught:
        logic.check_provenance(corner_copy(tmp_path, LINE + OTHER), TREE)
    message = str(caught.value)
    assert OTHER in message and TREE in message and "make model-params" in message
    assert message.index(OTHER) < message.index(TREE)

    # Swap the two, so that neither can pass by being the tree's
    with pytest.raises(logic.LogicError) as caught:
        logic.check_provenance(corner_copy(tmp_path, LINE + TREE), OTHER)
    assert str(caught.value).index(TREE) < str(caught.value).index(OTHER)


def test_provenance_digest_of_circuits_alone(tmp_path):
    print("a corner file with the former digest of circuits/ alone fails and says so")
    with pytest.raises(logic.LogicError, match="circuits/ alone") as caught:
        logic.check_provenance(corner_copy(tmp_path, f"# circuits sha256 {TREE}"), TREE)
    assert "make model-params" in str(caught.value)


def test_provenance_missing_line(tmp_path):
    print("a corner file without the digest line fails")
    with pytest.raises(logic.LogicError, match="make model-params") as caught:
        logic.check_provenance(corner_copy(tmp_path), TREE)
    assert TREE in str(caught.value)


@pytest.mark.parametrize("line", [LINE + TREE[:-1], LINE + TREE.upper(), f"# circuits {TREE}",
                                  f"{LINE}{TREE} {TREE}", f"# circuits and channel sha256 {TREE}"])
def test_provenance_garbled_line(tmp_path, line):
    print(f"a corner file with a garbled line fails: {line!r}")
    with pytest.raises(logic.LogicError, match="garbled"):
        logic.check_provenance(corner_copy(tmp_path, line), TREE)


def test_provenance_missing_file(tmp_path):
    print("a missing corner file fails")
    with pytest.raises(logic.LogicError, match="no parameter file"):
        logic.check_provenance(tmp_path / "model_tt.txt", TREE)


def test_synthetic_files_are_not_checked():
    print("only the four corner files are checked")
    checked = set(logic.corner_files().values())
    assert len(checked) == 4
    assert logic.SYNTHETIC not in checked and logic.SKEWED not in checked


def fake_corners(folder, lines):
    return {corner: corner_copy(folder, line, f"model_{corner}.txt") for corner, line in lines.items()}


def test_stale_corner_files(tmp_path, monkeypatch):
    print("only the corner files that do not match are stale")
    files = fake_corners(tmp_path, {"tt": LINE + TREE, "ss_hot": LINE + OTHER,
                                    "ss_cold": None, "ff_cold": LINE + "garbled"})
    monkeypatch.setattr(logic, "corner_files", lambda: files)
    stale = logic.stale_corner_files(TREE)
    assert set(stale) == {files["ss_hot"], files["ss_cold"], files["ff_cold"]}


def run_main(tmp_path, monkeypatch, lines):
    files = fake_corners(tmp_path, lines)
    ran = []

    def fake_run_case(binary, folder, name, bench_case, params, plusargs):
        ran.append((name, binary))
        return True, f"PASS {name}", 0.5, False

    monkeypatch.setattr(logic, "corner_files", lambda: files)
    monkeypatch.setattr(logic.provenance, "source_digest", lambda: TREE)
    monkeypatch.setattr(logic, "build", lambda folder, top, sampler=None: f"binary {sampler}")
    monkeypatch.setattr(logic, "run_case", fake_run_case)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    return logic.main(), dict(ran)


def test_main_with_matching_corners(tmp_path, monkeypatch, capsys):
    print("every case runs when the corner files match the circuits")
    code, ran = run_main(tmp_path, monkeypatch, {corner: LINE + TREE for corner in logic.CORNERS})
    output = capsys.readouterr().out
    assert code == 0
    assert len(ran) == len(logic.cases()) == 31
    assert "failures = 0" in output and "FAIL" not in output


def test_main_with_a_stale_corner(tmp_path, monkeypatch, capsys):
    print("a stale corner file fails the bench and skips the cases that read it")
    lines = {corner: LINE + TREE for corner in logic.CORNERS}
    lines["ss_hot"] = LINE + OTHER
    code, ran = run_main(tmp_path, monkeypatch, lines)
    output = capsys.readouterr().out
    assert code == 1
    skipped = {"calibration_ss_hot", "calibration_1200_ohm_ss_hot", "calibration_75_ohm_ss_hot", "training_ss_hot"}
    assert not skipped & set(ran) and len(ran) == 31 - 4
    assert "failures = 4" in output and "cases = 31" in output
    provenance_lines = [line for line in output.splitlines() if line.startswith("FAIL provenance")]
    assert len(provenance_lines) == 1
    assert TREE in provenance_lines[0] and OTHER in provenance_lines[0]
    assert "make model-params" in provenance_lines[0]


# The silent sampler of the time-out case
def test_mute_case_builds_the_silent_sampler(tmp_path, monkeypatch):
    print("only the time-out case runs on the silent sampler")
    on_silent = [case[0] for case in logic.cases() if case[4] == logic.SILENT_SAMPLER]
    assert on_silent == ["training_mute"]
    assert all(case[4] is None for case in logic.cases() if case[0] != "training_mute")
    assert not any("mute" in argument for case in logic.cases() for argument in case[3])
    code, ran = run_main(tmp_path, monkeypatch, {corner: LINE + TREE for corner in logic.CORNERS})
    assert ran["training_mute"] == f"binary {logic.SILENT_SAMPLER}"
    assert ran["training_tie"] == "binary None"


def test_silent_sampler_sources():
    print("the silent build adds the bench sampler from verif/ and keeps the model")
    files = logic.sources("logic_tb", logic.SILENT_SAMPLER)
    assert logic.ROOT / "verif" / "silent_sampler.sv" in files
    assert logic.ROOT / "model" / "link_model.sv" in files
    assert logic.ROOT / "verif" / "silent_sampler.sv" not in logic.sources("logic_tb")
    with pytest.raises(logic.LogicError, match="missing source"):
        logic.sources("logic_tb", "no_such_sampler")


def test_model_carries_no_test_switch():
    print("no model file reads a plusarg that silences the sampler")
    for path in (logic.ROOT / "model").glob("*.sv"):
        assert "sampler_mute" not in path.read_text(), path.name
