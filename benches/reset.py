#!/usr/bin/env python3
"""Reset test of tx_ctrl in Icarus"""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = ["tx_pkg", "synchronizers", "gearbox", "prbs", "leg_map", "zcal_fsm", "ffe_train", "apb_regs", "tx_ctrl"]
FIGURES = ["samples", "unknown_bits", "checked_bits"]
RUN_LIMIT_S = 300


def log(message):
    print(f"reset: {message}", flush=True)


def parse(output):
    """Figures printed by the reset test, or None when one is missing."""
    figures = {}
    for line in output.splitlines():
        match = re.fullmatch(r"(\w+) = (\d+)", line.strip())
        if match and match.group(1) in FIGURES:
            figures[match.group(1)] = int(match.group(2))
    if any(name not in figures for name in FIGURES):
        return None
    return figures


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "reset")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    files = [ROOT / "rtl" / f"{name}.sv" for name in RTL] + [ROOT / "verif" / "reset_tb.sv"]

    # Compile
    log("compiling tx_ctrl and the reset test in Icarus")
    compile_run = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "reset.vvp"), "-s", "reset_tb"]
                                 + [str(path) for path in files], capture_output=True, text=True)
    (folder / "compile.log").write_text(compile_run.stdout + compile_run.stderr)
    if compile_run.returncode != 0:
        print(f"FAIL compile, see {folder / 'compile.log'}", flush=True)
        return 1

    # Simulate
    log("simulating")
    try:
        run = subprocess.run(["vvp", "-n", str(folder / "reset.vvp")], capture_output=True, text=True,
                             cwd=folder, timeout=RUN_LIMIT_S)
    except subprocess.TimeoutExpired:
        print(f"FAIL simulation ran past {RUN_LIMIT_S} s", flush=True)
        return 1
    (folder / "run.log").write_text(run.stdout + run.stderr)
    figures = parse(run.stdout)
    if run.returncode != 0 or figures is None:
        print(f"FAIL simulation gave no result, see {folder / 'run.log'}", flush=True)
        return 1
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
