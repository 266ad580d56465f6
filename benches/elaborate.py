#!/usr/bin/env python3
"""Netlist elaboration check"""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import group  # noqa: E402

PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LEAVES = ["ckrx", "ckbuf", "ser2", "hr_latch", "hr_mux", "tap_buf", "sst_leg", "pad", "zcal_cmp"]
PARENTS = ["serializer", "ffe_mux", "driver", "tx_lane", "zcal"]
PROBLEM = re.compile(r"error|unknown subckt|could not find|no such", re.IGNORECASE)


def lane_ports():
    selects = [f"{kind}{leg}" for kind in ("sm", "sa", "sb") for leg in range(24)]
    trims = [f"{kind}{bit}" for kind in ("tp", "tn") for bit in range(6)]
    return ([f"b{bit}" for bit in range(8)] + ["ck2g", "ck4g", "ckp", "ckn", "iref"]
            + selects + trims + ["txp", "txn", "vddip", "0"])


def deck_text(grouped):
    lines = ["* Texra elaboration",
             f".include {PDK_ROOT}/asap7/models/ngspice/7nm_TT.pm",
             ".param vdd=0.7 res_scale=1.0 cap_scale=1.0 wire_scale=1.0",
             f".include {ROOT}/circuits/junction.inc"]
    for name in LEAVES + PARENTS:
        lines.append(f".include {ROOT}/circuits/{name}.sp")
    lines.append(f".include {ROOT}/channel/channel.sp")
    lines.append(f".include {grouped}")

    # Instantiate the top parents once
    lines.append("Vsupply vddip 0 0.7")
    lines.append("Xlane " + " ".join(lane_ports()) + " tx_lane")
    lines.append("Xchannel a1p a1n txp txn a2p a2n fa1p fa1n fvp fvn fa2p fa2n channel")

    # The lane's grouped driver at the largest pair, six legs
    lines.append("Xgrouped gpre gpreb gmain gmainb gpost gpostb " + " ".join(
        f"g{kind}{leg}" for kind in ("sm", "sa", "sb") for leg in range(24)) + " "
        + " ".join(f"g{kind}{bit}" for kind in ("tp", "tn") for bit in range(6))
        + " gtxp gtxn vddip 0 driver_grouped")
    calibration = (["zq", "cmp_clk"] + [f"cmp_trim{bit}" for bit in range(6)]
                   + ["cmp_sel0", "cmp_sel1", "rep_on0", "rep_on1", "rep_on2"]
                   + [f"rep_trim_{side}{bit}" for side in "pn" for bit in range(6)] + ["cmp_out"])
    lines.append("Xzcal " + " ".join(f"zcal_{pin}" for pin in calibration) + " vddip 0 zcal")
    lines += [".tran 1f 2f uic", ".control", "run", "echo elaborated", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    missing = [name for name in LEAVES + PARENTS
               if not (ROOT / "circuits" / f"{name}.sp").is_file()]
    if not (ROOT / "channel" / "channel.sp").is_file():
        missing.append("channel")
    if missing:
        print("FAIL missing circuit files: " + " ".join(missing))
        return 1

    work = ROOT / "build" / "elaborate"
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text(
        f"osdi {PDK_ROOT}/asap7/models/osdi/bsimcmg.osdi\nset num_threads=1\n")
    grouped = work / "driver_grouped.sp"
    grouped.write_text(group.grouped_leg("sst_leg_group") + "\n"
                       + group.grouped_driver(4, 7, name="driver_grouped"))
    (work / "elaborate.sp").write_text(deck_text(grouped))

    print("elaborate: parsing every leaf, parent, the grouped driver and the channel in ngspice")
    result = subprocess.run(["ngspice", "-b", "elaborate.sp"], cwd=work,
                            capture_output=True, text=True, timeout=300)
    output = result.stdout + result.stderr
    (work / "elaborate.out").write_text(output)
    problems = [line for line in output.splitlines() if PROBLEM.search(line)]
    if "elaborated" not in output:
        problems.append("the control block never ran")
    if result.returncode != 0 or problems:
        print(f"FAIL ngspice exit {result.returncode}")
        for line in problems[:20]:
            print("  " + line)
        return 1

    print("elaborate: every netlist elaborated")
    return 0


if __name__ == "__main__":
    sys.exit(main())
