#!/usr/bin/env python3
"""Texra transistor lane"""

import concurrent.futures
import importlib
import math
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path.cwd()
sys.path.insert(0, str(ROOT / "benches"))

import cache  # noqa: E402
import clocking  # noqa: E402
import group  # noqa: E402
import measure  # noqa: E402
import model  # noqa: E402
import spice  # noqa: E402

UI = 62.5e-12
BYTE = 8 * UI
LEGS = 24
RUN_BITS = 190
MIN_BITS = 127
TIME_STEP = 1e-12

# Compare from 3 ns on, after the first byte has crossed the serializer (about 1.2 ns)
# and the channel's tail of about 1 ns
SETTLE = 3.0e-9
LATENCIES = range(0, 64)

AGGRESSOR_EDGE = 20e-12
SELECT_OHM = 1000
IREF = 20e-6
IREF_SHUNT_OHM = 1e6

# Near-end phase run, a 1010 stream whose crossings place the aggressors. Its crossings are
# read from 1.5 ns on, because ck8 starts the lane near 44% duty at the slow corners (40%
# with doubled wire loads) and the ffe_mux latches can miss a capture on those narrow
# pulses, so the stream may first toggle only after 1.2 ns.
PHASE_STOP = 2.0e-9
PHASE_FROM = 1.5e-9

# Short run of both drivers, compared on the far end from the first PRBS bits on
COMPARE_STOP = 2.2e-9
COMPARE_FROM = 1.2e-9
COMPARE_LIMIT_PCT = 1.0

# Aggressor patterns differ from the victim's PRBS7
AGGRESSOR_SEEDS = (0x4A3D, 0x1B77)
XTALK_RUNS = ("switching", "quiet")

PARENTS = ["circuits/serializer.sp", "circuits/ffe_mux.sp", "circuits/driver.sp",
           "circuits/tx_lane.sp", "channel/channel.sp"]
WAVES = ["vfar", "ivdd", "vnear", "vck8"]
INNER_WAVES = ["vev", "vod", "vpre", "vmain", "vpost"]
NETS = {"vck8": "xlane.ck8", "vev": "xlane.ev", "vod": "xlane.od", "vpre": "xlane.pre",
        "vmain": "xlane.main", "vpost": "xlane.post"}
RECEIVER = "xlane.xckrx"

# Clock receiver start guesses, used until its settling search is in the tree
RECEIVER_GUESSES = {"in_bias": "0.65*vdd", "gate_p": "0.65*vdd", "gate_n": "0.65*vdd",
                    "avg_ck": "vdd/2", "avg_ckb": "vdd/2", "slicer_bias": "0.6*vdd"}

# Bench option that doubles the driver, tap buffer and hr_mux wire loads against the
# corner's wire_scale and leaves every other load as the corner sets it
DOUBLE_VARIABLE = "TEXRA_DOUBLE_DRIVER_WIRES"

# Element letters that are not transistors, passives or subcircuits
BEHAVIOURAL = set("ABEFGHIOPSTUVWY")


class LaneFailure(Exception):
    pass


def log(message):
    print(f"lane: {message}", flush=True)


def prbs(order, seed, count):
    taps = {7: (6, 5), 15: (14, 13)}[order]
    mask = (1 << order) - 1
    state = seed & mask
    if state == 0:
        raise LaneFailure(f"PRBS{order} seed is zero")
    bits = []
    for _ in range(count):
        bit = ((state >> taps[0]) ^ (state >> taps[1])) & 1
        state = ((state << 1) | bit) & mask
        bits.append(bit)
    return bits


def pwl(bits, first_edge, period, edge, low, high):
    """PWL text whose level changes are centred on first_edge + n * period."""
    points = [(0.0, high if bits[0] else low)]
    for n in range(1, len(bits)):
        if bits[n] == bits[n - 1]:
            continue
        centre = first_edge + n * period
        points.append((centre - edge / 2, high if bits[n - 1] else low))
        points.append((centre + edge / 2, high if bits[n] else low))
    return spice.pwl(points)


def clock(period, rise_at, edge, vdd):
    """CMOS clock with its rising edge centred on rise_at."""
    delay = (rise_at - edge / 2) % period
    width = period / 2 - edge
    return f"PULSE(0 {vdd:.4g} {delay * 1e12:.4f}p {edge * 1e12:g}p {edge * 1e12:g}p " \
           f"{width * 1e12:.4f}p {period * 1e12:.4f}p)"


def environment():
    try:
        env = spice.corner()
    except spice.SpiceError as exc:
        raise LaneFailure(str(exc)) from exc
    parents = [ROOT / name for name in PARENTS]
    absent = [str(path) for path in parents if not path.is_file()]
    if absent:
        raise LaneFailure("missing netlists: " + " ".join(absent))
    env["parents"] = parents
    return env


def optional_module(name):
    """A bench module of another part, or None while it is not in the tree."""
    if not (ROOT / "benches" / f"{name}.py").is_file():
        return None
    return importlib.import_module(name)


def behavioural_elements(paths):
    """Element lines inside the IP's subcircuits that are not devices, passives or instances."""
    found = []
    for path in paths:
        inside = False
        for line in pathlib.Path(path).read_text().splitlines():
            word = line.strip().split(maxsplit=1)[0].lower() if line.strip() else ""
            if word == ".subckt":
                inside = True
            elif word == ".ends":
                inside = False
            elif inside and word and word[0].upper() in BEHAVIOURAL:
                found.append(f"{pathlib.Path(path).name}: {line.strip()[:40]}")
    return found


def leg_selects(pre, post):
    levels = {}
    for leg in range(LEGS):
        kind = "sa" if leg < pre else "sb" if leg < pre + post else "sm"
        for name in ("sm", "sa", "sb"):
            levels[f"{name}{leg}"] = int(name == kind)
    return levels


def trim_levels(code_p, code_n):
    levels = {}
    for bit in range(6):
        levels[f"tp{bit}"] = (code_p >> bit) & 1
        levels[f"tn{bit}"] = (code_n >> bit) & 1
    return levels


def lane_ports():
    selects = [f"{kind}{leg}" for kind in ("sm", "sa", "sb") for leg in range(LEGS)]
    trims = [f"{kind}{bit}" for kind in ("tp", "tn") for bit in range(6)]
    return ([f"b{bit}" for bit in range(8)] + ["ck2g", "ck4g", "ckp", "ckn", "iref"]
            + selects + trims + ["txp", "txn", "vddip", "0"])


def driver_file(env, setup, driver):
    """The driver netlist of the deck, the 48-leg driver or one multiplied leg a group."""
    if driver == "full":
        return ROOT / "circuits" / "driver.sp"
    path = env["run_dir"] / f"driver_grouped_{setup['pre']}_{setup['post']}.sp"
    path.write_text(group.grouped_leg("sst_leg_group") + "\n"
                    + group.grouped_driver(setup["pre"], setup["post"]))
    return path


def double_driver_wires():
    value = os.environ.get(DOUBLE_VARIABLE, "0")
    if value not in ("0", "1"):
        raise LaneFailure(f"{DOUBLE_VARIABLE} is {value!r}, not 0 or 1")
    return value == "1"


def doubled_netlists(env, paths, driver):
    """Copies of the deck's netlists with the driver and final mux wire loads doubled."""
    folder = env["run_dir"] / "doubled_wires"
    folder.mkdir(exist_ok=True)
    copies, changed = [], set()
    for path in paths:
        text, names = group.doubled_wires(pathlib.Path(path).read_text())
        if not names:
            copies.append(path)
            continue
        copy = folder / pathlib.Path(path).name
        copy.write_text(text)
        copies.append(copy)
        changed |= names
    leg = "sst_leg_group" if driver == "grouped" else "sst_leg"
    absent = {"hr_mux", "tap_buf", leg, "driver", "tx_lane"} - changed
    if absent:
        raise LaneFailure("no wire load doubled in " + " ".join(sorted(absent)))
    log(f"wire loads at twice wire_scale in {', '.join(sorted(changed))}")
    return copies


def deck(env, setup, driver, name, stop, bytes_bits, aggressors, probes):
    """Lane deck text.

    bytes_bits[bit] lists the level of byte input bit for each byte period. aggressors is
    None for quiet aggressors, else (first_edge, bits) for each pair. probes names the
    inner nets written with the far end.
    """
    vdd = env["vdd"]
    sources = setup["sources"]
    netlists = [env["netlist"]] + [driver_file(env, setup, driver) if path.name == "driver.sp"
                                   else path for path in env["parents"]]
    if double_driver_wires():
        netlists = doubled_netlists(env, netlists, driver)
    lines = ["* Texra transistor lane", f".include {env['header']}"]
    lines += [f".include {path}" for path in netlists]

    # Lane and channel
    lines.append("")
    lines.append(spice.wrap(lane_ports() + ["tx_lane"], "Xlane"))
    lines.append("Xchannel a1p a1n txp txn a2p a2n fa1p fa1n fvp fvn fa2p fa2n channel")

    # IP supply, kept apart from the bench sources for energy. The node is not named vdd
    # because ngspice replaces a node named like a parameter on an X line of over 100 tokens.
    lines.append("Vip vddip 0 {vdd}")
    lines.append("Vbench vbench 0 {vdd}")

    # Far-end pads and termination
    lines.append("Xfarp fvp vbench 0 pad")
    lines.append("Xfarn fvn vbench 0 pad")
    lines.append("Rtermp fvp fvmid 50")
    lines.append("Rtermn fvn fvmid 50")
    lines.append("Ctermmid fvmid 0 10p")

    # Byte inputs at 2 GHz
    edge = clocking.CMOS_EDGE
    for bit in range(8):
        source = pwl(bytes_bits[bit], sources["byte"], BYTE, edge, 0.0, vdd)
        lines.append(f"Vb{bit} b{bit}s 0 {source}")
        lines.append(f"Rb{bit} b{bit}s b{bit} {clocking.CMOS_SOURCE_OHM}")

    # Byte and quarter-rate clocks
    lines.append(f"Vck2 ck2s 0 {clock(clocking.CK2_PERIOD, sources['ck2'], edge, vdd)}")
    lines.append(f"Rck2 ck2s ck2g {clocking.CMOS_SOURCE_OHM}")
    lines.append(f"Vck4 ck4s 0 {clock(clocking.CK4_PERIOD, sources['ck4'], edge, vdd)}")
    lines.append(f"Rck4 ck4s ck4g {clocking.CMOS_SOURCE_OHM}")

    # Half-rate differential clock, rising differential crossing at the ck8 phase
    frequency = 1 / clocking.CK8_PERIOD
    phase = (-360.0 * frequency * sources["ck8"]) % 360.0
    common, peak = clocking.CK8_COMMON, clocking.CK8_AMPLITUDE
    lines.append(f"Vckp ckps 0 SIN({common} {peak} {frequency:.6g} 0 0 {phase:.4f})")
    lines.append(f"Vckn ckns 0 SIN({common} {peak} {frequency:.6g} 0 0 "
                 f"{(phase + 180) % 360:.4f})")
    lines.append(f"Rckp ckps ckp {clocking.CK8_SOURCE_OHM}")
    lines.append(f"Rckn ckns ckn {clocking.CK8_SOURCE_OHM}")

    # Reference current with a finite output resistance
    lines.append(f"Iref 0 iref {IREF:g}")
    lines.append(f"Rref iref 0 {IREF_SHUNT_OHM:g}")

    # Static selects and trims
    for pin, level in setup["statics"].items():
        lines.append(f"R{pin} {pin} {'vbench' if level else '0'} {SELECT_OHM}")

    # Aggressor pairs, 50 ohm sources and terminations
    for index, (near_p, near_n, far_p, far_n) in enumerate(
            [("a1p", "a1n", "fa1p", "fa1n"), ("a2p", "a2n", "fa2p", "fa2n")], start=1):
        if aggressors is None:
            # Quiet pair, p line held at 0 V and n line at VDD
            lines.append(f"Va{index}p a{index}ps 0 0")
            lines.append(f"Va{index}n a{index}ns 0 {vdd:.4g}")
        else:
            first_edge, bits = aggressors[index - 1]
            lines.append(f"Va{index}p a{index}ps 0 "
                         + pwl(bits, first_edge, UI, AGGRESSOR_EDGE, 0.0, vdd))
            lines.append(f"Va{index}n a{index}ns 0 "
                         + pwl(bits, first_edge, UI, AGGRESSOR_EDGE, vdd, 0.0))
        lines.append(f"Ra{index}p a{index}ps {near_p} 50")
        lines.append(f"Ra{index}n a{index}ns {near_n} 50")
        lines.append(f"Rf{index}p {far_p} fa{index}mid 50")
        lines.append(f"Rf{index}n {far_n} fa{index}mid 50")
        lines.append(f"Cf{index}mid fa{index}mid 0 10p")

    # Saved nets
    lines.append("")
    columns = ["vck8"] + list(probes)
    saved = " ".join(f"v({NETS[probe]})" for probe in columns)
    lines.append(f".save v(fvp) v(fvn) v(txp) v(txn) i(vip) {saved}")

    # Start the clock receiver in its settled state. Its loop settles over tens of
    # nanoseconds, far longer than the run.
    starts = [f"v({RECEIVER}.{node})={value}" for node, value in setup["receiver_ic"].items()]
    for index in range(0, len(starts), 4):
        lines.append(".ic " + " ".join(starts[index:index + 4]))

    # Start the clock pins at their sources' first value, so the coupling capacitors do not
    # kick the receiver's input bias off its settled level
    first_p = common + peak * math.sin(math.radians(phase))
    first_n = common + peak * math.sin(math.radians(phase + 180))
    lines.append(f".ic v(ckp)={first_p:.6g} v(ckn)={first_n:.6g}")

    # Transient from zero with at most 1 ps steps. uic skips the operating point, whose
    # search for the latches and legs falls back to a long pseudo-transient.
    lines.append(".options klu")
    lines.append(f".tran {TIME_STEP * 1e12:g}p {stop * 1e12:.4f}p 0 {TIME_STEP * 1e12:g}p uic")
    lines.append(".control")
    lines.append("run")
    lines.append("let vfar = v(fvp) - v(fvn)")
    lines.append("let ivdd = -i(vip)")
    lines.append("let vnear = v(txp) - v(txn)")
    for probe in columns:
        lines.append(f"let {probe} = v({NETS[probe]})")
    lines.append(f"wrdata {name}.txt vfar ivdd vnear {' '.join(columns)}")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def simulate(folder, name, text, stop, columns):
    try:
        _, cpu = spice.run(folder, name, text, log=log)
        instants, values = spice.waves(folder, name, columns, stop)
    except spice.SpiceError as exc:
        raise LaneFailure(str(exc)) from exc
    return instants, values, cpu


def trained_codes(env):
    """Trim and FFE codes and aggressor launches from calibration and training on the model."""
    log("calibration and training of the logic on the model (model.calibrate_and_train)")
    try:
        result = model.calibrate_and_train(env, env["run_dir"] / "model")
    except Exception as exc:
        raise LaneFailure(f"calibration and training failed: {exc}") from exc
    limits = {"trim_p": 63, "trim_n": 63, "pre": 4, "post": 7}
    for name, top in limits.items():
        value = result.get(name)
        if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= top:
            raise LaneFailure(f"training returned no valid {name}: {value!r}")
    launches = result.get("launches_s")
    if not (isinstance(launches, list) and len(launches) == 2
            and all(isinstance(value, float) and math.isfinite(value) for value in launches)):
        raise LaneFailure(f"training returned no valid aggressor launches: {launches!r}")
    log(f"trained codes: trim_p {result['trim_p']} trim_n {result['trim_n']} pre "
        f"{result['pre']} post {result['post']}, margin {result.get('margin_mv')} mV, converged "
        f"{result.get('converged')}")
    return model, result


def clock_sources():
    """Rising crossings of the bench clocks at the nominal phase relation, and the byte grid.

    The byte grid starts one byte before the first byte change, so byte 0 is held from time
    zero.
    """
    edges = clocking.rising_edges(0.0)
    if sorted(edges) != ["byte", "ck2", "ck4", "ck8"]:
        raise LaneFailure(f"clocking.rising_edges gave {sorted(edges)}")
    return {"ck8": edges["ck8"], "ck4": edges["ck4"], "ck2": edges["ck2"],
            "byte": edges["byte"] - BYTE}


def receiver_start(env):
    """Clock receiver start voltages, from its settling search at this corner."""
    ckrx = optional_module("ckrx")
    if ckrx is None or not hasattr(ckrx, "settle"):
        log("stand-in: the clock receiver starts from fixed guesses (input bias 0.65 vdd, "
            "averages vdd/2, slicer bias 0.6 vdd), because its settling search is not in "
            "the tree")
        return {node: f"{{{value}}}" for node, value in RECEIVER_GUESSES.items()}
    log("settling the clock receiver (ckrx.settle)")
    try:
        settled = cache.settled_receiver(env, env["run_dir"] / "ckrx")
    except Exception as exc:
        raise LaneFailure(f"clock receiver settling failed: {exc}") from exc
    start = settled.get("ic") or {}
    if not start:
        raise LaneFailure("clock receiver settling returned no start voltages")
    for node, volts in start.items():
        if not (isinstance(volts, (int, float)) and math.isfinite(volts)):
            raise LaneFailure(f"clock receiver start of {node} is not a number: {volts!r}")
    log(f"clock receiver settled in {settled.get('runs', '?')} runs, duty error "
        f"{settled.get('duty_error_pct', float('nan')):.2f}%")
    return {node: f"{volts:.6g}" for node, volts in start.items()}


def lane_setup(env):
    """Codes, static pins, clock sources and receiver start of a lane at this corner."""
    model, trained = trained_codes(env)
    code_p, code_n = trained["trim_p"], trained["trim_n"]
    pre, post = trained["pre"], trained["post"]
    launches = list(trained["launches_s"])
    log(f"aggressor launches {launches[0] * 1e12:.1f} ps and {launches[1] * 1e12:.1f} ps "
        "after the victim's bit boundary")

    sources = clock_sources()
    log("bench clocks, rising crossings: " + ", ".join(
        f"{name} {instant * 1e12:.1f} ps" for name, instant in sources.items()))
    return {"code_p": code_p, "code_n": code_n, "pre": pre, "post": post,
            "launches": launches, "sources": sources, "model": model, "trained": trained,
            "statics": {**leg_selects(pre, post), **trim_levels(code_p, code_n)},
            "receiver_ic": receiver_start(env)}


def near_end_phase(env, setup, driver):
    """Phase of the near-end crossings against the ck8 source, from a short 1010 run."""
    count = math.ceil(PHASE_STOP / BYTE) + 2
    static_bytes = [[1 - bit % 2] * count for bit in range(8)]
    text = deck(env, setup, driver, "phase", PHASE_STOP, static_bytes, None, [])
    instants, columns, cpu = simulate(env["run_dir"], "phase", text, PHASE_STOP, WAVES)
    found = measure.crossings(instants, columns["vnear"], PHASE_FROM, PHASE_STOP)
    if len(found) < 4:
        raise LaneFailure(f"near end toggled {len(found)} times in the phase run")
    angles = 2 * np.pi * ((found - setup["sources"]["ck8"]) % UI) / UI
    mean = math.atan2(np.sin(angles).mean(), np.cos(angles).mean())
    return (setup["sources"]["ck8"] + (mean / (2 * np.pi) * UI) % UI) % UI, cpu


def stimulus(setup, near_phase, stop):
    """PRBS7 bytes, bit 0 first, and the aggressor patterns at their launches."""
    byte_count = math.ceil((stop - setup["sources"]["byte"]) / BYTE) + 1
    sent = prbs(7, 0x7F, 8 * byte_count)
    bytes_bits = [[sent[8 * byte + bit] for byte in range(byte_count)] for bit in range(8)]
    aggressors = []
    for launch, seed in zip(setup["launches"], AGGRESSOR_SEEDS):
        aggressors.append((near_phase + launch - UI, prbs(15, seed, round(stop / UI) + 4)))
    return sent, bytes_bits, aggressors


def lane_blocks(env):
    ip_files = [env["netlist"]] + [path for path in env["parents"] if path.parent.name == "circuits"]
    stand_ins = behavioural_elements(ip_files)
    for line in stand_ins[:10]:
        log(f"behavioural element in the IP: {line}")
    return stand_ins


def lane_start(env, driver):
    """Blocks, codes, clocks, receiver start and near-end phase, shared by a mode's lane runs."""
    log(f"corner {env['corner']}, vdd {env['vdd']} V, {driver} driver, "
        f"run folder {env['run_dir']}")
    stand_ins = lane_blocks(env)
    source = "transistors" if not stand_ins else "behavioural stand-ins"
    log(f"lane blocks: {source}")
    setup = lane_setup(env)

    log("short run for the near-end phase")
    near_phase, phase_cpu = near_end_phase(env, setup, driver)
    log(f"near end crosses {near_phase * 1e12:.1f} ps (mod UI), {phase_cpu:.0f} CPU s")
    setup.update({"stand_ins": stand_ins, "source": source, "near_phase": near_phase,
                  "phase_cpu": phase_cpu})
    return setup


def lane_deck(env, setup, driver, name, switching, probes):
    """Deck of the whole lane with PRBS7, and the bits sent."""
    sent, bytes_bits, aggressors = stimulus(setup, setup["near_phase"], RUN_BITS * UI)
    text = deck(env, setup, driver, name, RUN_BITS * UI, bytes_bits,
                aggressors if switching else None, probes)
    return text, sent


def lane_figures(env, setup, instants, columns, sent):
    """Eye, energy and ck8 duty cycle over the compared bits of a whole-lane run."""
    vdd = env["vdd"]
    stop = RUN_BITS * UI

    # Bits are counted from the first grid byte, so the latency includes the grid start
    origin = setup["sources"]["byte"]
    try:
        result = measure.eye(instants - origin, columns["vfar"], sent, UI,
                             SETTLE, stop - origin, LATENCIES)
        start, end = (edge + origin for edge in result["window"])
        result["energy"] = measure.energy_per_bit(instants, columns["ivdd"], vdd, start, end,
                                                  result["bits"])
        result["duty"] = measure.duty_cycle(instants, columns["vck8"], vdd / 2, start, end)
    except measure.MeasureError as exc:
        raise LaneFailure(f"measurement found nothing: {exc}") from exc
    if result["bits"] < MIN_BITS:
        raise LaneFailure(f"only {result['bits']} bits compared, fewer than {MIN_BITS}")
    if result["height"] <= 0:
        raise LaneFailure(f"the far-end eye is closed ({result['height'] * 1e3:.1f} mV)")
    return result


def run_lane(env, driver="grouped"):
    setup = lane_start(env, driver)
    stand_ins, source = setup["stand_ins"], setup["source"]

    # Whole lane
    stop = RUN_BITS * UI
    log(f"lane run: {RUN_BITS} bits, PRBS7, both aggressors switching")
    text, sent = lane_deck(env, setup, driver, "lane", True, INNER_WAVES)
    instants, columns, cpu = simulate(env["run_dir"], "lane", text, stop, WAVES + INNER_WAVES)
    log(f"lane run done in {cpu:.0f} CPU s")
    result = lane_figures(env, setup, instants, columns, sent)
    energy, duty = result["energy"], result["duty"]
    origin = setup["sources"]["byte"]

    # Model eye on the same bits, codes and launches
    codes = {"trim_p": setup["code_p"], "trim_n": setup["code_n"], "pre": setup["pre"],
             "post": setup["post"]}
    try:
        model_height = setup["model"].model_eye(setup["trained"]["params_path"], codes, sent,
                                                setup["launches"],
                                                folder=env["run_dir"] / "model_eye")
    except Exception as exc:
        raise LaneFailure(f"model eye failed: {exc}") from exc
    if not math.isfinite(model_height):
        raise LaneFailure(f"model eye is not a number: {model_height!r}")
    model_error = abs(model_height - result["height"]) / result["height"] * 100
    log(f"model eye {model_height * 1e3:.2f} mV against {result['height'] * 1e3:.2f} mV "
        "on transistors")
    np.savetxt(env["run_dir"] / "lane_compare.txt",
               np.column_stack((result["indices"], result["expected"], result["samples"])),
               header=f"latency {result['latency']} phase_s {result['phase']:.6e} "
                      f"grid_start_s {origin:.6e} ui_s {UI:.6e}")
    log(f"latency {result['latency']} UI, sampling phase {result['phase'] * 1e12:.1f} ps")

    # Run summary for the eye plot
    (env["run_dir"] / "lane_info.txt").write_text(
        f"corner {env['corner']}\nsource {source}\nerrors {result['errors']}\n"
        f"bits {result['bits']}\nffe_pre {setup['pre']}\nffe_post {setup['post']}\n"
        f"waves {' '.join(WAVES + INNER_WAVES)}\n")

    # Figures
    print(f"errors = {result['errors']}")
    print(f"bits = {result['bits']}")
    print(f"eye_height_mv = {result['height'] * 1e3:.2f}")
    print(f"eye_width_ui = {result['width']:.3f}")
    print(f"model_eye_error_pct = {model_error:.2f}")
    print(f"energy_pj_per_bit = {energy * 1e12:.4f}")
    print(f"ck8_duty_error_pct = {abs(duty - 0.5) * 100:.3f}")
    print(f"code_p = {setup['code_p']}")
    print(f"code_n = {setup['code_n']}")
    print(f"ffe_pre = {setup['pre']}")
    print(f"ffe_post = {setup['post']}")
    print(f"aggressor1_launch_ps = {setup['launches'][0] * 1e12:.1f}")
    print(f"aggressor2_launch_ps = {setup['launches'][1] * 1e12:.1f}")
    print(f"cpu_s_per_bit = {cpu / RUN_BITS:.3f}")
    status = 0
    if result["errors"]:
        print(f"FAIL {result['errors']} bit errors in {result['bits']} compared bits")
    if stand_ins:
        print(f"FAIL {len(stand_ins)} behavioural elements stand in the IP's blocks")
        status = 1
    return status


def crosstalk(switching, quiet):
    """Eye height with the aggressors switching over the quiet one, and the height lost."""
    for label, height in (("switching", switching), ("quiet", quiet)):
        if isinstance(height, bool) or not isinstance(height, (int, float)) \
                or not math.isfinite(height):
            raise LaneFailure(f"the {label} eye height is not a number: {height!r}")
    if quiet <= 0:
        raise LaneFailure(f"the quiet eye is closed ({quiet * 1e3:.1f} mV)")
    return switching / quiet, quiet - switching


def run_xtalk(env):
    """Lane twice at once from one setup, with the aggressors switching and quiet."""
    setup = lane_start(env, "grouped")
    stop = RUN_BITS * UI

    # Build both decks on the same codes, bits and near-end phase
    decks, sent = {}, None
    for label in XTALK_RUNS:
        text, sent = lane_deck(env, setup, "grouped", label, label == "switching", [])
        decks[label] = text
    log("quiet aggressors keep their 50 ohm sources and terminations and hold each p line at "
        "0 V and each n line at VDD")

    # Run both lanes as two ngspice processes, each in its own folder
    log(f"lane runs at once: {RUN_BITS} bits, PRBS7, aggressors {' and '.join(XTALK_RUNS)}")
    with concurrent.futures.ProcessPoolExecutor(max_workers=len(XTALK_RUNS)) as pool:
        jobs = {label: pool.submit(simulate, env["run_dir"] / label, label, text, stop, WAVES)
                for label, text in decks.items()}
        waves = {label: job.result() for label, job in jobs.items()}

    # Measure both runs on the same compare window
    results = {}
    for label, (instants, columns, cpu) in waves.items():
        results[label] = lane_figures(env, setup, instants, columns, sent)
        results[label]["cpu"] = cpu
        log(f"aggressors {label}: eye {results[label]['height'] * 1e3:.2f} mV, "
            f"{results[label]['errors']} errors in {results[label]['bits']} bits, "
            f"{cpu:.0f} CPU s")
    ratio, penalty = crosstalk(results["switching"]["height"], results["quiet"]["height"])

    # Figures
    for label, result in results.items():
        print(f"{label}_errors = {result['errors']}")
        print(f"{label}_bits = {result['bits']}")
        print(f"{label}_eye_height_mv = {result['height'] * 1e3:.2f}")
        print(f"{label}_eye_width_ui = {result['width']:.3f}")
        print(f"{label}_cpu_s = {result['cpu']:.0f}")
    print(f"ratio = {ratio:.4f}")
    print(f"penalty_mv = {penalty * 1e3:.2f}")
    print(f"ffe_pre = {setup['pre']}")
    print(f"ffe_post = {setup['post']}")
    print(f"aggressor1_launch_ps = {setup['launches'][0] * 1e12:.1f}")
    print(f"aggressor2_launch_ps = {setup['launches'][1] * 1e12:.1f}")
    print(f"phase_cpu_s = {setup['phase_cpu']:.0f}")
    status = 0
    for label, result in results.items():
        if result["errors"]:
            print(f"FAIL {result['errors']} bit errors in {result['bits']} compared bits with "
                  f"the aggressors {label}")
    if setup["stand_ins"]:
        print(f"FAIL {len(setup['stand_ins'])} behavioural elements stand in the IP's blocks")
        status = 1
    return status


def run_full(env):
    return run_lane(env, driver="full")


def run_compare(env):
    """Far-end eye of the grouped and the 48-leg driver over the same short run."""
    log(f"corner {env['corner']}, grouped against 48-leg driver over "
        f"{COMPARE_STOP * 1e9:.1f} ns, run folder {env['run_dir']}")
    setup = lane_setup(env)
    near_phase, _ = near_end_phase(env, setup, "grouped")
    sent, bytes_bits, aggressors = stimulus(setup, near_phase, COMPARE_STOP)
    origin = setup["sources"]["byte"]
    results, far = {}, {}
    for driver in ("grouped", "full"):
        log(f"{driver} driver run")
        text = deck(env, setup, driver, f"compare_{driver}", COMPARE_STOP, bytes_bits,
                    aggressors, [])
        instants, columns, cpu = simulate(env["run_dir"], f"compare_{driver}", text, COMPARE_STOP,
                                           WAVES)
        try:
            results[driver] = measure.eye(instants - origin, columns["vfar"], sent, UI,
                                          COMPARE_FROM - origin, COMPARE_STOP - origin, LATENCIES)
        except measure.MeasureError as exc:
            raise LaneFailure(f"{driver} driver: measurement found nothing: {exc}") from exc
        far[driver] = (instants, columns["vfar"])
        bits = COMPARE_STOP / UI
        log(f"{driver} driver: eye {results[driver]['height'] * 1e3:.2f} mV over "
            f"{results[driver]['bits']} bits, latency {results[driver]['latency']} UI, "
            f"{cpu:.0f} CPU s ({cpu / bits:.2f} s a bit)")

    # Same latency, eye height and waveform
    grouped, full = results["grouped"], results["full"]
    if grouped["latency"] != full["latency"]:
        raise LaneFailure(f"the decks found latencies {grouped['latency']} and {full['latency']} UI")
    difference = abs(grouped["height"] - full["height"]) / abs(full["height"]) * 100
    instants = far["full"][0]
    instants = instants[(instants >= COMPARE_FROM) & (instants <= COMPARE_STOP)]
    waveform = np.abs(np.interp(instants, *far["grouped"]) - np.interp(instants, *far["full"]))
    print(f"compare_bits = {grouped['bits']}")
    print(f"grouped_eye_height_mv = {grouped['height'] * 1e3:.2f}")
    print(f"full_eye_height_mv = {full['height'] * 1e3:.2f}")
    print(f"eye_height_difference_pct = {difference:.3f}")
    print(f"far_end_difference_mv = {waveform.max() * 1e3:.3f}")
    if difference > COMPARE_LIMIT_PCT:
        print(f"FAIL the grouped driver's eye is {difference:.2f}% from the 48-leg driver's")
        return 1
    return 0


def main(argv):
    modes = {
        "lane": run_lane,
        "full": run_full,
        "compare": run_compare,
        "xtalk": run_xtalk,
        "model": model.main,
    }
    if len(argv) != 2 or argv[1] not in modes:
        print(f"FAIL usage: lane.py MODE, with MODE one of {', '.join(modes)}")
        return 2

    # Make targets reach the other modes through the lane bench, whose command is fixed
    mode = argv[1]
    if mode == "lane" and os.environ.get("TEXRA_LANE_MODE"):
        mode = os.environ["TEXRA_LANE_MODE"]
        if mode not in modes:
            print(f"FAIL TEXRA_LANE_MODE {mode} is not one of {', '.join(modes)}")
            return 2
    try:
        return modes[mode](environment())
    except (LaneFailure, measure.MeasureError, group.GroupError) as exc:
        print(f"FAIL {exc}")
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
