#!/usr/bin/env python3
"""Clock receiver settling and bench"""

import concurrent.futures
import multiprocessing
import os
import pathlib
import random
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import clocking  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

IREF = 20e-6
IREF_SHUNT_OHM = 1e6
TIME_STEP = 1e-12

# Each settling run lets the loop itself run for three nanoseconds and reads the duty cycle
# over the last eight ck8 periods. The sensed difference is averaged over three windows of four
# periods at the end of the run, for the extrapolation.
SETTLE_STOP = 3.0e-9
SETTLE_FROM = 2.0e-9
SETTLE_WINDOW = 0.5e-9
SETTLE_RUNS = 8
SETTLE_CHANGE_PCT = 0.05

# Largest ratio of two successive window changes that is taken as a decay. A ratio near one
# would multiply the window noise, and a negative one is ringing, so neither is extrapolated.
DECAY_LIMIT = 0.9

# The input divider rests at 260/400 of the supply
DIVIDER_SHARE = 260.0 / 400.0

# Start-up run from a supply ramp
STARTUP_RAMP = 100e-12
STARTUP_STOP = 40e-9
STARTUP_WINDOW = 16
STARTUP_LIMIT_PCT = 1.0
STARTUP_CORNERS = ("ss_cold", "ss_hot")

# Mismatch draws at tt
MISMATCH_CORNERS = ("tt",)
MISMATCH_SEEDS = (11, 12, 13, 14, 15, 16, 17, 18)
MISMATCH_SIGMA = 0.015
MISMATCH_CELLS = ("ckrx", "hr_mux", "hr_latch")

# Seeds settle side by side, one run folder and one ngspice process a worker. CKRX_WORKERS
# lowers the count on a shared machine.
SEED_WORKERS = 4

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


def log(message):
    print(f"ckrx: {message}", flush=True)


def slow_nodes(vdd, difference, common=None):
    """Start voltages of the receiver's slow nodes for a sensed difference."""
    common = vdd / 2 if common is None else common
    bias = DIVIDER_SHARE * vdd
    return {"in_bias": bias, "gate_p": bias, "gate_n": bias,
            "avg_ck": common + difference / 2, "avg_ckb": common - difference / 2}


def deck(env, name, stop, ic=None, cells=None, startup=False, operating_point=False,
         hold_outputs=False, parent=None):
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

    # Slow nodes, and on request the receiver's outputs at half supply so that the ffe_mux
    # latches sit half on while the operating point is solved
    if ic:
        held = [f"v(xckrx.{node})={volts:.6g}" for node, volts in ic.items()]
        if hold_outputs:
            held += [f"v({net})={env['vdd'] / 2:.6g}" for net in ("ck", "ckb")]
        lines.append(".ic " + " ".join(held))

    # Start the clock pins at their sources' first value. From zero, a start without an
    # operating point steps both coupling capacitors by the common level, which lifts the input
    # bias by about 75 mV for the next ten nanoseconds.
    if ic and not operating_point:
        lines.append(f".ic v(ckp)={clocking.CK8_COMMON:g} v(ckn)={clocking.CK8_COMMON:g}")

    lines.append(".options rshunt=1e9")
    start = "" if operating_point else " uic"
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
        figures[true] = {"ui_error_pct": abs(duty - 0.5) * 100,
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


def node_means(time, columns, first, last):
    """Averages of the receiver's bias nodes over whole clock periods."""
    return {node: mean_over(time, columns[node], first, last) for node in BIAS_NODES}


def start_run(env, folder, name, ic, cells, parent=None):
    """First settling run, from an operating point with the slow nodes held.

    The operating point of the receiver with the ffe_mux fails in gmin and source stepping
    at some corners: at ss_hot unless the receiver's outputs are held at half supply too, and
    at ss_cold when they are. Both are tried in turn.
    """
    for hold_outputs in (False, True):
        text = deck(env, name, SETTLE_STOP, ic, cells, operating_point=True,
                    hold_outputs=hold_outputs, parent=parent)
        try:
            return spice.run(folder, name, text, log=log)
        except spice.SpiceError as exc:
            if "operating point" not in str(exc):
                raise
            log(f"{name}: no operating point with the outputs {'held' if hold_outputs else 'free'}")
    raise ReceiverError(f"{name}: no operating point with the slow nodes held")


def settle(env, folder, cells=None, label="settle", start=None, parent=None):
    """Settled start voltages of the receiver's nodes, found by chained runs of the loop.

    Without cells of its own the search runs on the grouped copy. The first run starts from an
    operating point with the slow nodes guessed, unless start gives every bias node. Each run
    lets the loop run, and the next one starts from the node averages over its last window,
    with the sensed difference (avg_ck - avg_ckb) moved on to the rest value that its last three
    windows point to. The search ends when the duty cycle stops changing from one run to the
    next. The start voltages returned are those averages, for a lane that starts with uic.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if cells is None:
        cells = folder / "cells_grouped.spice"
        grouped_cells(env["netlist"], cells)
    vdd = env["vdd"]
    ic = dict(start) if start else None
    previous = None
    figures = None
    total_cpu = 0.0
    for run in range(1, SETTLE_RUNS + 1):
        name = f"{label}{run}"

        # Run the loop from the last averages, or from an operating point at first
        if ic is None:
            output, cpu = start_run(env, folder, name, slow_nodes(vdd, 0.0), cells, parent)
        else:
            text = deck(env, name, SETTLE_STOP, ic, cells, parent=parent)
            output, cpu = spice.run(folder, name, text, log=log)
        total_cpu += cpu

        # Measure the clock and the sensed difference over the end of the run
        time, columns = spice.waves(folder, name, WAVES + BIAS_NODES, SETTLE_STOP)
        try:
            figures = clock_figures(time, columns, vdd, SETTLE_FROM, SETTLE_STOP)
            figures.update(stream_figures(time, columns, vdd, SETTLE_FROM, SETTLE_STOP))
            figures.update(worst_figures(figures, figures))
            first, last = whole_periods(time, columns["ck"], vdd / 2, SETTLE_FROM, SETTLE_STOP)
            means = node_means(time, columns, first, last)
            sensed = window_means(time, columns["avg_ck"] - columns["avg_ckb"], SETTLE_STOP)
        except measure.MeasureError as exc:
            raise ReceiverError(f"{name}: {exc}") from exc
        rest = extrapolate(sensed)
        log(f"{name}: sensed {sensed[0] * 1e3:+.3f} {sensed[1] * 1e3:+.3f} {sensed[2] * 1e3:+.3f} mV, "
            f"rest {rest * 1e3:+.3f} mV, duty {figures['duty_pct']:.3f}%, "
            f"skew {figures['skew_ps']:.2f} ps, streams {figures['stream_duty_error_pct']:.3f}% "
            f"{figures['stream_skew_ps']:.2f} ps, {cpu:.0f} CPU s")
        if previous is not None and abs(figures["duty_pct"] - previous) < SETTLE_CHANGE_PCT:
            result = {key: value for key, value in figures.items() if key not in ("difference", "common")}
            result.update({"ic": means, "runs": run, "cpu_s": total_cpu, "difference": sensed[-1]})
            return result
        previous = figures["duty_pct"]

        # Start the next run at the rest value, around the outputs' common level
        ic = dict(means)
        ic["avg_ck"] = figures["common"] + rest / 2
        ic["avg_ckb"] = figures["common"] - rest / 2
    error = ReceiverError(f"duty cycle still moving after {SETTLE_RUNS} runs")
    error.last = figures
    raise error


def grouped_cells(netlist, path):
    """Copy of the cells with the receiver's identical parallel devices merged by m.

    Devices of ckrx that differ only in their names (the amplifier's unit pairs) become one
    device line with m set to their count. This is exact while no mismatch is drawn, and it
    takes about 150 of the receiver's 220 devices out of every run.
    """
    lines, inside, groups = [], None, {}
    for line in pathlib.Path(netlist).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1].lower() if len(words) > 1 else None
        elif words and words[0].lower().startswith(".ends") and inside == "ckrx":
            for (stem, rest), count in groups.items():
                lines.append(f"{stem} {rest} m={count}" if count > 1 else f"{stem} {rest}")
            groups, inside = {}, None
        elif inside == "ckrx" and words and words[0][0] in "Nn":
            device = line.partition(";")[0].split()
            stem = re.sub(r"\d+$", "", device[0])
            key = (stem if stem != device[0] else device[0], " ".join(device[1:]))
            if stem != device[0]:
                groups[key] = groups.get(key, 0) + 1
                continue
        lines.append(line)
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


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


def startup_time(time, voltage, level, period, limit_pct, window):
    """End of the last period that is irregular or outside the duty limit, followed by at
    least window good periods up to the end of the run."""
    periods = period_duties(time, voltage, level)
    if not periods:
        raise measure.MeasureError("the clock never completes a period")
    settled_from = time[0]
    for start, length, duty in periods:
        if abs(length - period) > 0.1 * period or abs(duty - 0.5) * 100 > limit_pct:
            settled_from = start + length
    good = [start for start, length, duty in periods if start >= settled_from]
    if len(good) < window or time[-1] - settled_from > (len(good) + 1.5) * period:
        raise measure.MeasureError("the clock does not run within the duty limit at the end of the run")
    return settled_from


def startup(env, folder):
    """Time from a supply ramp to a clock within the duty limit at the hr_mux load."""
    name = "startup"
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells = folder / "cells_grouped.spice"
    grouped_cells(env["netlist"], cells)
    output, cpu = spice.run(folder, name, deck(env, name, STARTUP_STOP, cells=cells, startup=True),
                            log=log)
    time, columns = spice.waves(folder, name, WAVES + BIAS_NODES, STARTUP_STOP)
    try:
        settled = startup_time(time, columns["ck"], env["vdd"] / 2, clocking.CK8_PERIOD,
                               STARTUP_LIMIT_PCT, STARTUP_WINDOW)
    except measure.MeasureError as exc:
        raise ReceiverError(f"{name}: {exc}") from exc
    return settled, cpu


def settle_seed(env, folder, seed, nominal):
    """Settle one mismatch seed from the nominal resting point."""
    cells = folder / f"cells_seed{seed}.spice"
    parent = folder / f"ffe_mux_seed{seed}.spice"
    drawn = mismatch_cells(env["netlist"], seed, cells, parent_path=parent)
    try:
        result = settle(env, folder / f"seed{seed}", cells=cells, start=nominal["ic"],
                        parent=parent)
    except ReceiverError as exc:
        # Count an unsettled seed at its last run, so the worst figure still covers it
        if getattr(exc, "last", None) is None:
            raise
        return seed, drawn, dict(exc.last, runs=SETTLE_RUNS, cpu_s=0.0), str(exc)
    return seed, drawn, result, None


def seed_workers(text):
    """Worker count for the mismatch seeds, SEED_WORKERS unless text gives a smaller one."""
    if text is None or text == "":
        return SEED_WORKERS
    try:
        count = int(text)
    except ValueError as exc:
        raise ReceiverError(f"CKRX_WORKERS is not a whole number: {text!r}") from exc
    if not 1 <= count <= SEED_WORKERS:
        raise ReceiverError(f"CKRX_WORKERS {count} lies outside 1 to {SEED_WORKERS}")
    return count


def run_bench():
    env = spice.corner()
    name = env["corner"]
    folder = env["run_dir"]
    spice.spiceinit(folder)
    log(f"corner {name}, vdd {env['vdd']} V, run folder {folder}")

    # Settled receiver at the corner
    nominal = settle(env, folder / "nominal")
    cpu = nominal["cpu_s"]
    log(f"settled in {nominal['runs']} runs, duty {nominal['duty_pct']:.3f}%, "
        f"skew {nominal['skew_ps']:.2f} ps")
    print(f"duty_error_pct = {nominal['duty_error_pct']:.4f}")
    print(f"skew_ps = {nominal['skew_ps']:.3f}")
    print(f"stream_duty_error_pct = {nominal['stream_duty_error_pct']:.4f}")
    print(f"stream_skew_ps = {nominal['stream_skew_ps']:.3f}")

    # Mismatch seeds at tt, each search started from the nominal resting point
    if name in MISMATCH_CORNERS:
        worst = {key: 0.0 for key in ("duty_error_pct", "skew_ps", "stream_duty_error_pct",
                                      "stream_skew_ps", "worst_duty_error_pct", "worst_skew_ps")}
        unsettled = 0
        context = multiprocessing.get_context("fork")
        workers = seed_workers(os.environ.get("CKRX_WORKERS"))
        log(f"{len(MISMATCH_SEEDS)} mismatch seeds on {workers} workers, drawn in "
            f"{', '.join(MISMATCH_CELLS)}")
        with concurrent.futures.ProcessPoolExecutor(workers, mp_context=context) as pool:
            jobs = [pool.submit(settle_seed, env, folder, seed, nominal) for seed in MISMATCH_SEEDS]
            for job in jobs:
                seed, drawn, result, failure = job.result()
                if failure:
                    print(f"FAIL seed {seed}: {failure}, its last run counts")
                    unsettled += 1
                cpu += result["cpu_s"]
                streams = " ".join(f"{stream} {pair['ui_error_pct']:.3f}% {pair['skew_ps']:.2f} ps"
                                   for stream, pair in result["streams"].items())
                log(f"seed {seed}: {drawn} devices drawn, {result['runs']} runs, "
                    f"ck duty {result['duty_pct']:.3f}%, skew {result['skew_ps']:.2f} ps, {streams}")
                for key in worst:
                    worst[key] = max(worst[key], result[key])

        # The rows take the worst of the clock pins and the streams
        print(f"duty_error_mismatch_pct = {worst['worst_duty_error_pct']:.4f}")
        print(f"skew_mismatch_ps = {worst['worst_skew_ps']:.3f}")
        print(f"clock_duty_error_mismatch_pct = {worst['duty_error_pct']:.4f}")
        print(f"clock_skew_mismatch_ps = {worst['skew_ps']:.3f}")
        print(f"stream_duty_error_mismatch_pct = {worst['stream_duty_error_pct']:.4f}")
        print(f"stream_skew_mismatch_ps = {worst['stream_skew_ps']:.3f}")
        print(f"mismatch_seeds = {len(MISMATCH_SEEDS)}")
        print(f"mismatch_seeds_unsettled = {unsettled}")

    # One long run from power-up
    if name in STARTUP_CORNERS:
        settled, startup_cpu = startup(env, folder / "startup")
        cpu += startup_cpu
        log(f"start-up run {STARTUP_STOP * 1e9:.0f} ns in {startup_cpu:.0f} CPU s")
        print(f"startup_ns = {settled * 1e9:.2f}")
    else:
        log(f"start-up run skipped at {name}, it runs at {', '.join(STARTUP_CORNERS)}")
    log(f"{cpu:.0f} CPU s in all")
    return 0


def main():
    try:
        return run_bench()
    except (ReceiverError, spice.SpiceError, measure.MeasureError) as exc:
        print(f"FAIL {exc}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
