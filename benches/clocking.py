"""Clock interface at the IP's pins and its rank-boundary bench"""

import pathlib
import resource
import sys

import numpy as np

# Host clocks. ckp and ckn are sinusoids in antiphase, each from its own 50 ohm source.
# ck4g and ck2g are CMOS square waves through 100 ohm with 15 ps edges (0 to 100%).
CK8_PERIOD = 125e-12
CK4_PERIOD = 250e-12
CK2_PERIOD = 500e-12
CK8_COMMON = 0.45
CK8_AMPLITUDE = 0.15
CK8_SOURCE_OHM = 50
CMOS_SOURCE_OHM = 100
CMOS_EDGE = 15e-12

# Phase relation, every time taken from a rising crossing of ckp - ckn. ck4g and ck2g rise
# at their offsets (50% crossings at the pins) and the byte pins change at BYTE_OFFSET after
# each rising ck2g crossing. The delays of ckrx, ckbuf and their wires are inside the IP,
# so these values hold at every corner.
CK4G_OFFSET = 49e-12
CK2G_OFFSET = 132e-12
BYTE_OFFSET = 265e-12

# ck4g, ck2g and the bytes come from one divider, so they move together against ckp - ckn
# by up to this much either way.
TOLERANCE = 10e-12
TOLERANCE_ENDS = (-TOLERANCE, 0.0, TOLERANCE)


def rising_edges(shift=0.0):
    """First rising crossing of each host clock and the first byte change after time zero."""
    ck4 = (CK4G_OFFSET + shift) % CK4_PERIOD
    ck2 = (CK2G_OFFSET + shift) % CK2_PERIOD
    byte = (CK2G_OFFSET + BYTE_OFFSET + shift) % CK2_PERIOD
    return {"ck8": 0.0, "ck4": ck4, "ck2": ck2, "byte": byte}


# Rank-boundary bench. Each run drives the host pins and starts the clock receiver from the
# voltages that the bench's own ckrx.settle found at the corner.
RANK_STOP = 2.4e-9

# The rank runs take steps of up to 6 ps, which delay ck8 by up to 0.9 ps and the data into the
# ffe_mux by 0.4 ps against 1 ps steps, a fifth of the 4.9 ps search step at 8 GHz. At every
# corner each run of the search passed or failed as with 2 ps steps, for half the CPU time.
RANK_MAX_STEP = 6e-12
RANK_FROM = 0.3e-9
RANK_BYTES = 7
SEARCH_STEPS = 4
SEARCH_LIMIT = 0.625
BOUNDARIES = ("2g", "4g", "8g")
BOUNDARY_PERIODS = (CK2_PERIOD, CK4_PERIOD, CK8_PERIOD)
END_NAMES = {-TOLERANCE: "early", 0.0: "nominal", TOLERANCE: "late"}
IREF = 20e-6
IREF_SHUNT_OHM = 1e6

# Sampling points after the clock pin crossing that starts each output slot
FIRST_RANK_SAMPLE = 145e-12
SECOND_RANK_SAMPLE = 80e-12
LATCH_SAMPLE = 40e-12

# A rank output changes about this long after its clock pin, so a capture is mapped to the
# upstream slot that starts there
DATA_DELAY = 25e-12

# ser2 inputs (d0, d1) of the first rank, as wired in the serializer
FIRST_RANK = {"r1a": (0, 4), "r1b": (2, 6), "r1c": (1, 5), "r1d": (3, 7)}
SECOND_RANK = {"ev": ("r1a", "r1b"), "od": ("r1c", "r1d")}
LATCHES = {"ev": ("e1", "e2"), "od": ("o1", "o2")}
RANK_WAVES = (["ck2", "ck4", "ck8"] + list(FIRST_RANK) + list(SECOND_RANK)
              + [name for pair in LATCHES.values() for name in pair])
RANK_NETS = {"r1a": "xser.r1a", "r1b": "xser.r1b", "r1c": "xser.r1c", "r1d": "xser.r1d",
             "e1": "xffe.e1", "e2": "xffe.e2", "o1": "xffe.o1", "o2": "xffe.o2"}


def pulse(period, rise_at, vdd):
    """CMOS host clock whose 50% rising crossing falls at rise_at (mod period)."""
    delay = (rise_at - CMOS_EDGE / 2) % period
    width = period / 2 - CMOS_EDGE
    return (f"PULSE(0 {vdd:.4g} {delay * 1e12:.4f}p {CMOS_EDGE * 1e12:g}p {CMOS_EDGE * 1e12:g}p "
            f"{width * 1e12:.4f}p {period * 1e12:.4f}p)")


def byte_changes(shift, count):
    """Times at which the byte pins change, the first one within the first byte period."""
    first = (CK2G_OFFSET + BYTE_OFFSET + shift) % CK2_PERIOD
    return [first + index * CK2_PERIOD for index in range(count)]


def byte_wave(bits, changes, vdd):
    """PWL of one byte pin holding bits[0] until changes[0], bits[n] after changes[n - 1]."""
    points = [(0.0, bits[0])]
    for index, change in enumerate(changes[:len(bits) - 1]):
        if bits[index + 1] != bits[index]:
            points += [(change - CMOS_EDGE / 2, bits[index]), (change + CMOS_EDGE / 2, bits[index + 1])]
    words = [f"{instant * 1e12:.4f}p {vdd * level:.4g}" for instant, level in points]
    return "PWL(" + " ".join(words) + ")"


def prbs7_bytes(count):
    """PRBS7 bytes, bit 0 first."""
    state, bits = 0x7F, []
    for _ in range(8 * count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return [bits[8 * index:8 * index + 8] for index in range(count)]


def rank_deck(env, name, receiver_ic, host_shift, shifts, data, stop=RANK_STOP,
              waves=RANK_WAVES, split_supplies=False, max_step=1e-12):
    """Serializer and ffe_mux clocked through ckbuf and ckrx from the host pins.

    With split supplies the serializer and its clock buffers run from vser, the ffe_mux from
    vffe and the receiver, which drives the ffe_mux clock pins, from vrx, so that energy can be
    split.
    """
    shift_byte, shift_ck2, shift_ck4 = shifts
    vdd = env["vdd"]
    root = pathlib.Path(__file__).resolve().parent.parent
    lines = [f"* {name}", f".include {env['header']}", f".include {env['netlist']}",
             f".include {root / 'circuits' / 'serializer.sp'}",
             f".include {root / 'circuits' / 'ffe_mux.sp'}", "",
             "Vdd vdd 0 {vdd}", "Vss vss 0 0"]
    supply = {"ser": "vdd", "ffe": "vdd", "rx": "vdd"}
    if split_supplies:
        supply = {"ser": "vser", "ffe": "vffe", "rx": "vrx"}
        lines += ["Vser vser 0 {vdd}", "Vffe vffe 0 {vdd}", "Vrx vrx 0 {vdd}"]

    # Host clocks, ckp - ckn rising at time zero
    for pin, phase in (("ckp", 0), ("ckn", 180)):
        lines.append(f"V{pin} {pin}s 0 SIN({CK8_COMMON} {CK8_AMPLITUDE} {1 / CK8_PERIOD:.6g} 0 0 {phase})")
        lines.append(f"R{pin} {pin}s {pin} {CK8_SOURCE_OHM}")
    ck4_at = CK4G_OFFSET + host_shift + shift_ck4
    ck2_at = CK2G_OFFSET + host_shift + shift_ck4 + shift_ck2
    lines.append(f"Vck4 ck4s 0 {pulse(CK4_PERIOD, ck4_at, vdd)}")
    lines.append(f"Rck4 ck4s ck4g {CMOS_SOURCE_OHM}")
    lines.append(f"Vck2 ck2s 0 {pulse(CK2_PERIOD, ck2_at, vdd)}")
    lines.append(f"Rck2 ck2s ck2g {CMOS_SOURCE_OHM}")
    lines.append(f"Iref 0 iref {IREF:g}")
    lines.append(f"Rref iref 0 {IREF_SHUNT_OHM:g}")

    # Byte pins
    changes = byte_changes(host_shift + shift_ck4 + shift_ck2 + shift_byte, len(data))
    for bit in range(8):
        levels = [byte[bit] for byte in data]
        lines.append(f"Vb{bit} b{bit}s 0 {byte_wave(levels, changes, vdd)}")
        lines.append(f"Rb{bit} b{bit}s b{bit} {CMOS_SOURCE_OHM}")

    # Clock paths and data path as in the lane, the tap buffers as the ffe_mux load
    lines += [f"Xck2buf ck2g ck2 ck2b {supply['ser']} vss ckbuf",
              f"Xck4buf ck4g ck4 ck4b {supply['ser']} vss ckbuf",
              f"Xckrx ckp ckn iref ck8 ck8b {supply['rx']} vss ckrx",
              f"Xser b0 b1 b2 b3 b4 b5 b6 b7 ck2 ck2b ck4 ck4b ev od {supply['ser']} vss serializer",
              f"Xffe ev od ck8 ck8b pre preb main mainb post postb {supply['ffe']} vss ffe_mux"]
    for stream in ("pre", "preb", "main", "mainb", "post", "postb"):
        lines.append(f"Xtap_{stream} {stream} leg_{stream} vdd vss tap_buf")
    for net in ("ck2", "ck2b", "ck4", "ck4b", "ck8", "ck8b", "ev", "od",
                "pre", "preb", "main", "mainb", "post", "postb"):
        lines.append(f"Cw_{net} {net} vss {{0.15f*wire_scale}}")

    # Start from zero with the receiver at its settled voltages, as the lane does, because the
    # operating point of the latches with the receiver held fails in gmin and source stepping
    lines.append(".ic " + " ".join(f"v(xckrx.{node})={volts:.6g}" for node, volts in receiver_ic.items()))
    lines.append(f".ic v(ckp)={CK8_COMMON:g} v(ckn)={CK8_COMMON:g}")
    lines.append(".options klu rshunt=1e9")
    lines.append(f".tran 1p {stop * 1e12:.1f}p 0 {max_step * 1e12:g}p uic")
    lines.append(".control")
    lines.append("run")
    for wave in waves:
        if wave.startswith("i_"):
            lines.append(f"let {wave} = -i(v{wave[2:]})")
        else:
            lines.append(f"let {wave} = v({RANK_NETS.get(wave, wave)})")
    lines.append(f"wrdata {name}.txt {' '.join(waves)}")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


class RankError(RuntimeError):
    pass


def clock_crossings(time, wave, level, start):
    """50% crossings of a clock pin from start on, checked to alternate at half periods."""
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index] - level, wave[index + 1] - level
    instants = t0 + (t1 - t0) * v0 / (v0 - v1)
    rising = above[index + 1]
    keep = instants >= start
    return instants[keep], rising[keep]


def check_clock(name, instants, rising, period, stop):
    """Raise unless the crossings alternate at half periods up to the end of the run."""
    if len(instants) < 4:
        raise RankError(f"{name} toggles {len(instants)} times")
    gaps = np.diff(instants)
    if (np.any(rising[1:] == rising[:-1]) or np.any(np.abs(gaps - period / 2) > 0.25 * period)
            or stop - instants[-1] > 0.75 * period):
        raise RankError(f"{name} is irregular at its pin")


def slot_index(boundaries, instant):
    """Index of the slot [boundaries[j], boundaries[j + 1]) that holds instant, or None."""
    position = int(np.searchsorted(boundaries, instant, side="right")) - 1
    if position < 0 or position >= len(boundaries) - 1:
        return None
    return position


def rank_errors(time, columns, vdd, data, host_shift, shifts):
    """Mismatches and checks at each boundary, each rank judged against what reached it.

    Each downstream capture is mapped to its upstream slot with that boundary's own search
    shift taken out, so a shift that moves a capture into the wrong slot counts as a failure.
    """
    shift_byte, shift_ck2, shift_ck4 = shifts
    level = vdd / 2
    stop = time[-1]
    edges = {}
    for clock, period in (("ck2", CK2_PERIOD), ("ck4", CK4_PERIOD), ("ck8", CK8_PERIOD)):
        instants, rising = clock_crossings(time, columns[clock], level, RANK_FROM)
        check_clock(clock, instants, rising, period, stop)
        edges[clock] = (instants, rising)

    def bit(net, instant):
        return int(np.interp(instant, time, columns[net]) > level)

    errors, checked = [0, 0, 0], [0, 0, 0]

    # Byte pins into the first rank, captured at each ck2 rise
    changes = np.array(byte_changes(host_shift + shift_ck4 + shift_ck2, len(data)))
    ck2_times, ck2_rising = edges["ck2"]
    for index in range(len(ck2_times) - 2):
        if not ck2_rising[index] or ck2_times[index + 2] + FIRST_RANK_SAMPLE > stop:
            continue
        byte = int(np.searchsorted(changes, ck2_times[index], side="right"))
        if byte >= len(data):
            continue
        for net, (first, second) in FIRST_RANK.items():
            for slot, source in ((index + 1, first), (index + 2, second)):
                checked[0] += 1
                errors[0] += bit(net, ck2_times[slot] + FIRST_RANK_SAMPLE) != data[byte][source]

    # First rank into the second, captured at each ck4 rise
    first_slots = ck2_times - shift_ck2 + DATA_DELAY
    ck4_times, ck4_rising = edges["ck4"]
    for index in range(len(ck4_times) - 2):
        if not ck4_rising[index] or ck4_times[index + 2] + SECOND_RANK_SAMPLE > stop:
            continue
        slot = slot_index(first_slots, ck4_times[index])
        if slot is None or ck2_times[slot] < RANK_FROM + CK2_PERIOD / 2:
            continue
        for net, (first, second) in SECOND_RANK.items():
            for out_slot, source in ((index + 1, first), (index + 2, second)):
                checked[1] += 1
                errors[1] += (bit(net, ck4_times[out_slot] + SECOND_RANK_SAMPLE)
                              != bit(source, ck2_times[slot] + FIRST_RANK_SAMPLE))

    # Second rank into the ffe_mux latches, the first closing at each ck8 fall
    second_slots = ck4_times - host_shift - shift_ck4 + DATA_DELAY
    ck8_times, ck8_rising = edges["ck8"]
    for index in range(len(ck8_times) - 1):
        if ck8_rising[index] or ck8_times[index + 1] + LATCH_SAMPLE > stop:
            continue
        slot = slot_index(second_slots, ck8_times[index])
        if slot is None or ck4_times[slot] < RANK_FROM + CK2_PERIOD:
            continue
        for stream, (first, second) in LATCHES.items():
            held = bit(first, ck8_times[index] + LATCH_SAMPLE)
            checked[2] += 2
            errors[2] += held != bit(stream, ck4_times[slot] + SECOND_RANK_SAMPLE)
            errors[2] += bit(second, ck8_times[index + 1] + LATCH_SAMPLE) != held
    return errors, checked


def log(message):
    print(f"clocking: {message}", flush=True)


def rank_run(env, folder, name, receiver_ic, host_shift, fractions, data):
    """One rank run; returns the mismatches and checks of each boundary and the CPU seconds."""
    import spice

    shifts = [fraction * period for fraction, period in zip(fractions, BOUNDARY_PERIODS)]
    text = rank_deck(env, name, receiver_ic, host_shift, shifts, data, max_step=RANK_MAX_STEP)
    output, cpu = spice.run(folder, name, text, log=log)
    time, columns = spice.waves(folder, name, RANK_WAVES, RANK_STOP)
    errors, checked = rank_errors(time, columns, env["vdd"], data, host_shift, shifts)
    if min(checked) < 16:
        raise RankError(f"{name}: only {checked} bits checked at the three boundaries")
    log(f"{name}: host {host_shift * 1e12:+.0f} ps, shifts "
        + ", ".join(f"{fraction * 100:+.1f}%" for fraction in fractions)
        + f" of the 2, 4 and 8 GHz periods, errors {errors} of {checked}, {cpu:.0f} CPU s")
    return errors, checked, cpu


def end_margins(low_setup, low_hold):
    """Setup and hold margin of each boundary at each end of the host tolerance, as fractions.

    The host pins move ck4g, ck2g and the bytes together against ckp - ckn, so only the
    8 GHz boundary sees the tolerance. A later host phase takes margin from its setup side.
    """
    margins = {}
    for end, name in END_NAMES.items():
        for index, boundary in enumerate(BOUNDARIES):
            moved = end / CK8_PERIOD if boundary == "8g" else 0.0
            margins[(boundary, name)] = (low_setup[index] - moved, low_hold[index] + moved)
    return margins


def cpu_seconds():
    """CPU seconds of this process and of every child process that it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def settled_corner():
    """Corner environment, run folder and the clock receiver settled there in this bench."""
    import ckrx
    import spice

    env = spice.corner()
    folder = env["run_dir"]
    spice.spiceinit(folder)
    log(f"corner {env['corner']}, vdd {env['vdd']} V, run folder {folder}")

    # Settle the clock receiver at this corner in a folder of this run
    settled = ckrx.settle(env, folder / "ckrx")
    log(f"clock receiver settled in {settled['runs']} runs and {settled['cpu_s']:.0f} CPU s, "
        f"duty {settled['duty_pct']:.2f}%")
    return env, folder, settled


def search_margins(test):
    """Largest passing setup and hold shift of every boundary, as fractions of its period.

    test(name, fractions) runs one rank run with the boundaries moved by the signed fractions,
    positive toward setup, and returns the mismatches at each boundary. All three boundaries
    are bisected at once, setup side then hold side, so a side takes SEARCH_STEPS runs.
    """
    lows = {}
    for side, sign in (("setup", 1), ("hold", -1)):
        low, high = [0.0] * len(BOUNDARIES), [SEARCH_LIMIT] * len(BOUNDARIES)
        for step in range(SEARCH_STEPS):
            sizes = [(bottom + top) / 2 for bottom, top in zip(low, high)]
            errors = test(f"rank_{side}{step + 1}", [sign * size for size in sizes])
            if len(errors) != len(BOUNDARIES):
                raise RankError(f"rank_{side}{step + 1} gave {len(errors)} boundaries")
            for index, size in enumerate(sizes):
                if errors[index]:
                    high[index] = size
                else:
                    low[index] = size
        lows[side] = low
    return lows["setup"], lows["hold"]


def run_ser2():
    env, folder, settled = settled_corner()
    cpu = settled["cpu_s"]
    data = prbs7_bytes(RANK_BYTES)

    # Run both ends of the tolerance with every bit checked. The host pins move only the 8 GHz
    # boundary, so the two ends also hold the 2 and 4 GHz boundaries at their nominal phase, and
    # the nominal phase of the 8 GHz boundary lies between them.
    bit_errors = 0
    for end in (-TOLERANCE, TOLERANCE):
        errors, checked, run_cpu = rank_run(env, folder, f"rank_{END_NAMES[end]}", settled["ic"],
                                            end, [0.0, 0.0, 0.0], data)
        bit_errors += sum(errors)
        cpu += run_cpu

    # Bisect the passing shift of every boundary from the nominal phase
    def test(name, fractions):
        nonlocal cpu
        errors, checked, run_cpu = rank_run(env, folder, name, settled["ic"], 0.0, fractions, data)
        cpu += run_cpu
        return errors

    low_setup, low_hold = search_margins(test)

    # Margins at each end, the rows read the worst
    margins = end_margins(low_setup, low_hold)
    if bit_errors:
        print(f"FAIL {bit_errors} bit errors at an end of the tolerance")
        margins = {key: (0.0, 0.0) for key in margins}
    print(f"bit_errors = {bit_errors}")
    for boundary in BOUNDARIES:
        for name in END_NAMES.values():
            setup, hold = margins[(boundary, name)]
            print(f"setup_margin_{boundary}_{name}_pct = {setup * 100:.2f}")
            print(f"hold_margin_{boundary}_{name}_pct = {hold * 100:.2f}")
        worst_setup = min(margins[(boundary, name)][0] for name in END_NAMES.values())
        worst_hold = min(margins[(boundary, name)][1] for name in END_NAMES.values())
        print(f"setup_margin_{boundary}_pct = {worst_setup * 100:.2f}")
        print(f"hold_margin_{boundary}_pct = {worst_hold * 100:.2f}")
    print(f"duty_error_pct = {settled['duty_error_pct']:.3f}")
    log(f"{cpu:.0f} CPU s in ngspice")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


# Serializer bench, PRBS7 bytes from the pins to the three tap streams at the nominal phase
SERIALIZER_BYTES = 9
SERIALIZER_STOP = 5.0e-9

# The serializer run reads its bits at the nominal phase, far from any rank boundary, so it takes
# steps of up to 4 ps. At every corner that left every bit and the latency as with 1 ps steps, and
# moved each block's energy by at most 0.4%, for a third of the CPU time.
SERIALIZER_MAX_STEP = 4e-12
STREAM_SAMPLE = 40e-12
STREAMS = {"main": 0, "pre": 1, "post": -1}
SERIALIZER_WAVES = (["ck8"] + [name for stream in STREAMS for name in (stream, stream + "b")]
                    + ["i_ser", "i_ffe", "i_rx"])
ENERGY_FROM = 1.0e-9
ENERGY_BYTES = 6
MIN_STREAM_BITS = 62
LATENCIES = range(0, 48)


def stream_errors(time, columns, vdd, sent):
    """Errors of each tap stream, and its complement, at the latency that suits main best.

    Each stream is read once a UI, STREAM_SAMPLE after every ck8 crossing at the ffe_mux. Pre
    carries the next bit and post the previous one.
    """
    level = vdd / 2
    instants, rising = clock_crossings(time, columns["ck8"], level, RANK_FROM)
    check_clock("ck8", instants, rising, CK8_PERIOD, time[-1])
    reads = instants[instants + STREAM_SAMPLE <= time[-1]] + STREAM_SAMPLE
    samples = {name: np.interp(reads, time, columns[name]) > level
               for stream in STREAMS for name in (stream, stream + "b")}
    best = None
    for latency in LATENCIES:
        errors, checked = {}, len(reads)
        for stream, lead in STREAMS.items():
            index = np.arange(len(reads)) - latency + lead
            valid = (index >= 0) & (index < len(sent)) & (np.arange(len(reads)) - latency >= 1)
            expected = np.asarray(sent)[index[valid]].astype(bool)
            errors[stream] = int(np.sum(samples[stream][valid] != expected)
                                 + np.sum(samples[stream + "b"][valid] == expected))
            checked = min(checked, int(valid.sum()))
        if checked < MIN_STREAM_BITS:
            continue
        if best is None or errors["main"] < best[1]["main"]:
            best = (latency, errors, checked)
    if best is None:
        raise RankError(f"fewer than {MIN_STREAM_BITS} bits on a stream at every latency")
    return best


def run_serializer():
    import spice

    env, folder, settled = settled_corner()

    # PRBS7 bytes through the serializer and ffe_mux
    data = prbs7_bytes(SERIALIZER_BYTES)
    sent = [bit for byte in data for bit in byte]
    name = "serializer"
    text = rank_deck(env, name, settled["ic"], 0.0, [0.0, 0.0, 0.0], data, SERIALIZER_STOP,
                     SERIALIZER_WAVES, split_supplies=True, max_step=SERIALIZER_MAX_STEP)
    output, cpu = spice.run(folder, name, text, log=log)
    time, columns = spice.waves(folder, name, SERIALIZER_WAVES, SERIALIZER_STOP)
    latency, errors, checked = stream_errors(time, columns, env["vdd"], sent)
    log(f"{checked} bits a stream at a latency of {latency} UI from the first ck8 crossing read, "
        f"{cpu + settled['cpu_s']:.0f} CPU s in all")

    # Energy of each block with its clock buffers over whole bytes
    start = ENERGY_FROM
    stop = ENERGY_FROM + ENERGY_BYTES * CK2_PERIOD
    inside = (time >= start) & (time <= stop)
    for supply, block in (("i_ser", "serializer"), ("i_ffe", "ffe_mux"), ("i_rx", "ckrx")):
        charge = np.trapezoid(columns[supply][inside], time[inside])
        print(f"energy_{block}_fj_per_bit = {charge * env['vdd'] / (8 * ENERGY_BYTES) * 1e15:.3f}")
    for stream in STREAMS:
        print(f"bit_errors_{stream} = {errors[stream]}")
    print(f"bits_checked = {checked}")
    print(f"latency_ui = {latency}")
    if any(errors.values()):
        print(f"FAIL stream errors {errors} in {checked} bits a stream")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


def main(argv):
    import spice

    benches = {"ser2": run_ser2, "serializer": run_serializer}
    if len(argv) != 2 or argv[1] not in benches:
        print(f"FAIL usage: clocking.py BENCH, with BENCH one of {', '.join(benches)}")
        return 2
    try:
        return benches[argv[1]]()
    except (RankError, spice.SpiceError, RuntimeError) as exc:
        print(f"FAIL {exc}")
        return 1


if __name__ == "__main__":
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
    sys.exit(main(sys.argv))
