#!/usr/bin/env python3
"""Model parameters, calibration and training on the model"""

import math
import os
import pathlib
import resource
import subprocess
import sys
import tempfile

import numpy as np
import skrf.media
from skrf.network import connect

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import cache  # noqa: E402
import channel  # noqa: E402
import group  # noqa: E402
import leg  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

CODES = 64
SCALARS = ("vdd", "vref", "ui_s", "samples_per_ui", "pulse_legs", "pulse_trim_p", "pulse_trim_n",
           "duty_error_pct")
TABLES = ("replica_up_ohm", "replica_down_ohm", "cmp_offset_v", "leg_up_ohm", "leg_down_ohm")
PULSES = ("leg_pulse_v", "fext1_v", "fext2_v")
POSITIVE = ("replica_up_ohm", "replica_down_ohm", "leg_up_ohm", "leg_down_ohm")
INTEGERS = ("samples_per_ui", "pulse_legs", "pulse_trim_p", "pulse_trim_n")


class ModelError(RuntimeError):
    pass


def log(message):
    print(f"model: {message}", flush=True)


def check_params(params):
    """Raise ModelError unless params holds every record with sound values."""
    missing = [name for name in SCALARS + TABLES + PULSES if name not in params]
    if missing:
        raise ModelError("parameters lack " + " ".join(missing))
    for name in SCALARS:
        value = params[name]
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{name} is not a finite number: {value!r}")
        if name in INTEGERS and value != int(value):
            raise ModelError(f"{name} must be a whole number: {value!r}")
    for name in TABLES + PULSES:
        values = np.asarray(params[name], dtype=float)
        if values.ndim != 1 or not np.all(np.isfinite(values)):
            raise ModelError(f"{name} holds a value that is not finite")
        if name in TABLES and values.size != CODES:
            raise ModelError(f"{name} holds {values.size} values, not {CODES}")
        if name in POSITIVE and np.any(values <= 0):
            raise ModelError(f"{name} holds a resistance that is not positive")
    if not 0 < params["vref"] < params["vdd"]:
        raise ModelError(f"vref {params['vref']} V lies outside 0 to vdd {params['vdd']} V")
    if params["ui_s"] <= 0 or params["samples_per_ui"] < 4 or params["pulse_legs"] < 1:
        raise ModelError("bad UI, sampling or leg count")
    for name in ("pulse_trim_p", "pulse_trim_n"):
        if not 0 <= params[name] < CODES:
            raise ModelError(f"{name} {params[name]} is not a trim code")
    lengths = {len(params[name]) for name in PULSES}
    if len(lengths) != 1 or lengths.pop() % int(params["samples_per_ui"]):
        raise ModelError("pulse records must hold whole UIs of equal length")


def write_params(path, params, corner, sources, comments=()):
    """Write a parameter file; sources maps each record to where it came from.

    The file holds one record a line: comments (#), "corner NAME", one "source RECORD TEXT"
    line for each record, then every numeric record as its name, its count of values and
    the values. Units are in the names (ohm, v, s, pct). Resistance and offset tables hold
    one value for each trim code from 0 to 63. Pulse records hold samples_per_ui samples a
    UI from t = 0, each the far-end differential voltage for one UI high against a low
    background, less that background: leg_pulse_v for one leg of pulse_legs on main at the
    codes pulse_trim_p and pulse_trim_n, with t = 0 at the bit boundary at the pad, and
    fext1_v and fext2_v for the aggressor pairs, with t = 0 at the aggressor's bit boundary
    at the channel input. duty_error_pct is the ck8 duty-cycle error in percent of its
    period, positive when the UIs that start at even bit indices are longer.
    """
    check_params(params)
    undocumented = [name for name in SCALARS + TABLES + PULSES if not sources.get(name)]
    if undocumented:
        raise ModelError("no source given for " + " ".join(undocumented))
    lines = [f"# {comment}" for comment in comments]
    lines.append(f"corner {corner}")
    for name in SCALARS + TABLES + PULSES:
        lines.append(f"source {name} {' '.join(str(sources[name]).split())}")
    for name in SCALARS:
        value = params[name]
        text = str(int(value)) if name in INTEGERS else f"{value:.9g}"
        lines.append(f"{name} 1 {text}")
    for name in TABLES + PULSES:
        values = np.asarray(params[name], dtype=float)
        lines.append(f"{name} {values.size} " + " ".join(f"{value:.9g}" for value in values))
    path = pathlib.Path(path)
    path.write_text("\n".join(lines) + "\n")
    return path


def read_params(path):
    """Read a parameter file into a dict, with the corner under 'corner' and origins under 'sources'."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ModelError(f"no parameter file {path}")
    params = {"sources": {}}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        name = words[0]
        if name == "corner":
            params["corner"] = " ".join(words[1:])
            continue
        if name == "source":
            if len(words) < 3:
                raise ModelError(f"{path}:{number}: source line without a record and origin")
            params["sources"][words[1]] = " ".join(words[2:])
            continue
        if name not in SCALARS + TABLES + PULSES:
            raise ModelError(f"{path}:{number}: unknown record {name}")
        if name in params:
            raise ModelError(f"{path}:{number}: record {name} appears twice")
        try:
            count = int(words[1])
            values = [float(word) for word in words[2:]]
        except (IndexError, ValueError) as exc:
            raise ModelError(f"{path}:{number}: garbled record {name}") from exc
        if count != len(values) or count < 1:
            raise ModelError(f"{path}:{number}: {name} says {count} values and holds {len(values)}")
        if name in SCALARS:
            if count != 1:
                raise ModelError(f"{path}:{number}: {name} needs one value")
            params[name] = int(values[0]) if name in INTEGERS and values[0] == int(values[0]) \
                else values[0]
        else:
            params[name] = np.array(values)
    check_params(params)
    return params


# Characterisation
UI_S = 62.5e-12
SAMPLES_PER_UI = 32
PULSE_UIS = 32
LEGS = 24
STREAM_EDGE_S = 15e-12
STREAM_SOURCE_OHM = 100
SELECT_OHM = 1000
AGGRESSOR_EDGE_S = 20e-12
PAD_F = 150e-15
CK8_PERIOD_S = 2 * UI_S
CK8_FIRST_S = 50e-12
STREAM_CHANGE_S = 100e-12
PRBS_SETTLE_S = 0.4e-9

# Fit one whole PRBS7 period, 127 bits, after the settling time and a full pulse record of
# history
PRBS_UIS = 164
CHANNEL = {}


def corner_env():
    # signoff leaves SIGNOFF_SEED empty for a bench without samples, and the model draws none
    if not os.environ.get("SIGNOFF_SEED", "").strip():
        os.environ["SIGNOFF_SEED"] = "1"
    try:
        return spice.corner()
    except spice.SpiceError as exc:
        raise ModelError(str(exc)) from exc


def leg_tables(env, folder):
    spice.spiceinit(folder)
    try:
        figures = leg.find_codes(str(env["header"]), str(env["netlist"]), str(folder))
    except leg.LegError as exc:
        raise ModelError(f"leg trim sweep: {exc}") from exc
    return figures


def stream_source(bits, changes, vdd):
    """PWL of a stream holding bits[0] until changes[0] and bits[n] after changes[n - 1]."""
    points = [(0.0, bits[0])]
    for index, change in enumerate(changes[:len(bits) - 1]):
        if bits[index + 1] != bits[index]:
            points += [(change - STREAM_EDGE_S / 2, bits[index]),
                       (change + STREAM_EDGE_S / 2, bits[index + 1])]
    words = [f"{instant * 1e12:.4f}p {vdd * level:.4g}" for instant, level in points]
    return "PWL(" + " ".join(words) + ")"


def prbs_deck(env, code_p, code_n, bits, stop):
    """Half-rate streams of bits through the real ffe_mux, tap buffers, legs, pads and channel."""
    vdd = env["vdd"]
    lines = ["* PRBS through the tap muxes, driver and channel", f".include {env['header']}",
             f".include {env['netlist']}", f".include {ROOT / 'circuits' / 'ffe_mux.sp'}",
             f".include {ROOT / 'channel' / 'channel.sp'}", ""]
    lines.append(group.grouped_leg("sst_leg_group"))
    lines.append(group.grouped_driver(0, 0, name="driver_prbs", leg_name="sst_leg_group"))
    streams = ["pre", "preb", "main", "mainb", "post", "postb"]
    ports = streams + [f"{kind}{index}" for kind in ("sm", "sa", "sb") for index in range(LEGS)]
    ports += [f"tp{bit}" for bit in range(6)] + [f"tn{bit}" for bit in range(6)]
    lines.append(group.wrap(ports + ["txp", "txn", "vddip", "0", "driver_prbs"], "Xdriver"))

    # Supplies, named apart from the vdd parameter
    lines += ["Vip vddip 0 {vdd}", "Vbench vbench 0 {vdd}"]

    # Half-rate clock through a CMOS buffer, so the ffe_mux clock pins see real edges
    delay = (CK8_FIRST_S - STREAM_EDGE_S / 2) % CK8_PERIOD_S
    width = CK8_PERIOD_S / 2 - STREAM_EDGE_S
    lines += [f"Vck8 ck8s 0 PULSE(0 {vdd:.6g} {delay * 1e12:.4f}p {STREAM_EDGE_S * 1e12:g}p "
              f"{STREAM_EDGE_S * 1e12:g}p {width * 1e12:.4f}p {CK8_PERIOD_S * 1e12:.4f}p)",
              f"Rck8 ck8s ck8g {STREAM_SOURCE_OHM}",
              "Xck8buf ck8g ck8 ck8b vddip 0 ckbuf"]

    # Even and odd bits change about 85 ps after ck8 rises at the latches, as the serializer
    # delivers them in the lane, so the first retiming latches hold
    changes = [CK8_FIRST_S + STREAM_CHANGE_S + index * CK8_PERIOD_S
               for index in range(len(bits) // 2)]
    for name, half in (("ev", bits[0::2]), ("od", bits[1::2])):
        lines.append(f"V{name} {name}s 0 {stream_source(half, changes, vdd)}")
        lines.append(f"R{name} {name}s {name} {STREAM_SOURCE_OHM}")
    lines.append("Xffe ev od ck8 ck8b " + " ".join(streams) + " vddip 0 ffe_mux")
    for net in ["ck8", "ck8b", "ev", "od"] + streams:
        lines.append(f"Cw_{net} {net} 0 {{0.15f*wire_scale}}")

    # Every leg on main, trims at the codes nearest 1200 ohm
    for kind in ("sm", "sa", "sb"):
        for index in range(LEGS):
            level = "vbench" if kind == "sm" else "0"
            lines.append(f"R{kind}{index} {kind}{index} {level} {SELECT_OHM}")
    for bit in range(6):
        lines.append(f"Rtp{bit} tp{bit} {'vbench' if code_p >> bit & 1 else '0'} {SELECT_OHM}")
        lines.append(f"Rtn{bit} tn{bit} {'vbench' if code_n >> bit & 1 else '0'} {SELECT_OHM}")

    # Pads, channel, far-end pads and terminations, quiet aggressors
    lines += ["Xpadp txp vddip 0 pad", "Xpadn txn vddip 0 pad",
              "Xchannel a1p a1n txp txn a2p a2n fa1p fa1n fvp fvn fa2p fa2n channel",
              "Xfarp fvp vbench 0 pad", "Xfarn fvn vbench 0 pad",
              "Rtermp fvp fvmid 50", "Rtermn fvn fvmid 50", "Ctermmid fvmid 0 10p"]
    for index in (1, 2):
        lines += [f"Ra{index}p a{index}p 0 50", f"Ra{index}n a{index}n vbench 50",
                  f"Rf{index}p fa{index}p fa{index}mid 50", f"Rf{index}n fa{index}n fa{index}mid 50",
                  f"Cf{index}mid fa{index}mid 0 10p"]

    # Operating point, then the run with 1 ps at most. The default solver is kept because KLU
    # reports a singular matrix on the internal nodes of the off trim inverters at -40 C.
    lines += [".options rshunt=1e9", f".tran 1p {stop * 1e12:.1f}p 0 1p", ".control", "run",
              "let vfar = v(fvp) - v(fvn)", "let vnear = v(txp) - v(txn)",
              "wrdata prbs.txt vfar vnear", ".endc", ".end", ""]
    return "\n".join(lines)


def match_sent_bits(near_bits, first, sent):
    """Latency in UIs at which every near-end bit equals the bit the deck sent.

    near_bits[n] is the near end's bit (0 or 1) in UI first + n counted from t = 0, and sent
    holds the deck's bits in the order sent, so at latency L the near end's bit in UI k is
    sent[k - L]. Every latency that keeps the near-end bits inside the sent record is tried,
    because the pipeline delay through the ffe_mux moves by about a UI over the corners.
    Raises ModelError unless exactly one latency matches every bit.
    """
    for name, values in (("sent", sent), ("near-end", near_bits)):
        try:
            values = np.asarray(values, dtype=float)
        except (TypeError, ValueError) as exc:
            raise ModelError(f"{name} bits are not a list of 0 and 1: {exc}") from exc
        if values.ndim != 1 or values.size == 0 or np.any((values != 0) & (values != 1)):
            raise ModelError(f"{name} bits must be a list of 0 and 1")
    sent = np.asarray(sent, dtype=int)
    near_bits = np.asarray(near_bits, dtype=int)

    # Count mismatches at every latency that fits the record
    def mismatches(latency):
        return near_bits != sent[first - latency + np.arange(near_bits.size)]

    counts = {latency: int(mismatches(latency).sum())
              for latency in range(first + near_bits.size - sent.size, first + 1)}
    if not counts:
        raise ModelError(f"{near_bits.size} near-end bits outnumber the {sent.size} sent bits")
    matching = [latency for latency, count in counts.items() if count == 0]
    if len(matching) > 1:
        raise ModelError(f"the near-end bits match the sent bits at {len(matching)} latencies")
    if not matching:
        latency = min(counts, key=counts.get)
        wrong = first + np.nonzero(mismatches(latency))[0]
        raise ModelError(f"near-end bits differ from the sent bits in {counts[latency]} of "
                         f"{near_bits.size} UIs at the closest latency {latency} UI "
                         f"(first in UI {wrong[0]})")
    return matching[0]


def fit_pulse(instants, far, near, start, sent, legs=LEGS, ui_s=UI_S,
              samples_per_ui=SAMPLES_PER_UI, uis=PULSE_UIS):
    """Per-leg far-end pulse by a least-squares fit of the far end against the sent bits.

    The bits are read from the near end's sign in the middle of each UI and must equal the
    bits sent (0 and 1, in the order sent) at one latency over every fitted UI. t = 0 is the
    mean phase of the near end's zero crossings after start. For each sample of the UI, the
    far end at that sample of every bit is fitted by a constant plus one weight for each of
    the uis bits up to it, and twice a weight over legs is the pulse at that age.
    Returns the pulse, the boundary phase, the fit's rms residual and the count of fitted bits.
    """
    instants = np.asarray(instants, dtype=float)
    far = np.asarray(far, dtype=float)
    near = np.asarray(near, dtype=float)
    try:
        measure.check_waveform(instants, far, near)
    except measure.MeasureError as exc:
        raise ModelError(f"PRBS run: {exc}") from exc
    found = measure.crossings(instants, near, start, instants[-1])
    if len(found) < 2 * uis:
        raise ModelError(f"near end crosses zero {len(found)} times, too few for the fit")
    angles = 2 * np.pi * (found % ui_s) / ui_s
    phase = (math.atan2(np.sin(angles).mean(), np.cos(angles).mean()) / (2 * np.pi) * ui_s) % ui_s
    spread = (found - phase + ui_s / 2) % ui_s - ui_s / 2

    # Bits at the near end, one a UI from the first whole UI after start
    first = math.ceil((start - phase) / ui_s)
    last = math.floor((instants[-1] - phase) / ui_s) - 1
    boundaries = phase + np.arange(first, last + 1) * ui_s
    middle = np.interp(boundaries + ui_s / 2, instants, near)
    bits = np.where(middle > 0, 1.0, -1.0)

    # Check the bits against the sent bits. Right bits at every mid-UI sample already hold each
    # transition within half a UI of the mean phase, so the crossing spread and the mid-UI level
    # get no bound of their own.
    latency = match_sent_bits((bits > 0).astype(int), first, sent)
    log(f"near end carries the sent bits over {len(bits)} UIs at latency {latency} UI, "
        f"crossings within {1e12 * np.abs(spread).max():.1f} ps of their mean phase, "
        f"smallest mid-UI level {1e3 * np.abs(middle).min():.1f} mV")

    # One fit a sample of the UI over the bits with a whole history
    rows = np.arange(uis - 1, len(bits))
    if len(rows) < 3 * uis:
        raise ModelError(f"{len(rows)} bits with a whole history, fewer than {3 * uis}")
    design = np.column_stack([bits[rows - age] for age in range(uis)] + [np.ones(len(rows))])
    pulse = np.zeros(samples_per_ui * uis)
    residual = []
    for sample in range(samples_per_ui):
        values = np.interp(boundaries[rows] + sample * ui_s / samples_per_ui, instants, far)
        weights, _, rank, _ = np.linalg.lstsq(design, values, rcond=None)
        if rank < design.shape[1]:
            raise ModelError("the bits do not determine every weight of the fit")
        pulse[sample::samples_per_ui] = 2 * weights[:uis] / legs
        residual.append(values - design @ weights)
    return pulse, float(phase), float(np.sqrt(np.mean(np.square(residual)))), len(rows)


def prbs_pulse(env, folder, code_p, code_n):
    bits = prbs(7, 0x7F, PRBS_UIS)
    stop = CK8_FIRST_S + STREAM_CHANGE_S + len(bits) * UI_S
    _, cpu = spice.run(folder, "prbs", prbs_deck(env, code_p, code_n, bits, stop))
    instants, columns = spice.waves(folder, "prbs", ["vfar", "vnear"], stop)
    pulse, phase, residual, count = fit_pulse(instants, columns["vfar"], columns["vnear"],
                                              PRBS_SETTLE_S, bits)
    return pulse, phase, residual, count, cpu


def shunt_loaded(network, ports, capacitance):
    """The network with a shunt capacitor on each of ports, port order kept."""
    media = skrf.media.DefinedGammaZ0(network.frequency, z0=network.z0[0, 0])
    loaded = network
    for port in ports:
        shunt = media.shunt_capacitor(capacitance)
        loaded = connect(loaded, port, shunt, 0)
    loaded.port_names = network.port_names
    return loaded


def crosstalk_pulses(network, vdd, pad_f, samples_per_ui=SAMPLES_PER_UI, uis=PULSE_UIS):
    """Far-end victim responses to one-UI pulses of each aggressor pair's bench sources.

    pad_f is the pad capacitance on each far-end victim line. Each aggressor line swings
    0 to vdd through 50 ohm, so a pulse launches vdd differentially, and t = 0 is the
    middle of the aggressor's first edge.
    """
    try:
        loaded = shunt_loaded(network, [channel.PORTS.index("fvp"), channel.PORTS.index("fvn")],
                              pad_f)
        pulses = channel.pulse_responses(loaded, UI_S, rise_s=AGGRESSOR_EDGE_S, dt_s=0.5e-12,
                                          span_s=(uis + 2) * UI_S)
    except channel.ChannelError as exc:
        raise ModelError(f"channel crosstalk: {exc}") from exc
    grid = AGGRESSOR_EDGE_S / 2 + np.arange(samples_per_ui * uis) * UI_S / samples_per_ui
    if grid[-1] > pulses.time_s[-1]:
        raise ModelError("the crosstalk record is shorter than the pulse record")
    return [vdd * np.interp(grid, pulses.time_s, wave) for wave in (pulses.fext_a1, pulses.fext_a2)]


def channel_network(folder):
    """The channel's network, simulated once in a process because it keeps its values at
    every corner."""
    if "network" not in CHANNEL:
        try:
            CHANNEL["network"] = channel.simulate(folder, ROOT / "channel" / "channel.sp")
        except channel.ChannelError as exc:
            raise ModelError(f"channel: {exc}") from exc
    return CHANNEL["network"]


def simulate_blocks(env, folder):
    """Simulate the blocks at the corner and write the parameter file; return its path."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    corner = env["corner"]
    params = {"vdd": env["vdd"], "vref": env["vdd"] / 2, "ui_s": UI_S,
              "samples_per_ui": SAMPLES_PER_UI, "pulse_legs": LEGS}
    sources = {"vdd": f"corner supply at {corner}",
               "vref": "divider of two equal resistors, vdd/2",
               "ui_s": "16 Gb/s", "samples_per_ui": "model sampling",
               "pulse_legs": "every leg on main in the PRBS run"}
    missing = []

    # Leg resistance against trim code
    log(f"{corner}: leg trim sweep (benches/leg.py)")
    figures = leg_tables(env, folder / "leg")
    params["leg_up_ohm"] = figures["table"]["up"]
    params["leg_down_ohm"] = figures["table"]["down"]
    code_p, code_n = figures["code_p"], figures["code_n"]
    params["pulse_trim_p"], params["pulse_trim_n"] = code_p, code_n
    for name in ("leg_up_ohm", "leg_down_ohm"):
        sources[name] = f"benches/leg.py transient sweep at {corner}, VDD/4 across the path"
    for name in ("pulse_trim_p", "pulse_trim_n"):
        sources[name] = "leg codes nearest 1200 ohm from benches/leg.py"
    log(f"{corner}: leg codes nearest 1200 ohm p {code_p} n {code_n}")

    # PRBS through the tap muxes, driver, pads and channel
    log(f"{corner}: PRBS7 through ffe_mux, tap buffers and 24 grouped legs on main into the channel")
    try:
        pulse, phase, residual, count, cpu = prbs_pulse(env, folder / "prbs", code_p, code_n)
    except (spice.SpiceError, group.GroupError, measure.MeasureError) as exc:
        raise ModelError(f"driver PRBS run: {exc}") from exc
    params["leg_pulse_v"] = pulse
    sources["leg_pulse_v"] = (f"least-squares fit of the far end against the near-end bits, PRBS7 "
                              f"through ffe_mux, tap_buf, the grouped driver, pads and "
                              f"channel/channel.sp at {corner}, over 24 legs")
    log(f"{corner}: near end crosses {phase * 1e12:.1f} ps (mod UI), peak per leg "
        f"{1e3 * pulse.max():.3f} mV, fit residual {1e3 * residual:.2f} mV rms over {count} bits, "
        f"{cpu:.0f} CPU s")

    # Aggressor crosstalk with the far-end pads
    log(f"{corner}: channel crosstalk (benches/channel.py) with the far-end pads")
    network = channel_network(folder / "channel")
    fext1, fext2 = crosstalk_pulses(network, env["vdd"], PAD_F * env["cap_scale"])
    params["fext1_v"], params["fext2_v"] = fext1, fext2
    for name in ("fext1_v", "fext2_v"):
        sources[name] = ("inverse FFT of the channel's S-parameters from benches/channel.py with "
                         f"{PAD_F * env['cap_scale'] * 1e15:.1f} fF pads at the victim's far end, "
                         "aggressor lines 0 to vdd through 50 ohm with 20 ps edges")

    # Replicas and comparator
    try:
        import zcal
    except ImportError:
        missing.append("benches/zcal.py is not in the tree, so the replica tables and comparator "
                       "offsets cannot be simulated")
    else:
        log(f"{corner}: replica tables and comparator offsets (benches/zcal.py)")
        tables, offsets = replica_results(env, folder)
        params["replica_up_ohm"] = tables["up"]
        params["replica_down_ohm"] = tables["down"]
        params["cmp_offset_v"] = offsets
        for name in ("replica_up_ohm", "replica_down_ohm"):
            sources[name] = f"benches/zcal.py replica_tables at {corner}"
        sources["cmp_offset_v"] = f"benches/zcal.py comparator_offsets at {corner}"

    # Clock duty cycle
    try:
        import ckrx
    except ImportError:
        missing.append("benches/ckrx.py is not in the tree, so the ck8 duty cycle cannot be "
                       "simulated")
    else:
        log(f"{corner}: ck8 duty cycle (benches/ckrx.py)")
        settled = cache.settled_receiver(env, folder / "ckrx")
        params["duty_error_pct"] = float(settled["duty_error_pct"])
        sources["duty_error_pct"] = (f"benches/ckrx.py settle at {corner}, the magnitude, which "
                                     "the model takes as longer even UIs")

    if missing:
        raise ModelError("characterisation incomplete: " + "; ".join(missing))
    path = folder / f"model_{corner}.txt"
    write_params(path, params, corner, sources,
                 [f"Texra model parameters at {corner}, from block simulations"])
    log(f"{corner}: wrote {path}")
    return path


def replica_results(env, folder):
    """Replica tables and comparator offsets at the corner, each simulated once for each set
    of inputs."""
    import zcal
    corner = env["corner"]
    tables, _ = cache.shared_json("replicas", env,
                                  lambda: zcal.replica_tables(env, folder / "zcal"),
                                  folder / "zcal", f"replica tables at {corner}")
    offsets, _ = cache.shared_json("offsets", env,
                                   lambda: zcal.comparator_offsets(env, folder / "zcal_cmp"),
                                   folder / "zcal_cmp", f"comparator offsets at {corner}")
    return tables, offsets


def characterise(env, folder):
    """Parameter file at the corner, simulated once for each set of inputs and then reused."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    corner = env["corner"]
    target = folder / f"model_{corner}.txt"
    try:
        inputs = cache.corner_inputs(env)

        # Take the blocks that need no leg codes while another bench runs the leg sweep and
        # the PRBS run, so the corner's parameters are ready sooner than one bench makes them
        if cache.busy("characterise", inputs):
            log(f"{corner}: another bench is simulating these parameters, so this one takes "
                "the replicas, comparator and clock receiver meanwhile")
            replica_results(env, folder)
            cache.settled_receiver(env, folder / "ckrx")

        return cache.shared_file("characterise", inputs, lambda: simulate_blocks(env, folder),
                                 target, f"model parameters at {corner}", folder,
                                 check=read_params)
    except cache.SharedFailure as exc:
        raise ModelError(str(exc)) from exc
    except cache.CacheError as exc:
        raise ModelError(f"result cache: {exc}") from exc


# Model runs in Verilator
MODEL_SOURCES = ["model/model_params.sv", "model/link_calc.sv"]
EVAL_TOP = "model/link_eval.sv"
AGGRESSOR_SEEDS = (0x4A3D, 0x1B77)


def run_command(command, folder, name):
    """Run a command in folder with its output kept in name.log; return the output."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0:
        lines = [line for line in output.splitlines() if line.strip()]
        raise ModelError(f"{name} exited with {result.returncode} "
                         f"({' | '.join(lines[-3:])}), see {folder / (name + '.log')}")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return output, cpu


def build_eval(folder):
    """The evaluation top's binary in folder, compiled once for each text of its sources."""
    folder = pathlib.Path(folder)
    target = folder / "obj_eval" / "link_eval"
    try:
        return cache.shared_build("link_eval", lambda: compile_eval(folder), target, folder)
    except cache.CacheError as exc:
        raise ModelError(f"link_eval build: {exc}") from exc


def compile_eval(folder):
    """Compile the evaluation top; return the path of the binary."""
    folder = pathlib.Path(folder)
    sources = [str(ROOT / name) for name in MODEL_SOURCES + [EVAL_TOP]]
    run_command(["verilator", "--binary", "-j", "2", "--assert", "-Wno-fatal", "--top-module",
                 "link_eval", "-Mdir", "obj_eval", "-o", "link_eval"] + sources, folder, "build_eval")
    binary = folder / "obj_eval" / "link_eval"
    if not binary.is_file():
        raise ModelError(f"Verilator wrote no {binary}")
    return binary


def parse_eval(output):
    """Figures printed by the evaluation top."""
    figures = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] == "link_eval:":
            try:
                values = [float(word) for word in words[2:]]
            except ValueError as exc:
                raise ModelError(f"garbled model line: {line!r}") from exc
            if not all(math.isfinite(value) for value in values):
                raise ModelError(f"model printed a value that is not finite: {line!r}")
            figures[words[1]] = values if len(values) > 1 else values[0]
    missing = [name for name in ("weight", "phase_s", "launches_s", "eye_height_v", "errors", "bits")
               if name not in figures]
    if missing:
        raise ModelError("the model printed no " + " ".join(missing))
    return figures


def code_arguments(codes):
    arguments = []
    for name, largest in (("trim_p", 63), ("trim_n", 63), ("pre", 4), ("post", 7)):
        value = codes.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) \
                or not 0 <= value <= largest:
            raise ModelError(f"code {name} is {value!r}, not 0 to {largest}")
        arguments.append(f"+{name}={int(value)}")
    return arguments


def prbs(order, seed, count):
    taps = {7: (6, 5), 15: (14, 13), 31: (30, 27)}[order]
    mask = (1 << order) - 1
    state = seed & mask
    if state == 0:
        raise ModelError(f"PRBS{order} seed is zero")
    bits = []
    for _ in range(count):
        bit = ((state >> taps[0]) ^ (state >> taps[1])) & 1
        state = ((state << 1) | bit) & mask
        bits.append(bit)
    return bits


def write_stimulus(path, bits, aggressors, launches=None, compare_from=0):
    bits = [int(bit) for bit in bits]
    if len(bits) < 2 or any(bit not in (0, 1) for bit in bits):
        raise ModelError("victim bits must be a list of 0 and 1")
    lines = [f"victim {len(bits)} " + " ".join(map(str, bits))]
    for index, pattern in enumerate(aggressors, start=1):
        pattern = [int(bit) for bit in pattern]
        if len(pattern) < len(bits) or any(bit not in (0, 1) for bit in pattern):
            raise ModelError(f"aggressor {index} pattern must cover the victim bits with 0 and 1")
        lines.append(f"aggressor{index} {len(pattern)} " + " ".join(map(str, pattern)))
    if launches is not None:
        if len(launches) != 2 or not all(math.isfinite(value) for value in launches):
            raise ModelError(f"two finite launches needed, not {launches!r}")
        lines.append(f"launch_s 2 {launches[0]:.9g} {launches[1]:.9g}")
    lines.append(f"compare_from 1 {int(compare_from)}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def model_eye(params_path, codes, bits, launches, aggressor_bits=None, compare_from=None,
              folder=None, binary=None):
    """Model eye height in volts on the given victim bits, codes and aggressor launches.

    codes holds trim_p, trim_n, pre and post. The aggressors send aggressor_bits, by default
    the lane's PRBS15 patterns, launched launches seconds after the victim's bit boundary.
    Bits before compare_from (by default the channel's tail) only build the history.
    """
    params = read_params(params_path)
    tail = len(params["leg_pulse_v"]) // int(params["samples_per_ui"]) + 4
    if compare_from is None:
        compare_from = tail
    if aggressor_bits is None:
        aggressor_bits = [prbs(15, seed, len(bits)) for seed in AGGRESSOR_SEEDS]
    if len(bits) < compare_from + 16:
        raise ModelError(f"{len(bits)} bits leave too few after the first {compare_from}")
    folder = pathlib.Path(folder or tempfile.mkdtemp(prefix="model_eye_"))
    folder.mkdir(parents=True, exist_ok=True)
    write_stimulus(folder / "stimulus.txt", bits, aggressor_bits, launches, compare_from)
    binary = binary or build_eval(folder)
    output, _ = run_command([str(binary), f"+params={pathlib.Path(params_path).resolve()}",
                             "+stimulus=stimulus.txt"] + code_arguments(codes), folder, "model_eye")
    return parse_eval(output)["eye_height_v"]


def prbs31_run(params_path, codes, bits, folder, binary=None):
    """PRBS31 through the model at the given codes with both aggressors switching."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    binary = binary or build_eval(folder)
    output, cpu = run_command([str(binary), f"+params={pathlib.Path(params_path).resolve()}",
                               f"+prbs31={int(bits)}"] + code_arguments(codes), folder, "prbs31")
    figures = parse_eval(output)
    figures["cpu_s"] = cpu
    return figures


# Calibration and training in Verilator
RREF_OHM = 300.0
OUT_OF_RANGE_OHM = (1200.0, 75.0)


def logic_module():
    try:
        import logic
    except ImportError as exc:
        raise ModelError(f"benches/logic.py cannot be imported, so calibration and training "
                         f"cannot run: {exc}") from exc
    return logic


def model_launches(log_text, pre, post, trim_p, trim_n):
    """Aggressor launches that the model found worst at the given codes, from a run's output."""
    found = None
    for line in log_text.splitlines():
        words = line.split()
        if words[:2] != ["link_model:", "main"] or "launches_s" not in words:
            continue
        try:
            key = (int(words[4]), int(words[6]), int(words[8]), int(words[9]))
            at = words.index("launches_s")
            launches = [float(words[at + 1]), float(words[at + 2])]
        except (IndexError, ValueError) as exc:
            raise ModelError(f"garbled model line: {line!r}") from exc
        if key == (pre, post, trim_p, trim_n):
            found = launches
    if found is None or not all(math.isfinite(value) for value in found):
        raise ModelError(f"the model printed no launches for pre {pre} post {post}")
    return found


def link_run(binary, params_path, rref_ohm=RREF_OHM, calibrate_only=False):
    logic = logic_module()
    extra = ["+calibrate_only"] if calibrate_only else []
    try:
        result = logic.run_link(binary, params_path, rref_ohm, extra)
    except logic.LogicError as exc:
        raise ModelError(f"link run with {rref_ohm:g} ohm: {exc}") from exc
    if not calibrate_only and not result["train_timeout"]:
        log_path = (pathlib.Path(binary).parent.parent
                    / f"link_run_{pathlib.Path(params_path).stem}_{rref_ohm:g}.log")
        result["launches_s"] = model_launches(log_path.read_text(), result["pre"], result["post"],
                                              result["trim_p"], result["trim_n"])
    return result


def calibrate_and_train(env, folder, params_path=None):
    """Characterise, then calibrate and train the logic on the model with the 300 ohm reference."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if params_path is None:
        params_path = characterise(env, folder)
    logic = logic_module()
    builds = folder / "verilator"
    try:
        binary = cache.shared_build("link_run", lambda: logic.build_link_run(builds),
                                    builds / "obj_link_run" / "link_run", builds)
    except (logic.LogicError, cache.CacheError) as exc:
        raise ModelError(str(exc)) from exc
    result = link_run(binary, params_path)
    result["converged"] = int(result["converged"] == 1 and result["zcal_timeout"] == 0
                              and result["train_timeout"] == 0)
    result["params_path"] = pathlib.Path(params_path)
    result["binary"] = binary
    return result


# Model bench
PRBS31_BITS = 100000


def write_trace(path, trace, corner):
    lines = [f"# training trace at {corner}, model", "# pre post margin_mv"]
    lines += [f"{pre} {post} {margin}" for pre, post, margin in trace]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def write_case(env, folder, target):
    """Characterise and keep the parameter file as tests/cases/model_CORNER.txt."""
    corner = env["corner"]
    path = characterise(env, folder)
    case = pathlib.Path(target) / f"model_{corner}.txt"
    command = (f"make model-params, which runs signoff sim signoff/texra.toml model --corner "
               f"{corner} with TEXRA_MODEL_PARAMS set")
    case.write_text(f"# Generated by {command}\n" + path.read_text())
    read_params(case)
    log(f"{corner}: wrote {case}")
    return 0


def bench(_lane_env=None):
    """The model bench at the corner that signoff set up; return the exit status."""
    sys.path.insert(0, str(ROOT / "budget"))
    import link_budget
    env = corner_env()
    corner = env["corner"]
    folder = env["run_dir"] / "model"
    folder.mkdir(parents=True, exist_ok=True)
    log(f"corner {corner}, vdd {env['vdd']} V, run folder {folder}")

    # Parameter file only, for make model-params
    if os.environ.get("TEXRA_MODEL_PARAMS"):
        return write_case(env, folder, os.environ["TEXRA_MODEL_PARAMS"])

    # Parameters, calibration and training
    params_path = characterise(env, folder)
    log(f"{corner}: calibration and training in Verilator (verif/link_run.sv on the model)")
    result = calibrate_and_train(env, folder, params_path)
    log(f"{corner}: cmp_trim {result['cmp_trim']} trim_p {result['trim_p']} "
        f"trim_n {result['trim_n']} pre {result['pre']} post {result['post']} "
        f"margin {result['margin_mv']} mV, zcal_timeout {result['zcal_timeout']}, "
        f"train_timeout {result['train_timeout']}")
    write_trace(folder / "training_trace.txt", result["trace"], corner)

    # Out-of-range references must time out
    flags = []
    for rref_ohm in OUT_OF_RANGE_OHM:
        check = link_run(result["binary"], params_path, rref_ohm, calibrate_only=True)
        log(f"{corner}: reference {rref_ohm:g} ohm, zcal_timeout {check['zcal_timeout']}, "
            f"trim_p {check['trim_p']} trim_n {check['trim_n']}")
        flags.append(check["zcal_timeout"] == 1)

    # Long PRBS31 run with both aggressors switching
    codes = {name: result[name] for name in ("trim_p", "trim_n", "pre", "post")}
    log(f"{corner}: {PRBS31_BITS} bits of PRBS31 through the model, both aggressors switching")
    long_run = prbs31_run(params_path, codes, PRBS31_BITS, folder / "prbs31")

    # Link budget from the model's pulse and crosstalk
    params = read_params(params_path)
    log(f"{corner}: channel S-parameters and the pulse check against the inverse FFT of S21")
    network = channel_network(folder / "channel")
    channel_figures = link_budget.channel_figures(network)
    check_pct = link_budget.pulse_check(network, folder / "budget" / "check")
    weight = link_budget.leg_weight(params, LEGS, codes["trim_p"], codes["trim_n"])
    if abs(weight - long_run["weight"]) > 1e-6 * weight:
        raise ModelError(f"the budget's leg weight {weight:.9f} differs from the model's "
                         f"{long_run['weight']:.9f}")
    log(f"{corner}: the BER is an estimate from the model's pulse and crosstalk at the trained "
        f"codes, with {link_budget.RJ_RMS_S * 1e12:g} ps rms random jitter and "
        f"{link_budget.NOISE_RMS_V * 1e3:g} mV rms input noise")
    log10_ber, phases, ber = link_budget.estimate(params, codes, long_run["launches_s"])
    link_budget.write_bathtub(folder / "bathtub.txt", phases, ber,
                              f"{corner}, model, codes {codes}, estimate with 1.5 ps rms random "
                              "jitter and 2 mV rms noise")

    # Figures
    figures = [("converged", result["converged"]), ("timeout_reported", int(all(flags))),
               ("log10_ber", f"{log10_ber:.2f}"), ("prbs31_errors", int(long_run["errors"])),
               ("prbs31_bits", int(long_run["bits"])), ("cmp_trim", result["cmp_trim"]),
               ("trim_p", result["trim_p"]), ("trim_n", result["trim_n"]),
               ("trim_margin_codes", min(min(result[name], CODES - 1 - result[name])
                                         for name in ("trim_p", "trim_n"))),
               ("cmp_trim_margin_codes", min(result["cmp_trim"], CODES - 1 - result["cmp_trim"])),
               ("pre", result["pre"]), ("post", result["post"]),
               ("margin_mv", result["margin_mv"]),
               ("model_eye_height_mv", f"{1e3 * long_run['eye_height_v']:.2f}"),
               ("loss_8g_db", f"{channel_figures['loss_8g_db']:.3f}"),
               ("fext1_8g_db", f"{channel_figures['fext1_8g_db']:.3f}"),
               ("fext2_8g_db", f"{channel_figures['fext2_8g_db']:.3f}"),
               ("pulse_check_pct", f"{check_pct:.2f}"),
               ("aggressor1_launch_ps", f"{1e12 * long_run['launches_s'][0]:.1f}"),
               ("aggressor2_launch_ps", f"{1e12 * long_run['launches_s'][1]:.1f}")]
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    cpu = usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime
    figures.append(("cpu_s", f"{cpu:.0f}"))
    for name, value in figures:
        print(f"{name} = {value}", flush=True)
    return 0


def main(_lane_env=None):
    try:
        return bench()
    except Exception as exc:
        print(f"FAIL model: {type(exc).__name__}: {exc}", flush=True)
        return 1


if __name__ == "__main__":
    sys.exit(main())
