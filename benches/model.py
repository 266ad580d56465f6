"""Model parameters, calibration and training on the model"""

import math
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

import channel  # noqa: E402
import ckrx  # noqa: E402
import clocking  # noqa: E402
import group  # noqa: E402
import leg  # noqa: E402
import logic  # noqa: E402
import measure  # noqa: E402
import provenance  # noqa: E402
import spice  # noqa: E402
import steps  # noqa: E402
import zcal  # noqa: E402

CODES = 64
SCALARS = ("vdd", "vref", "ui_s", "samples_per_ui", "pulse_legs", "pulse_trim_p", "pulse_trim_n",
           "duty_error_pct")
TABLES = ("replica_up_ohm", "replica_down_ohm", "cmp_offset_v", "leg_up_ohm", "leg_down_ohm")
PULSES = ("leg_rise_v", "leg_fall_v", "fext1_v", "fext2_v")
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
    length = lengths.pop()
    if lengths or length == 0 or length % int(params["samples_per_ui"]):
        raise ModelError("response records must hold whole UIs of equal length")

    # One settled swing for both edges
    settled = params["leg_rise_v"][-1]
    if settled <= 0 or params["leg_fall_v"][-1] != -settled:
        raise ModelError(f"leg_rise_v must end on a positive value and leg_fall_v on exactly its "
                         f"negative, not {settled!r} and {params['leg_fall_v'][-1]!r}")


def write_params(path, params, corner, sources, comments=()):
    """Write a parameter file; sources maps each record to where it came from.

    The file holds one record a line: comments (#), "corner NAME", one "source RECORD TEXT"
    line for each record, then every numeric record as its name, its count of values and
    the values. Units are in the names (ohm, v, s, pct). Resistance and offset tables hold
    one value for each trim code from 0 to 63. The response records hold samples_per_ui
    samples a UI from t = 0, whole UIs, all of one length. leg_rise_v and leg_fall_v are the
    far-end differential change for one leg of pulse_legs on main at the codes pulse_trim_p
    and pulse_trim_n, going from low to high and from high to low, measured from the level
    before the edge, with t = 0 at the bit boundary at the pad. The rise settles to +S and
    the fall to -S with one S, so the last value of leg_fall_v must be exactly the negative
    of the last value of leg_rise_v, which must be positive; the model holds each record's
    last value for every later time. fext1_v and fext2_v are the far-end voltage for one UI
    high against a low background, less that background, for the aggressor pairs, with
    t = 0 at the aggressor's bit boundary at the channel input. duty_error_pct is the ck8
    duty-cycle error in percent of its period, positive when the UIs that start at even bit
    indices are longer.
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
CK8_PERIOD_S = clocking.CK8_PERIOD
IREF_A = 20e-6
IREF_SHUNT_OHM = 1e6
# The PRBS run takes steps of up to 3 ps, where the lane takes 1 ps, and its fit starts at
# 1.2 ns. At ss_hot make char-step put the model eye on the lane's bits 0.18% from that of 1 ps
# steps, and 0.13% at 2 ps, both fitted from 1.2 ns. With the leg before its stages settled, 2 ps
# moved it by 0.54%, and a fit from 0.5 ns by 0.57% even at 1 ps, because the run starts from zero.
PRBS_MAX_STEP_S = 3e-12

# Even and odd bits change this long after ck8 rises at the ffe_mux clock pins, about where
# the serializer delivers them in the lane, so the first retiming latches hold
STREAM_CHANGE_S = 85e-12

# The run starts from zero with the receiver at its settled voltages, and the near end carries
# the sent bits from 0.5 ns on. The fit takes 127 bits after a full history.
PRBS_SETTLE_S = 1.2e-9
FIT_BITS = 127

# The run sends PRBS31 from a fixed seed, not PRBS7. In PRBS7 the transition at each boundary
# equals the bit six UIs later (b[n] = b[n-6] xor b[n-7]), so the bits cannot tell a rise from a
# fall more than six UIs back and the fit is rank deficient; PRBS15 fails the same way beyond
# 14 UIs.
FIT_SEED = 0x1B774A3D

# The fitted bits and their history are one stretch of that PRBS31 whatever the fit start, so
# that runs with different fit starts fit the same bits. The run leads in with as many of the
# bits before the stretch as reach the fit start, at most FIT_LEAD_BITS.
FIT_LEAD_BITS = 32

# After the stretch the run goes on for the near end's lag behind the streams, at most
# LATENCY_UIS, and for EYE_UIS more, over which the eye check samples each fitted bit from its
# boundary on to hold the channel's delay
LATENCY_UIS = 8
EYE_UIS = 4

# Largest difference between the eye of the fitted responses and the transistor eye of the
# same run, in percent of the transistor eye
FIT_EYE_LIMIT_PCT = 5.0
CHANNEL = {}

# Receiver nodes at the clock pins of the ffe_mux
RECEIVER = "xckrx"


def leg_tables(env, folder):
    spice.spiceinit(folder)
    try:
        figures = leg.find_codes(str(env["header"]), str(env["netlist"]), str(folder))
    except leg.LegError as exc:
        raise ModelError(f"leg trim sweep: {exc}") from exc
    return figures


def stream_source(bits, changes, vdd):
    """Corners of a stream holding bits[0] until changes[0] and bits[n] after changes[n - 1]."""
    points = [(0.0, vdd * bits[0])]
    for index, change in enumerate(changes[:len(bits) - 1]):
        if bits[index + 1] != bits[index]:
            points += [(change - STREAM_EDGE_S / 2, vdd * bits[index]),
                       (change + STREAM_EDGE_S / 2, vdd * bits[index + 1])]
    return points


def host_clock_lines(rise_at=0.0):
    """ckp and ckn from their 50 ohm sources, rising crossing of ckp - ckn at rise_at."""
    frequency = 1 / CK8_PERIOD_S
    phase = (-360.0 * frequency * rise_at) % 360.0
    common, peak = clocking.CK8_COMMON, clocking.CK8_AMPLITUDE
    lines = [f"Vckp ckps 0 SIN({common} {peak} {frequency:.6g} 0 0 {phase:.4f})",
             f"Vckn ckns 0 SIN({common} {peak} {frequency:.6g} 0 0 {(phase + 180) % 360:.4f})",
             f"Rckp ckps ckp {clocking.CK8_SOURCE_OHM}",
             f"Rckn ckns ckn {clocking.CK8_SOURCE_OHM}",
             f"Iref 0 iref {IREF_A:g}", f"Rref iref 0 {IREF_SHUNT_OHM:g}"]

    # Start the clock pins at their sources' first value, so the coupling capacitors do not
    # kick the receiver's input bias off its settled level
    first_p = common + peak * math.sin(math.radians(phase))
    first_n = common + peak * math.sin(math.radians(phase + 180))
    lines.append(f".ic v(ckp)={first_p:.6g} v(ckn)={first_n:.6g}")
    return lines


def receiver_ic_lines(instance, start):
    """.ic lines that start the receiver at its settled node voltages."""
    words = [f"v({instance}.{node})={volts:.6g}" for node, volts in start.items()]
    return [".ic " + " ".join(words[index:index + 4]) for index in range(0, len(words), 4)]


def prbs_deck(env, netlists, receiver, code_p, code_n, bits, stop, stream_scale="wire_scale",
              max_step_s=PRBS_MAX_STEP_S):
    """Half-rate streams of bits through the real ffe_mux, tap buffers, legs, pads and
    channel, clocked by the settled clock receiver from the host's ckp and ckn."""
    vdd = env["vdd"]
    lines = ["* PRBS through the tap muxes, driver and channel", f".include {env['header']}"]
    lines += [f".include {path}" for path in netlists]
    lines.append("")
    streams = ["pre", "preb", "main", "mainb", "post", "postb"]
    ports = streams + [f"{kind}{index}" for kind in ("sm", "sa", "sb") for index in range(LEGS)]
    ports += [f"tp{bit}" for bit in range(6)] + [f"tn{bit}" for bit in range(6)]
    lines.append(group.wrap(ports + ["txp", "txn", "vddip", "0", "driver"], "Xdriver"))

    # Supplies, named apart from the vdd parameter
    lines += ["Vip vddip 0 {vdd}", "Vbench vbench 0 {vdd}"]

    # Host clock through the receiver, as in the lane
    lines += host_clock_lines(0.0)
    lines.append(f"X{RECEIVER[1:]} ckp ckn iref ck8 ck8b vddip 0 ckrx")
    lines += receiver_ic_lines(RECEIVER, receiver["ic"])

    # Even and odd bits after each rising ck8 at the clock pins
    first = receiver["ck_rise_s"] + STREAM_CHANGE_S
    changes = [first + index * CK8_PERIOD_S for index in range(len(bits) // 2)]
    for name, half in (("ev", bits[0::2]), ("od", bits[1::2])):
        lines.append(spice.held_wave(name, f"{name}s", "0", stream_source(half, changes, vdd),
                                     stop))
        lines.append(f"R{name} {name}s {name} {STREAM_SOURCE_OHM}")
    lines.append("Xffe ev od ck8 ck8b " + " ".join(streams) + " vddip 0 ffe_mux")
    for net in ["ck8", "ck8b", "ev", "od"]:
        lines.append(f"Cw_{net} {net} 0 {{0.15f*wire_scale}}")
    for net in streams:
        lines.append(f"Cw_{net} {net} 0 {{0.15f*{stream_scale}}}")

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

    # Run from zero, as the lane does
    step = max_step_s * 1e12
    lines += [".options klu rshunt=1e9", f".tran 1p {stop * 1e12:.4f}p 0 {step:g}p uic",
              ".control", "run",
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


def edge_columns(bits, rows, ages):
    """Indicators of a rising and of a falling transition at the boundary age UIs before each
    row, for ages 0 to ages - 1, rising ones first."""
    rising = [(bits[rows - age] == 1) & (bits[rows - age - 1] == 0) for age in range(ages)]
    falling = [(bits[rows - age] == 0) & (bits[rows - age - 1] == 1) for age in range(ages)]
    return [column.astype(float) for column in rising + falling]


def fit_edges(instants, far, near, start, sent, fit_from, legs=LEGS, ui_s=UI_S,
              samples_per_ui=SAMPLES_PER_UI, uis=PULSE_UIS, count=FIT_BITS):
    """Per-leg rising and falling edge responses by a least-squares fit of the far end.

    The bits are read from the near end's sign in the middle of each UI and must equal the
    bits sent (0 and 1, in the order sent) at one latency over every UI after start. t = 0
    is the mean phase of the near end's zero crossings after start. The fit takes the count
    UIs that follow a history of uis - 1 UIs starting with sent bit fit_from, which must
    reach the near end after start. For each sample of the UI, the far end at that sample of
    each fitted UI is fitted by a constant, the settled swing L times the bit uis - 1 UIs
    back, and one weight for a rising and one for a falling transition at each of the
    uis - 1 boundaries up to the sample. L is the mean over the samples of a first fit, and
    is then held for a second. The records hold the weights over legs, and their last UI
    holds the settled values +L and -L over legs, so each is uis UIs long.

    Returns a dict with the records (rise, fall), the boundary phase, the rms residual, the
    near end's bits from UI first on (bits, first), the fitted indices into them (rows), the
    transistor far end at each sample of every UI of bits (far_grid), the near end's smallest
    mid-UI level and the crossings' largest distance from their mean phase.
    """
    instants = np.asarray(instants, dtype=float)
    far = np.asarray(far, dtype=float)
    near = np.asarray(near, dtype=float)
    try:
        measure.check_waveform(instants, far, near)
    except measure.MeasureError as exc:
        raise ModelError(f"PRBS run: {exc}") from exc
    history = uis - 1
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
    bits = (middle > 0).astype(int)

    # Check the bits against the sent bits. Right bits at every mid-UI sample already hold each
    # transition within half a UI of the mean phase, so the crossing spread and the mid-UI level
    # get no bound of their own.
    latency = match_sent_bits(bits, first, sent)
    log(f"near end carries the sent bits over {len(bits)} UIs at latency {latency} UI, "
        f"crossings within {1e12 * np.abs(spread).max():.1f} ps of their mean phase, "
        f"smallest mid-UI level {1e3 * np.abs(middle).min():.1f} mV")

    # Fitted UIs, from the one that carries sent bit fit_from on
    if isinstance(fit_from, bool) or not isinstance(fit_from, (int, np.integer)) or fit_from < 0:
        raise ModelError(f"the fit's first sent bit must be a whole number, not {fit_from!r}")
    begin = fit_from + latency - first
    if begin < 0:
        raise ModelError(f"sent bit {fit_from}, where the fitted history starts, reaches the near "
                         f"end {-begin} UIs before the fit start")
    rows = np.arange(begin + history, begin + history + count)
    if rows[-1] >= len(bits):
        raise ModelError(f"the near end carries {len(bits) - begin - history} UIs after the "
                         f"fitted history, fewer than {count}")

    # Far end at every sample of every UI
    offsets = np.arange(samples_per_ui) * ui_s / samples_per_ui
    far_grid = np.interp(boundaries[:, None] + offsets[None, :], instants, far)
    far_samples = far_grid[rows]

    # First fit with the settled swing free at every sample, then again with its mean held
    older = bits[rows - history].astype(float)
    edges = np.column_stack(edge_columns(bits, rows, history) + [np.ones(count)])
    design = np.column_stack((edges, older))
    weights, _, rank, _ = np.linalg.lstsq(design, far_samples, rcond=None)
    if rank < design.shape[1]:
        raise ModelError("the bits do not determine every weight of the fit")
    settled = float(weights[-1].mean())
    if not settled > 0:
        raise ModelError(f"the far end settles {1e3 * settled:.2f} mV lower after a one")
    held = far_samples - settled * older[:, None]
    weights, _, rank, _ = np.linalg.lstsq(edges, held, rcond=None)
    if rank < edges.shape[1]:
        raise ModelError("the bits do not determine every weight of the fit")
    residual = held - edges @ weights

    # Records per leg, sample s of age a at a * samples_per_ui + s
    tail = np.full(samples_per_ui, settled)
    rise = np.concatenate((weights[:history].ravel(), tail)) / legs
    fall = np.concatenate((weights[history:2 * history].ravel(), -tail)) / legs
    return {"rise": rise, "fall": fall, "phase": float(phase),
            "residual": float(np.sqrt(np.mean(np.square(residual)))), "count": count,
            "bits": bits, "first": first, "rows": rows, "far_grid": far_grid,
            "near_mid_min": float(np.abs(middle).min()), "spread": float(np.abs(spread).max())}


def replay(rise, fall, bits, legs, samples_per_ui):
    """Far end of a run of bits through the per-leg edge records, at every sample of each UI.

    A superposition of legs times the rising record at every rise and the falling record at
    every fall, each held at its last value after its end, on a level that starts at the
    settled level of bits[0]. Returns an array of one row a bit and samples_per_ui columns.
    """
    bits = np.asarray(bits)
    rise = np.asarray(rise, dtype=float)
    fall = np.asarray(fall, dtype=float)
    if bits.ndim != 1 or bits.size < 2 or np.any((bits != 0) & (bits != 1)):
        raise ModelError("replayed bits must be a list of 0 and 1")
    if rise.ndim != 1 or rise.shape != fall.shape or rise.size % samples_per_ui \
            or not np.all(np.isfinite(rise)) or not np.all(np.isfinite(fall)):
        raise ModelError("edge records must be finite and hold whole UIs of equal length")
    if not rise[-1] > 0 or fall[-1] != -rise[-1]:
        raise ModelError("edge records must settle to opposite values, the rise above zero")

    # Add each edge from its boundary on
    wave = np.full(bits.size * samples_per_ui, legs * rise[-1] * bits[0])
    for boundary in np.nonzero(np.diff(bits))[0] + 1:
        record = legs * (rise if bits[boundary] else fall)
        begin = boundary * samples_per_ui
        span = min(record.size, wave.size - begin)
        wave[begin:begin + span] += record[:span]
        wave[begin + record.size:] += record[-1]
    return wave.reshape(bits.size, samples_per_ui)


def best_eye(grid, bits, rows, positions):
    """Eye height of bits[rows] at the best of positions.

    grid holds the far end at each sample of each UI of bits, so bit r at position p samples
    grid[r + p // S, p % S] with S samples a UI. At each position the eye is the lowest sample
    of a one less the highest sample of a zero.
    """
    grid = np.asarray(grid, dtype=float)
    bits = np.asarray(bits)
    rows = np.asarray(rows, dtype=int)
    positions = np.asarray(positions, dtype=int)
    if grid.ndim != 2 or grid.shape[0] != bits.size or grid.shape[1] < 1:
        raise ModelError(f"eye samples of shape {grid.shape} do not fit {bits.size} bits")
    if not np.all(np.isfinite(grid)):
        raise ModelError("eye samples hold a value that is not finite")
    if np.any((bits != 0) & (bits != 1)):
        raise ModelError("eye bits must be 0 and 1")
    if rows.size == 0 or positions.size == 0 or rows.min() < 0 or positions.min() < 0:
        raise ModelError("the eye needs bits and sampling positions")
    samples_per_ui = grid.shape[1]
    if rows.max() + positions.max() // samples_per_ui >= bits.size:
        raise ModelError(f"the record ends before bit {rows.max()} arrives at position "
                         f"{positions.max()}")
    measured = bits[rows]
    if not (np.any(measured == 1) and np.any(measured == 0)):
        raise ModelError("the eye's bits hold no ones or no zeros")
    heights = []
    for position in positions:
        values = grid[rows + position // samples_per_ui, position % samples_per_ui]
        heights.append(values[measured == 1].min() - values[measured == 0].max())
    return float(max(heights))


def fit_eyes(params, fit, limit_pct=FIT_EYE_LIMIT_PCT):
    """Eye of the run's own fitted bits through the records against the transistor eye.

    params holds the records as read back from the parameter file, and fit is what fit_edges
    returned. Each eye is the best over every sample from the bit's boundary to EYE_UIS UIs
    later. Raises ModelError, with both eyes, unless the transistor eye is open and the
    replayed eye lies within limit_pct of it. Returns both eyes in volts and the error in
    percent.
    """
    rows = np.asarray(fit["rows"])
    bits = np.asarray(fit["bits"])
    samples_per_ui = int(params["samples_per_ui"])
    replayed = replay(params["leg_rise_v"], params["leg_fall_v"], bits, params["pulse_legs"],
                      samples_per_ui)
    positions = np.arange(EYE_UIS * samples_per_ui)
    transistor = best_eye(fit["far_grid"], bits, rows, positions)
    replayed_eye = best_eye(replayed, bits, rows, positions)
    if not transistor > 0:
        raise ModelError(f"the PRBS run's own far-end eye is closed ({1e3 * transistor:.2f} mV)")
    error = 100 * abs(replayed_eye - transistor) / transistor
    log(f"eye over the {rows.size} fitted bits of the PRBS run: {1e3 * transistor:.2f} mV on "
        f"transistors, {1e3 * replayed_eye:.2f} mV through the fitted edges, {error:.2f}% apart")
    if error > limit_pct:
        raise ModelError(f"the fitted edges give the PRBS run an eye of {1e3 * replayed_eye:.2f} mV "
                         f"against {1e3 * transistor:.2f} mV on transistors, {error:.2f}% apart, "
                         f"more than {limit_pct:g}%")
    return {"transistor": transistor, "model": replayed_eye, "error_pct": error}


def clock_phase(time, clock, level, start, stop, period):
    """Mean phase of the rising crossings of clock in the window, from 0 to period."""
    rises = [instant for instant, rising in ckrx.edges(time, clock, level, start, stop) if rising]
    if len(rises) < 2:
        raise ModelError(f"the clock rises {len(rises)} times in the window, fewer than 2")
    angles = 2 * np.pi * (np.asarray(rises) % period) / period
    return (math.atan2(np.sin(angles).mean(), np.cos(angles).mean()) / (2 * np.pi) * period) % period


def receiver_state(env, folder):
    """Settled clock receiver at the corner, with the phase of ck8 at the ffe_mux clock pins
    after a rising crossing of ckp - ckn."""
    try:
        settled = ckrx.settle(env, folder)
    except ckrx.ReceiverError as exc:
        last = getattr(exc, "last", None)
        reached = f", duty cycle {last['window']['duty_pct']:.3f}% over the last run's window" \
            if last else ""
        raise ModelError(f"the clock receiver did not settle: {exc}{reached}") from exc

    # Phase of ck8 over the last window of the settled run
    path = pathlib.Path(folder) / f"settle{settled['runs']}.txt"
    try:
        time, columns = measure.read_columns(path, ckrx.WAVES + ckrx.BIAS_NODES)
    except measure.MeasureError as exc:
        raise ModelError(f"clock receiver: {exc}") from exc
    settled["ck_rise_s"] = clock_phase(time, columns["ck"], env["vdd"] / 2,
                                       time[-1] - ckrx.WINDOW, time[-1], CK8_PERIOD_S)
    return settled


def prbs_edges(env, folder, receiver, code_p, code_n, transform=None, stream_scale="wire_scale",
               max_step_s=PRBS_MAX_STEP_S, settle_s=PRBS_SETTLE_S):
    """Per-leg far-end edge responses and near-end phase from a PRBS31 run with every leg on
    main, fitted from settle_s on (fit_edges), and the run's CPU seconds.

    transform maps the deck's netlist files to the files it includes, for a run with some
    wire loads changed.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    driver = folder / "driver_prbs.sp"
    driver.write_text(group.grouped_leg("sst_leg_group") + "\n"
                      + group.grouped_driver(0, 0, name="driver", leg_name="sst_leg_group"))
    netlists = [env["netlist"], ROOT / "circuits" / "ffe_mux.sp", driver,
                ROOT / "channel" / "channel.sp"]
    if transform is not None:
        netlists = transform(netlists)

    # Lead in to the fit start, then the fitted stretch and the tail
    first_change = receiver["ck_rise_s"] + STREAM_CHANGE_S
    lead = max(math.ceil((settle_s - first_change) / UI_S), 0)
    if lead > FIT_LEAD_BITS:
        raise ModelError(f"a fit from {settle_s * 1e9:g} ns needs {lead} bits of lead-in, more "
                         f"than {FIT_LEAD_BITS}")
    stretch = prbs(31, FIT_SEED, FIT_LEAD_BITS + PULSE_UIS - 1 + FIT_BITS + LATENCY_UIS + EYE_UIS)
    bits = stretch[FIT_LEAD_BITS - lead:]
    stop = first_change + len(bits) * UI_S
    log(f"PRBS run of {len(bits)} bits, steps of at most {max_step_s * 1e12:g} ps, fit from "
        f"{settle_s * 1e9:g} ns")
    _, cpu = spice.run(folder, "prbs", prbs_deck(env, netlists, receiver, code_p, code_n, bits,
                                                 stop, stream_scale, max_step_s))
    instants, columns = spice.waves(folder, "prbs", ["vfar", "vnear"], stop)
    fit = fit_edges(instants, columns["vfar"], columns["vnear"], settle_s, bits, lead)
    return fit, cpu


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


def cpu_now():
    """CPU seconds of this process and its finished children so far."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def own_cpu():
    """CPU seconds of this process alone."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    return own.ru_utime + own.ru_stime


def crosstalk_step(env, folder):
    """Channel network and the aggressors' far-end pulses with the corner's pads."""
    network = channel_network(folder)
    return network, crosstalk_pulses(network, env["vdd"], PAD_F * env["cap_scale"])


def replica_step(env, folder):
    try:
        return zcal.replica_tables(env, folder)
    except zcal.ZcalError as exc:
        raise ModelError(f"replica tables: {exc}") from exc


def offset_step(env, folder):
    try:
        return zcal.comparator_offsets(env, folder)
    except zcal.ZcalError as exc:
        raise ModelError(f"comparator offsets: {exc}") from exc


def characterise(env, folder, transform=None, stream_scale="wire_scale",
                 max_step_s=PRBS_MAX_STEP_S, settle_s=PRBS_SETTLE_S):
    """Simulate the blocks at the corner and write the parameter file.

    transform and stream_scale change wire loads of the PRBS run, and max_step_s and
    settle_s its time step and fit start (see prbs_edges). The fitted edges must give the
    run's own bits an eye within FIT_EYE_LIMIT_PCT of its transistor eye (fit_eyes). Returns
    the parameter file's path, the settled receiver, the phase of the near end's crossings
    after a rising crossing of ckp - ckn, the CPU seconds of each step, the fit's rms
    residual, both eyes of the run and their difference, and the near end's smallest
    mid-UI level.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    corner = env["corner"]
    params = {"vdd": env["vdd"], "vref": env["vdd"] / 2, "ui_s": UI_S,
              "samples_per_ui": SAMPLES_PER_UI, "pulse_legs": LEGS}
    sources = {"vdd": f"corner supply at {corner}",
               "vref": "divider of two equal resistors, vdd/2",
               "ui_s": "16 Gb/s", "samples_per_ui": "model sampling",
               "pulse_legs": "every leg on main in the PRBS run"}
    steps_cpu = {}

    # Start every block that the PRBS run does not wait for
    log(f"{corner}: leg trim sweep (benches/leg.py), clock receiver settling (benches/ckrx.py), "
        "channel crosstalk (benches/channel.py), replica tables and comparator offsets "
        "(benches/zcal.py), side by side")
    running = {"leg sweep": steps.Step("leg", folder, leg_tables, env, folder / "leg"),
               "receiver settling": steps.Step("ckrx", folder, receiver_state, env,
                                               folder / "ckrx"),
               "channel crosstalk": steps.Step("channel", folder, crosstalk_step, env,
                                               folder / "channel"),
               "replica tables": steps.Step("zcal", folder, replica_step, env, folder / "zcal"),
               "comparator offsets": steps.Step("zcal_cmp", folder, offset_step, env,
                                                folder / "zcal_cmp")}
    results = {}

    def finish(name):
        results[name] = running[name].result(log)
        steps_cpu[name] = running[name].cpu

    try:
        # Leg resistance against trim code
        finish("leg sweep")
        figures = results["leg sweep"]
        params["leg_up_ohm"] = figures["table"]["up"]
        params["leg_down_ohm"] = figures["table"]["down"]
        code_p, code_n = figures["code_p"], figures["code_n"]
        params["pulse_trim_p"], params["pulse_trim_n"] = code_p, code_n
        for name in ("leg_up_ohm", "leg_down_ohm"):
            sources[name] = f"benches/leg.py transient sweep at {corner}, VDD/4 across the path"
        for name in ("pulse_trim_p", "pulse_trim_n"):
            sources[name] = "leg codes nearest 1200 ohm from benches/leg.py"
        log(f"{corner}: leg codes nearest 1200 ohm p {code_p} n {code_n}, "
            f"{steps_cpu['leg sweep']:.0f} CPU s")

        # Clock receiver settled at the corner
        finish("receiver settling")
        receiver = results["receiver settling"]
        params["duty_error_pct"] = float(receiver["duty_error_pct"])
        sources["duty_error_pct"] = (f"benches/ckrx.py settle at {corner}, the magnitude, which "
                                     "the model takes as longer even UIs")
        log(f"{corner}: receiver settled in {receiver['runs']} runs, duty error "
            f"{receiver['duty_error_pct']:.3f}%, ck8 rises {receiver['ck_rise_s'] * 1e12:.1f} ps "
            f"after ckp - ckn, {steps_cpu['receiver settling']:.0f} CPU s")

        # PRBS through the receiver, tap muxes, driver, pads and channel
        mark = own_cpu()
        log(f"{corner}: PRBS31 through ckrx, ffe_mux, tap buffers and 24 grouped legs on main "
            "into the channel")
        try:
            fit, spice_cpu = prbs_edges(env, folder / "prbs", receiver, code_p, code_n, transform,
                                        stream_scale, max_step_s, settle_s)
        except (spice.SpiceError, group.GroupError, measure.MeasureError) as exc:
            raise ModelError(f"driver PRBS run: {exc}") from exc
        phase = fit["phase"]
        params["leg_rise_v"], params["leg_fall_v"] = fit["rise"], fit["fall"]
        for name, edge in (("leg_rise_v", "rising"), ("leg_fall_v", "falling")):
            sources[name] = (f"least-squares fit of the far end on the {edge} transitions of the "
                             f"near-end bits, PRBS31 through ckrx, ffe_mux, tap_buf, the grouped "
                             f"driver, pads and channel/channel.sp at {corner}, steps of at most "
                             f"{max_step_s * 1e12:g} ps, fit from {settle_s * 1e9:g} ns, over "
                             f"24 legs")
        prbs_cpu = spice_cpu + own_cpu() - mark
        log(f"{corner}: near end crosses {phase * 1e12:.1f} ps (mod UI) after ckp - ckn, settled "
            f"swing per leg {1e3 * fit['rise'][-1]:.3f} mV, fit residual "
            f"{1e3 * fit['residual']:.2f} mV rms over {fit['count']} bits, PRBS run "
            f"{spice_cpu:.0f} CPU s")

        # Aggressor crosstalk with the far-end pads
        finish("channel crosstalk")
        network, (fext1, fext2) = results["channel crosstalk"]
        CHANNEL["network"] = network
        params["fext1_v"], params["fext2_v"] = fext1, fext2
        for name in ("fext1_v", "fext2_v"):
            sources[name] = ("inverse FFT of the channel's S-parameters from benches/channel.py "
                             f"with {PAD_F * env['cap_scale'] * 1e15:.1f} fF pads at the victim's "
                             "far end, aggressor lines 0 to vdd through 50 ohm with 20 ps edges")

        # Replicas and comparator
        finish("replica tables")
        params["replica_up_ohm"] = results["replica tables"]["up"]
        params["replica_down_ohm"] = results["replica tables"]["down"]
        for name in ("replica_up_ohm", "replica_down_ohm"):
            sources[name] = f"benches/zcal.py replica_tables at {corner}"
        finish("comparator offsets")
        params["cmp_offset_v"] = results["comparator offsets"]
        sources["cmp_offset_v"] = f"benches/zcal.py comparator_offsets at {corner}"
    finally:
        for step in running.values():
            step.stop()

    path = folder / f"model_{corner}.txt"
    write_params(path, params, corner, sources,
                 [f"Texra model parameters at {corner}, from block simulations"])
    log(f"{corner}: wrote {path}")

    # Replay the run's own bits through the records as written
    mark = own_cpu()
    eyes = fit_eyes(read_params(path), fit)
    steps_cpu["PRBS run and fit"] = prbs_cpu + own_cpu() - mark
    steps_cpu["total"] = sum(steps_cpu.values())
    log(f"{corner}: characterisation CPU: " + ", ".join(f"{name} {seconds:.0f} s"
                                                       for name, seconds in steps_cpu.items()))
    return {"params_path": path, "receiver": receiver, "near_phase_s": phase, "cpu": steps_cpu,
            "prbs_cpu_s": spice_cpu, "fit_residual_v": fit["residual"],
            "fit_eye_v": eyes["transistor"], "fit_model_eye_v": eyes["model"],
            "fit_eye_error_pct": eyes["error_pct"], "near_mid_min_v": fit["near_mid_min"]}


def fit_figures(characterised):
    """Design figures of the characterisation's fit, as name and printed value."""
    return [("fit_residual_mv", f"{1e3 * characterised['fit_residual_v']:.2f}"),
            ("fit_eye_mv", f"{1e3 * characterised['fit_eye_v']:.2f}"),
            ("fit_model_eye_mv", f"{1e3 * characterised['fit_model_eye_v']:.2f}"),
            ("fit_eye_error_pct", f"{characterised['fit_eye_error_pct']:.2f}"),
            ("near_mid_ui_min_mv", f"{1e3 * characterised['near_mid_min_v']:.1f}"),
            ("prbs_run_cpu_s", f"{characterised['prbs_cpu_s']:.0f}")]


# Model runs in Verilator. One build serves calibration and training and, with +eval, the
# evaluation top (model/link_eval.sv): see build_step.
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
    tail = len(params["leg_rise_v"]) // int(params["samples_per_ui"]) + 4
    if compare_from is None:
        compare_from = tail
    if aggressor_bits is None:
        aggressor_bits = [prbs(15, seed, len(bits)) for seed in AGGRESSOR_SEEDS]
    if len(bits) < compare_from + 16:
        raise ModelError(f"{len(bits)} bits leave too few after the first {compare_from}")
    folder = pathlib.Path(folder or tempfile.mkdtemp(prefix="model_eye_"))
    folder.mkdir(parents=True, exist_ok=True)
    write_stimulus(folder / "stimulus.txt", bits, aggressor_bits, launches, compare_from)
    binary = binary or build_step(folder / "verilator")
    output, _ = run_command([str(binary), "+eval", f"+params={pathlib.Path(params_path).resolve()}",
                             "+stimulus=stimulus.txt"] + code_arguments(codes), folder, "model_eye")
    return parse_eval(output)["eye_height_v"]


def prbs31_run(params_path, codes, bits, folder, binary=None):
    """PRBS31 through the model at the given codes with both aggressors switching."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    binary = binary or build_step(folder / "verilator")
    output, cpu = run_command([str(binary), "+eval", f"+params={pathlib.Path(params_path).resolve()}",
                               f"+prbs31={int(bits)}"] + code_arguments(codes), folder, "prbs31")
    figures = parse_eval(output)
    figures["cpu_s"] = cpu
    return figures


# Calibration and training in Verilator
RREF_OHM = 300.0
OUT_OF_RANGE_OHM = (1200.0, 75.0)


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


def build_step(folder):
    """Verilator build of the runs on the model: calibration and training, and with +eval the
    evaluation top's eyes and long runs."""
    try:
        return logic.build_link_run(folder)
    except logic.LogicError as exc:
        raise ModelError(str(exc)) from exc


def calibrate_and_train(env, folder, params_path, binary=None):
    """Calibrate and train the logic on the model with the 300 ohm reference.

    Raises ModelError, with the margin that training reached, unless calibration and
    training converge.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    binary = binary or build_step(folder / "verilator")
    result = link_run(binary, params_path)
    result["converged"] = int(result["converged"] == 1 and result["zcal_timeout"] == 0
                              and result["train_timeout"] == 0)
    result["params_path"] = pathlib.Path(params_path)
    result["binary"] = binary
    return result


def converged_codes(result):
    """The codes of a converged calibration and training, or ModelError with what it reached."""
    if not result["converged"]:
        raise ModelError(f"calibration and training did not converge: winning margin "
                         f"{result['margin_mv']} mV (training needs 50 mV), zcal_timeout "
                         f"{result['zcal_timeout']}, train_timeout {result['train_timeout']}, "
                         f"codes trim_p {result['trim_p']} trim_n {result['trim_n']} "
                         f"pre {result['pre']} post {result['post']}")
    return {name: result[name] for name in ("trim_p", "trim_n", "pre", "post")}


def train_at_corner(env, folder, transform=None, stream_scale="wire_scale"):
    """Characterise the corner, then calibrate and train the logic on its model.

    The Verilator build of the training run goes on beside the characterisation.
    """
    folder = pathlib.Path(folder)
    build = steps.Step("build_link_run", folder, build_step, folder / "verilator")
    try:
        characterised = characterise(env, folder, transform, stream_scale)
        binary = build.result(log)
    finally:
        build.stop()
    log(f"{env['corner']}: link_sim built in {build.cpu:.0f} CPU s; calibration and training "
        "in Verilator (verif/link_run.sv on the model)")
    result = calibrate_and_train(env, folder, characterised["params_path"], binary)
    log(f"{env['corner']}: cmp_trim {result['cmp_trim']} trim_p {result['trim_p']} "
        f"trim_n {result['trim_n']} pre {result['pre']} post {result['post']} "
        f"margin {result['margin_mv']} mV, zcal_timeout {result['zcal_timeout']}, "
        f"train_timeout {result['train_timeout']}")
    result.update(characterised)
    return result


def trained_pair(env, folder):
    """Converged codes and the winning margin of calibration and training at the corner."""
    trained = train_at_corner(env, folder)
    return converged_codes(trained), trained["margin_mv"]


# Model figures
PRBS31_BITS = 100000


def write_trace(path, trace, corner):
    lines = [f"# training trace at {corner}, model", "# pre post margin_mv"]
    lines += [f"{pre} {post} {margin}" for pre, post, margin in trace]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def write_case(env, folder, target):
    """Characterise and keep the parameter file as tests/cases/model_CORNER.txt, with the
    digest of the circuits, channel and characterisation it came from."""
    corner = env["corner"]
    path = characterise(env, folder)["params_path"]
    case = pathlib.Path(target) / f"model_{corner}.txt"
    command = (f"make model-params, which runs signoff sim signoff/texra.toml model --corner "
               f"{corner} with TEXRA_MODEL_PARAMS set")
    digest = provenance.digest_line(provenance.source_digest())
    case.write_text(f"# Generated by {command}\n{digest}\n" + path.read_text())
    read_params(case)
    log(f"{corner}: wrote {case}")


def timeouts_reported(binary, params_path, corner):
    """Calibrate with each out-of-range reference; True when every one times out."""
    flags = []
    for rref_ohm in OUT_OF_RANGE_OHM:
        check = link_run(binary, params_path, rref_ohm, calibrate_only=True)
        log(f"{corner}: reference {rref_ohm:g} ohm, zcal_timeout {check['zcal_timeout']}, "
            f"trim_p {check['trim_p']} trim_n {check['trim_n']}")
        flags.append(check["zcal_timeout"] == 1)
    return all(flags)


def link_figures(env, folder, params_path, codes, binary=None):
    """PRBS31 through the model, the channel's figures and the BER estimate at the codes.

    binary is the built run on the model (build_step), or None to build one."""
    sys.path.insert(0, str(ROOT / "budget"))
    import link_budget
    corner = env["corner"]
    folder = pathlib.Path(folder)

    # Long PRBS31 run with both aggressors switching
    log(f"{corner}: {PRBS31_BITS} bits of PRBS31 through the model, both aggressors switching")
    long_run = prbs31_run(params_path, codes, PRBS31_BITS, folder / "prbs31", binary)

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
    return [("log10_ber", f"{log10_ber:.2f}"), ("prbs31_errors", int(long_run["errors"])),
            ("prbs31_bits", int(long_run["bits"])),
            ("model_eye_height_mv", f"{1e3 * long_run['eye_height_v']:.2f}"),
            ("loss_8g_db", f"{channel_figures['loss_8g_db']:.3f}"),
            ("fext1_8g_db", f"{channel_figures['fext1_8g_db']:.3f}"),
            ("fext2_8g_db", f"{channel_figures['fext2_8g_db']:.3f}"),
            ("pulse_check_pct", f"{check_pct:.2f}"),
            ("aggressor1_launch_ps", f"{1e12 * long_run['launches_s'][0]:.1f}"),
            ("aggressor2_launch_ps", f"{1e12 * long_run['launches_s'][1]:.1f}")]
