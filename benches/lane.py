#!/usr/bin/env python3
"""Texra transistor lane"""

import math
import os
import pathlib
import re
import resource
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path.cwd()
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402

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
PULSE_STEP = 0.5e-12
HEARTBEAT_S = 300

DATA_EDGE = 15e-12
AGGRESSOR_EDGE = 20e-12
DATA_SOURCE_OHM = 100
CLOCK_SOURCE_OHM = 50
SELECT_OHM = 1000
IREF = 20e-6
IREF_SHUNT_OHM = 1e6
CLOCK_COMMON = 0.45
CLOCK_PEAK = 0.15

# Clock phases at the block pins, rising 50% crossings after the byte edge. The byte
# changes at the ck2 fall, ck4 rises 85 ps before ck2 and ck8 90 ps before ck4.
GRID_START = 100e-12
CK2_PIN = 250e-12
CK4_PIN = CK2_PIN - 85e-12
CK8_PIN = CK4_PIN - 90e-12
PERIODS = {"ck2": BYTE, "ck4": BYTE / 2, "ck8": 2 * UI}

# The characterisation run puts the first ck2 rise at 100 ps so that the static bytes
# reach the pad early. Main leaves the ffe_mux about 700 ps after that capture.
PHASE_GRID = -150e-12
PHASE_STOP = 1.3e-9
PHASE_FROM = 1.0e-9
CLOCK_FROM = 0.3e-9

# Aggressor patterns differ from the victim's PRBS7
AGGRESSOR_SEEDS = (0x4A3D, 0x1B77)

PARENTS = ["circuits/serializer.sp", "circuits/ffe_mux.sp", "circuits/driver.sp",
           "circuits/tx_lane.sp", "channel/channel.sp"]
WAVES = ["vfar", "ivdd", "vnear"]
CLOCK_WAVES = ["vck2", "vck4", "vck8"]
INNER_WAVES = ["vev", "vod", "vpre", "vmain", "vpost"]
PROBLEMS = ("error", "timestep too small", "singular matrix", "aborted", "unknown subckt",
            "could not find", "no such")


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
    words = [f"{instant * 1e12:.4f}p {value:.4g}" for instant, value in points]
    lines, line = [], "PWL("
    for word in words:
        if len(line) + len(word) > 96:
            lines.append(line)
            line = "+ "
        line += word + " "
    lines.append(line.rstrip() + ")")
    return "\n".join(lines)


def clock(period, rise_at, edge, vdd):
    """CMOS clock with its rising edge centred on rise_at."""
    delay = (rise_at - edge / 2) % period
    width = period / 2 - edge
    return f"PULSE(0 {vdd:.4g} {delay * 1e12:.4f}p {edge * 1e12:g}p {edge * 1e12:g}p " \
           f"{width * 1e12:.4f}p {period * 1e12:.4f}p)"


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD",
             "SIGNOFF_TEMP", "SIGNOFF_RES_SCALE", "SIGNOFF_CAP_SCALE", "SIGNOFF_WIRE_SCALE"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise LaneFailure("missing corner variables: " + " ".join(missing))
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise LaneFailure(f"missing file {path}")
    parents = [ROOT / name for name in PARENTS]
    absent = [str(path) for path in parents if not path.is_file()]
    if absent:
        raise LaneFailure("missing netlists: " + " ".join(absent))
    run_dir = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError as exc:
        raise LaneFailure(f"SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']}") from exc
    if not 0.5 < vdd < 1.0:
        raise LaneFailure(f"SIGNOFF_VDD {vdd} V is outside the kit's range")
    return {"header": header, "netlist": netlist, "parents": parents, "run_dir": run_dir,
            "vdd": vdd, "corner": os.environ["SIGNOFF_CORNER"]}


def prepare_spiceinit(run_dir):
    # Outside signoff ngspice needs its own start-up file for the OSDI model
    if os.environ.get("SPICE_USERINIT_DIR"):
        return
    pdk = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    (run_dir / ".spiceinit").write_text(
        f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi\nset num_threads=1\n")


def run_ngspice(run_dir, name, deck, stop, waves):
    deck_path = run_dir / f"{name}.sp"
    deck_path.write_text(deck)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    output_path = run_dir / f"{name}.out"

    # Run ngspice and report every few minutes while it works
    with open(output_path, "w") as output_file:
        process = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=run_dir,
                                   stdout=output_file, stderr=subprocess.STDOUT)
        started = time.monotonic()
        while True:
            try:
                returncode = process.wait(timeout=HEARTBEAT_S)
                break
            except subprocess.TimeoutExpired:
                log(f"ngspice {name} running, {(time.monotonic() - started) / 60:.0f} min")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    output = output_path.read_text(errors="replace")

    # Check that the analysis ran to its end
    problems = [line.strip() for line in output.splitlines()
                if any(word in line.lower() for word in PROBLEMS)]
    if returncode != 0 or problems:
        detail = "; ".join(problems[:5]) or f"exit code {returncode}"
        detail = re.sub(r"(?i)timestep too small", "time step too small", detail)
        raise LaneFailure(f"ngspice {name} failed ({detail}), see {run_dir / (name + '.out')}")
    try:
        instants, columns = measure.read_columns(run_dir / f"{name}.txt", waves)
    except measure.MeasureError as exc:
        raise LaneFailure(f"ngspice {name}: {exc}") from exc
    if instants[-1] < stop * (1 - 1e-6):
        raise LaneFailure(f"ngspice {name} stopped at {instants[-1] * 1e9:.3f} ns "
                          f"of {stop * 1e9:.3f} ns")
    return instants, columns, cpu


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


def wrap(words, first):
    lines, line = [], first
    for word in words:
        if len(line) + len(word) > 98:
            lines.append(line)
            line = "+"
        line += " " + word
    lines.append(line)
    return "\n".join(lines)


def deck(env, name, stop, statics, bytes_bits, sources, aggressors, probes):
    """Lane deck text.

    bytes_bits[bit] lists the level of byte input bit for each byte period, and sources
    the rising crossing of each bench clock. aggressors is None for quiet aggressors, else
    (first_edge, bits) for each pair. probes names the inner nets written with the far end.
    """
    vdd = env["vdd"]
    lines = ["* Texra transistor lane", f".include {env['header']}", f".include {env['netlist']}"]
    lines += [f".include {path}" for path in env["parents"]]

    # Lane and channel
    lines.append("")
    lines.append(wrap(lane_ports() + ["tx_lane"], "Xlane"))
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
    for bit in range(8):
        source = pwl(bytes_bits[bit], GRID_START, BYTE, DATA_EDGE, 0.0, vdd)
        lines.append(f"Vb{bit} b{bit}s 0 {source}")
        lines.append(f"Rb{bit} b{bit}s b{bit} {DATA_SOURCE_OHM}")

    # Byte and quarter-rate clocks
    lines.append(f"Vck2 ck2s 0 {clock(BYTE, sources['ck2'], DATA_EDGE, vdd)}")
    lines.append(f"Rck2 ck2s ck2g {DATA_SOURCE_OHM}")
    lines.append(f"Vck4 ck4s 0 {clock(BYTE / 2, sources['ck4'], DATA_EDGE, vdd)}")
    lines.append(f"Rck4 ck4s ck4g {DATA_SOURCE_OHM}")

    # Half-rate differential clock, rising differential crossing at the ck8 phase
    frequency = 1 / (2 * UI)
    phase = (-360.0 * frequency * sources["ck8"]) % 360.0
    lines.append(f"Vckp ckps 0 SIN({CLOCK_COMMON} {CLOCK_PEAK} {frequency:.6g} 0 0 {phase:.4f})")
    lines.append(f"Vckn ckns 0 SIN({CLOCK_COMMON} {CLOCK_PEAK} {frequency:.6g} 0 0 "
                 f"{(phase + 180) % 360:.4f})")
    lines.append(f"Rckp ckps ckp {CLOCK_SOURCE_OHM}")
    lines.append(f"Rckn ckns ckn {CLOCK_SOURCE_OHM}")

    # Reference current with a finite output resistance
    lines.append(f"Iref 0 iref {IREF:g}")
    lines.append(f"Rref iref 0 {IREF_SHUNT_OHM:g}")

    # Static selects and trims
    for pin, level in statics.items():
        lines.append(f"R{pin} {pin} {'vbench' if level else '0'} {SELECT_OHM}")

    # Aggressor pairs, 50 ohm sources and terminations
    for index, (near_p, near_n, far_p, far_n) in enumerate(
            [("a1p", "a1n", "fa1p", "fa1n"), ("a2p", "a2n", "fa2p", "fa2n")], start=1):
        if aggressors is None:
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
    nets = {"vck2": "xlane.ck2", "vck4": "xlane.ck4", "vck8": "xlane.ck8", "vev": "xlane.ev",
            "vod": "xlane.od", "vpre": "xlane.pre", "vmain": "xlane.main", "vpost": "xlane.post"}
    saved = " ".join(f"v({nets[probe]})" for probe in probes)
    lines.append(f".save v(fvp) v(fvn) v(txp) v(txn) i(vip) {saved}".rstrip())

    # Start the clock receiver biased. Its input bias divider and the duty loop's averaging
    # filters settle in about 9 ns and 95 ns, far longer than the run, so they begin at their
    # resting points: the divider at 0.65 vdd, the averages at half supply and the loop
    # output near its trip point.
    receiver = "xlane.xckrx"
    lines.append(f".ic v({receiver}.in_bias)={{0.65*vdd}} v({receiver}.gate_p)={{0.65*vdd}} "
                 f"v({receiver}.gate_n)={{0.65*vdd}}")
    lines.append(f".ic v({receiver}.avg_ck)={{vdd/2}} v({receiver}.avg_ckb)={{vdd/2}} "
                 f"v({receiver}.slicer_bias)={{0.6*vdd}}")

    # Transient from zero with at most 1 ps steps. uic skips the operating point, whose
    # search for the latches and legs falls back to a long pseudo-transient.
    lines.append(".options klu")
    lines.append(f".tran {TIME_STEP * 1e12:g}p {stop * 1e12:.4f}p 0 {TIME_STEP * 1e12:g}p uic")
    lines.append(".control")
    lines.append("run")
    lines.append("let vfar = v(fvp) - v(fvn)")
    lines.append("let ivdd = -i(vip)")
    lines.append("let vnear = v(txp) - v(txn)")
    for probe in probes:
        lines.append(f"let {probe} = v({nets[probe]})")
    lines.append(f"wrdata {name}.txt vfar ivdd vnear {' '.join(probes)}".rstrip())
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def trim_codes(env):
    try:
        import leg
    except ImportError as exc:
        raise LaneFailure(f"benches/leg.py cannot be imported: {exc}") from exc
    log("stand-in: trim codes come from a DC search on one leg (leg.find_codes), "
        "not from impedance calibration in the logic")
    folder = env["run_dir"] / "leg"
    folder.mkdir(exist_ok=True)
    prepare_spiceinit(folder)
    try:
        codes = leg.find_codes(str(env["header"]), str(env["netlist"]), str(folder))
    except Exception as exc:
        raise LaneFailure(f"trim search failed: {exc}") from exc
    for key in ("code_p", "code_n"):
        if key not in codes or not 0 <= int(codes[key]) <= 63:
            raise LaneFailure(f"trim search returned no valid {key}: {codes}")
    return int(codes["code_p"]), int(codes["code_n"])


def channel_pulses(env):
    try:
        import channel
    except ImportError as exc:
        raise LaneFailure(f"benches/channel.py cannot be imported: {exc}") from exc
    folder = env["run_dir"] / "channel"
    try:
        network = channel.simulate(folder, ROOT / "channel" / "channel.sp")
        pulses = channel.pulse_responses(network, UI, rise_s=AGGRESSOR_EDGE, dt_s=PULSE_STEP)
    except channel.ChannelError as exc:
        raise LaneFailure(f"channel pulse responses: {exc}") from exc
    samples_per_ui = round(UI / PULSE_STEP)
    responses = [np.asarray(wave, dtype=float)
                 for wave in (pulses.victim, pulses.fext_a1, pulses.fext_a2)]
    for response in responses:
        measure.check_waveform(np.arange(response.size), response)
    return PULSE_STEP, samples_per_ui, responses


def rising_delay(times, wave, level, source, period, start):
    """Median delay from each rising source crossing to the next rising crossing of wave."""
    above = wave > level
    edges = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = times[edges], times[edges + 1]
    v0, v1 = wave[edges] - level, wave[edges + 1] - level
    rises = t0 + (t1 - t0) * v0 / (v0 - v1)
    rises = rises[rises > start]
    if len(rises) == 0:
        raise LaneFailure("a clock pin did not toggle in the characterisation run")
    return float(np.median((rises - source) % period))


def characterise(env, statics):
    """Clock-path delays and the near-end phase, from a short run with a 1010 stream."""
    sources = {"ck2": PHASE_GRID + CK2_PIN, "ck4": PHASE_GRID + CK4_PIN,
               "ck8": PHASE_GRID + CK8_PIN}
    count = math.ceil(PHASE_STOP / BYTE) + 2
    static_bytes = [[1 - bit % 2] * count for bit in range(8)]
    text = deck(env, "phase", PHASE_STOP, statics, static_bytes, sources, None, CLOCK_WAVES)
    instants, columns, cpu = run_ngspice(env["run_dir"], "phase", text, PHASE_STOP,
                                     WAVES + CLOCK_WAVES)

    # Delay of each clock path from its bench source to the block pins
    delays = {}
    for clock_name, wave in zip(("ck2", "ck4", "ck8"), CLOCK_WAVES):
        delays[clock_name] = rising_delay(instants, columns[wave], env["vdd"] / 2,
                                          sources[clock_name], PERIODS[clock_name], CLOCK_FROM)

    # Near-end crossings of the 1010 stream
    found = measure.crossings(instants, columns["vnear"], PHASE_FROM, PHASE_STOP)
    if len(found) < 4:
        raise LaneFailure(f"near end toggled {len(found)} times in the characterisation run")
    angles = 2 * np.pi * ((found - sources["ck8"]) % UI) / UI
    mean = math.atan2(np.sin(angles).mean(), np.cos(angles).mean())
    near_delay = (mean / (2 * np.pi) * UI) % UI
    return delays, near_delay, cpu


def run_lane(env):
    vdd = env["vdd"]
    log(f"corner {env['corner']}, vdd {vdd} V, run folder {env['run_dir']}")
    prepare_spiceinit(env["run_dir"])

    # Every IP block must be transistors and passives
    ip_files = [env["netlist"]] + [path for path in env["parents"] if path.parent.name == "circuits"]
    stand_ins = behavioural_elements(ip_files)
    for line in stand_ins[:10]:
        log(f"behavioural element in the IP: {line}")
    source = "transistors" if not stand_ins else "behavioural stand-ins"
    log(f"lane blocks: {source}")

    # Trim codes
    log("finding trim codes")
    code_p, code_n = trim_codes(env)
    log(f"trim codes p {code_p} n {code_n}")

    # FFE codes and the worst aggressor launch from the channel
    log("stand-in: FFE codes and aggressor launch come from the channel's pulse responses "
        "(peak distortion), not from training on the model")
    step, samples_per_ui, (victim, fext1, fext2) = channel_pulses(env)
    best = measure.choose_taps(victim, [fext1, fext2], samples_per_ui)
    pre, post = best["pre"], best["post"]
    launches = [launch * step for launch in best["launches"]]
    log(f"FFE pre {pre} post {post}, estimated eye {best['opening']:.4f} of the pulse, "
        f"aggressor launches {launches[0] * 1e12:.1f} ps and {launches[1] * 1e12:.1f} ps "
        "after the victim")
    statics = {**leg_selects(pre, post), **trim_levels(code_p, code_n)}

    # Clock-path delays and near-end phase
    log("short characterisation run for the clock paths and the near-end phase")
    delays, near_delay, phase_cpu = characterise(env, statics)
    log("clock paths from source to pin: " + ", ".join(
        f"{name} {delay * 1e12:.1f} ps" for name, delay in delays.items())
        + f"; near end {near_delay * 1e12:.1f} ps after ck8 (mod UI); {phase_cpu:.0f} CPU s")

    # Bench clocks placed so that the pins see the data path's phases
    targets = {"ck2": CK2_PIN, "ck4": CK4_PIN, "ck8": CK8_PIN}
    sources = {name: GRID_START + (targets[name] - delays[name]) % PERIODS[name]
               for name in targets}
    near_phase = (sources["ck8"] + near_delay) % UI

    # PRBS7 bytes, bit 0 first, and the aggressor patterns
    stop = RUN_BITS * UI
    byte_count = math.ceil((stop - GRID_START) / BYTE) + 1
    sent = prbs(7, 0x7F, 8 * byte_count)
    bytes_bits = [[sent[8 * byte + bit] for byte in range(byte_count)] for bit in range(8)]
    aggressor_bits = RUN_BITS + 4
    aggressors = []
    for launch, seed in zip(launches, AGGRESSOR_SEEDS):
        first_edge = near_phase + launch - UI
        aggressors.append((first_edge, prbs(15, seed, aggressor_bits)))

    # Whole lane
    log(f"lane run: {RUN_BITS} bits, PRBS7, both aggressors switching")
    text = deck(env, "lane", stop, statics, bytes_bits, sources, aggressors, INNER_WAVES)
    instants, columns, cpu = run_ngspice(env["run_dir"], "lane", text, stop, WAVES + INNER_WAVES)
    log(f"lane run done in {cpu:.0f} CPU s")

    # Bits are counted from the first grid byte, so the latency includes the grid start
    try:
        result = measure.eye(instants - GRID_START, columns["vfar"], sent, UI,
                             SETTLE, stop - GRID_START, LATENCIES)
        start, end = (edge + GRID_START for edge in result["window"])
        energy = measure.energy_per_bit(instants, columns["ivdd"], vdd, start, end, result["bits"])
    except measure.MeasureError as exc:
        raise LaneFailure(f"measurement found nothing: {exc}") from exc
    if result["bits"] < MIN_BITS:
        raise LaneFailure(f"only {result['bits']} bits compared, fewer than {MIN_BITS}")
    np.savetxt(env["run_dir"] / "lane_compare.txt",
               np.column_stack((result["indices"], result["expected"], result["samples"])),
               header=f"latency {result['latency']} phase_s {result['phase']:.6e} "
                      f"grid_start_s {GRID_START:.6e} ui_s {UI:.6e}")
    log(f"latency {result['latency']} UI, sampling phase {result['phase'] * 1e12:.1f} ps")

    # Run summary for the eye plot
    (env["run_dir"] / "lane_info.txt").write_text(
        f"corner {env['corner']}\nsource {source}\nerrors {result['errors']}\n"
        f"bits {result['bits']}\nffe_pre {pre}\nffe_post {post}\n"
        f"waves {' '.join(WAVES + INNER_WAVES)}\n")

    # Figures
    print(f"errors = {result['errors']}")
    print(f"bits = {result['bits']}")
    print(f"eye_height_mv = {result['height'] * 1e3:.2f}")
    print(f"eye_width_ui = {result['width']:.3f}")
    print(f"energy_pj_per_bit = {energy * 1e12:.4f}")
    print(f"code_p = {code_p}")
    print(f"code_n = {code_n}")
    print(f"ffe_pre = {pre}")
    print(f"ffe_post = {post}")
    print(f"aggressor1_launch_ps = {launches[0] * 1e12:.1f}")
    print(f"aggressor2_launch_ps = {launches[1] * 1e12:.1f}")
    print(f"cpu_s_per_bit = {cpu / RUN_BITS:.3f}")
    status = 0
    if result["errors"]:
        print(f"FAIL {result['errors']} bit errors in {result['bits']} compared bits")
    if stand_ins:
        print(f"FAIL {len(stand_ins)} behavioural elements stand in the IP's blocks")
        status = 1
    return status


def main(argv):
    modes = {"lane": run_lane}
    if len(argv) != 2 or argv[1] not in modes:
        print(f"FAIL usage: lane.py MODE, with MODE one of {', '.join(modes)}")
        return 2
    try:
        return modes[argv[1]](environment())
    except (LaneFailure, measure.MeasureError) as exc:
        print(f"FAIL {exc}")
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
