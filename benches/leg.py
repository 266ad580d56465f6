# Leg trim search

import math
import os
import re
import subprocess
import sys

CODES = 64
TARGET_OHM = 1200.0
FREQUENCY_HZ = 8e9
HOLD_S = 200e-12
EDGE_S = 5e-12
SETTLE_S = 40e-12
SETTLE_LIMIT = 1e-3
BRANCHES = ["_base"] + [str(k) for k in range(6)]


class LegError(Exception):
    pass


def read_vdd(header_path):
    with open(header_path) as handle:
        text = handle.read()
    found = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", text, re.MULTILINE)
    if not found:
        raise LegError(f"no .param vdd in {header_path}")
    return float(found.group(1))


def trim_levels(code, vdd):
    return [vdd if code >> k & 1 else 0.0 for k in range(6)]


def trim_wave(k, vdd):
    points = [(0.0, trim_levels(0, vdd)[k])]
    for code in range(1, CODES):
        before = trim_levels(code - 1, vdd)[k]
        after = trim_levels(code, vdd)[k]
        if before != after:
            points += [(code * HOLD_S, before), (code * HOLD_S + EDGE_S, after)]
    return "pwl(" + " ".join(f"{time:.6g} {level:.6g}" for time, level in points) + ")"


def leg_deck(header_path, netlist_path, vdd, trims, control):
    # Hold each pad at the operating point of a main leg, VDD/4 across the path
    pins = " ".join(f"tp{k}" for k in range(6)) + " " + " ".join(f"tn{k}" for k in range(6))
    lines = [
        "Leg trim sweep",
        f".include {header_path}",
        f".include {netlist_path}",
        "vsupply vdd 0 {vdd}",
        "vhigh high 0 {vdd}",
        "xup high 0 0 high 0 0 " + pins + " pad_up vdd 0 sst_leg",
        "xdown 0 0 0 high 0 0 " + pins + " pad_down vdd 0 sst_leg",
        "vpad_up pad_up 0 dc {0.75*vdd} ac 1",
        "vpad_down pad_down 0 dc {0.25*vdd} ac 1",
    ]
    for k in range(6):
        lines.append(f"vtp{k} tp{k} 0 {trims[k]}")
        lines.append(f"vtn{k} tn{k} 0 {trims[k + 6]}")

    # Tie every node to ground through 10 Gohm, so the operating point converges at -40 C
    # where the stack nodes between two off devices are otherwise left floating. Gear
    # integration, because trapezoidal ringing moves the sampled currents by 0.1%.
    lines.append(".options noopiter rshunt=1e10 method=gear")
    lines += [".control"] + control + ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def sweep_control():
    """Step the trim codes in time, one code every HOLD_S, and sample each path's current."""
    lines = [f"tran 1p {CODES * HOLD_S:.6g} 0 20p"]
    for code in range(CODES):
        end = (code + 1) * HOLD_S - 1e-12
        for name, probe, sign in (("up", "i(vpad_up)", ""), ("down", "i(vpad_down)", "-")):
            for label, time in (("amp", end), ("early", end - SETTLE_S)):
                lines += [f"let {name}_{label} = 0",
                          f"meas tran {name}_{label} find {probe} at={time:.6g}",
                          f"let {name}_{label} = {sign}{name}_{label}"]
        lines.append(f"echo row {code} $&up_amp $&down_amp $&up_early $&down_early")

    # Compare each switch drop with its branch drop at full code
    end = CODES * HOLD_S - 1e-12
    for branch in BRANCHES:
        for name, node in (("mid_up_level", f"xup.mid_p{branch}"),
                           ("mid_down_level", f"xdown.mid_n{branch}"),
                           ("pad_up_level", "pad_up"), ("pad_down_level", "pad_down"),
                           ("rail_level", "vdd")):
            lines += [f"let {name} = -1", f"meas tran {name} find v({node}) at={end:.6g}"]
        lines += ["let share_up = (rail_level - mid_up_level) / (rail_level - pad_up_level)",
                  "let share_down = mid_down_level / pad_down_level",
                  f"echo share {branch} $&share_up $&share_down"]
    return lines


def capacitance_control():
    return [
        "op",
        f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}",
        f"let cap_up = -imag(i(vpad_up)) / (2 * pi * {FREQUENCY_HZ:g})",
        f"let cap_down = -imag(i(vpad_down)) / (2 * pi * {FREQUENCY_HZ:g})",
        "echo padcap $&cap_up $&cap_down",
    ]


def run_ngspice(deck, run_dir, name):
    os.makedirs(run_dir, exist_ok=True)
    deck_path = os.path.join(run_dir, name + ".sp")
    log_path = os.path.join(run_dir, name + ".log")
    with open(deck_path, "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", deck_path], cwd=run_dir,
                            capture_output=True, text=True)
    with open(log_path, "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LegError(f"ngspice exited with {result.returncode}, see {log_path}")
    return result.stdout


def parse_number(token, what):
    try:
        value = float(token)
    except ValueError:
        raise LegError(f"garbled {what}: {token!r}")
    if not math.isfinite(value):
        raise LegError(f"non-finite {what}: {token!r}")
    return value


def parse_sweep(text, vdd):
    """Path resistance in ohm for each code, pull-up and pull-down."""
    up = [None] * CODES
    down = [None] * CODES
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "row":
            continue
        if len(fields) != 6:
            raise LegError(f"garbled row: {line!r}")
        code = int(parse_number(fields[1], "code"))
        if not 0 <= code < CODES:
            raise LegError(f"code out of range: {line!r}")
        for table, token, early in ((up, fields[2], fields[4]), (down, fields[3], fields[5])):
            current = parse_number(token, "current")
            if current <= 0:
                raise LegError(f"path does not conduct at code {code}: {line!r}")
            if abs(parse_number(early, "current") - current) > SETTLE_LIMIT * current:
                raise LegError(f"path current not settled at code {code}: {line!r}")
            table[code] = 0.25 * vdd / current
    missing = [code for code in range(CODES) if up[code] is None or down[code] is None]
    if missing:
        raise LegError(f"no result for codes {missing[:8]}")
    return {"up": up, "down": down}


def parse_shares(text):
    shares = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "share":
            continue
        if len(fields) != 4:
            raise LegError(f"garbled share line: {line!r}")
        shares["p" + fields[1]] = parse_number(fields[2], "share")
        shares["n" + fields[1]] = parse_number(fields[3], "share")
    expected = {side + branch for side in "pn" for branch in BRANCHES}
    if set(shares) != expected:
        raise LegError(f"switch shares missing for {sorted(expected - set(shares))}")
    for name, share in shares.items():
        if not 0 < share < 1:
            raise LegError(f"switch share of {name} is {share}, outside 0 to 1")
    return shares


def nearest_code(resistances, target=TARGET_OHM):
    """Code whose path resistance is closest to the target (the lower code on a tie)."""
    return min(range(len(resistances)), key=lambda code: (abs(resistances[code] - target), code))


def analyse(table, target=TARGET_OHM):
    """Codes, margins, largest step and monotonicity from a resistance table."""
    figures = {}
    steps = []
    monotonic = True
    for side, name in (("up", "code_p"), ("down", "code_n")):
        resistances = table[side]
        if len(resistances) != CODES:
            raise LegError(f"{side} table has {len(resistances)} codes, not {CODES}")
        for value in resistances:
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise LegError(f"bad resistance in {side} table: {value!r}")
        figures[name] = nearest_code(resistances, target)
        conductances = [1.0 / value for value in resistances]
        for low, high in zip(conductances, conductances[1:]):
            steps.append((high - low) * target * 100.0)
            if high <= low:
                monotonic = False
    figures["margin_codes"] = min(min(figures[name], CODES - 1 - figures[name])
                                  for name in ("code_p", "code_n"))
    figures["step_max_pct"] = max(steps)
    figures["monotonic"] = 1 if monotonic else 0
    return figures


def find_codes(header_path, netlist_path, run_dir):
    """Sweep both paths over every trim code and pick the codes nearest 1200 ohm."""
    vdd = read_vdd(header_path)
    trims = [trim_wave(k, vdd) for k in range(6)] * 2
    text = run_ngspice(leg_deck(header_path, netlist_path, vdd, trims, sweep_control()),
                       run_dir, "leg_sweep")
    table = parse_sweep(text, vdd)
    figures = analyse(table)
    shares = parse_shares(text)
    figures["switch_share_pct"] = 100.0 * max(shares.values())
    figures["resistance_p_ohm"] = table["up"][figures["code_p"]]
    figures["resistance_n_ohm"] = table["down"][figures["code_n"]]
    figures["table"] = table
    return figures


def pad_capacitance(header_path, netlist_path, run_dir, code_p, code_n):
    """Pad-side capacitance of one leg at 8 GHz, driving high and driving low, in farad."""
    vdd = read_vdd(header_path)
    trims = ([f"dc {level:.6g}" for level in trim_levels(code_p, vdd)]
             + [f"dc {level:.6g}" for level in trim_levels(code_n, vdd)])
    text = run_ngspice(leg_deck(header_path, netlist_path, vdd, trims, capacitance_control()),
                       run_dir, "leg_padcap")
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] == "padcap":
            if len(fields) != 3:
                raise LegError(f"garbled pad capacitance line: {line!r}")
            values = (parse_number(fields[1], "capacitance"), parse_number(fields[2], "capacitance"))
            if min(values) <= 0:
                raise LegError(f"pad capacitance is not positive: {line!r}")
            return values
    raise LegError("no pad capacitance result")


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        run_dir = os.environ["SIGNOFF_DIR"]
    except KeyError as missing:
        print(f"FAIL leg: environment variable {missing} is not set")
        return 1
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    try:
        print(f"leg: sweeping 64 trim codes at {corner}", flush=True)
        figures = find_codes(header, netlist, run_dir)
        print("leg: measuring the pad-side capacitance at the chosen codes", flush=True)
        cap_up, cap_down = pad_capacitance(header, netlist, run_dir,
                                           figures["code_p"], figures["code_n"])
    except LegError as failure:
        print(f"FAIL leg: {failure}")
        return 1

    for name in ("code_p", "code_n", "margin_codes", "monotonic"):
        print(f"{name} = {figures[name]}")
    print(f"step_max_pct = {figures['step_max_pct']:.3f}")
    print(f"switch_share_pct = {figures['switch_share_pct']:.2f}")
    print(f"resistance_p_ohm = {figures['resistance_p_ohm']:.1f}")
    print(f"resistance_n_ohm = {figures['resistance_n_ohm']:.1f}")
    print(f"pad_cap_ff = {1e15 * max(cap_up, cap_down):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
