"""FFE tap weights"""

import math
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import spice  # noqa: E402

LEGS = 24
PRE_CODES = range(0, 5)
POST_CODES = range(0, 8)
JOINT = (4, 7)
TERMINATION_OHM = 100.0
STREAM_SOURCE_OHM = 100
STATIC_OHM = 1000
STREAMS = ("pre", "preb", "main", "mainb", "post", "postb")

# Each state holds for WINDOW_S. Its level is read SAMPLE_BACK_S before the window ends and
# must agree within SETTLED_V with a second sample CHECK_S earlier.
WINDOW_S = 500e-12
EDGE_S = 15e-12
SAMPLE_BACK_S = 2e-12
CHECK_S = 40e-12
SETTLED_V = 10e-6
MAX_STEP_S = 5e-12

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


def levels_from_wave(instants, vdiff, window_s=WINDOW_S):
    """(steady, transition, peak) from the differential pad voltage, one window a state."""
    instants = np.asarray(instants, dtype=float)
    vdiff = np.asarray(vdiff, dtype=float)
    if instants.ndim != 1 or instants.shape != vdiff.shape or instants.size < 2:
        raise FfeError("the pad waveform and its time axis differ in shape")
    if not (np.all(np.isfinite(instants)) and np.all(np.isfinite(vdiff))):
        raise FfeError("the pad waveform holds a value that is not finite")
    levels = []
    for index, (state, *_) in enumerate(STATES):
        at = (index + 1) * window_s - SAMPLE_BACK_S
        if at - CHECK_S < instants[0] or at > instants[-1]:
            raise FfeError(f"the {state} sample at {at * 1e12:.1f} ps lies outside the run")
        late = float(np.interp(at, instants, vdiff))
        early = float(np.interp(at - CHECK_S, instants, vdiff))
        if abs(late - early) > SETTLED_V:
            raise FfeError(f"the {state} level moved by {1e6 * abs(late - early):.1f} uV in the "
                           f"last {CHECK_S * 1e12:.0f} ps of its window")
        levels.append(late)
    return tuple(levels)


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


def stream_levels(main, tap_pre, tap_post):
    return {"main": main, "mainb": 1 - main, "pre": tap_pre, "preb": 1 - tap_pre,
            "post": tap_post, "postb": 1 - tap_post}


def pwl(levels):
    """PWL holding levels[k] through window k, with EDGE_S ramps between them."""
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            start = index * WINDOW_S
            points += [(start, levels[index - 1]), (start + EDGE_S, levels[index])]
    return "pwl(" + " ".join(f"{instant * 1e12:.1f}p {level:.6g}" for instant, level in points) + ")"


def driver_ports():
    selects = [f"{kind}{leg}" for kind in ("sm", "sa", "sb") for leg in range(LEGS)]
    trims = [f"{kind}{bit}" for kind in ("tp", "tn") for bit in range(6)]
    return list(STREAMS) + selects + trims + ["txp", "txn", "supply", "0"]


def deck(env, name, pre, post, code_p, code_n):
    import group
    vdd = env["vdd"]
    lines = [f"* FFE tap levels, pre {pre} post {post}", f".include {env['header']}",
             f".include {env['netlist']}", group.grouped_leg("sst_leg_group"),
             group.grouped_driver(pre, post, "driver_grouped", "sst_leg_group")]

    # Driver, pads and termination. The supply node is not named vdd, because ngspice
    # replaces a node named like a parameter on an X line of over 100 tokens.
    lines.append("Vsupply supply 0 {vdd}")
    lines.append(group.wrap(driver_ports() + ["driver_grouped"], "Xdriver"))
    lines += ["Xpad_txp txp supply 0 pad", "Xpad_txn txn supply 0 pad",
              f"Rterm txp txn {TERMINATION_OHM:g}"]

    # Streams through their source resistance, one window a state
    for stream in STREAMS:
        levels = [vdd * stream_levels(*state[1:])[stream] for state in STATES]
        lines.append(f"V{stream} {stream}_source 0 {pwl(levels)}")
        lines.append(f"R{stream} {stream}_source {stream} {STREAM_SOURCE_OHM}")

    # Static selects and trims
    for pin, level in static_levels(pre, post, code_p, code_n).items():
        lines.append(f"R{pin} {pin} {'supply' if level else '0'} {STATIC_OHM}")

    # Settle each state from zero. ngspice's operating-point search does not converge on
    # every pair at ff_cold, so the levels are read at the end of a transient that starts
    # without one (uic). The step may grow to 5 ps, because only the settled level of each
    # window is read.
    stop = len(STATES) * WINDOW_S
    lines += [".options method=gear rshunt=1e9",
              f".tran 1p {stop * 1e12:.1f}p 0 {MAX_STEP_S * 1e12:g}p uic",
              ".control", "set numdgt=12", "run", "let vdiff = v(txp) - v(txn)",
              f"wrdata {name}.txt vdiff", ".endc", ".end"]
    return "\n".join(lines) + "\n", stop


# Measurement

def measure_levels(env, folder, code_p, code_n, pairs, log=log):
    """Settled levels of the given pairs at the given trims, and their CPU seconds."""
    folder = pathlib.Path(folder)
    levels, cpu = {}, 0.0
    for pre, post in pairs:
        name = f"levels_{pre}_{post}"
        text, stop = deck(env, name, pre, post, code_p, code_n)
        _, seconds = spice.run(folder, name, text, log=log)
        cpu += seconds
        instants, columns = spice.waves(folder, name, ["vdiff"], stop)
        levels[(pre, post)] = levels_from_wave(instants, columns["vdiff"])
        w_pre, w_main, w_post = weights(*levels[(pre, post)])
        steady, transition, peak = (1e3 * value for value in levels[(pre, post)])
        log(f"pre {pre} post {post}: steady {steady:.2f} mV, transition {transition:.2f} mV, "
            f"peak {peak:.2f} mV, weights pre {1e3 * w_pre:.2f} main {1e3 * w_main:.2f} post "
            f"{1e3 * w_post:.2f} mV, {seconds:.0f} CPU s")
    return levels, cpu


def tap_results(levels, cpu):
    """The seven figures from the levels of every pair."""
    missing = [pair for pair in codes() if pair not in levels]
    if missing:
        raise FfeError(f"no levels for pairs {missing}")
    results = figures(levels)
    results["swing_mv"] = 1e3 * levels[(0, 0)][2]
    results["levels"] = levels
    results["cpu_s"] = cpu
    return results

