#!/usr/bin/env python3
"""Driver output impedance"""

import concurrent.futures
import pathlib
import re
import resource
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
import spice  # noqa: E402
import steps  # noqa: E402
import zcal  # noqa: E402
from spice import pwl, wrap  # noqa: E402

LEGS = 24
TARGET_OHM = 50.0
REFERENCE_OHM = 300.0
STEP_V = 5e-3
TERMINATION_OHM = 100.0
STREAM_SOURCE_OHM = 100
STATIC_OHM = 1000
PADS = ("txp", "txn")
STREAMS = ("pre", "preb", "main", "mainb", "post", "postb")
LARGEST_PAIR = (4, 7)
SEEDS = (1, 2, 3, 4, 5, 6, 7, 8)
SIGMA_V = 0.015

# Window timing. A state holds for SETTLE_S before its first sample, and each 5 mV step
# holds for HOLD_S. Samples are taken just before a window or step ends and checked
# against a second sample CHECK_S earlier.
EDGE_S = 15e-12
STEP_EDGE_S = 5e-12
SETTLE_S = 500e-12
HOLD_S = 150e-12
CHECK_S = 40e-12
SAMPLE_BACK_S = 2e-12
# At 10 ps one mismatch seed of the 48-leg driver at tt stopped on a time step too small
# 11 ps after the main stream's edge, and ran clean at 8, 7 and 5 ps with the same currents
MAX_STEP_S = 8e-12
VOLTAGE_SETTLED_V = 50e-6
CURRENT_SETTLED = 2e-3

# Driving high or low, with pre and post agreeing with main (the steady level, where the
# borrowed legs pull against main) or opposing it (a transition, where all 24 legs pull
# one way)
STATES = (("high_steady", 1, True), ("high_transition", 1, False),
          ("low_steady", 0, True), ("low_transition", 0, False))
DESCRIPTIONS = {
    "high_steady": "driving high, pre and post agree with main, borrowed legs pull against it",
    "high_transition": "driving high, pre and post oppose main, all 24 legs pull one way",
    "low_steady": "driving low, pre and post agree with main, borrowed legs pull against it",
    "low_transition": "driving low, pre and post oppose main, all 24 legs pull one way",
}


class ZoutError(RuntimeError):
    pass


def log(message):
    spice.say(f"zout: {message}")


def seed_log(seed):
    return lambda message: log(f"seed {seed}: {message}")


# Measurement

def impedance(step_v, base_a, stepped_a):
    """Step over the change in the current that the holding source drives into the pad."""
    values = (step_v, base_a, stepped_a)
    if not all(isinstance(value, (int, float)) and np.isfinite(value) for value in values):
        raise ZoutError(f"impedance from a value that is not a finite number: {values}")
    if step_v <= 0:
        raise ZoutError(f"step of {step_v} V is not positive")
    delta = stepped_a - base_a
    if delta <= 0:
        raise ZoutError(f"pad current moved by {delta:.4g} A for a {step_v * 1e3:g} mV step, "
                        "so the pad does not load the source")
    return step_v / delta


def worst(values, target=TARGET_OHM):
    """Label and value of the impedance furthest from the target."""
    if not values:
        raise ZoutError("no impedance to judge")
    return max(values.items(), key=lambda item: abs(item[1] - target))


def settled(instants, values, at, limit, what):
    """Waveform value at a sample time, failing when it still moves."""
    if at - CHECK_S < instants[0] or at > instants[-1]:
        raise ZoutError(f"{what}: sample at {at * 1e12:.1f} ps lies outside the run")
    end = float(np.interp(at, instants, values))
    early = float(np.interp(at - CHECK_S, instants, values))
    if abs(end - early) > limit:
        raise ZoutError(f"{what} moved by {abs(end - early):.3g} in the last "
                        f"{CHECK_S * 1e12:.0f} ps before {at * 1e12:.1f} ps")
    return end


def ramp_points(segments, edge_s):
    """Points of a level taking each (start, value) in turn, ramping over edge_s from start."""
    # Key on whole femtoseconds, so a step that ends with its window merges with the next start
    merged = {}
    for start, value in segments:
        merged[round(start * 1e15)] = value
    times = sorted(merged)
    points = [(0.0, merged[times[0]])]
    for before, start in zip(times, times[1:]):
        if merged[start] != merged[before]:
            points += [(start * 1e-15, merged[before]), (start * 1e-15 + edge_s, merged[start])]
    return points


def window_levels(levels, window_s):
    """Points holding levels[k] through window k."""
    return ramp_points([(k * window_s, level) for k, level in enumerate(levels)], EDGE_S)


def hold_points(base, window_s, step_start, step_stop):
    """Points holding base[k] through window k, raised by STEP_V from step_start to step_stop."""
    segments = []
    for k, level in enumerate(base):
        start = k * window_s
        segments += [(start, level), (start + step_start, level + STEP_V),
                     (start + step_stop, level)]
    return ramp_points(segments, STEP_EDGE_S)


def transient(name, stop, vectors):
    """Quasi-static transient from zero with the named vectors written out."""
    lines = [".options klu method=gear rshunt=1e9",
             f".tran 1p {stop * 1e12:.4f}p 0 {MAX_STEP_S * 1e12:g}p uic",
             ".control", "run"]
    lines += [f"let {label} = {expression}" for label, expression in vectors]
    lines += [f"wrdata {name}.txt {' '.join(label for label, _ in vectors)}", ".endc", ".end"]
    return lines


def terminated_points(folder, name, preamble, dut, count, log=log):
    """Pad voltages of each window with the pads terminated by 100 ohm differential."""
    stop = count * SETTLE_S
    lines = preamble + dut(SETTLE_S) + [f"Rterm txp txn {TERMINATION_OHM:g}"]
    lines += transient(name, stop, [("vtxp", "v(txp)"), ("vtxn", "v(txn)")])
    _, cpu = spice.run(folder, name, "\n".join(lines) + "\n", log=log)
    instants, columns = spice.waves(folder, name, ["vtxp", "vtxn"], stop)
    points = []
    for k in range(count):
        at = (k + 1) * SETTLE_S - SAMPLE_BACK_S
        points.append({pad: settled(instants, columns["v" + pad], at, VOLTAGE_SETTLED_V,
                                    f"terminated {pad} in window {k}") for pad in PADS})
    return points, cpu


def held_impedances(folder, name, preamble, dut, points, log=log):
    """Hold each pad at its terminated voltage, step it by 5 mV in turn and divide."""
    count = len(points)
    window = SETTLE_S + 2 * HOLD_S
    stop = count * window
    steps = {"txp": (SETTLE_S, SETTLE_S + HOLD_S), "txn": (SETTLE_S + HOLD_S, window)}
    lines = preamble + dut(window)
    for pad in PADS:
        base = [point[pad] for point in points]
        lines.append(f"Vhold_{pad} {pad} 0 " + pwl(hold_points(base, window, *steps[pad])))
    lines += transient(name, stop, [("itxp", "-i(vhold_txp)"), ("itxn", "-i(vhold_txn)")])
    _, cpu = spice.run(folder, name, "\n".join(lines) + "\n", log=log)
    instants, columns = spice.waves(folder, name, ["itxp", "itxn"], stop)

    # Take the base current before the first step and the stepped one at the end of each pad's step
    limit = CURRENT_SETTLED * STEP_V / TARGET_OHM
    results = []
    for k in range(count):
        start = k * window
        result = {}
        for pad in PADS:
            current = columns["i" + pad]
            base = settled(instants, current, start + SETTLE_S - SAMPLE_BACK_S, limit,
                           f"{pad} base current in window {k}")
            stepped = settled(instants, current, start + steps[pad][1] - SAMPLE_BACK_S, limit,
                              f"{pad} stepped current in window {k}")
            result[pad] = impedance(STEP_V, base, stepped)
        results.append(result)
    return results, cpu


def measure(folder, name, preamble, dut, count, log=log):
    """Terminated point, then the held step, in count windows of a network with txp and txn."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    points, cpu_terminated = terminated_points(folder, f"{name}_terminated", preamble, dut,
                                               count, log)
    for pad in PADS:
        log(f"{name}: terminated {pad} at " + ", ".join(f"{point[pad]:.4f}" for point in points)
            + " V")
    ohms, cpu_held = held_impedances(folder, f"{name}_held", preamble, dut, points, log)
    return [{pad: {"volts": point[pad], "ohm": ohm[pad]} for pad in PADS}
            for point, ohm in zip(points, ohms)], cpu_terminated + cpu_held


# Driver deck

def stream_levels(main, agree):
    tap = main if agree else 1 - main
    return {"main": main, "mainb": 1 - main, "pre": tap, "preb": 1 - tap,
            "post": tap, "postb": 1 - tap}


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


def driver_dut(vdd, driver_name, pre, post, code_p, code_n, states=STATES):
    """Deck lines of the driver and pads in each state, one window a state."""
    statics = static_levels(pre, post, code_p, code_n)

    def lines(window_s):
        # Name the supply apart from the vdd parameter
        out = ["Vsupply supply 0 {vdd}"]

        # Drive the streams through their source resistance
        for stream in STREAMS:
            levels = [vdd * stream_levels(main, agree)[stream] for _, main, agree in states]
            out.append(f"V{stream} {stream}_source 0 " + pwl(window_levels(levels, window_s)))
            out.append(f"R{stream} {stream}_source {stream} {STREAM_SOURCE_OHM}")

        # Tie the selects and trims to the rails
        for pin, level in statics.items():
            out.append(f"R{pin} {pin} {'supply' if level else '0'} {STATIC_OHM}")

        out.append(wrap(driver_ports() + [driver_name], "Xdriver"))
        out += ["Xpad_txp txp supply 0 pad", "Xpad_txn txn supply 0 pad"]
        return out
    return lines


def grouped_preamble(env, title, pre, post):
    import group
    return [f"* {title}", f".include {env['header']}", f".include {env['netlist']}",
            group.grouped_leg("sst_leg_group"),
            group.grouped_driver(pre, post, "driver_grouped", "sst_leg_group")]


def subcircuits(text):
    """Body lines of each subcircuit in a netlist, continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    found, name = {}, None
    for line in joined:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            name = words[1]
            found[name] = [line]
        elif words[0].lower() == ".ends":
            if name is None:
                raise ZoutError(".ends without .subckt in the netlist")
            found[name].append(line)
            name = None
        elif name is not None:
            found[name].append(line)
    return found


def mismatched_copy(lines, name, generator):
    """Copy of a subcircuit named name with a drawn delvtrand on every FinFET."""
    out, devices = [], 0
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            out.append(" ".join([".subckt", name] + words[2:]))
        elif words[0].lower() == ".ends":
            out.append(f".ends {name}")
        elif words[0][0].upper() == "N":
            body, mark, comment = line.partition(";")
            if re.search(r"(?i)\bdelvtrand\s*=", body):
                raise ZoutError(f"{words[0]} already sets delvtrand")
            shift = generator.normal(0.0, SIGMA_V)
            out.append(f"{body.rstrip()} delvtrand={shift:.6f}" + (f" ;{comment}" if mark else ""))
            devices += 1
        else:
            out.append(line)
    return out, devices


def mismatched_driver(netlist_text, driver_text, seed, name):
    """Full 48-leg driver whose every leg and buffer is its own cell copy with drawn offsets."""
    cells = subcircuits(netlist_text)
    parents = subcircuits(driver_text)
    for needed, source in (("sst_leg", cells), ("tap_buf", cells), ("driver", parents)):
        if needed not in source:
            raise ZoutError(f"no subcircuit {needed} to copy")
    generator = np.random.default_rng(seed)
    copies, lines, devices = [], [], 0
    for line in parents["driver"]:
        words = line.split()
        if words[0].lower() == ".subckt":
            lines.append(wrap(words[2:], f".subckt {name}"))
        elif words[0].lower() == ".ends":
            lines.append(f".ends {name}")
        elif words[0][0].lower() == "x" and words[-1] in ("sst_leg", "tap_buf"):
            copy = f"{words[0][1:]}_seed{seed}"
            body, count = mismatched_copy(cells[words[-1]], copy, generator)
            copies += body
            devices += count
            lines.append(" ".join(words[:-1] + [copy]))
        else:
            lines.append(line)
    return "\n".join(copies + lines) + "\n", devices


# Codes

def replica_trims(env, folder, mismatch=None, log=log):
    """Trims from the calibration sequence stepped on the transistor replicas and comparator."""
    folder = pathlib.Path(folder)
    tables = zcal.replica_tables(env, folder / "replicas", mismatch=mismatch, log=log)
    offsets = zcal.comparator_offsets(env, folder / "comparator", mismatch=mismatch, log=log)
    result = zcal.calibrate(tables, offsets, env["vdd"], REFERENCE_OHM)
    if result.get("timeout"):
        raise ZoutError(f"calibration timed out in its {result.get('timeout_step')} step")
    trims = {key: result.get(key) for key in ("cmp_trim", "trim_p", "trim_n")}
    if not all(isinstance(value, int) and 0 <= value < 64 for value in trims.values()):
        raise ZoutError(f"zcal.calibrate returned no usable codes: {trims}")
    return trims


# Benches

def driver_measure(env, folder, name, pre, post, code_p, code_n, log=log):
    preamble = grouped_preamble(env, f"Driver output impedance, pre {pre} post {post}", pre, post)
    dut = driver_dut(env["vdd"], "driver_grouped", pre, post, code_p, code_n)
    return measure(folder, name, preamble, dut, len(STATES), log)


def report(results, label, figure, values):
    for (state, _, _), result in zip(STATES, results):
        for pad in PADS:
            ohm = result[pad]["ohm"]
            log(f"{label}{pad} {state}: {ohm:.2f} ohm at {result[pad]['volts']:.4f} V "
                f"({DESCRIPTIONS[state]})")
            print(f"{figure} = {ohm:.3f}", flush=True)
            values[f"{label}{pad} {state}"] = ohm


def seed_trims(env, folder, seed):
    """Trims from calibration on the seed's own replicas and comparator, and its CPU seconds."""
    started = zcal.charged_cpu()
    trims = replica_trims(env, folder, mismatch=seed, log=seed_log(seed))
    cpu = zcal.charged_cpu() - started
    log(f"seed {seed}: cmp_trim {trims['cmp_trim']} trim_p {trims['trim_p']} "
        f"trim_n {trims['trim_n']} from the calibration sequence on the seed's replicas "
        f"and comparator (zcal.calibrate), {cpu:.0f} CPU s")
    return trims, cpu


def seed_impedance(env, folder, seed, pre, post, trims):
    """Output impedance of the whole mismatched driver at the seed's trims, and its CPU seconds."""
    driver_text = (ROOT / "circuits" / "driver.sp").read_text()
    netlist_text = pathlib.Path(env["netlist"]).read_text()
    name = f"driver_seed{seed}"
    text, devices = mismatched_driver(netlist_text, driver_text, seed, name)
    log(f"seed {seed}: {devices} FinFETs of the driver with their own threshold offsets")
    preamble = [f"* Driver output impedance with mismatch, seed {seed}",
                f".include {env['header']}", f".include {env['netlist']}", text]
    dut = driver_dut(env["vdd"], name, pre, post, trims["trim_p"], trims["trim_n"])
    results, cpu = measure(folder, f"seed{seed}", preamble, dut, len(STATES), log)
    log(f"seed {seed}: output impedance runs, {cpu:.0f} CPU s")
    return results, cpu


def seed_list(words):
    """Seeds named after --seeds as a comma list, or every seed when there is no option."""
    if not words:
        return SEEDS
    if len(words) != 2 or words[0] != "--seeds":
        raise ZoutError(f"unknown options {' '.join(words)!r}, expected --seeds N,N,...")
    try:
        chosen = tuple(int(word) for word in words[1].split(","))
    except ValueError as exc:
        raise ZoutError(f"garbled seed list {words[1]!r}") from exc
    if not chosen or len(set(chosen)) != len(chosen) or not set(chosen) <= set(SEEDS):
        raise ZoutError(f"seed list {words[1]!r} must name distinct seeds of {SEEDS}")
    return chosen


def train_apart(env, folder):
    """Calibration and training in a step of its own, with the CPU seconds it took."""
    step = steps.Step("training", folder, model.trained_pair, env, folder)
    try:
        codes, margin = step.result(log)
    finally:
        step.stop()
    return codes, margin, step.cpu


def run_seeds(env, seeds, workers, train=train_apart, calibrate=seed_trims,
              impedance=seed_impedance):
    """Train, and calibrate and measure every seed, on workers threads.

    The training takes one thread's place while it runs. Each seed's trims need no trained
    codes, so they start at once, and each seed's output impedance starts once its trims and
    the trained pair are both in. Returns the results, trims and CPU seconds of each seed
    that ran, and the failure of each one that did not, both in the order of seeds.
    """
    folder = env["run_dir"]
    outcomes, failures, trims, cpu = {}, {}, {}, {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        training = pool.submit(train, env, folder / "model")
        jobs = {pool.submit(calibrate, env, folder / f"seed{seed}", seed): ("calibration", seed)
                for seed in seeds}
        pair = None
        waiting = set(jobs) | {training}
        try:
            while waiting:
                done, waiting = concurrent.futures.wait(
                    waiting, return_when=concurrent.futures.FIRST_COMPLETED)
                for job in done:
                    # Take the trained pair, or raise the training's failure and stop every seed
                    if job is training:
                        codes, margin, training_cpu = training.result()
                        pair = (codes["pre"], codes["post"])
                        log(f"pre {pair[0]} post {pair[1]} from calibration and training of the "
                            f"logic on the model, margin {margin} mV, {training_cpu:.0f} CPU s")
                        ready = list(trims)
                    else:
                        step, seed = jobs[job]
                        try:
                            value, seconds = job.result()
                        except Exception as exc:
                            failures[seed] = f"{type(exc).__name__}: {exc}"
                            log(f"seed {seed}: {step} failed, {failures[seed]}")
                            continue
                        cpu[seed] = cpu.get(seed, 0.0) + seconds
                        if step == "output impedance":
                            outcomes[seed] = value
                            continue
                        trims[seed] = value
                        ready = [seed] if pair else []

                    # Measure each seed whose trims and pair are in
                    for seed in ready:
                        job = pool.submit(impedance, env, folder / f"seed{seed}", seed, *pair,
                                          trims[seed])
                        jobs[job] = ("output impedance", seed)
                        waiting.add(job)
        except BaseException:
            for job in waiting:
                job.cancel()
            raise
    return ({seed: (outcomes[seed], trims[seed], cpu[seed]) for seed in seeds if seed in outcomes},
            {seed: failures[seed] for seed in seeds if seed in failures})


def run_zout_mc(env, seeds=SEEDS):
    workers = spice.worker_count()
    log(f"corner {env['corner']}, vdd {env['vdd']} V, {len(seeds)} seeds, "
        f"delvtrand sigma {SIGMA_V * 1e3:g} mV on every FinFET, {workers} workers "
        f"({spice.WORKERS_VARIABLE})")
    if tuple(seeds) != SEEDS:
        log(f"only seeds {', '.join(map(str, seeds))} of {len(SEEDS)}, as the command line asks")
    outcomes, failures = run_seeds(env, seeds, workers)

    # Report every seed that ran, then each one that failed
    values = {}
    for seed, (results, codes, cpu) in outcomes.items():
        log(f"seed {seed}: trim_p {codes['trim_p']} trim_n {codes['trim_n']}, "
            f"{cpu:.0f} CPU s")
        report(results, f"seed {seed} ", "zout_ohm", values)
    if values:
        label, value = worst(values)
        log(f"worst over {len(outcomes)} seeds: {label}, {value:.2f} ohm")
        print(f"zout_worst_ohm = {value:.3f}")
    for seed, failure in failures.items():
        print(f"FAIL seed {seed}: {failure}")
    print(f"seeds_failed = {len(failures)}")

    # Count this process and every child, the training process and its simulators among them
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    print(f"cpu_s = {cpu:.1f}")
    print(f"cpu_s_per_seed = {cpu / len(seeds):.1f}")
    return 1 if failures else 0


def main(argv):
    if len(argv) < 2 or argv[1] != "zout_mc":
        print("FAIL usage: zout.py zout_mc [--seeds N,N,...]")
        return 2
    try:
        return run_zout_mc(spice.corner(), seed_list(argv[2:]))
    except Exception as exc:
        print(f"FAIL {type(exc).__name__}: {exc}")
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
