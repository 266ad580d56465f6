#!/usr/bin/env python3
"""Clock receiver settling and bench"""

import concurrent.futures
import os
import pathlib
import random
import signal
import subprocess
import sys
import threading

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import clocking  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

IREF = 20e-6
IREF_SHUNT_OHM = 1e6
TIME_STEP = 1e-12

# Settling runs read the loop over their last eight ck8 periods. The first run of a corner starts
# from an operating point with the slow nodes held at the input divider's rest and runs for 3 ns.
# A run from given voltages (a mismatch seed, or the next run of a search) starts with uic from
# every bias node and runs for 4 ns with the averaging aid. The sensed difference is also averaged
# over three windows of four periods at the end of a run, for the next run's start.
SETTLE_STOP = 3.0e-9
RESTART_STOP = 4.0e-9
WINDOW = 1.0e-9
SETTLE_WINDOW = 0.5e-9
SETTLE_RUNS = 4
SEED_RUNS = 2

# Largest duty change, in percent, that the loop may still have to make in either half of the
# window. In trials at tt, figures at rest taken from windows up to 1% from rest agreed within
# 0.04% for ck, and within 0.05% for the streams where the loop held still over the window. Where
# it still moved fast the streams were 0.2% out. The limit is not tighter because a start from
# given voltages lifts the input bias by about 1 mV, which relaxes over several nanoseconds. At
# ss_cold that held the loop 0.07% from rest through three runs, whose figures at rest agreed
# within 0.002% with each other and with those of the first run.
REST_GAP_PCT = 0.3

# Nodes that the first run of a corner holds. A run from given voltages starts with uic instead,
# because with the averages held apart the operating point failed for some seeds whichever nodes
# were held with them.
SLOW_NODES = ("in_bias", "gate_p", "gate_n", "avg_ck", "avg_ckb")

# Averaging aid of a run from given voltages, a bench conductance from each receiver output to its
# average, twice that of the averaging resistor. It comes in after the start, which it would
# otherwise pass on to the averages, triples the loop's speed while the sensed difference travels to
# a seed's rest, and is ramped out over four periods before the window, so that no ripple is frozen
# on the averages. It carries no current at rest, so it moves no rest value. Without it the weakest
# seed at tt was still 4.5% from rest at the end of a 3 ns run.
AID_OHM = 135e3
AID_BACK = (0.2e-9, 0.3e-9)
AID_OUT = (2.2e-9, 2.7e-9)

# Largest ratio of two successive window changes that is taken as a decay. A ratio near one
# would multiply the window noise, and a negative one is ringing, so neither is extrapolated.
DECAY_LIMIT = 0.9

# The input divider rests at 260/400 of the supply
DIVIDER_SHARE = 260.0 / 400.0

# Start-up run from a supply ramp, which ends by STARTUP_STOP with at least STARTUP_WINDOW good
# periods at its end
STARTUP_RAMP = 100e-12
STARTUP_STOP = 40e-9
STARTUP_WINDOW = 16
STARTUP_LIMIT_PCT = 1.0
STARTUP_CORNERS = ("ss_cold", "ss_hot")

# Stop the start-up run early once the clock has held the duty limit for this span. In the 40 ns
# runs the loop rang with a period of about 6 ns, and at ss_cold it passed through the limit at
# 4.6 ns, held it for 2.1 ns and left it again for 60%. The span is about twice that stretch.
STARTUP_SPAN = 4e-9

# Mismatch draws at tt
MISMATCH_CORNERS = ("tt",)
MISMATCH_SEEDS = (11, 12, 13, 14, 15, 16, 17, 18)
MISMATCH_SIGMA = 0.015
MISMATCH_CELLS = ("ckrx", "hr_mux", "hr_latch")

# Seeds settle side by side on worker threads (spice.worker_count), each with its own run folder
# and ngspice process.

# Output pairs of the ffe_mux, whose crossings set the UI boundaries that the data sees
STREAMS = (("pre", "preb"), ("main", "mainb"), ("post", "postb"))
WAVES = ["ck", "ckb"] + [net for stream in STREAMS for net in stream]

# First inverter of a tap buffer, the load of each ffe_mux output
LOAD_FINS = 10

FFE_MUX = ROOT / "circuits" / "ffe_mux.sp"

# Cells placed more than once in the ffe_mux, which get one drawn copy an instance
INSTANCE_CELLS = ("hr_mux", "hr_latch")

# Receiver nodes that a run starts from and the lane sets by .ic
BIAS_NODES = ["in_bias", "gate_p", "gate_n", "cml_tail", "cml_p", "cml_n", "slicer_in",
              "slicer_bias", "trip_ref", "dummy_in", "avg_ck", "avg_ckb", "amp1_a", "amp1_b",
              "amp1_tail", "amp2_a", "amp2_b", "amp2_tail", "amp3_mirror", "amp3_tail"]


class ReceiverError(RuntimeError):
    pass


THREAD = threading.local()


def log(message):
    seed = getattr(THREAD, "seed", None)
    spice.say(f"ckrx [seed {seed}]: {message}" if seed is not None else f"ckrx: {message}")


def slow_nodes(vdd, difference, common=None):
    """Start voltages of the receiver's slow nodes for a sensed difference."""
    common = vdd / 2 if common is None else common
    bias = DIVIDER_SHARE * vdd
    return {"in_bias": bias, "gate_p": bias, "gate_n": bias,
            "avg_ck": common + difference / 2, "avg_ckb": common - difference / 2}


def deck(env, name, stop, ic=None, cells=None, startup=False, hold_outputs=False, parent=None,
         aid=False):
    """Receiver and the ffe_mux it clocks, from the host's differential clock."""
    vdd = env["vdd"]
    lines = [f"* {name}", f".include {env['header']}", f".include {cells or env['netlist']}",
             f".include {parent or FFE_MUX}", ""]

    # Supply, ramped for the start-up run
    if startup:
        lines.append(f"Vdd vdd 0 PWL(0 0 {STARTUP_RAMP * 1e12:g}p {{vdd}})")
    else:
        lines.append("Vdd vdd 0 {vdd}")
    lines.append("Vss vss 0 0")

    # Host clock, rising crossing of ckp - ckn at time zero
    frequency = 1 / clocking.CK8_PERIOD
    for pin, phase in (("ckp", 0), ("ckn", 180)):
        lines.append(f"V{pin} {pin}s 0 SIN({clocking.CK8_COMMON} {clocking.CK8_AMPLITUDE} "
                     f"{frequency:.6g} 0 0 {phase})")
        lines.append(f"R{pin} {pin}s {pin} {clocking.CK8_SOURCE_OHM}")

    # Reference current
    lines.append(f"Iref 0 iref {IREF:g}")
    lines.append(f"Rref iref 0 {IREF_SHUNT_OHM:g}")

    # Receiver as in the lane
    lines.append("Xckrx ckp ckn iref ck ckb vdd vss ckrx")
    for net in ("ck", "ckb"):
        lines.append(f"Cw_{net} {net} vss {{0.15f*wire_scale}}")

    # The ffe_mux as the clock load. Its inputs are held apart, so every output toggles each UI.
    lines.append("Rev ev vss 100")
    lines.append("Rod od vdd 100")
    lines.append("Xffe ev od ck ckb pre preb main mainb post postb vdd vss ffe_mux")

    # Tap buffer inputs on the ffe_mux outputs
    junction = (f"asej={{junction_area({LOAD_FINS})}} adej={{junction_area({LOAD_FINS})}} "
                f"psej={{junction_perimeter({LOAD_FINS})}} pdej={{junction_perimeter({LOAD_FINS})}}")
    for net in WAVES[2:]:
        for kind, rail in (("n", "vss"), ("p", "vdd")):
            lines.append(f"Nload_{net}_{kind} load_{net} {net} {rail} {rail} {kind}mos_rvt l=20n "
                         f"nfin={LOAD_FINS} {junction}")
        lines.append(f"Cw_load_{net} load_{net} vss {{0.15f*wire_scale}}")

    # Bias nodes held or started, and on request the receiver's outputs at half supply so that
    # the ffe_mux latches sit half on while the operating point is solved
    if ic:
        held = [f"v(xckrx.{node})={volts:.6g}" for node, volts in ic.items()]
        if hold_outputs:
            held += [f"v({net})={env['vdd'] / 2:.6g}" for net in ("ck", "ckb")]
        lines.append(".ic " + " ".join(held))

    # Start the clock pins of a run from given voltages at their sources' first value. From
    # zero, both coupling capacitors step by the common level, which lifts the input bias by
    # about 75 mV for the next ten nanoseconds.
    if aid:
        lines.append(f".ic v(ckp)={clocking.CK8_COMMON:g} v(ckn)={clocking.CK8_COMMON:g}")

        # Bring the averaging aid in after the start and out before the window
        points = [(0.0, 0), (AID_BACK[0], 0), (AID_BACK[1], 1), (AID_OUT[0], 1), (AID_OUT[1], 0)]
        lines.append("Vaid settle_aid 0 PWL(" + " ".join(f"{instant * 1e12:g}p {level}"
                                                          for instant, level in points) + ")")
        for net in ("ck", "ckb"):
            lines.append(f"Baid_{net} {net} xckrx.avg_{net} "
                         f"i=(v({net})-v(xckrx.avg_{net}))*v(settle_aid)/{AID_OHM:g}")

    lines.append(".options rshunt=1e9")
    start = " uic" if startup or aid else ""
    lines.append(f".tran {TIME_STEP * 1e12:g}p {stop * 1e12:.4f}p 0 {TIME_STEP * 1e12:g}p{start}")
    lines.append(".control")
    lines.append("run")
    for net in WAVES:
        lines.append(f"let {net} = v({net})")
    for node in BIAS_NODES:
        lines.append(f"let {node} = v(xckrx.{node})")
    lines.append(f"wrdata {name}.txt {' '.join(WAVES + BIAS_NODES)}")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def whole_periods(time, clock, level, start, stop):
    """First and last rising crossing of clock in the window, at least two periods apart."""
    rises = [instant for instant, rising in edges(time, clock, level, start, stop) if rising]
    if len(rises) < 3:
        raise measure.MeasureError(f"clock rises {len(rises)} times in the window, fewer than 3")
    return rises[0], rises[-1]


def edges(time, voltage, level, start, stop):
    """Crossings of level between start and stop, each with True for a rising one."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    measure.check_waveform(time, voltage)
    above = voltage > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = voltage[index] - level, voltage[index + 1] - level
    instants = t0 + (t1 - t0) * v0 / (v0 - v1)
    keep = (instants >= start) & (instants <= stop)
    return list(zip(instants[keep].tolist(), above[index + 1][keep].tolist()))


def mean_over(time, voltage, first, last):
    """Time average of voltage between two instants."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if first < time[0] or last > time[-1] or last <= first:
        raise measure.MeasureError("averaging window lies outside the waveform")
    inside = (time > first) & (time < last)
    points = np.concatenate(([first], time[inside], [last]))
    values = np.interp(points, time, voltage)
    return float(np.trapezoid(values, points) / (last - first))


def skew(time, true, complement, level, start, stop):
    """Worst mean offset between the crossings of a clock and its complement."""
    true_edges = edges(time, true, level, start, stop)
    other_edges = edges(time, complement, level, time[0], time[-1])
    if len(true_edges) < 4 or len(other_edges) < 4:
        raise measure.MeasureError("clock pair toggles too few times for a skew")
    period = np.median(np.diff([instant for instant, rising in true_edges if rising]))
    worst = 0.0
    for direction in (True, False):
        offsets = []
        for instant, rising in true_edges:
            if rising != direction:
                continue
            partners = [other for other, other_rising in other_edges
                        if other_rising != direction and abs(other - instant) < period / 4]
            if len(partners) != 1:
                raise measure.MeasureError(f"no single complement edge near {instant * 1e9:.3f} ns")
            offsets.append(partners[0] - instant)
        worst = max(worst, abs(float(np.mean(offsets))))
    return worst


def clock_figures(time, columns, vdd, start, stop):
    """Duty cycle error, skew and the outputs' mean difference at the hr_mux load."""
    level = vdd / 2
    duty = measure.duty_cycle(time, columns["ck"], level, start, stop)
    first, last = whole_periods(time, columns["ck"], level, start, stop)
    true_mean = mean_over(time, columns["ck"], first, last)
    complement_mean = mean_over(time, columns["ckb"], first, last)
    return {"duty_error_pct": abs(duty - 0.5) * 100, "duty_pct": duty * 100,
            "skew_ps": skew(time, columns["ck"], columns["ckb"], level, start, stop) * 1e12,
            "difference": true_mean - complement_mean,
            "common": (true_mean + complement_mean) / 2}


def stream_figures(time, columns, vdd, start, stop):
    """UI-width error and q to qb skew of each ffe_mux output pair, and the worst of them.

    The outputs toggle every UI, so the high share of q - qb over a clock period gives the
    UI widths that the differential data sees, in percent of the period as for ck.
    """
    level = vdd / 2
    figures = {}
    for true, complement in STREAMS:
        if true not in columns or complement not in columns:
            raise measure.MeasureError(f"no waveform of the {true} stream pair")
        difference = np.asarray(columns[true], dtype=float) - np.asarray(columns[complement], dtype=float)
        duty = measure.duty_cycle(time, difference, 0.0, start, stop)
        figures[true] = {"ui_error_pct": abs(duty - 0.5) * 100, "signed_pct": (duty - 0.5) * 100,
                         "skew_ps": skew(time, columns[true], columns[complement], level,
                                         start, stop) * 1e12}
    return {"streams": figures,
            "stream_duty_error_pct": max(pair["ui_error_pct"] for pair in figures.values()),
            "stream_skew_ps": max(pair["skew_ps"] for pair in figures.values())}


def worst_figures(clock, streams):
    """Worst duty error and skew over the receiver's outputs and the ffe_mux streams."""
    return {"worst_duty_error_pct": max(clock["duty_error_pct"], streams["stream_duty_error_pct"]),
            "worst_skew_ps": max(clock["skew_ps"], streams["stream_skew_ps"])}


def extrapolate(values, limit=DECAY_LIMIT):
    """Rest value of a decaying sequence of three window averages (Aitken's delta squared).

    Where the two changes do not shrink in the same direction, the last value stands.
    """
    if len(values) != 3:
        raise ReceiverError(f"extrapolation needs three window averages, got {len(values)}")
    first, second, third = (float(value) for value in values)
    earlier, later = second - first, third - second
    if earlier == 0.0:
        return third
    ratio = later / earlier
    if not 0.0 < ratio <= limit:
        return third
    return third + later * ratio / (1 - ratio)


def window_means(time, difference, stop, window=SETTLE_WINDOW, count=3):
    """Averages of a waveform over count equal windows that end at stop."""
    bounds = [stop - window * (count - index) for index in range(count + 1)]
    return [mean_over(time, difference, low, high) for low, high in zip(bounds[:-1], bounds[1:])]


def rest_gap(time, columns, vdd, start, stop):
    """Duty change in percent that the loop still has to make, over the whole periods of the
    window and, with its sign, the larger of the window's two halves.

    At rest the averages hold the outputs' mean difference, so the outputs' mean difference still
    has to move to the sensed difference, and a move of 2 vdd in it is one whole period of duty.
    """
    for net in ("ck", "ckb", "avg_ck", "avg_ckb"):
        if net not in columns:
            raise measure.MeasureError(f"no waveform of {net} for the loop's rest")
    measure.check_waveform(time, *(columns[net] for net in ("ck", "ckb", "avg_ck", "avg_ckb")))
    rises = [instant for instant, rising in edges(time, columns["ck"], vdd / 2, start, stop) if rising]
    if len(rises) < 5:
        raise measure.MeasureError(f"clock rises {len(rises)} times in the window, fewer than 5")
    sensed = np.asarray(columns["avg_ck"], dtype=float) - np.asarray(columns["avg_ckb"], dtype=float)

    def gap(first, last):
        output = (mean_over(time, columns["ck"], first, last)
                  - mean_over(time, columns["ckb"], first, last))
        return (mean_over(time, sensed, first, last) - output) / (2 * vdd) * 100

    middle = len(rises) // 2
    halves = [gap(rises[0], rises[middle]), gap(rises[middle], rises[-1])]
    return gap(rises[0], rises[-1]), max(halves, key=abs)


def stream_phases(time, columns, vdd, start, stop):
    """+1 for each ffe_mux output pair that is high while ck is high, -1 for one high while ck is low."""
    first, last = whole_periods(time, columns["ck"], vdd / 2, start, stop)
    clock = np.asarray(columns["ck"], dtype=float) - vdd / 2
    phases = {}
    for true, complement in STREAMS:
        if true not in columns or complement not in columns:
            raise measure.MeasureError(f"no waveform of the {true} stream pair")
        difference = np.asarray(columns[true], dtype=float) - np.asarray(columns[complement], dtype=float)
        measure.check_waveform(time, difference)
        product = mean_over(time, difference * clock, first, last)
        if abs(product) < 0.01 * vdd * vdd:
            raise measure.MeasureError(f"the {true} stream keeps no phase with ck")
        phases[true] = 1 if product > 0 else -1
    return phases


def at_rest(figures, gap, phases):
    """Duty figures moved on by the duty change that the loop still has to make.

    ck's falling edge and ckb's rising edge move by the change, and every ffe_mux output pair
    switches on them, so a pair's high share moves with ck's or against it by its phase. The skews
    stay as measured.
    """
    duty = figures["duty_pct"] + gap
    streams = {}
    for stream, pair in figures["streams"].items():
        streams[stream] = {"ui_error_pct": abs(pair["signed_pct"] + phases[stream] * gap),
                           "skew_ps": pair["skew_ps"]}
    rest = {"duty_pct": duty, "duty_error_pct": abs(duty - 50.0), "skew_ps": figures["skew_ps"],
            "streams": streams,
            "stream_duty_error_pct": max(pair["ui_error_pct"] for pair in streams.values()),
            "stream_skew_ps": figures["stream_skew_ps"]}
    rest.update(worst_figures(rest, rest))
    return rest


def node_means(time, columns, first, last):
    """Averages of the receiver's bias nodes over whole clock periods."""
    return {node: mean_over(time, columns[node], first, last) for node in BIAS_NODES}


def start_run(env, folder, name, ic, cells, parent=None):
    """First settling run of a corner, from an operating point with the given nodes held.

    The operating point of the receiver with the ffe_mux fails in gmin and source stepping
    at some corners: at ss_hot unless the receiver's outputs are held at half supply too, and
    at ss_cold when they are. Both are tried in turn.
    """
    for hold_outputs in (False, True):
        text = deck(env, name, SETTLE_STOP, ic, cells, hold_outputs=hold_outputs, parent=parent)
        try:
            return spice.run(folder, name, text, log=log)
        except spice.SpiceError as exc:
            if "operating point" not in str(exc):
                raise
            log(f"{folder.name}/{name}: no operating point with the outputs "
                f"{'held' if hold_outputs else 'free'}")
    raise ReceiverError(f"{name}: no operating point with the slow nodes held")


def window_figures(time, columns, vdd, start, stop):
    """Figures measured over the window, the loop's remaining duty change and the figures at rest."""
    figures = clock_figures(time, columns, vdd, start, stop)
    figures.update(stream_figures(time, columns, vdd, start, stop))
    figures.update(worst_figures(figures, figures))
    gap, half = rest_gap(time, columns, vdd, start, stop)
    rest = at_rest(figures, gap, stream_phases(time, columns, vdd, start, stop))
    return dict(rest, window=figures, rest_gap_pct=gap, rest_gap_half_pct=half)


def settle(env, folder, cells=None, label="settle", start=None, parent=None, runs=SETTLE_RUNS,
           limit=REST_GAP_PCT):
    """Settled state of the receiver, from runs of the loop itself.

    Without start the first run holds the slow nodes at the input divider's rest with no sensed
    difference while its operating point is solved. Otherwise it starts with uic from every bias
    node in start and runs with the averaging aid, as every later run does.

    The search ends at the first run whose loop still has less than limit of duty change to make
    in either half of its window (rest_gap). Its figures are those at rest (at_rest), and the
    figures measured over the window are kept under window. Otherwise the next run starts from the
    bias nodes' window averages, with the sensed difference moved on to the rest value that its
    last three windows point to. The start voltages returned are the window averages.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells = cells or env["netlist"]
    vdd = env["vdd"]
    held = None if start is None else {node: start[node] for node in BIAS_NODES}
    figures = None
    total_cpu = 0.0
    for run in range(1, runs + 1):
        name = f"{label}{run}"

        # Run the loop from the divider's rest at first, or from the given voltages with the aid
        aid = held is not None
        stop = RESTART_STOP if aid else SETTLE_STOP
        if aid:
            text = deck(env, name, stop, held, cells, parent=parent, aid=True)
            output, cpu = spice.run(folder, name, text, log=log)
        else:
            output, cpu = start_run(env, folder, name, slow_nodes(vdd, 0.0), cells, parent)
        total_cpu += cpu

        # Measure the clock, the streams and the loop over the end of the run
        time, columns = spice.waves(folder, name, WAVES + BIAS_NODES, stop)
        try:
            figures = window_figures(time, columns, vdd, stop - WINDOW, stop)
            first, last = whole_periods(time, columns["ck"], vdd / 2, stop - WINDOW, stop)
            means = node_means(time, columns, first, last)
            sensed = window_means(time, columns["avg_ck"] - columns["avg_ckb"], stop)
        except measure.MeasureError as exc:
            raise ReceiverError(f"{name}: {exc}") from exc
        rest = extrapolate(sensed)
        window = figures["window"]
        log(f"{folder.name}/{name}: {stop * 1e9:g} ns{' with the aid' if aid else ''}, window duty "
            f"{window['duty_pct']:.3f}% with {figures['rest_gap_pct']:+.3f}% still to move "
            f"({figures['rest_gap_half_pct']:+.3f}% in the worse half), at rest "
            f"{figures['duty_pct']:.3f}% and streams {figures['stream_duty_error_pct']:.3f}%, "
            f"skew {figures['skew_ps']:.2f} ps and streams {figures['stream_skew_ps']:.2f} ps, "
            f"sensed {sensed[2] * 1e3:+.3f} mV toward {rest * 1e3:+.3f} mV, {cpu:.0f} CPU s")
        if abs(figures["rest_gap_half_pct"]) < limit:
            figures.update({"ic": means, "runs": run, "cpu_s": total_cpu, "difference": sensed[-1]})
            return figures

        # Start the next run from the bias nodes' averages, the sensed difference at its rest
        held = dict(means)
        held["avg_ck"] = window["common"] + rest / 2
        held["avg_ckb"] = window["common"] - rest / 2
    window = figures["window"]
    error = ReceiverError(f"{label}: loop not at rest after {runs} runs, window duty "
                          f"{window['duty_pct']:.3f}% with {figures['rest_gap_half_pct']:+.3f}% "
                          f"still to move in the worse half, skew {window['skew_ps']:.2f} ps")
    error.last = dict(figures, runs=runs, cpu_s=total_cpu)
    raise error


def units(line):
    """A device line with m=K written out as K device lines, one for each parallel unit."""
    device, semicolon, note = line.partition(";")
    words = device.split()
    multipliers = [word for word in words if word.lower().startswith("m=")]
    if not multipliers:
        return [line]
    try:
        count = int(multipliers[0][2:])
    except ValueError:
        count = 0
    if len(multipliers) > 1 or count < 1:
        raise ReceiverError(f"unit count is not one whole number: {device.strip()}")
    rest = [word for word in words[1:] if word is not multipliers[0]]
    lines = [" ".join([f"{words[0]}_{unit}"] + rest) for unit in range(count)]
    if semicolon:
        lines[0] += f" ;{note}"
    return lines


def drawn_device(line, generator):
    """Device line with a threshold offset drawn, placed before any comment."""
    device, semicolon, note = line.partition(";")
    line = f"{device.rstrip()} delvtrand={generator.gauss(0.0, MISMATCH_SIGMA):.6f}"
    return line + f" ;{note}" if semicolon else line


def subcircuits(lines):
    """Body lines of every subcircuit in a netlist, by lower-case name."""
    bodies, inside = {}, None
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1:
            inside = words[1].lower()
            bodies[inside] = []
        elif words and words[0].lower().startswith(".ends"):
            inside = None
        elif inside:
            bodies[inside].append(line)
    return bodies


def mismatch_cells(netlist, seed, path, parent_path=None, parent=FFE_MUX):
    """Copy of the cells with a threshold offset drawn for every device of the receiver and
    of the ffe_mux that it clocks.

    A subcircuit line takes one draw for every instance, so each hr_mux and hr_latch instance
    of the ffe_mux gets a copy of its cell with draws of its own, and parent_path receives a
    copy of the ffe_mux that places those copies. A device built of m parallel units is written
    out unit by unit, each with its own draw. Returns the count of devices drawn.
    """
    generator = random.Random(seed)
    source = pathlib.Path(netlist).read_text().splitlines()
    drawn = {cell: 0 for cell in MISMATCH_CELLS}

    # Receiver and any other single cell, drawn in place
    lines, inside = [], None
    for line in source:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1].lower() if len(words) > 1 else None
        elif words and words[0].lower().startswith(".ends"):
            inside = None
        elif (inside in MISMATCH_CELLS and inside not in INSTANCE_CELLS and words
              and words[0][0] in "Nn"):
            for unit in units(line):
                lines.append(drawn_device(unit, generator))
                drawn[inside] += 1
            continue
        lines.append(line)

    # One drawn copy of a cell for each of its instances in the ffe_mux
    if parent_path is not None:
        bodies = subcircuits(source)
        header = {}
        for line in source:
            words = line.split()
            if words and words[0].lower() == ".subckt" and len(words) > 1:
                header[words[1].lower()] = words[2:]
        placed = []
        for line in pathlib.Path(parent).read_text().splitlines():
            words = line.split(";")[0].split()
            cell = words[-1].lower() if words and words[0][0] in "Xx" else None
            if cell in INSTANCE_CELLS and cell in MISMATCH_CELLS:
                if cell not in bodies:
                    raise ReceiverError(f"{parent} places {cell}, which {netlist} lacks")
                copy = f"{cell}_{words[0].lower()}"
                lines.append(f".subckt {copy} {' '.join(header[cell])}")
                for body in bodies[cell]:
                    device = body.split()
                    if not device or device[0][0] not in "Nn":
                        lines.append(body)
                        continue
                    for unit in units(body):
                        lines.append(drawn_device(unit, generator))
                        drawn[cell] += 1
                lines.append(f".ends {copy}")
                line = " ".join(words[:-1] + [copy])
            placed.append(line)
        pathlib.Path(parent_path).write_text("\n".join(placed) + "\n")

    missing = [cell for cell, count in drawn.items() if count == 0]
    if missing:
        raise ReceiverError(f"no device of {', '.join(missing)} drawn from {netlist}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")
    return sum(drawn.values())


def period_duties(time, voltage, level):
    """Start, length and high share of every whole period of a clock."""
    crossings = edges(time, voltage, level, time[0], time[-1])
    periods = []
    for index in range(len(crossings) - 2):
        (rise, rising), (fall, falling), (next_rise, next_rising) = crossings[index:index + 3]
        if rising and not falling and next_rising:
            periods.append((rise, next_rise - rise, (fall - rise) / (next_rise - rise)))
    return periods


def startup_progress(time, voltage, level, period, limit_pct):
    """End of the last period that is irregular or outside the duty limit, and the count of
    good periods after it. A clock that has stopped is outside the limit up to the end."""
    periods = period_duties(time, voltage, level)
    settled_from = float(time[0])
    for start, length, duty in periods:
        if abs(length - period) > 0.1 * period or abs(duty - 0.5) * 100 > limit_pct:
            settled_from = start + length
    good = sum(1 for start, length, duty in periods if start >= settled_from)
    if time[-1] - settled_from > (good + 1.5) * period:
        return float(time[-1]), 0
    return settled_from, good


def startup_time(time, voltage, level, period, limit_pct, window):
    """End of the last period that is irregular or outside the duty limit, followed by at
    least window good periods up to the end of the run."""
    periods = period_duties(time, voltage, level)
    if not periods:
        raise measure.MeasureError("the clock never completes a period")
    settled_from, good = startup_progress(time, voltage, level, period, limit_pct)
    if good < window:
        raise measure.MeasureError(
            f"the clock does not run within the duty limit at the end of the run, outside it "
            f"until {settled_from * 1e9:.3f} ns with {good} good periods after, last period at "
            f"{periods[-1][2] * 100:.2f}% duty")
    return settled_from


def piped(text):
    """A deck without its control block, for a run driven through ngspice's pipe."""
    head, found, tail = text.partition("\n.control\n")
    body, ended, rest = tail.partition("\n.endc\n")
    if not found or not ended:
        raise ReceiverError("the deck has no control block to take out")
    return head + "\n" + rest


class Pipe:
    """An ngspice process that takes its commands from a pipe, its output copied to a file."""

    def __init__(self, folder, name):
        self.name = name
        self.count = 0
        self.output = open(pathlib.Path(folder) / f"{name}.out", "w")
        self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=folder,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True)

    def send(self, *commands):
        """Send commands, wait until ngspice has done them and return the lines it printed."""
        self.count += 1
        marker = f"pipe_done_{self.count}"
        try:
            self.process.stdin.write("\n".join(commands + (f"echo {marker}",)) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError as exc:
            raise spice.SpiceError(f"ngspice {self.name} ended before "
                                   f"{'; '.join(commands)}") from exc

        # Copy the output up to the marker's echo
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise spice.SpiceError(f"ngspice {self.name} ended during {'; '.join(commands)}, "
                                       f"see {self.output.name}")
            self.output.write(line)
            if line.strip() == marker:
                break
            lines.append(line)
        self.check(lines)
        return lines

    def check(self, lines):
        problems = [line.strip() for line in lines
                    if any(word in line.lower() for word in spice.PROBLEMS)]
        if problems:
            detail = "; ".join(problems[:5]).replace("imestep too small", "ime step too small")
            raise spice.SpiceError(f"ngspice {self.name} failed ({detail}), see {self.output.name}")

    def close(self):
        """Quit ngspice; return its exit code, its last lines and its CPU seconds."""
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except (BrokenPipeError, ValueError):
            pass
        lines = self.process.stdout.readlines()
        self.output.writelines(lines)
        self.output.close()
        returncode, cpu = spice.wait_child(self.process, f"ngspice {self.name}", log)
        return returncode, lines, cpu

    def end(self):
        """End a session that failed, and return its CPU seconds.

        Signal the process by its id, since Popen.kill would reap it through poll and leave
        wait4 no usage to read. Until wait4 reaps it the id cannot pass to another process.
        """
        try:
            os.kill(self.process.pid, signal.SIGKILL)
        except ProcessLookupError:
            pass
        return self.close()[2]


def startup(env, folder):
    """Time from a supply ramp to a clock within the duty limit at the hr_mux load, the time
    that the run reached and its CPU seconds.

    ngspice runs the deck from a pipe and pauses at checkpoints, where the clock so far is read.
    The run ends once the clock has held the limit for STARTUP_SPAN. At STARTUP_STOP, where a
    whole run would end, STARTUP_WINDOW good periods at the end suffice.
    """
    name = "startup"
    folder = pathlib.Path(folder)
    spice.spiceinit(folder)
    (folder / f"{name}.sp").write_text(piped(deck(env, name, STARTUP_STOP, startup=True)))
    level = env["vdd"] / 2
    period = clocking.CK8_PERIOD
    span = round(STARTUP_SPAN / period)
    session = Pipe(folder, name)
    try:
        session.send("set noaskquit")
        checkpoint, command = min(STARTUP_SPAN, STARTUP_STOP), "run"
        while True:
            # Run on to the next checkpoint and read the clock so far
            pause = [f"stop when time > {checkpoint:.6e}"] if checkpoint < STARTUP_STOP else []
            session.send("delete all", *pause, command)
            session.send(f"wrdata {name}.txt v(ck)")
            time, columns = spice.waves(folder, name, ["ck"], checkpoint)
            settled, good = startup_progress(time, columns["ck"], level, period,
                                             STARTUP_LIMIT_PCT)
            log(f"{name}: {time[-1] * 1e9:.3f} ns, outside the limit until {settled * 1e9:.3f} ns "
                f"with {good} good periods after")
            if good >= span or checkpoint >= STARTUP_STOP:
                break

            # Go on to where the span could be complete
            checkpoint = min(STARTUP_STOP, max(time[-1] + period, settled + STARTUP_SPAN + period))
            command = "resume"
        if good < span:
            settled = startup_time(time, columns["ck"], level, period, STARTUP_LIMIT_PCT,
                                   STARTUP_WINDOW)
    except (spice.SpiceError, measure.MeasureError) as exc:
        cpu = session.end()
        raise ReceiverError(f"{name}: {exc}, after {cpu:.0f} CPU s") from exc
    except BaseException:
        session.end()
        raise
    returncode, lines, cpu = session.close()
    try:
        session.check(lines)
    except spice.SpiceError as exc:
        raise ReceiverError(f"{name}: {exc}") from exc
    if returncode != 0:
        raise ReceiverError(f"{name}: ngspice exit code {returncode}, see {session.output.name}")
    return settled, float(time[-1]), cpu


def settle_seed(env, folder, seed, nominal):
    """One mismatch seed, its runs started from the nominal settled state, on a worker thread
    whose log lines carry the seed."""
    THREAD.seed = seed
    try:
        cells = folder / f"cells_seed{seed}.spice"
        parent = folder / f"ffe_mux_seed{seed}.spice"
        drawn = mismatch_cells(env["netlist"], seed, cells, parent_path=parent)
        try:
            result = settle(env, folder / f"seed{seed}", cells=cells, start=nominal["ic"],
                            parent=parent, runs=SEED_RUNS)
        except ReceiverError as exc:
            if getattr(exc, "last", None) is None:
                raise
            return seed, drawn, exc.last, str(exc)
        return seed, drawn, result, None
    finally:
        THREAD.seed = None


def run_bench():
    env = spice.corner()
    name = env["corner"]
    folder = env["run_dir"]
    spice.spiceinit(folder)
    log(f"corner {name}, vdd {env['vdd']} V, run folder {folder}")
    failed = False

    # Settled receiver at the corner, its figures at rest
    nominal = settle(env, folder / "nominal")
    log(f"settled in {nominal['runs']} runs and {nominal['cpu_s']:.0f} CPU s, duty "
        f"{nominal['duty_pct']:.3f}% at rest, {nominal['window']['duty_pct']:.3f}% measured with "
        f"{nominal['rest_gap_pct']:+.3f}% still to move, skew {nominal['skew_ps']:.2f} ps")
    print(f"duty_error_pct = {nominal['duty_error_pct']:.4f}")
    print(f"skew_ps = {nominal['skew_ps']:.3f}")
    print(f"stream_duty_error_pct = {nominal['stream_duty_error_pct']:.4f}")
    print(f"stream_skew_ps = {nominal['stream_skew_ps']:.3f}")
    print(f"settle_runs = {nominal['runs']}")
    print(f"settle_cpu_s = {nominal['cpu_s']:.1f}")

    # Mismatch seeds at tt, each started from the nominal settled state. A seed's duty figures
    # are those at rest, moved on from its window by the duty change still to come.
    if name in MISMATCH_CORNERS:
        keys = ("duty_error_pct", "skew_ps", "stream_duty_error_pct", "stream_skew_ps",
                "worst_duty_error_pct", "worst_skew_ps")
        worst = {key: 0.0 for key in keys}
        measured = {key: 0.0 for key in keys}
        unsettled, seed_runs, seed_cpu, largest_gap = 0, 0, 0.0, 0.0
        workers = spice.worker_count()
        log(f"{len(MISMATCH_SEEDS)} mismatch seeds on {workers} workers, drawn in "
            f"{', '.join(MISMATCH_CELLS)}, each from the nominal settled state in at most "
            f"{SEED_RUNS} runs, within {REST_GAP_PCT:g}% of rest")
        pool = concurrent.futures.ThreadPoolExecutor(workers, thread_name_prefix="seed")
        jobs = [pool.submit(settle_seed, env, folder, seed, nominal) for seed in MISMATCH_SEEDS]
        try:
            for job in jobs:
                seed, drawn, result, failure = job.result()
                seed_runs += result["runs"]
                seed_cpu += result["cpu_s"]
                largest_gap = max(largest_gap, abs(result["rest_gap_half_pct"]))
                window = result["window"]
                streams = " ".join(f"{stream} {pair['ui_error_pct']:.3f}% "
                                   f"({window['streams'][stream]['ui_error_pct']:.3f}%) "
                                   f"{pair['skew_ps']:.2f} ps"
                                   for stream, pair in result["streams"].items())
                log(f"seed {seed}: {drawn} devices drawn, run {result['runs']} measured over its "
                    f"last {WINDOW * 1e9:g} ns with {result['rest_gap_pct']:+.3f}% still to move, "
                    f"ck duty {result['duty_pct']:.3f}% at rest ({window['duty_pct']:.3f}% "
                    f"measured), skew {result['skew_ps']:.2f} ps, streams at rest (measured) "
                    f"{streams}, {result['cpu_s']:.0f} CPU s")
                if failure:
                    spice.say(f"FAIL seed {seed}: {failure}, its last run counts in the worst "
                              "figures")
                    unsettled += 1
                for key in keys:
                    worst[key] = max(worst[key], result[key])
                    measured[key] = max(measured[key], window[key])

        # Drop the seeds not yet started if one fails, and let the running ones end
        finally:
            pool.shutdown(cancel_futures=True)

        # The rows take the worst of the clock pins and the streams
        print(f"duty_error_mismatch_pct = {worst['worst_duty_error_pct']:.4f}")
        print(f"skew_mismatch_ps = {worst['worst_skew_ps']:.3f}")
        print(f"clock_duty_error_mismatch_pct = {worst['duty_error_pct']:.4f}")
        print(f"clock_skew_mismatch_ps = {worst['skew_ps']:.3f}")
        print(f"stream_duty_error_mismatch_pct = {worst['stream_duty_error_pct']:.4f}")
        print(f"stream_skew_mismatch_ps = {worst['stream_skew_ps']:.3f}")
        print(f"duty_error_mismatch_measured_pct = {measured['worst_duty_error_pct']:.4f}")
        print(f"mismatch_rest_gap_pct = {largest_gap:.4f}")
        print(f"mismatch_seeds = {len(MISMATCH_SEEDS)}")
        print(f"mismatch_seeds_unsettled = {unsettled}")
        print(f"mismatch_runs = {seed_runs}")
        print(f"mismatch_cpu_s = {seed_cpu:.1f}")
        log(f"mismatch run: {seed_runs} runs for {len(MISMATCH_SEEDS)} seeds in {seed_cpu:.0f} CPU s")
        failed = unsettled > 0

    # Run from power-up until the clock has held the duty limit for the span
    if name in STARTUP_CORNERS:
        settled, reached, startup_cpu = startup(env, folder / "startup")
        log(f"start-up run stopped at {reached * 1e9:.2f} ns of at most "
            f"{STARTUP_STOP * 1e9:.0f} ns, in {startup_cpu:.0f} CPU s")
        print(f"startup_ns = {settled * 1e9:.2f}")
        print(f"startup_run_ns = {reached * 1e9:.2f}")
        print(f"startup_cpu_s = {startup_cpu:.1f}")
    else:
        log(f"start-up run skipped at {name}, it runs at {', '.join(STARTUP_CORNERS)}")
    cpu = clocking.cpu_seconds()
    log(f"{cpu:.0f} CPU s in all, children included")
    print(f"cpu_s = {cpu:.1f}")
    return 1 if failed else 0


def main():
    try:
        return run_bench()
    except (ReceiverError, spice.SpiceError, measure.MeasureError) as exc:
        print(f"FAIL {exc}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
