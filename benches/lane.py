#!/usr/bin/env python3
"""Texra transistor lane"""

import concurrent.futures
import math
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path.cwd()
sys.path.insert(0, str(ROOT / "benches"))

import clocking  # noqa: E402
import ffe  # noqa: E402
import group  # noqa: E402
import measure  # noqa: E402
import model  # noqa: E402
import rl  # noqa: E402
import spice  # noqa: E402
import steps  # noqa: E402
import zout  # noqa: E402

UI = 62.5e-12
BYTE = 8 * UI
LEGS = 24
RUN_BITS = 190

# Steps that share the tap-weight decks of the model bench
TAP_STEPS = 3
MIN_BITS = 127
TIME_STEP = 1e-12

# Compare from 3 ns on, after the first byte has crossed the serializer (about 1.2 ns)
# and the channel's tail of about 1 ns
SETTLE = 3.0e-9
LATENCIES = range(0, 64)

AGGRESSOR_EDGE = 20e-12
SELECT_OHM = 1000
# Short run of both drivers, compared on the far end from the first PRBS bits on
COMPARE_STOP = 2.2e-9
COMPARE_FROM = 1.2e-9
COMPARE_LIMIT_PCT = 1.0

# Reference time step and fit start of the characterisation's PRBS run, and how far the model
# eye of the project's own may lie from it at ss_hot
CHAR_STEP_REFERENCE_S = 1e-12
CHAR_SETTLE_REFERENCE_S = 1.2e-9
CHAR_STEP_LIMIT_PCT = 0.5

# Aggressor patterns differ from the victim's PRBS7
AGGRESSOR_SEEDS = (0x4A3D, 0x1B77)

# The crosstalk penalty is taken at typical
XTALK_CORNER = "tt"

PARENTS = ["circuits/serializer.sp", "circuits/ffe_mux.sp", "circuits/driver.sp",
           "circuits/tx_lane.sp", "channel/channel.sp"]
WAVES = ["vfar", "ivdd", "vnear", "vck8"]
INNER_WAVES = ["vev", "vod", "vpre", "vmain", "vpost"]
NETS = {"vck8": "xlane.ck8", "vev": "xlane.ev", "vod": "xlane.od", "vpre": "xlane.pre",
        "vmain": "xlane.main", "vpost": "xlane.post"}
RECEIVER = "xlane.xckrx"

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


def edges(bits, first_edge, period, edge, low, high):
    """Corners of a wave whose level changes are centred on first_edge + n * period."""
    points = [(0.0, high if bits[0] else low)]
    for n in range(1, len(bits)):
        if bits[n] == bits[n - 1]:
            continue
        centre = first_edge + n * period
        points.append((centre - edge / 2, high if bits[n - 1] else low))
        points.append((centre + edge / 2, high if bits[n] else low))
    return points


def clock(period, rise_at, edge, vdd, stop):
    """Corners of a CMOS clock, low until its first rising edge, which is centred on rise_at
    modulo the period."""
    delay = (rise_at - edge / 2) % period
    width = period / 2 - edge
    points = [(0.0, 0.0)]
    for n in range(int(math.ceil((stop - delay) / period)) + 1):
        start = delay + n * period
        points += [(start, 0.0), (start + edge, vdd), (start + edge + width, vdd),
                   (start + 2 * edge + width, 0.0)]
    return points if delay > 0 else points[1:]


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


def doubled_netlists(folder, paths, expected):
    """Copies of netlists with the driver and final mux wire loads doubled.

    Fails unless the copies double loads in every subcircuit of expected.
    """
    folder = pathlib.Path(folder)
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
    absent = set(expected) - changed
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
        leg = "sst_leg_group" if driver == "grouped" else "sst_leg"
        netlists = doubled_netlists(env["run_dir"] / "doubled_wires", netlists,
                                    {"hr_mux", "tap_buf", leg, "driver", "tx_lane"})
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
        lines.append(spice.held_wave(f"b{bit}", f"b{bit}s", "0",
                               edges(bytes_bits[bit], sources["byte"], BYTE, edge, 0.0, vdd),
                               stop))
        lines.append(f"Rb{bit} b{bit}s b{bit} {clocking.CMOS_SOURCE_OHM}")

    # Byte and quarter-rate clocks
    lines.append(spice.held_wave("ck2", "ck2s", "0",
                           clock(clocking.CK2_PERIOD, sources["ck2"], edge, vdd, stop), stop))
    lines.append(f"Rck2 ck2s ck2g {clocking.CMOS_SOURCE_OHM}")
    lines.append(spice.held_wave("ck4", "ck4s", "0",
                           clock(clocking.CK4_PERIOD, sources["ck4"], edge, vdd, stop), stop))
    lines.append(f"Rck4 ck4s ck4g {clocking.CMOS_SOURCE_OHM}")

    # Half-rate differential clock and reference current
    clock_lines = model.host_clock_lines(sources["ck8"])
    lines += [line for line in clock_lines if not line.startswith(".ic")]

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
            lines.append(spice.held_wave(f"a{index}p", f"a{index}ps", "0",
                                   edges(bits, first_edge, UI, AGGRESSOR_EDGE, 0.0, vdd), stop))
            lines.append(spice.held_wave(f"a{index}n", f"a{index}ns", "0",
                                   edges(bits, first_edge, UI, AGGRESSOR_EDGE, vdd, 0.0), stop))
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
    lines += model.receiver_ic_lines(RECEIVER, setup["receiver_ic"])
    lines += [line for line in clock_lines if line.startswith(".ic")]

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


def characterisation_wires(env):
    """Netlist transform and stream load scale of the characterisation's PRBS run, so that it
    sees the wire loads of the lane."""
    if not double_driver_wires():
        return None, "wire_scale"

    def transform(paths):
        return doubled_netlists(env["run_dir"] / "doubled_wires_prbs", paths,
                                {"hr_mux", "tap_buf", "sst_leg_group", "driver"})
    return transform, "2*wire_scale"


def lane_setup(env):
    """Characterisation, calibration and training at this corner, and the lane's codes,
    static pins, clock sources, receiver start and near-end phase."""
    log("characterisation, calibration and training of the logic on the model")
    transform, stream_scale = characterisation_wires(env)
    try:
        trained = model.train_at_corner(env, env["run_dir"] / "model", transform, stream_scale)
        codes = model.converged_codes(trained)
    except (model.ModelError, spice.SpiceError, measure.MeasureError) as exc:
        raise LaneFailure(str(exc)) from exc
    launches = trained["launches_s"]
    if not (isinstance(launches, list) and len(launches) == 2
            and all(isinstance(value, float) and math.isfinite(value) for value in launches)):
        raise LaneFailure(f"training returned no valid aggressor launches: {launches!r}")
    log(f"trained codes: trim_p {codes['trim_p']} trim_n {codes['trim_n']} pre {codes['pre']} "
        f"post {codes['post']}, margin {trained['margin_mv']} mV")
    log(f"aggressor launches {launches[0] * 1e12:.1f} ps and {launches[1] * 1e12:.1f} ps "
        "after the victim's bit boundary")

    sources = clock_sources()
    log("bench clocks, rising crossings: " + ", ".join(
        f"{name} {instant * 1e12:.1f} ps" for name, instant in sources.items()))
    near_phase = (sources["ck8"] + trained["near_phase_s"]) % UI
    log(f"near end crosses {near_phase * 1e12:.1f} ps (mod UI), from the characterisation's "
        "PRBS run")
    code_p, code_n, pre, post = (codes[name] for name in ("trim_p", "trim_n", "pre", "post"))
    return {"code_p": code_p, "code_n": code_n, "pre": pre, "post": post,
            "launches": list(launches), "sources": sources, "trained": trained,
            "statics": {**leg_selects(pre, post), **trim_levels(code_p, code_n)},
            "receiver_ic": trained["receiver"]["ic"], "near_phase": near_phase,
            "characterisation_cpu": trained["cpu"]["total"]}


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
    """Blocks, codes, clocks, receiver start and near-end phase of a mode's lane runs."""
    log(f"corner {env['corner']}, vdd {env['vdd']} V, wire_scale {env['wire_scale']}, "
        f"{driver} driver, run folder {env['run_dir']}")
    stand_ins = lane_blocks(env)
    source = "transistors" if not stand_ins else "behavioural stand-ins"
    log(f"lane blocks: {source}")
    setup = lane_setup(env)
    setup.update({"stand_ins": stand_ins, "source": source})
    return setup


def lane_deck(env, setup, driver, name, switching, probes):
    """Deck of the whole lane with PRBS7, and the bits sent."""
    sent, bytes_bits, aggressors = stimulus(setup, setup["near_phase"], RUN_BITS * UI)
    text = deck(env, setup, driver, name, RUN_BITS * UI, bytes_bits,
                aggressors if switching else None, probes)
    return text, sent


def pad_latency(instants, near, sent, near_phase, start, stop):
    """UIs from the run's time origin to the pad: the near end carries sent[m - latency] in the
    UI that starts at near_phase + m * UI."""
    first = math.ceil((start - near_phase) / UI)
    last = math.floor((stop - near_phase) / UI) - 1
    if last < first:
        raise LaneFailure("the near end holds no whole UI in the compare window")
    boundaries = near_phase + np.arange(first, last + 1) * UI
    try:
        measure.check_waveform(instants, near)
        middle = np.interp(boundaries + UI / 2, instants, near)
        return model.match_sent_bits((middle > 0).astype(int), first, sent)
    except (model.ModelError, measure.MeasureError, ValueError) as exc:
        raise LaneFailure(f"the near end does not carry the sent bits: {exc}") from exc


def model_aggressors(count, latency):
    """Each aggressor's bits in the model's order: bit j meets victim bit j.

    The lane's aggressor pair sends its bit k from near_phase + launch + (k - 1) UI, and victim
    bit j leaves the pad at near_phase + (j + latency) UI, so the bit that the model must place
    launch after victim bit j is bit j + latency + 1 of the pattern.
    """
    if latency < 0 or count < 1:
        raise LaneFailure(f"no aggressor bits for {count} victim bits at latency {latency}")
    return [prbs(15, seed, count + latency + 1)[latency + 1:] for seed in AGGRESSOR_SEEDS]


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


def with_quiet_lane(env, driver):
    """True where the lane also runs with the aggressors quiet, for the crosstalk penalty."""
    return (env["corner"] == XTALK_CORNER and driver == "grouped" and env["wire_scale"] == 1
            and not double_driver_wires())


def run_lane(env, driver="grouped"):
    setup = lane_start(env, driver)
    stand_ins, source = setup["stand_ins"], setup["source"]
    stop = RUN_BITS * UI

    # Whole lane, and at typical the same lane with the aggressors quiet beside it
    runs = {"lane": (True, INNER_WAVES)}
    if with_quiet_lane(env, driver):
        runs["quiet"] = (False, [])
        log("quiet aggressors keep their 50 ohm sources and terminations and hold each p line "
            "at 0 V and each n line at VDD")
    decks, sent = {}, None
    for name, (switching, probes) in runs.items():
        decks[name], sent = lane_deck(env, setup, driver, name, switching, probes)
    log(f"lane runs: {RUN_BITS} bits, PRBS7, aggressors "
        + " and ".join("switching" if runs[name][0] else "quiet" for name in runs)
        + (", as two ngspice processes at once" if len(runs) > 1 else ""))
    with concurrent.futures.ProcessPoolExecutor(max_workers=len(runs)) as pool:
        jobs = {name: pool.submit(simulate, env["run_dir"] / name, name, decks[name], stop,
                                  WAVES + runs[name][1])
                for name in runs}
        waves = {name: job.result() for name, job in jobs.items()}
    instants, columns, cpu = waves["lane"]
    log(f"lane run done in {cpu:.0f} CPU s")
    result = lane_figures(env, setup, instants, columns, sent)
    energy, duty = result["energy"], result["duty"]
    origin = setup["sources"]["byte"]

    # Model eye on the same bits, codes and launches, with the aggressor bits that meet each
    # victim bit in this run, up to the last compared bit
    codes = {"trim_p": setup["code_p"], "trim_n": setup["code_n"], "pre": setup["pre"],
             "post": setup["post"]}
    latency = pad_latency(instants, columns["vnear"], sent, setup["near_phase"], SETTLE, stop)
    last = int(result["indices"][-1] - result["latency"])
    log(f"the pad carries sent bit j in UI j + {latency} of the run; the model compares sent bits "
        f"up to {last}, as the lane does")
    # The training's own build holds the model's evaluation top
    try:
        model_height = model.model_eye(setup["trained"]["params_path"], codes, sent[:last + 2],
                                       setup["launches"], model_aggressors(len(sent), latency),
                                       folder=env["run_dir"] / "model_eye",
                                       binary=setup["trained"]["binary"])
    except (model.ModelError, OSError) as exc:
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
    print(f"characterisation_cpu_s = {setup['characterisation_cpu']:.0f}")
    for name, value in model.fit_figures(setup["trained"]):
        print(f"{name} = {value}")
    failures = []
    if result["errors"]:
        failures.append(f"{result['errors']} bit errors in {result['bits']} compared bits")

    # Crosstalk penalty on the same codes, bits and compare window
    if "quiet" in waves:
        instants, columns, quiet_cpu = waves["quiet"]
        quiet = lane_figures(env, setup, instants, columns, sent)
        log(f"aggressors quiet: eye {quiet['height'] * 1e3:.2f} mV, {quiet['errors']} errors in "
            f"{quiet['bits']} bits, {quiet_cpu:.0f} CPU s")
        ratio, penalty = crosstalk(result["height"], quiet["height"])
        print(f"quiet_errors = {quiet['errors']}")
        print(f"quiet_bits = {quiet['bits']}")
        print(f"quiet_eye_height_mv = {quiet['height'] * 1e3:.2f}")
        print(f"quiet_eye_width_ui = {quiet['width']:.3f}")
        print(f"quiet_cpu_s_per_bit = {quiet_cpu / RUN_BITS:.3f}")
        print(f"xtalk_ratio = {ratio:.4f}")
        print(f"xtalk_penalty_mv = {penalty * 1e3:.2f}")
        if quiet["errors"]:
            failures.append(f"{quiet['errors']} bit errors in {quiet['bits']} compared bits with "
                            "the aggressors quiet")
    print(f"cpu_s = {model.cpu_now():.0f}")
    for failure in failures:
        print(f"FAIL {failure}")
    if stand_ins:
        print(f"FAIL {len(stand_ins)} behavioural elements stand in the IP's blocks")
        return 1
    return 0


def crosstalk(switching, quiet):
    """Eye height with the aggressors switching over the quiet one, and the height lost."""
    for label, height in (("switching", switching), ("quiet", quiet)):
        if isinstance(height, bool) or not isinstance(height, (int, float)) \
                or not math.isfinite(height):
            raise LaneFailure(f"the {label} eye height is not a number: {height!r}")
    if quiet <= 0:
        raise LaneFailure(f"the quiet eye is closed ({quiet * 1e3:.1f} mV)")
    return switching / quiet, quiet - switching


def run_full(env):
    return run_lane(env, driver="full")


def run_compare(env):
    """Far-end eye of the grouped and the 48-leg driver over the same short run."""
    log(f"corner {env['corner']}, grouped against 48-leg driver over "
        f"{COMPARE_STOP * 1e9:.1f} ns, run folder {env['run_dir']}")
    setup = lane_setup(env)
    sent, bytes_bits, aggressors = stimulus(setup, setup["near_phase"], COMPARE_STOP)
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


def run_char_step(env):
    """Model eye on the lane's bits from the project's characterisation and from one with the
    reference time step and fit start, both trained on the project's file."""
    corner = env["corner"]
    folder = env["run_dir"] / "char_step"
    settings = {"project": (model.PRBS_MAX_STEP_S, model.PRBS_SETTLE_S),
                "reference": (CHAR_STEP_REFERENCE_S, CHAR_SETTLE_REFERENCE_S)}
    log(f"corner {corner}, two characterisations side by side: " + ", ".join(
        f"{name} steps of at most {step * 1e12:g} ps and a fit from {settle * 1e9:g} ns"
        for name, (step, settle) in settings.items()))

    # Both characterisations and the Verilator build at once
    running = {name: steps.Step(f"characterise_{name}", folder, model.characterise, env,
                                folder / name, None, "wire_scale", step, settle)
               for name, (step, settle) in settings.items()}
    build = steps.Step("build_link_run", folder, model.build_step, folder / "verilator")
    try:
        results = {name: step.result(log) for name, step in running.items()}
        binary = build.result(log)
    finally:
        for step in list(running.values()) + [build]:
            step.stop()
    for name, result in results.items():
        log(f"{name}: PRBS run {result['prbs_cpu_s']:.0f} CPU s, characterisation "
            f"{result['cpu']['total']:.0f} CPU s, fit residual {1e3 * result['fit_residual_v']:.2f} "
            f"mV rms, own-run eye {1e3 * result['fit_eye_v']:.2f} mV on transistors and "
            f"{1e3 * result['fit_model_eye_v']:.2f} mV replayed")

    # Train on the project's file, then both files on the lane's bits, codes and launches
    trained = model.calibrate_and_train(env, folder / "train", results["project"]["params_path"],
                                        binary)
    codes = model.converged_codes(trained)
    launches = trained["launches_s"]
    sources = clock_sources()
    near_phase = (sources["ck8"] + results["project"]["near_phase_s"]) % UI
    sent, _, _ = stimulus({"sources": sources, "launches": launches}, near_phase, RUN_BITS * UI)
    eyes = {name: model.model_eye(result["params_path"], codes, sent, launches,
                                  folder=folder / f"eye_{name}", binary=binary)
            for name, result in results.items()}
    difference = 100 * abs(eyes["project"] - eyes["reference"]) / eyes["reference"]
    log(f"trained codes {codes}, launches {launches[0] * 1e12:.1f} and {launches[1] * 1e12:.1f} ps, "
        f"model eye {eyes['project'] * 1e3:.2f} mV from the project's file and "
        f"{eyes['reference'] * 1e3:.2f} mV from the reference, {difference:.3f}% apart")

    # Figures
    for name, (step, settle) in settings.items():
        result = results[name]
        print(f"{name}_step_ps = {step * 1e12:g}")
        print(f"{name}_fit_start_ns = {settle * 1e9:g}")
        print(f"{name}_prbs_cpu_s = {result['prbs_cpu_s']:.0f}")
        print(f"{name}_characterisation_cpu_s = {result['cpu']['total']:.0f}")
        print(f"{name}_fit_residual_mv = {1e3 * result['fit_residual_v']:.2f}")
        print(f"{name}_fit_eye_mv = {1e3 * result['fit_eye_v']:.2f}")
        print(f"{name}_fit_model_eye_mv = {1e3 * result['fit_model_eye_v']:.2f}")
        print(f"{name}_model_eye_mv = {1e3 * eyes[name]:.3f}")
    print(f"model_eye_difference_pct = {difference:.3f}")
    print(f"cpu_s = {model.cpu_now():.0f}")
    if difference > CHAR_STEP_LIMIT_PCT:
        print(f"FAIL the project's step and fit start move the model eye by {difference:.3f}%, "
              f"more than {CHAR_STEP_LIMIT_PCT:g}%")
        return 1
    return 0


def run_model(env):
    """Characterise, calibrate and train, then measure the driver on transistors at the codes."""
    corner = env["corner"]
    folder = env["run_dir"] / "model"
    log(f"model bench at {corner}, vdd {env['vdd']} V, wire_scale {env['wire_scale']}, "
        f"run folder {folder}")

    # Parameter file only, for make model-params
    if os.environ.get("TEXRA_MODEL_PARAMS"):
        model.write_case(env, folder, os.environ["TEXRA_MODEL_PARAMS"])
        return 0

    return model_figures(env, folder)


def model_figures(env, folder):
    corner = env["corner"]
    nominal_wires = env["wire_scale"] == 1

    # Characterisation, calibration and training, and the out-of-range references
    transform, stream_scale = characterisation_wires(env)
    trained = model.train_at_corner(env, folder, transform, stream_scale)
    model.write_trace(folder / "training_trace.txt", trained["trace"], corner)
    timeouts = model.timeouts_reported(trained["binary"], trained["params_path"], corner)
    print(f"converged = {trained['converged']}")
    print(f"timeout_reported = {int(timeouts)}")
    print(f"margin_mv = {trained['margin_mv']}")
    for name, seconds in trained["cpu"].items():
        print(f"characterisation_{name.replace(' ', '_')}_cpu_s = {seconds:.0f}")
    for name, value in model.fit_figures(trained):
        print(f"{name} = {value}")

    # A training that did not converge leaves no codes to measure the driver at. The bench
    # still ends normally, so that the training row reads converged = 0.
    try:
        codes = model.converged_codes(trained)
    except model.ModelError as exc:
        print(f"FAIL {exc}, so no figure that needs the codes is measured")
        print(f"cpu_s = {model.cpu_now():.0f}")
        return 0
    cmp_trim = trained["cmp_trim"]
    figures = [("cmp_trim", cmp_trim), ("trim_p", codes["trim_p"]), ("trim_n", codes["trim_n"]),
               ("trim_margin_codes", min(min(codes[name], model.CODES - 1 - codes[name])
                                         for name in ("trim_p", "trim_n"))),
               ("cmp_trim_margin_codes", min(cmp_trim, model.CODES - 1 - cmp_trim)),
               ("pre", codes["pre"]), ("post", codes["post"])]

    # Start the driver's measurements at the codes side by side: output impedance at the
    # trained and the largest pair, tap weights at the nominal wire loads, and return loss
    log("output impedance (grouped legs, terminated point and 5 mV held steps in four states), "
        "tap weights and return loss, side by side")
    pairs = {"trained": (codes["pre"], codes["post"]), "largest": zout.LARGEST_PAIR}
    running = {}
    for key, (pre, post) in pairs.items():
        running[f"zout_{key}"] = steps.Step(f"zout_{key}", folder, zout.driver_measure, env,
                                            folder / "zout" / key, key, pre, post,
                                            codes["trim_p"], codes["trim_n"])
    if nominal_wires:
        tap_pairs = ffe.codes()
        for part in range(TAP_STEPS):
            running[f"taps{part}"] = steps.Step(
                f"taps{part}", folder, ffe.measure_levels, env,
                folder / "taps" / f"levels{part}", codes["trim_p"], codes["trim_n"],
                tap_pairs[part::TAP_STEPS])
    for state in rl.STATES:
        running[f"rl_{state[0]}"] = steps.Step(f"rl_{state[0]}", folder, rl.state_sweep, env,
                                               folder / "rl" / "ac" / state[0], state, codes)
    try:
        # Long PRBS31 run and the link budget on the model, at the nominal wire loads, where
        # their rows are
        if nominal_wires:
            figures += model.link_figures(env, folder, trained["params_path"], codes,
                                          trained["binary"])
        for name, value in figures:
            print(f"{name} = {value}", flush=True)

        # Output impedance at the trained pair and at the largest pair
        values = {}
        for key, (pre, post) in pairs.items():
            step = running[f"zout_{key}"]
            results, _ = step.result(log)
            values[key] = {}
            label, figure = ("", "zout_ohm") if key == "trained" else \
                (f"pair {pre}, {post} ", "zout_largest_pair_ohm")
            zout.report(results, label, figure, values[key])
            log(f"output impedance at pre {pre} post {post}: {step.cpu:.0f} CPU s")
        for key, figure in (("trained", "zout_worst_ohm"),
                            ("largest", "zout_largest_pair_worst_ohm")):
            label, value = zout.worst(values[key])
            log(f"worst output impedance, {key} pair: {label}, {value:.2f} ohm")
            print(f"{figure} = {value:.3f}")

        # DC tap weights of every code, at the nominal wire loads
        if nominal_wires:
            levels, cpu = {}, 0.0
            for part in range(TAP_STEPS):
                found, seconds = running[f"taps{part}"].result(log)
                levels.update(found)
                cpu += seconds
            taps = ffe.tap_results(levels, cpu)
            log(f"tap weights of every pair: {cpu:.0f} CPU s")
            for name in ("post_max_db", "pre_max_db", "joint_post_db", "joint_pre_db",
                         "post_zero_db", "pre_zero_db"):
                print(f"{name} = {taps[name]:.4f}")
            print(f"taps_monotonic = {taps['monotonic']}")
            print(f"swing_mv = {taps['swing_mv']:.2f}")
        else:
            log(f"wire_scale {env['wire_scale']:g}: the wire-load study reads training, output "
                "impedance and return loss, so the PRBS31 run, the link budget and the tap "
                "weights are left to the nominal wire loads")

        # Return loss at the pads
        sweeps = {state[0]: running[f"rl_{state[0]}"].result(log) for state in rl.STATES}
        loss = rl.return_loss(env, folder / "rl", codes, log, sweeps)
        log(f"return loss at the pads in four states: {loss['cpu_s']:.0f} CPU s")
        for name, value in loss["states"].items():
            print(f"{name} = {value:.3f}")
        for name in ("rl_low_db", "rl_high_db", "pad_node_ff", "pad_node_budget_ff"):
            print(f"{name} = {loss[name]:.3f}")
    finally:
        for step in running.values():
            step.stop()
    print(f"cpu_s = {model.cpu_now():.0f}")
    return 0


def main(argv):
    modes = {"lane": run_lane, "full": run_full, "compare": run_compare, "model": run_model,
             "char-step": run_char_step}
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
    except (LaneFailure, model.ModelError, measure.MeasureError, group.GroupError,
            spice.SpiceError) as exc:
        print(f"FAIL {exc}")
        return 1
    except Exception as exc:
        print(f"FAIL {type(exc).__name__}: {exc}")
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
