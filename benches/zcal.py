"""Calibration replicas, comparator offsets and the calibration sequence"""

import math
import pathlib
import re
import sys
import threading

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import group  # noqa: E402
import spice  # noqa: E402

CODES = 64
MID_CODE = 32
DECISIONS = 64
LEGS = 4
SIGMA_V = 0.015
STATIC_OHM = 1000

# Replica sweep, one code every HOLD_S as in the leg bench, sampled at the end of each
# code and again SETTLE_S earlier
HOLD_S = 200e-12
EDGE_S = 5e-12
SETTLE_S = 40e-12
SETTLE_LIMIT = 1e-3

# Each branch of a leg runs from its rail through its own switch and resistor to the pad,
# and the sweep holds the rails and the replica node, so the current at any code is the
# current at code 0 plus the change that each of its set bits makes alone. The sweep holds
# code 0 and each single bit, and then check codes with several bits set, whose currents
# must match that sum within ADDITIVE_LIMIT. No code came more than 0.01% from the sum, in
# full 64-code sweeps at every corner and for two mismatch seeds.
BASIS_CODES = (0, 1, 2, 4, 8, 16, 32)
CHECK_CODES = (14, 21, 31, 42, 47, 63)
SWEEP_CODES = BASIS_CODES + CHECK_CODES
ADDITIVE_LIMIT = 5e-4

# Comparator clock at 250 MHz, first rising edge at FIRST_EDGE_S
PERIOD_S = 4e-9
FIRST_EDGE_S = 1e-9
CLOCK_EDGE_S = 20e-12
CLOCK_SOURCE_OHM = 100
INPUT_SOURCE_OHM = 2000

# Trip search. After each decision a bench integrator moves inp by a step that halves
# every cycle, in the reset half of the period so the next decision sees a settled input.
SEARCH_DECISIONS = 10
SEARCH_STEP_V = 24e-3
WINDOW_START_S = 2.2e-9
WINDOW_S = 1e-9
WINDOW_EDGE_S = 10e-12
ACCUMULATOR_F = 1e-12
SAMPLE_AFTER_S = 1.99e-9
DITHER_AT_S = 2.5e-9
RAIL_SHARE = 0.1

# DAC sweep with the clock held low
DAC_HOLD_S = 2.5e-9
DAC_SETTLE_S = 0.5e-9
DAC_SETTLE_V = 20e-6

# Largest time step of each try of the DAC sweep, and the operating-point start of each try
# of the replica sweep, in order. The held DAC is static between code steps, and 100 ps gave
# the levels of 20 ps within a microvolt.
DAC_MAX_STEPS_S = (100e-12, 20e-12, 5e-12)
REPLICA_STARTS = ("source stepping", "gmin stepping")
REPLICA_OPTIONS = {"source stepping": "noopiter gminsteps=0", "gmin stepping": "noopiter"}

# Offset searches reach 96 mV of offset either way of the DAC level, beyond the 63 mV that the
# trim can cancel, and end within 0.19 mV. Without mismatch the trip point lies within a few
# microvolts of the DAC level, so a search started there decided its first step on noise and
# ended a final step to either side. Each search therefore starts one final step above the
# DAC level, where every decision of an unmatched comparator has a final step of margin.
OFFSET_CODES = (16, 47)
OFFSET_DECISIONS = 9
OFFSET_REACH_V = 96e-3
OFFSET_STEP_V = OFFSET_REACH_V / (2 - 2 ** (2 - OFFSET_DECISIONS))

# Paced offset searches. A trip point moved by about 0.025 mV for each picosecond of maximum
# step, all of it within the first 100 ps after a rising clock edge, where the latch decides,
# and ngspice holds one maximum step for a whole run. A bench source therefore forces time
# points at the spacings below after each rising and each falling edge, as (from, to,
# spacing), and the step may grow to PACED_MAX_STEP_S elsewhere. Coarse steps through a slow
# decision or just after a falling edge stopped trials on a vanishing time step, hence the
# later spans. A paced run that fails runs again unpaced.
PACES = (((0.0, 100e-12, 2e-12), (100e-12, 300e-12, 20e-12)), ((0.0, 50e-12, 5e-12),))
PACED_MAX_STEP_S = 50e-12

# A timed search takes a latch as decided when its outputs stand this share of the supply apart
DECIDED_SHARE = 0.9
TIME_POINTS = "timepoints.txt"


class ZcalError(RuntimeError):
    pass


class OutOfReach(ZcalError):
    pass


def log(message):
    print(f"zcal: {message}", flush=True)


def finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ZcalError(f"{what} is not a number: {value!r}")
    if not math.isfinite(value):
        raise ZcalError(f"{what} is not finite: {value!r}")
    return float(value)


def number(token, what):
    try:
        value = float(token)
    except (TypeError, ValueError) as exc:
        raise ZcalError(f"garbled {what}: {token!r}") from exc
    return finite(value, what)


# Cell copies

def subcircuits(text):
    """Lines of every subcircuit in a netlist, continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif line.strip():
            joined.append(line)
    found, name = {}, None
    for line in joined:
        words = line.split()
        if words[0].lower() == ".subckt":
            name = words[1]
            found[name] = [line]
        elif words[0].lower() == ".ends":
            if name is None:
                raise ZcalError(".ends without .subckt in the netlist")
            found[name].append(line)
            name = None
        elif name is not None:
            found[name].append(line)
    return found


def device_count(lines):
    return sum(1 for line in lines if line.split() and line.split()[0][0].upper() == "N")


def draw(mismatch, copy, stream, count):
    """delvtrand values of one cell copy, from a seed or from a dict of lists by copy name."""
    if mismatch is None:
        return None
    if isinstance(mismatch, bool):
        raise ZcalError(f"mismatch must be a seed or a dict, not {mismatch!r}")
    if isinstance(mismatch, int):
        generator = np.random.default_rng([mismatch, stream])
        return [float(value) for value in generator.normal(0.0, SIGMA_V, count)]
    if isinstance(mismatch, dict):
        if copy not in mismatch:
            raise ZcalError(f"no delvtrand values for {copy}")
        values = [finite(value, f"delvtrand of {copy}") for value in mismatch[copy]]
        if len(values) != count:
            raise ZcalError(f"{copy} needs {count} delvtrand values, got {len(values)}")
        if max(abs(value) for value in values) > 0.2:
            raise ZcalError(f"delvtrand of {copy} beyond 200 mV, which is not a threshold offset")
        return values
    raise ZcalError(f"mismatch must be a seed or a dict, not {mismatch!r}")


def mismatched_copy(lines, name, values):
    """Copy of a subcircuit named name with the given delvtrand on its FinFETs in order."""
    if len(values) != device_count(lines):
        raise ZcalError(f"{len(values)} delvtrand values for {device_count(lines)} devices")
    out, index = [], 0
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            out.append(" ".join([".subckt", name] + words[2:]))
        elif words[0].lower() == ".ends":
            out.append(f".ends {name}")
        elif words[0][0].upper() == "N":
            body, mark, comment = line.partition(";")
            if re.search(r"(?i)\bdelvtrand\s*=", body):
                raise ZcalError(f"{words[0]} already sets delvtrand")
            out.append(f"{body.rstrip()} delvtrand={values[index]:.6f}"
                       + (f" ;{comment}" if mark else ""))
            index += 1
        else:
            out.append(line)
    return out


def cell_lines(env, name):
    cells = subcircuits(pathlib.Path(env["netlist"]).read_text())
    if name not in cells:
        raise ZcalError(f"the netlist holds no subcircuit {name}")
    return cells[name]


def preamble(env, title):
    return [title, f".include {env['header']}", f".include {env['netlist']}"]


FINISH = ["let last_time = time[length(time) - 1]", "echo finish $&last_time"]


def end_reached(output, stop):
    for line in output.splitlines():
        words = line.split()
        if words[:1] == ["finish"]:
            if len(words) != 2:
                raise ZcalError(f"garbled finish line: {line!r}")
            if number(words[1], "last time point") < stop * (1 - 1e-6):
                raise ZcalError(f"transient stopped at {float(words[1]) * 1e9:.3f} ns "
                                f"of {stop * 1e9:.3f} ns")
            return
    raise ZcalError("no finish line, so the transient did not end")


# CPU seconds of every try that each thread ran, for a caller that totals a seed's runs
CHARGED = threading.local()


def charged_cpu():
    """CPU seconds of the tries that this thread has run so far."""
    return getattr(CHARGED, "cpu", 0.0)


def run_tries(folder, name, tries, log=log):
    """Run the decks of tries, (label, deck) pairs, in order until one runs clean.

    A try that fails is logged and the next one runs. Every try simulates the same circuit,
    so a later try changes only how the simulator gets there. The last failure is raised.
    Returns the output, the CPU seconds of every try and the label of the clean one.
    """
    cpu_total = 0.0
    for index, (label, deck) in enumerate(tries):
        try:
            output, cpu = spice.run(folder, name, deck, log)
        except spice.FailedRun as failure:
            cpu_total += failure.cpu
            CHARGED.cpu = charged_cpu() + failure.cpu
            if index == len(tries) - 1:
                raise
            log(f"{name} with {label} did not run clean ({failure}), "
                f"running it again with {tries[index + 1][0]}")
            continue
        CHARGED.cpu = charged_cpu() + cpu
        return output, cpu_total + cpu, label
    raise ZcalError(f"no deck to run for {name}")


# Replica tables

def code_levels(code, vdd):
    return [vdd if code >> bit & 1 else 0.0 for bit in range(6)]


def code_wave(bit, vdd, hold, codes=range(CODES)):
    """PWL for one trim bit holding each of codes in turn, one code every hold."""
    points = [(0.0, code_levels(codes[0], vdd)[bit])]
    for index in range(1, len(codes)):
        before = code_levels(codes[index - 1], vdd)[bit]
        after = code_levels(codes[index], vdd)[bit]
        if before != after:
            points += [(index * hold, before), (index * hold + EDGE_S, after)]
    return "pwl(" + " ".join(f"{time:.6g} {level:.6g}" for time, level in points) + ")"


REPLICAS = (("up", "high"), ("down", "0"))
MISMATCH_REPLICAS = (("up", "high"), ("up_internal", "high"), ("down", "0"))


def replica_deck(env, mismatch=None, start=REPLICA_STARTS[0]):
    """Whole replicas held at vref while their trims step through every code."""
    if start not in REPLICA_OPTIONS:
        raise ZcalError(f"no operating-point start named {start!r}")
    vdd = env["vdd"]
    lines = preamble(env, "* Replica resistance against trim code")
    replicas = REPLICAS if mismatch is None else MISMATCH_REPLICAS
    instances = []
    if mismatch is None:
        lines.append(group.grouped_leg("sst_leg_replica"))
        for name, data in replicas:
            instances.append((name, data, "sst_leg_replica legs=4"))
    else:
        leg = cell_lines(env, "sst_leg")
        for index, (name, data) in enumerate(replicas):
            for unit in range(LEGS):
                copy = f"sst_leg_{name}{unit}"
                values = draw(mismatch, copy, 1 + LEGS * index + unit, device_count(leg))
                lines += mismatched_copy(leg, copy, values)
                instances.append((name, data, copy))

    # Supplies and stepped trims, driven straight from their sources because a series
    # resistor on each trim pin lost the operating point at -40 C
    lines += ["vsupply rail 0 {vdd}", "vhigh high 0 {vdd}"]
    pins = " ".join(f"trim{bit}" for _ in ("p", "n") for bit in range(6))
    for bit in range(6):
        lines.append(f"vtrim{bit} trim{bit} 0 {code_wave(bit, vdd, HOLD_S, SWEEP_CODES)}")

    # Legs from the rails to each replica node, held at vref
    for index, (name, data, cell) in enumerate(instances):
        lines.append(f"x{name}{index} {data} 0 0 high 0 0 {pins} node_{name} rail 0 {cell}")
    for name, _ in replicas:
        lines.append(f"vnode_{name} node_{name} 0 {{vdd/2}}")

    # Shunt every node, so the operating point converges at -40 C (1e10 ohm, as in the leg
    # bench, lost it at ff_cold with four legs grouped), and integrate by gear, because
    # trapezoidal ringing moves the sampled currents. Source stepping comes first, because
    # gmin stepping raised a singular-matrix warning on a switch's internal node for one seed.
    stop = len(SWEEP_CODES) * HOLD_S
    lines += [f".options {REPLICA_OPTIONS[start]} rshunt=1e9 method=gear", ".control",
              f"tran 1p {stop:.6g} 0 20p"]
    lines += FINISH
    for index, code in enumerate(SWEEP_CODES):
        end = (index + 1) * HOLD_S - 1e-12
        for name, data in replicas:
            sign = "" if data == "high" else "-"
            for label, time in (("late", end), ("early", end - SETTLE_S)):
                lines += [f"let {label} = 0",
                          f"meas tran {label} find i(vnode_{name}) at={time:.6g}",
                          f"let {label} = {sign}{label}"]
            lines.append(f"echo row {code} {name} $&late $&early")
    lines += [".endc", ".end", ""]
    return "\n".join(lines), stop, [name for name, _ in replicas]


def parse_replicas(output, names, stop, codes=SWEEP_CODES):
    """Replica current in amperes at each swept code, by replica, from the echoed rows."""
    end_reached(output, stop)
    currents = {name: {} for name in names}
    for line in output.splitlines():
        words = line.split()
        if words[:1] != ["row"]:
            continue
        if len(words) != 5 or words[2] not in currents:
            raise ZcalError(f"garbled replica row: {line!r}")
        code = int(number(words[1], "code"))
        if code not in codes:
            raise ZcalError(f"code not swept: {line!r}")
        late = number(words[3], "current")
        early = number(words[4], "current")
        if late <= 0:
            raise ZcalError(f"replica {words[2]} does not conduct at code {code}: {line!r}")
        if abs(early - late) > SETTLE_LIMIT * late:
            raise ZcalError(f"replica {words[2]} current not settled at code {code}: {line!r}")
        currents[words[2]][code] = late
    for name, measured in currents.items():
        missing = [code for code in codes if code not in measured]
        if missing:
            raise ZcalError(f"no {name} result for codes {missing[:8]}")
    return currents


def added_tables(currents, vdd):
    """Resistance in ohm against code of each replica, from its currents at the swept codes.

    Each code takes the current at code 0 plus the change of each of its set bits. Returns
    the tables and the largest share by which a check code's current differs from its sum.
    Fails when that share passes ADDITIVE_LIMIT, since the branches then do not add.
    """
    vdd = finite(vdd, "vdd")
    tables, largest = {}, 0.0
    for name, measured in currents.items():
        missing = [code for code in BASIS_CODES + CHECK_CODES if code not in measured]
        if missing:
            raise ZcalError(f"no {name} current at codes {missing[:8]}")
        steps = [measured[1 << bit] - measured[0] for bit in range(6)]
        added = [measured[0] + sum(step for bit, step in enumerate(steps) if code >> bit & 1)
                 for code in range(CODES)]
        for code in CHECK_CODES:
            share = abs(added[code] - measured[code]) / measured[code]
            largest = max(largest, share)
            if share > ADDITIVE_LIMIT:
                raise ZcalError(f"replica {name} draws {measured[code]:.6e} A at code {code}, "
                                f"{100 * share:.3f}% from the {added[code]:.6e} A that its bits "
                                "add to, so its branches do not add")
        if min(added) <= 0:
            raise ZcalError(f"replica {name} adds to no current at some code")
        tables[name] = [0.5 * vdd / current for current in added]
    return tables, largest


def replica_tables(env, folder, mismatch=None, log=log):
    """Resistance of a whole replica (four legs) against every code, pull-up and pull-down.

    mismatch is None, a seed, or a dict of delvtrand lists keyed sst_leg_up0..3,
    sst_leg_up_internal0..3 and sst_leg_down0..3. With mismatch the three replicas are
    drawn apart and up_internal is replica 1, the pull-up facing the pull-down.
    """
    folder = pathlib.Path(folder)
    tries = []
    for start in REPLICA_STARTS:
        deck, stop, names = replica_deck(env, mismatch, start)
        tries.append((start, deck))
    output, cpu, start = run_tries(folder, "replicas", tries, log)
    tables, largest = added_tables(parse_replicas(output, names, stop), env["vdd"])
    if "up_internal" not in tables:
        tables["up_internal"] = list(tables["up"])
    log(f"replica tables at {env['corner']}: operating point by {start}, check codes within "
        f"{100 * largest:.4f}% of the sum of their bits, {cpu:.0f} CPU s")
    return tables


# Comparator

def comparator_cell(env, mismatch, copy="zcal_cmp_copy"):
    """Cell name and extra netlist lines for the comparator under test."""
    if mismatch is None:
        return "zcal_cmp", []
    lines = cell_lines(env, "zcal_cmp")
    return copy, mismatched_copy(lines, copy, draw(mismatch, copy, 0, device_count(lines)))


def edge_time(decision):
    return FIRST_EDGE_S + decision * PERIOD_S


def static_trims(name, code):
    levels = ["high" if code >> bit & 1 else "low" for bit in range(6)]
    return [f"rtrim_{name}{bit} {level} trim_{name}{bit} {STATIC_OHM}"
            for bit, level in enumerate(levels)]


def load_lines(name):
    """Next-stage load on q, a logic input of one fin a side."""
    pins = "asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)}"
    return [f"Nload_{name}_n qload_{name} q_{name} 0 0 nmos_rvt l=20n nfin=1 {pins}",
            f"Nload_{name}_p qload_{name} q_{name} rail rail pmos_rvt l=20n nfin=1 {pins}"]


def dac_deck(env, mismatch=None, max_step=DAC_MAX_STEPS_S[0]):
    """Comparator held in reset while its trim steps through every code."""
    vdd = env["vdd"]
    cell, copy = comparator_cell(env, mismatch)
    lines = preamble(env, "* Comparator trim DAC against code") + copy

    # Hold clk and the trims straight from their sources. Through a resistor a low pin rested
    # a few hundred picovolts from ground, numerical noise carried it across zero, and the
    # gate current changing sign there stopped the transient on a time step of 1e-23 s.
    lines += ["vsupply rail 0 {vdd}", "vclock clk 0 0", "vmid mid 0 {vdd/2}",
              f"rinp mid inp {INPUT_SOURCE_OHM}", f"rinn mid inn {INPUT_SOURCE_OHM}"]
    for bit in range(6):
        lines.append(f"vtrim{bit} trim{bit} 0 {code_wave(bit, vdd, DAC_HOLD_S)}")
    trims = " ".join(f"trim{bit}" for bit in range(6))
    lines.append(f"xcmp inp inn clk {trims} q_dut rail 0 {cell}")
    lines += load_lines("dut")
    stop = CODES * DAC_HOLD_S
    lines += [".options rshunt=1e9 method=gear", ".control",
              f"tran 1p {stop:.6g} 0 {max_step * 1e12:g}p",
              "let trim_level = v(xcmp.dac) - v(xcmp.tref)"]
    lines += FINISH
    for code in range(CODES):
        end = (code + 1) * DAC_HOLD_S - 1e-12
        for label, time in (("late", end), ("early", end - DAC_SETTLE_S)):
            lines += [f"let {label} = -1",
                      f"meas tran {label} find trim_level at={time:.6g}"]
        lines.append(f"echo dac {code} $&late $&early")
    lines += [".endc", ".end", ""]
    return "\n".join(lines), stop


def parse_dac(output, stop):
    """dac minus tref in volts against code."""
    end_reached(output, stop)
    levels = [None] * CODES
    for line in output.splitlines():
        words = line.split()
        if words[:1] != ["dac"]:
            continue
        if len(words) != 4:
            raise ZcalError(f"garbled DAC row: {line!r}")
        code = int(number(words[1], "code"))
        if not 0 <= code < CODES:
            raise ZcalError(f"code out of range: {line!r}")
        late, early = number(words[2], "DAC level"), number(words[3], "DAC level")
        if abs(late) > 0.2:
            raise ZcalError(f"DAC level {late} V at code {code} is beyond the trim range")
        if abs(early - late) > DAC_SETTLE_V:
            raise ZcalError(f"DAC not settled at code {code}: {line!r}")
        levels[code] = late
    missing = [code for code, value in enumerate(levels) if value is None]
    if missing:
        raise ZcalError(f"no DAC level for codes {missing[:8]}")
    return levels


def dac_levels(env, folder, mismatch=None, log=log):
    """DAC level against code, rerun with a finer time step if a coarser one stops early."""
    tries = []
    for max_step in DAC_MAX_STEPS_S:
        deck, stop = dac_deck(env, mismatch, max_step)
        tries.append((f"a {max_step * 1e12:g} ps maximum step", deck))
    output, cpu, _ = run_tries(folder, "dac", tries, log)
    return parse_dac(output, stop), cpu


def gain_wave(count, step=SEARCH_STEP_V):
    """Integrator current for each search step, zero outside the windows."""
    points = [(0.0, 0.0)]
    for decision in range(count):
        start = edge_time(decision) + WINDOW_START_S
        amplitude = ACCUMULATOR_F * step / 2 ** decision / (WINDOW_S - WINDOW_EDGE_S)
        points += [(start, 0.0), (start + WINDOW_EDGE_S, amplitude),
                   (start + WINDOW_S - WINDOW_EDGE_S, amplitude), (start + WINDOW_S, 0.0)]
    return "pwl(" + " ".join(f"{time:.6g} {level:.6g}" for time, level in points) + ")"


def dither_wave(count, overdrives):
    """Input offsets of alternating sign after the search, one a decision."""
    points = [(0.0, 0.0)]
    level = 0.0
    for index, overdrive in enumerate(overdrives):
        change = edge_time(count + index - 1) + DITHER_AT_S
        new = overdrive if index % 2 == 0 else -overdrive
        points += [(change, level), (change + WINDOW_EDGE_S, new)]
        level = new
    return "pwl(" + " ".join(f"{time:.6g} {level:.6g}" for time, level in points) + ")"


def pace_wave(decisions, paces=PACES):
    """Level PWL with corners close together after each clock edge, as paces sets them."""
    times = set()
    for decision in range(decisions):
        for delay, spans in zip((0.0, PERIOD_S / 2), paces):
            for first, last, spacing in spans:
                start = edge_time(decision) + delay
                times.update(round(start + first + index * spacing, 15)
                             for index in range(round((last - first) / spacing) + 1))
    return spice.pwl([(0.0, 0.0)] + [(time, 0.0) for time in sorted(times)])


def search_deck(env, searches, mismatch=None, overdrives=(), count=SEARCH_DECISIONS,
                step=SEARCH_STEP_V, paced=False, paces=PACES, timed=False):
    """Trip searches of count decisions on comparators at fixed codes, each (name, code, start).

    The first search is followed by one decision for each overdrive, alternating in sign
    about the trip point it found. Unpaced, the whole run takes a 1 ps maximum step; paced,
    only the spans of paces after each clock edge do. timed adds the time from each rising
    edge until the latch outputs stand DECIDED_SHARE of the supply apart.
    """
    cell, copy = comparator_cell(env, mismatch)
    lines = preamble(env, "* Comparator trip search") + copy
    decisions = count + len(overdrives)
    settled = WINDOW_START_S + WINDOW_S + 0.1e-9
    stop = edge_time(decisions - 1) + settled + 0.1e-9
    high_time = PERIOD_S / 2 - CLOCK_EDGE_S
    lines += ["vsupply rail 0 {vdd}", "vhigh high 0 {vdd}", "vlow low 0 0",
              f"vclock clock_source 0 pulse(0 {{vdd}} {FIRST_EDGE_S:.6g} {CLOCK_EDGE_S:.6g} "
              f"{CLOCK_EDGE_S:.6g} {high_time:.6g} {PERIOD_S:.6g})",
              f"rclock clock_source clk {CLOCK_SOURCE_OHM}",
              "vmid mid 0 {vdd/2}", f"vgain gain 0 {gain_wave(count, step)}",
              f"vdither dither 0 {dither_wave(count, overdrives)}"]
    for index, (name, code, start) in enumerate(searches):
        dither = " + v(dither)" if index == 0 and overdrives else ""
        trims = " ".join(f"trim_{name}{bit}" for bit in range(6))
        lines += static_trims(name, code)
        lines += [f"rinn_{name} mid inn_{name} {INPUT_SOURCE_OHM}",
                  f"cacc_{name} acc_{name} 0 {ACCUMULATOR_F:.6g}",
                  f"bacc_{name} 0 acc_{name} i = v(gain) * ((v(q_{name}) > {{vdd/2}}) ? -1 : 1)",
                  f"einp_{name} inp_source_{name} 0 vol = 'vdd/2 + {start:.6e} + v(acc_{name}){dither}'",
                  f"rinp_{name} inp_source_{name} inp_{name} {INPUT_SOURCE_OHM}",
                  f"x{name} inp_{name} inn_{name} clk {trims} q_{name} rail 0 {cell}"]
        lines += load_lines(name)

        # Start the hold latch with q low. The operating point leaves it balanced at mid-rail,
        # and coarse steps through its resolution stopped a paced trial at ss_cold. Holding q
        # itself at 0 V instead left a singular matrix in the operating point for one seed.
        if paced:
            lines.append(f".ic v(x{name}.qb)={env['vdd']:g}")

    # Force the fine steps through the decisions alone
    max_step = 1e-12
    if paced:
        lines += [f"vpace pace 0 {pace_wave(decisions, paces)}", "rpace pace 0 1k"]
        max_step = PACED_MAX_STEP_S
    lines += [".options rshunt=1e9", ".control", f"tran 1p {stop:.6g} 0 {max_step * 1e12:g}p"]
    lines += FINISH
    for name, _, start in searches:
        for decision in range(decisions):
            lines += ["let level = -1",
                      f"meas tran level find v(q_{name}) at={edge_time(decision) + SAMPLE_AFTER_S:.6g}",
                      f"echo decision {name} {decision} $&level"]
        lines += ["let found = 1",
                  f"meas tran found find v(acc_{name}) at={edge_time(count - 1) + settled:.6g}",
                  f"echo trip {name} {start:.6e} $&found"]

        # Time each regeneration
        if timed:
            lines.append(f"let split = abs(v(x{name}.out_p) - v(x{name}.out_n))")
            for decision in range(decisions):
                lines += ["let apart = -1",
                          f"meas tran apart when split={DECIDED_SHARE * env['vdd']:.6g} rise=1 "
                          f"td={edge_time(decision):.6g}",
                          f"echo decided {name} {decision} $&apart"]

    # Keep every time point of a timed run
    if timed:
        lines.append(f"wrdata {TIME_POINTS} v(clk)")
    lines += [".endc", ".end", ""]
    return "\n".join(lines), stop


def parse_search(output, vdd, searches, overdrives, stop, count=SEARCH_DECISIONS):
    """Trip point of each search and the decisions after it, checked for sense and level."""
    end_reached(output, stop)
    decisions = count + len(overdrives)
    names = [name for name, _, _ in searches]
    levels = {name: [None] * decisions for name in names}
    trips = {}
    for line in output.splitlines():
        words = line.split()
        if words[:1] == ["decision"]:
            if len(words) != 4 or words[1] not in levels:
                raise ZcalError(f"garbled decision line: {line!r}")
            index = int(number(words[2], "decision"))
            if not 0 <= index < decisions:
                raise ZcalError(f"decision out of range: {line!r}")
            levels[words[1]][index] = number(words[3], "q level")
        elif words[:1] == ["trip"]:
            if len(words) != 4 or words[1] not in levels:
                raise ZcalError(f"garbled trip line: {line!r}")
            trips[words[1]] = number(words[2], "start") + number(words[3], "integrator")
    results = {}
    for name in names:
        if name not in trips or None in levels[name]:
            raise ZcalError(f"search {name} is missing results")
        bits = []
        for index, level in enumerate(levels[name]):
            # A check decision that leaves q between the rails counts as wrong
            if RAIL_SHARE * vdd < level < (1 - RAIL_SHARE) * vdd:
                if index < count:
                    raise ZcalError(f"search {name}: q at {level:.3f} V half a period after "
                                    f"decision {index}, not at a rail")
                bits.append(None)
            else:
                bits.append(1 if level > vdd / 2 else 0)
        searched = bits[:count]
        if len(set(searched)) < 2:
            raise OutOfReach(f"search {name} never toggled, so the trip point is out of reach")
        results[name] = {"trip_v": trips[name], "bits": bits}
    return results


def decision_times(output, searches, decisions):
    """Time from each rising clock edge until the latch has decided, by search name.

    A latch that had not decided by the end of the run takes an infinite time.
    """
    names = [name for name, _, _ in searches]
    times = {name: [None] * decisions for name in names}
    for line in output.splitlines():
        words = line.split()
        if words[:1] != ["decided"]:
            continue
        if len(words) != 4 or words[1] not in times:
            raise ZcalError(f"garbled decided line: {line!r}")
        index = int(number(words[2], "decision"))
        if not 0 <= index < decisions:
            raise ZcalError(f"decision out of range: {line!r}")
        instant = number(words[3], "decision time")
        times[words[1]][index] = instant - edge_time(index) if instant >= edge_time(index) else math.inf
    for name in names:
        if None in times[name]:
            raise ZcalError(f"search {name} is missing decision times")
    return times


def widest_step(time, decisions, span):
    """Largest time step from each rising clock edge to span after it, over every decision.

    Steps start at the first time point on or after the edge, and the last one reaches past
    the span.
    """
    time = np.asarray(time, dtype=float)
    widest = 0.0
    for decision in range(decisions):
        first, last = edge_time(decision), edge_time(decision) + span
        if time[0] > first or time[-1] < last:
            raise ZcalError(f"the run does not cover {first * 1e9:.3f} to {last * 1e9:.3f} ns")
        start = np.searchsorted(time, first, side="left")
        end = np.searchsorted(time, last, side="left")
        widest = max(widest, float(np.max(np.diff(time[start:end + 1]))))
    return widest


def resolved_overdrive(bits, overdrives, count=SEARCH_DECISIONS):
    """Smallest overdrive from which every decision follows the sign of its input."""
    checks = bits[count:]
    if len(checks) != len(overdrives):
        raise ZcalError(f"{len(checks)} decisions for {len(overdrives)} overdrives")
    right = {}
    for index, (overdrive, bit) in enumerate(zip(overdrives, checks)):
        expected = 1 if index % 2 == 0 else 0
        right[overdrive] = right.get(overdrive, True) and bit == expected
    for overdrive in sorted(right):
        if all(right[larger] for larger in right if larger >= overdrive):
            return overdrive
    return None


def search_resolution(count, step=SEARCH_STEP_V):
    """Largest distance of a search result from the trip point, the last step."""
    return step / 2 ** (count - 1)


def search_reach(count, step=SEARCH_STEP_V):
    """Furthest trip point from the start that a search can find."""
    return step * (2 - 2 ** (1 - count))


def searches(env, folder, name, plan, mismatch=None, overdrives=(), count=SEARCH_DECISIONS,
             step=SEARCH_STEP_V):
    deck, stop = search_deck(env, plan, mismatch, overdrives, count, step)
    output, cpu = spice.run(folder, name, deck)
    return parse_search(output, env["vdd"], plan, overdrives, stop, count), cpu


def offsets_from(levels, trips):
    """Offset against code from the DAC levels and two or more measured trip points.

    The trip point is linear in the DAC level, with the gain and intercept fitted to the
    measured codes. The offset is the trip point negated, so v - vref + offset > 0 gives q = 1.
    """
    if len(levels) != CODES:
        raise ZcalError(f"{len(levels)} DAC levels, not {CODES}")
    for code, level in enumerate(levels):
        finite(level, f"DAC level at code {code}")
    if len(trips) < 2:
        raise ZcalError("need the trip point at two codes at least")
    codes = sorted(trips)
    x = np.array([levels[code] for code in codes])
    y = np.array([finite(trips[code], f"trip point at code {code}") for code in codes])
    if np.ptp(x) < 1e-3:
        raise ZcalError("the measured codes are too close to fit a gain")
    gain, intercept = np.polyfit(x, y, 1)
    if gain <= 0:
        raise ZcalError(f"trip point moves {gain:.3f} V a volt of DAC, so the trim works "
                        "the wrong way")
    offsets = [float(-(intercept + gain * level)) for level in levels]
    return offsets, float(gain)


def check_span(offsets):
    """Fail unless the offset changes sign between the end codes, where calibration times out."""
    low, high = offsets[0], offsets[-1]
    if not low < 0 < high:
        raise ZcalError(f"the trim spans {1e3 * low:+.1f} to {1e3 * high:+.1f} mV of offset, "
                        "so it cannot cancel the comparator's own offset")


def comparator_offsets(env, folder, mismatch=None, log=log):
    """Input-referred offset in volts against cmp_trim code (v - vref + offset > 0 gives 1).

    The DAC level at every code comes from a sweep with the clock held low, and the trip
    point at codes 16 and 47 from one paced clocked transient at 250 MHz, and the two give
    a straight line in the DAC level. mismatch is None, a seed, or a dict holding a
    delvtrand list under zcal_cmp_copy.
    """
    folder = pathlib.Path(folder)
    levels, dac_cpu = dac_levels(env, folder, mismatch, log)

    # Search wide from a final step above each DAC level, paced first and at 1 ps if that fails
    start = search_resolution(OFFSET_DECISIONS, OFFSET_STEP_V)
    plan = [(f"code{code}", code, levels[code] + start) for code in OFFSET_CODES]
    tries = []
    for label, paced in (("paced steps", True), ("a 1 ps step", False)):
        deck, stop = search_deck(env, plan, mismatch, (), OFFSET_DECISIONS, OFFSET_STEP_V, paced)
        tries.append((label, deck))
    output, search_cpu, label = run_tries(folder, "search", tries, log)
    try:
        found = parse_search(output, env["vdd"], plan, (), stop, OFFSET_DECISIONS)
    except OutOfReach as failure:
        raise ZcalError(f"{failure}, {1e3 * OFFSET_REACH_V:.0f} mV of offset or more, beyond "
                        "what the trim can cancel") from failure
    trips = {code: found[f"code{code}"]["trip_v"] for code in OFFSET_CODES}
    offsets, gain = offsets_from(levels, trips)
    check_span(offsets)
    log(f"comparator offsets at {env['corner']}: gain {gain:.4f}, offset at code {MID_CODE} "
        f"{offsets[MID_CODE] * 1e3:.3f} mV, search with {label}, CPU {dac_cpu:.1f} s for the "
        f"DAC and {search_cpu:.1f} s for the search")
    return offsets


# Calibration sequence

def check_table(table, what, low, high):
    if not isinstance(table, (list, tuple)) or len(table) != CODES:
        raise ZcalError(f"{what} must hold {CODES} values")
    values = [finite(value, f"{what} at code {code}") for code, value in enumerate(table)]
    for code, value in enumerate(values):
        if not low < value < high:
            raise ZcalError(f"{what} at code {code} is {value!r}, outside {low} to {high}")
    return values


def search_step(decide, lower_when):
    """Tracking search from mid-code as zcal_fsm runs it.

    decide(code) gives the comparator output. The code moves down when the output equals
    lower_when and up otherwise. The step settles on the second toggle, keeping the code it
    was decided at, and times out when the next code reaches 0 or 63 or the decisions run out.
    """
    code, last, toggles = MID_CODE, None, 0
    for decision in range(1, DECISIONS + 1):
        output = decide(code)
        if last is not None and output != last:
            toggles += 1
            if toggles == 2:
                return {"code": code, "decisions": decision, "timeout": 0}
        last = output
        code = code - 1 if output == lower_when else code + 1
        if code in (0, CODES - 1) or decision >= DECISIONS:
            return {"code": code, "decisions": decision, "timeout": 1}
    raise AssertionError("unreachable")


def calibrate(tables, offsets, vdd, rref_ohm):
    """Codes and flags of the three calibration steps, stepped against the tables.

    tables holds "up" and "down" (and "up_internal" for replica 1 where it differs), each the
    resistance of a whole replica in ohm against code; offsets is the comparator offset in
    volts against cmp_trim code. Returns cmp_trim, trim_p, trim_n, timeout, the step that
    timed out (or None), the decisions and each step's details.
    """
    vdd = finite(vdd, "vdd")
    rref_ohm = finite(rref_ohm, "reference resistance")
    if not 0.5 < vdd < 1.0 or rref_ohm <= 0:
        raise ZcalError(f"vdd {vdd} V or reference {rref_ohm} ohm out of range")
    if not isinstance(tables, dict):
        raise ZcalError("tables must be a dict")
    for key in ("up", "down"):
        if key not in tables:
            raise ZcalError(f"tables hold no {key} table")
    up = check_table(tables["up"], "pull-up table", 1.0, 1e6)
    internal = check_table(tables.get("up_internal", up), "internal pull-up table", 1.0, 1e6)
    down = check_table(tables["down"], "pull-down table", 1.0, 1e6)
    offset = check_table(offsets, "comparator offsets", -0.35, 0.35)
    vref = vdd / 2

    codes = {"cmp_trim": MID_CODE, "trim_p": MID_CODE, "trim_n": MID_CODE}
    result = {"timeout": 0, "timeout_step": None, "decisions": 0, "steps": {}}

    def offset_decision(code):
        return offset[code] > 0

    def pullup_decision(code):
        zq = vdd * rref_ohm / (rref_ohm + up[code])
        return zq - vref + offset[codes["cmp_trim"]] > 0

    def pulldown_decision(code):
        node = vdd * down[code] / (internal[codes["trim_p"]] + down[code])
        return node - vref + offset[codes["cmp_trim"]] > 0

    # Step offset, pull-up and pull-down in turn, stopping at a time-out
    steps = [("offset", "cmp_trim", 1, offset_decision), ("pullup", "trim_p", 1, pullup_decision),
             ("pulldown", "trim_n", 0, pulldown_decision)]
    for name, key, lower_when, decide in steps:
        step = search_step(lambda code: int(decide(code)), lower_when)
        codes[key] = step["code"]
        result["steps"][name] = step
        result["decisions"] += step["decisions"]
        if step["timeout"]:
            result["timeout"] = 1
            result["timeout_step"] = name
            break
    result.update(codes)
    result["converged"] = 1 - result["timeout"]
    return result
