#!/usr/bin/env python3
"""FFE tap weights"""

import math
import os
import pathlib
import re
import resource
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import spice  # noqa: E402

LEGS = 24
PRE_CODES = range(0, 5)
POST_CODES = range(0, 8)
JOINT = (4, 7)
REFERENCE_OHM = 300.0
TERMINATION_OHM = 100.0
STREAM_SOURCE_OHM = 100
STATIC_OHM = 1000
STREAMS = ("pre", "preb", "main", "mainb", "post", "postb")

# Stream levels (main, pre, post) of the three levels, main driving high. The pre legs
# carry the next bit inverted and the post legs the previous bit inverted, so a tap that
# agrees with main pulls against it.
STATES = (("steady", 1, 1, 1), ("transition", 1, 1, 0), ("peak", 1, 0, 0))


class FfeError(RuntimeError):
    pass


def log(message):
    print(f"ffe: {message}", flush=True)


# Arithmetic

def weights(steady, transition, peak):
    """Tap weights (w_pre, w_main, w_post) from the three differential levels."""
    levels = (steady, transition, peak)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in levels):
        raise FfeError(f"levels are not finite numbers: {levels}")
    return (peak - transition) / 2, (peak + steady) / 2, (transition - steady) / 2


def ratio_db(high, low):
    if not (math.isfinite(high) and math.isfinite(low)) or high <= 0 or low <= 0:
        raise FfeError(f"no ratio in dB from levels {high!r} and {low!r}")
    return 20 * math.log10(high / low)


def de_emphasis_db(w_pre, w_main, w_post):
    """Level after a transition over the steady level."""
    return ratio_db(w_main + w_post - w_pre, w_main - w_pre - w_post)


def preshoot_db(w_pre, w_main, w_post):
    """Peak over the level after a transition."""
    return ratio_db(w_main + w_pre + w_post, w_main + w_post - w_pre)


def codes():
    """Pairs measured: the pre axis, the post axis and the joint corner."""
    pairs = [(pre, 0) for pre in PRE_CODES] + [(0, post) for post in POST_CODES if post]
    return pairs + [JOINT]


def figures(levels):
    """The seven figures from levels[(pre, post)] = (steady, transition, peak)."""
    missing = [pair for pair in codes() if pair not in levels]
    if missing:
        raise FfeError(f"no levels for pairs {missing}")
    taps = {pair: weights(*levels[pair]) for pair in codes()}
    post_axis = [de_emphasis_db(*taps[(0, post)]) for post in POST_CODES]
    pre_axis = [preshoot_db(*taps[(pre, 0)]) for pre in PRE_CODES]

    # Each tap and its figure must rise at every step of its own code
    rising = all(high > low for low, high in zip(post_axis, post_axis[1:]))
    rising &= all(high > low for low, high in zip(pre_axis, pre_axis[1:]))
    rising &= all(taps[(0, post + 1)][2] > taps[(0, post)][2] for post in POST_CODES[:-1])
    rising &= all(taps[(pre + 1, 0)][0] > taps[(pre, 0)][0] for pre in PRE_CODES[:-1])

    # Code 0 is judged by the size of its change, because a negative figure would meet the
    # limit by its sign alone
    return {"post_max_db": post_axis[-1], "pre_max_db": pre_axis[-1],
            "joint_post_db": de_emphasis_db(*taps[JOINT]),
            "joint_pre_db": preshoot_db(*taps[JOINT]),
            "post_zero_db": abs(post_axis[0]), "pre_zero_db": abs(pre_axis[0]),
            "monotonic": int(rising)}


def parse_levels(output, pre, post):
    """(steady, transition, peak) of one pair from the deck's level and vdiff lines."""
    found, plots, name = {}, [], None
    for line in output.splitlines():
        words = line.split()
        if not words:
            continue

        # Level label, then the value on the next line
        if words[0] == "level":
            if name is not None or len(words) != 4:
                raise FfeError(f"garbled level line: {line!r}")
            name, plot = words[1], words[3]
            if words[2] != f"{pre}_{post}" or name not in {state for state, *_ in STATES}:
                raise FfeError(f"level line of another case: {line!r}")
            if name in found:
                raise FfeError(f"level {name} printed twice for pre {pre} post {post}")
            plots.append(plot)
        elif name is not None:
            if len(words) != 3 or words[:2] != ["vdiff", "="]:
                raise FfeError(f"no value after the {name} level: {line!r}")
            try:
                found[name] = spice.number(words[2], f"{name} level")
            except spice.SpiceError as exc:
                raise FfeError(str(exc)) from exc
            name = None
    if name is not None:
        raise FfeError(f"no value after the {name} level")
    missing = [state for state, *_ in STATES if state not in found]
    if missing:
        raise FfeError(f"no {' '.join(missing)} level for pre {pre} post {post}")

    # A failed operating point leaves the previous plot current
    if len(set(plots)) != len(plots):
        raise FfeError(f"operating points share a plot ({' '.join(plots)}), so one did not run")
    return tuple(found[state] for state, *_ in STATES)


# Deck

def static_levels(pre, post, code_p, code_n):
    levels = {}
    for leg in range(LEGS):
        kind = "sa" if leg < pre else "sb" if leg < pre + post else "sm"
        for select in ("sm", "sa", "sb"):
            levels[f"{select}{leg}"] = int(select == kind)
    for bit in range(6):
        levels[f"tp{bit}"] = (code_p >> bit) & 1
        levels[f"tn{bit}"] = (code_n >> bit) & 1
    return levels


def driver_ports():
    selects = [f"{kind}{leg}" for kind in ("sm", "sa", "sb") for leg in range(LEGS)]
    trims = [f"{kind}{bit}" for kind in ("tp", "tn") for bit in range(6)]
    return list(STREAMS) + selects + trims + ["txp", "txn", "supply", "0"]


def deck(env, pre, post, code_p, code_n):
    import group
    vdd = env["vdd"]
    lines = [f"* FFE levels, pre {pre} post {post}", f".include {env['header']}",
             f".include {env['netlist']}", group.grouped_leg("sst_leg_group"),
             group.grouped_driver(pre, post, "driver_grouped", "sst_leg_group")]

    # Driver, pads and termination. The supply node is not named vdd, because ngspice
    # replaces a node named like a parameter on an X line of over 100 tokens.
    lines.append("Vsupply supply 0 {vdd}")
    lines.append(group.wrap(driver_ports() + ["driver_grouped"], "Xdriver"))
    lines += ["Xpad_txp txp supply 0 pad", "Xpad_txn txn supply 0 pad",
              f"Rterm txp txn {TERMINATION_OHM:g}"]

    # Streams through their source resistance
    for stream in STREAMS:
        lines.append(f"V{stream} {stream}_source 0 dc 0")
        lines.append(f"R{stream} {stream}_source {stream} {STREAM_SOURCE_OHM}")

    # Static selects and trims
    for pin, level in static_levels(pre, post, code_p, code_n).items():
        lines.append(f"R{pin} {pin} {'supply' if level else '0'} {STATIC_OHM}")

    # One operating point a level. Direct Newton iteration from zero fails on these FinFET
    # chains, so gmin stepping starts at once. The default solver is kept because KLU meets
    # singular matrices on the devices' internal nodes while stepping.
    lines += [".options noopiter rshunt=1e9", ".control", "set numdgt=12"]
    for state, main, tap_pre, tap_post in STATES:
        stream_levels = {"main": main, "mainb": 1 - main, "pre": tap_pre, "preb": 1 - tap_pre,
                         "post": tap_post, "postb": 1 - tap_post}
        lines += [f"alter v{stream} dc = {vdd * level:.6g}"
                  for stream, level in stream_levels.items()]
        lines += ["op", "let vdiff = v(txp) - v(txn)",
                  f"echo level {state} {pre}_{post} $curplot", "print vdiff"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Trims

def module_file(name):
    return (ROOT / "benches" / f"{name}.py").is_file()


def netlist_cell(env, cell):
    text = pathlib.Path(env["netlist"]).read_text()
    return re.search(rf"(?im)^\s*\.subckt\s+{cell}\s", text) is not None


def trim_codes(env, folder):
    """Trim codes and where they came from."""
    folder = pathlib.Path(folder)
    calibration = module_file("zcal") and netlist_cell(env, "zcal_cmp")

    # Calibration of the logic on the model, which takes its replica tables from benches/zcal.py
    if calibration and module_file("model"):
        import model
        result = model.calibrate_and_train(env, folder / "model")
        source = "calibration of the logic on the model (model.calibrate_and_train)"
        if not result.get("converged"):
            source += ", which did not converge"
    elif calibration:
        import zcal
        tables = zcal.replica_tables(env, folder / "replicas")
        offsets = zcal.comparator_offsets(env, folder / "comparator")
        result = zcal.calibrate(tables, offsets, env["vdd"], REFERENCE_OHM)
        source = "calibration sequence stepped on the transistor replicas (zcal.calibrate)"
    else:
        import leg
        spice.spiceinit(folder / "leg")
        found = leg.find_codes(str(env["header"]), str(env["netlist"]), str(folder / "leg"))
        result = {"trim_p": found["code_p"], "trim_n": found["code_n"]}
        source = ("stand-in, DC search on one leg for 1200 ohm (leg.find_codes), because "
                  "calibration needs benches/zcal.py and the zcal_cmp cell in the netlist")
    trims = (result.get("trim_p"), result.get("trim_n"))
    if not all(isinstance(code, int) and 0 <= code < 64 for code in trims):
        raise FfeError(f"no usable trim codes from {source}: {trims}")
    return trims, source


# Bench

def run(env):
    folder = env["run_dir"]
    log(f"corner {env['corner']}, vdd {env['vdd']} V, temp {env['temp']} C, "
        f"res_scale {env['res_scale']}, cap_scale {env['cap_scale']}")
    (code_p, code_n), source = trim_codes(env, folder / "trims")
    log(f"trim_p {code_p} trim_n {code_n} from {source}")

    # Three operating points for every pair, grouped legs
    levels, cpu = {}, 0.0
    pairs = codes()
    for number, (pre, post) in enumerate(pairs, start=1):
        name = f"levels_{pre}_{post}"
        output, seconds = spice.run(folder / "levels", name, deck(env, pre, post, code_p, code_n),
                                    log=log)
        cpu += seconds
        levels[(pre, post)] = parse_levels(output, pre, post)
        w_pre, w_main, w_post = weights(*levels[(pre, post)])
        steady, transition, peak = (1e3 * value for value in levels[(pre, post)])
        log(f"pair {number} of {len(pairs)}, pre {pre} post {post}: steady {steady:.2f} mV, "
            f"transition {transition:.2f} mV, peak {peak:.2f} mV, weights pre "
            f"{1e3 * w_pre:.2f} main {1e3 * w_main:.2f} post {1e3 * w_post:.2f} mV, "
            f"{seconds:.0f} CPU s")

    results = figures(levels)
    for name in ("post_max_db", "pre_max_db", "joint_post_db", "joint_pre_db", "post_zero_db",
                 "pre_zero_db"):
        print(f"{name} = {results[name]:.4f}")
    print(f"monotonic = {results['monotonic']}")
    print(f"swing_mv = {1e3 * levels[(0, 0)][2]:.2f}")
    print(f"trim_p = {code_p}")
    print(f"trim_n = {code_n}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"{cpu:.0f} CPU s in the level decks")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


def main():
    # Drop an empty seed variable, which the corner reader would take for a number
    if not os.environ.get("SIGNOFF_SEED", "x").strip():
        del os.environ["SIGNOFF_SEED"]
    try:
        return run(spice.corner())
    except Exception as exc:
        print(f"FAIL ffe: {type(exc).__name__}: {exc}", flush=True)
        return 1


if __name__ == "__main__":
    sys.exit(main())
