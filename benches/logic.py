#!/usr/bin/env python3
"""Logic bench of tx_ctrl on the models, and the calibration and training run"""

import os
import pathlib
import re
import resource
import subprocess
import sys

import provenance

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = ["tx_pkg", "synchronizers", "gearbox", "prbs", "leg_map", "zcal_fsm", "ffe_train", "apb_regs", "tx_ctrl"]
MODEL = ["model_params", "link_calc", "zcal_model", "link_model"]
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
SYNTHETIC = ROOT / "tests" / "cases" / "model_synthetic_tt.txt"
SKEWED = ROOT / "tests" / "cases" / "logic_skewed_tt.txt"
SILENT_SAMPLER = "silent_sampler"

# The run on the model holds the calibration and training run and the model's evaluation top,
# so that a bench builds it once a corner
LINK_TOP = "link_sim"
TOP_PARTS = {LINK_TOP: ["verif/link_run.sv", "model/link_eval.sv"]}
LINK_FIGURES = ["cmp_trim", "trim_p", "trim_n", "zcal_timeout"]
TRAINING_FIGURES = ["pre", "post", "margin_mv", "train_timeout", "converged"]
PAIRS = 40
RUN_LIMIT_S = 900


class LogicError(RuntimeError):
    pass


def log(message):
    print(f"logic: {message}", flush=True)


def sources(top, sampler=None):
    files = [ROOT / "rtl" / f"{name}.sv" for name in RTL] + [ROOT / "model" / f"{name}.sv" for name in MODEL]
    if sampler:
        files.append(ROOT / "verif" / f"{sampler}.sv")
    files += [ROOT / path for path in TOP_PARTS.get(top, [])]
    files.append(ROOT / "verif" / f"{top}.sv")
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise LogicError("missing source " + " ".join(missing))
    return files


def build(folder, top, sampler=None):
    """Build one bench top in Verilator and return the binary.

    sampler names a module in verif/ that the build puts in place of the model's far-end sampler.
    """
    folder = pathlib.Path(folder).resolve()
    name = f"{top}_{sampler}" if sampler else top
    objects = folder / f"obj_{name}"
    defines = [f"-DFAR_END_SAMPLER={sampler}"] if sampler else []
    command = (["verilator", "--binary", "--timing", "--timescale", "1ps/1ps", "-j", "2",
                "-Wno-fatal", "-Wno-lint", "-Wno-style", f"-I{ROOT / 'verif'}", "--top-module", top]
               + defines + ["-Mdir", str(objects), "-o", top]
               + [str(path) for path in sources(top, sampler)])
    folder.mkdir(parents=True, exist_ok=True)
    log(f"building {name} in Verilator")

    # Keep the build's own messages in a log, since they name warnings that are not ours to judge
    with open(folder / f"build_{name}.log", "w") as build_log:
        result = subprocess.run(command, stdout=build_log, stderr=subprocess.STDOUT, cwd=folder,
                                env=dict(os.environ, TMPDIR="/tmp"))
    binary = objects / top
    if result.returncode != 0 or not binary.is_file():
        raise LogicError(f"Verilator build of {name} failed, see {folder / f'build_{name}.log'}")
    return binary


def simulate(binary, plusargs, log_path):
    """Run a bench binary and return its output and CPU seconds."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        result = subprocess.run([str(binary)] + list(plusargs), capture_output=True, text=True,
                                timeout=RUN_LIMIT_S)
    except subprocess.TimeoutExpired as exc:
        raise LogicError(f"{binary.name} ran past {RUN_LIMIT_S} s") from exc
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    output = result.stdout + result.stderr
    pathlib.Path(log_path).write_text(output)
    if result.returncode != 0:
        raise LogicError(f"{binary.name} exited with {result.returncode}, see {log_path}")
    return output, after.ru_utime - before.ru_utime


def build_link_run(folder):
    """Build the run on the model: calibration and training, and with +eval the evaluation top."""
    return build(folder, LINK_TOP)


def parse_link(output):
    """Figures and training trace from the output of a link run."""
    figures = {}
    trace = []
    for line in output.splitlines():
        if line.startswith("FAIL"):
            raise LogicError(line)
        match = re.fullmatch(r"(\w+) = (-?\d+)", line.strip())
        if match:
            figures[match.group(1)] = int(match.group(2))
            continue
        match = re.fullmatch(r"trace (\d+) (\d+) (-?\d+)", line.strip())
        if match:
            trace.append(tuple(int(value) for value in match.groups()))
    missing = [name for name in LINK_FIGURES if name not in figures]
    if missing:
        raise LogicError("link run printed no " + " ".join(missing))
    if "pre" in figures or trace:
        missing = [name for name in TRAINING_FIGURES if name not in figures]
        if missing:
            raise LogicError("link run printed no " + " ".join(missing))
        if not figures["train_timeout"] and len(trace) != PAIRS:
            raise LogicError(f"link run traced {len(trace)} pairs, not {PAIRS}")
    figures["trace"] = trace
    return figures


def run_link(binary, params, rref_ohm=300.0, extra=()):
    """Calibrate and train on one parameter file; return the figures and the trace as a dict.

    extra takes more plusargs, such as +calibrate_only.
    """
    binary = pathlib.Path(binary)
    params = pathlib.Path(params).resolve()
    if not params.is_file():
        raise LogicError(f"no parameter file {params}")
    plusargs = [f"+params={params}", f"+rref_ohm={rref_ohm:g}"] + list(extra)
    log_path = binary.parent.parent / f"link_run_{params.stem}_{rref_ohm:g}.log"
    output, cpu_s = simulate(binary, plusargs, log_path)
    figures = parse_link(output)
    figures["cpu_s"] = cpu_s
    return figures


def corner_files():
    return {corner: ROOT / "tests" / "cases" / f"model_{corner}.txt" for corner in CORNERS}


def check_provenance(path, tree_digest):
    """Raise unless a parameter file carries the source digest of the tree (provenance.py)."""
    path = pathlib.Path(path)
    try:
        carried = provenance.read_digest(path)
    except provenance.ProvenanceError as exc:
        raise LogicError(f"{exc}, while the tree gives sha256 {tree_digest}. "
                         f"Run make model-params to write it again.") from exc
    if carried != tree_digest:
        raise LogicError(f"{path.name} was written from other circuits, channel or characterisation. It "
                         f"carries sha256 {carried}, and the tree gives sha256 {tree_digest}. Run make "
                         f"model-params to write it again.")


def stale_corner_files(tree_digest):
    """Problems of the corner parameter files that do not match the tree's sources, by path."""
    # The synthetic and skewed files come from no simulation, so they carry no digest and stay out
    # of this check
    problems = {}
    for path in corner_files().values():
        try:
            check_provenance(path, tree_digest)
        except LogicError as exc:
            problems[path] = str(exc)
    return problems


def cases():
    """Every case as (name, bench case, parameter file, plusargs, sampler).

    sampler is None for the model's far-end sampler, or names the bench sampler built in its place.
    """
    listed = [(name, name, SYNTHETIC, [], None) for name in
              ["apb", "prbs7", "prbs15", "prbs31", "gearbox", "leg_map", "idle"]]
    listed.append(("calibration_synthetic", "calibration", SYNTHETIC, [], None))
    listed.append(("calibration_skewed", "calibration", SKEWED, [], None))
    for corner, path in corner_files().items():
        listed.append((f"calibration_{corner}", "calibration", path, [], None))
    for corner, path in [("synthetic", SYNTHETIC)] + list(corner_files().items()):
        listed.append((f"calibration_1200_ohm_{corner}", "calibration_timeout", path, ["+rref_ohm=1200"], None))
        listed.append((f"calibration_75_ohm_{corner}", "calibration_timeout", path, ["+rref_ohm=75"], None))
    listed.append(("training_synthetic", "training", SYNTHETIC, [], None))
    for corner, path in corner_files().items():
        listed.append((f"training_{corner}", "training", path, [], None))
    listed.append(("training_tie", "training_tie", SYNTHETIC, [], None))
    listed.append(("training_largest", "training_largest", SYNTHETIC, [], None))
    listed.append(("training_mute", "training_mute", SYNTHETIC, [], SILENT_SAMPLER))
    return listed


def run_case(binary, folder, name, bench_case, params, plusargs):
    """Run one case; return (passed, line, cpu_s, crashed)."""
    if not params.is_file():
        return False, f"FAIL {name} no parameter file {params.relative_to(ROOT)}", 0.0, False
    arguments = [f"+case={bench_case}", f"+params={params}"] + plusargs
    try:
        output, cpu_s = simulate(binary, arguments, folder / f"{name}.log")
    except LogicError as exc:
        return False, f"FAIL {name} {exc}", 0.0, True
    verdicts = [line for line in output.splitlines() if line.startswith(("PASS ", "FAIL "))]
    if not verdicts:
        return False, f"FAIL {name} printed no verdict, see {folder / f'{name}.log'}", cpu_s, True
    failures = [line.split(" ", 2)[-1] for line in verdicts if line.startswith("FAIL ")]
    if failures:
        return False, f"FAIL {name} " + "; ".join(failures), cpu_s, False
    figures = verdicts[0].split(" ", 2)[2] if len(verdicts[0].split(" ", 2)) > 2 else ""
    return True, f"PASS {name} {figures} params={params.stem} cpu_s={cpu_s:.1f}", cpu_s, False


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # Check that the corner files come from the circuits, channel and characterisation in the tree
    try:
        tree_digest = provenance.source_digest()
    except provenance.ProvenanceError as exc:
        print(f"FAIL provenance {exc}", flush=True)
        return 1
    log(f"circuits, channel and characterisation sha256 {tree_digest}")
    stale = stale_corner_files(tree_digest)
    for problem in stale.values():
        print(f"FAIL provenance {problem}", flush=True)

    # Build the bench with the model's sampler and with each bench sampler that a case names
    listed = cases()
    binaries = {}
    try:
        for sampler in dict.fromkeys(case[4] for case in listed):
            binaries[sampler] = build(folder, "logic_tb", sampler)
    except LogicError as exc:
        print(f"FAIL build {exc}", flush=True)
        return 1

    # Run every case
    failures = 0
    crashed = 0
    total_cpu_s = 0.0
    for name, bench_case, params, plusargs, sampler in listed:
        if params in stale:
            print(f"FAIL {name} not run, {params.name} does not match the tree's sources", flush=True)
            failures += 1
            continue
        log(f"running {name}" + (f" with {sampler}" if sampler else ""))
        passed, line, cpu_s, broke = run_case(binaries[sampler], folder, name, bench_case, params, plusargs)
        print(line, flush=True)
        failures += not passed
        crashed += broke
        total_cpu_s += cpu_s

    print(f"failures = {failures}")
    print(f"cases = {len(listed)}")
    print(f"cpu_s = {total_cpu_s:.1f}")
    return 1 if crashed or stale else 0


if __name__ == "__main__":
    sys.exit(main())
