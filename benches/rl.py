"""Differential return loss at the pads"""

import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import spice  # noqa: E402
import zout  # noqa: E402

PORT_OHM = 100.0
LINE_OHM = PORT_OHM / 2
START_HZ = 0.1e9
SPLIT_HZ = 4e9
STOP_HZ = 8e9
STEP_HZ = 20e6
LOW_BAND = (START_HZ, SPLIT_HZ)
HIGH_BAND = (SPLIT_HZ, STOP_HZ)
BAND_POINTS = 100
SLOPE_STOP_HZ = 1e9
PAD_F = 150e-15
LEG_AND_WIRE_F = 90e-15
CURVE_FILE = "return_loss.txt"
PADS = zout.PADS
STATES = zout.STATES

LEGS = zout.LEGS
SWING_TOLERANCE = 0.15


class ReturnLossError(RuntimeError):
    pass


def log(message):
    print(f"rl: {message}", flush=True)


# Measurement

def read_sweep(path):
    """Frequencies and the complex v(txp) and v(txn) of one AC sweep written by wrdata."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ReturnLossError(f"no sweep file {path}")
    if not path.read_text(errors="replace").strip():
        raise ReturnLossError(f"sweep file {path} is empty")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as exc:
        raise ReturnLossError(f"unreadable sweep file {path}: {exc}") from exc
    if data.shape[0] < 2 or data.shape[1] != 6:
        raise ReturnLossError(f"sweep file {path} has shape {data.shape}, expected 6 columns "
                              "of frequency, real and imaginary for two pads")
    if not np.all(np.isfinite(data)):
        raise ReturnLossError(f"sweep file {path} holds a value that is not finite")
    frequency = data[:, 0]
    if not np.array_equal(frequency, data[:, 3]):
        raise ReturnLossError(f"sweep file {path} has two different frequency columns")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ReturnLossError(f"sweep file {path} has frequencies that do not rise from above 0")
    return frequency, data[:, 1] + 1j * data[:, 2], data[:, 4] + 1j * data[:, 5]


def impedance_matrix(from_txp, from_txn):
    """Two-port impedances from the pad voltages of 1 A driven into txp, then into txn."""
    z = np.empty((len(from_txp[0]), 2, 2), dtype=complex)
    z[:, 0, 0], z[:, 1, 0] = from_txp
    z[:, 0, 1], z[:, 1, 1] = from_txn
    return z


def die_admittance(z_total, termination_ohm=PORT_OHM):
    """Admittance of the die side alone, with the DC termination across the pads taken out."""
    z_total = np.asarray(z_total, dtype=complex)
    if z_total.ndim != 3 or z_total.shape[1:] != (2, 2):
        raise ReturnLossError(f"impedance matrix of shape {z_total.shape}, expected (n, 2, 2)")
    termination = np.array([[1.0, -1.0], [-1.0, 1.0]]) / termination_ohm
    return np.linalg.inv(z_total) - termination


def differential_reflection(y_die, line_ohm=LINE_OHM):
    """Sdd11 of a two-pin admittance against 50 ohm on each pin, a 100 ohm differential port."""
    y_die = np.asarray(y_die, dtype=complex)
    identity = np.eye(2)
    s = (identity - line_ohm * y_die) @ np.linalg.inv(identity + line_ohm * y_die)
    return (s[:, 0, 0] - s[:, 0, 1] - s[:, 1, 0] + s[:, 1, 1]) / 2


def return_loss_db(gamma):
    magnitude = np.abs(np.asarray(gamma, dtype=complex))
    if magnitude.size == 0 or not np.all(np.isfinite(magnitude)):
        raise ReturnLossError("reflection is empty or not finite")
    if np.any(magnitude == 0):
        raise ReturnLossError("reflection of exactly zero, so the die side is not in the sweep")
    return -20 * np.log10(magnitude)


def band_worst(frequency, loss_db, band, points=BAND_POINTS):
    """Smallest return loss and its frequency within a band that the sweep must cover."""
    frequency = np.asarray(frequency, dtype=float)
    loss_db = np.asarray(loss_db, dtype=float)
    low, high = band
    if frequency.size == 0 or frequency.shape != loss_db.shape:
        raise ReturnLossError("sweep is empty or its frequency and loss lengths differ")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loss_db))):
        raise ReturnLossError("sweep holds a value that is not finite")

    # Take the band ends to a part in a million, so a sweep that stops short fails
    tolerance = 1e-6 * high
    for edge in (low, high):
        if not np.any(np.abs(frequency - edge) <= tolerance):
            raise ReturnLossError(f"sweep has no point at {edge / 1e9:g} GHz")
    inside = (frequency >= low - tolerance) & (frequency <= high + tolerance)
    if np.count_nonzero(inside) < points:
        raise ReturnLossError(f"sweep has {np.count_nonzero(inside)} points from {low / 1e9:g} "
                              f"to {high / 1e9:g} GHz, fewer than {points}")
    index = np.flatnonzero(inside)[np.argmin(loss_db[inside])]
    return float(loss_db[index]), float(frequency[index])


def worst_state(figures):
    """State and value of the smallest return loss."""
    if not figures:
        raise ReturnLossError("no state to judge")
    return min(figures.items(), key=lambda item: item[1])


def pin_capacitance(frequency, y_die, stop_hz=SLOPE_STOP_HZ):
    """Capacitance of each pin from the slope of its imaginary self-admittance up to stop_hz."""
    frequency = np.asarray(frequency, dtype=float)
    keep = frequency <= stop_hz
    if np.count_nonzero(keep) < 2:
        raise ReturnLossError(f"fewer than two points below {stop_hz / 1e9:g} GHz for the slope")
    omega = 2 * np.pi * frequency[keep]
    susceptance = np.imag(np.asarray(y_die)[keep])
    return [float(omega @ susceptance[:, k, k] / (omega @ omega)) for k in range(2)]


# Deck

def sweep_points():
    return int(round((STOP_HZ - START_HZ) / STEP_HZ)) + 1


def ac_deck(preamble, dut_lines, name):
    """Terminated operating point, then 1 A of AC into each pad in turn."""
    sweep = f"ac lin {sweep_points()} {START_HZ:.6g} {STOP_HZ:.6g}"
    lines = preamble + dut_lines

    # The termination sets the DC point and stays in the AC network, so die_admittance
    # takes its admittance out again
    lines += [f"Rterm txp txn {PORT_OHM:g}",
              "Iport_txp 0 txp dc 0 ac 1",
              "Iport_txn 0 txn dc 0 ac 0",
              ".options rshunt=1e9",
              ".control",
              "op",
              "print v(txp) v(txn)",
              sweep,
              f"wrdata {name}_txp.txt v(txp) v(txn)",
              "alter iport_txp acmag=0",
              "alter iport_txn acmag=1",
              sweep,
              f"wrdata {name}_txn.txt v(txp) v(txn)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def expected_swing(vdd, pre, post, agree):
    """Pad difference of an ideal driver holding a state across the termination."""
    pulling = LEGS - 2 * (pre + post) if agree else LEGS
    return vdd / 2 * pulling / LEGS


def operating_point(output, main, swing_v):
    """Pad voltages printed after the op, checked against the state's direction and swing."""
    volts = {}
    for pad in PADS:
        found = re.findall(rf"^v\({pad}\)\s*=\s*(\S+)", output, re.MULTILINE | re.IGNORECASE)
        if len(found) != 1:
            raise ReturnLossError(f"operating point of {pad} printed {len(found)} times")
        volts[pad] = spice.number(found[0], f"v({pad})")
    swing = volts["txp"] - volts["txn"] if main else volts["txn"] - volts["txp"]
    if abs(swing - swing_v) > SWING_TOLERANCE * swing_v:
        raise ReturnLossError(f"pads {swing * 1e3:.1f} mV apart in the driven direction at the "
                              f"terminated point, where {swing_v * 1e3:.1f} mV belongs, so the "
                              "driver is not holding its state")
    return volts


def sweep(folder, label, preamble, dut_lines, main, swing_v):
    """Return loss and pin capacitances of a network on txp and txn that drives main."""
    output, cpu = spice.run(folder, label, ac_deck(preamble, dut_lines, label), log=log)
    volts = operating_point(output, main, swing_v)

    # Build the die's admittance from both sweeps
    frequency, p_txp, n_txp = read_sweep(pathlib.Path(folder) / f"{label}_txp.txt")
    check, p_txn, n_txn = read_sweep(pathlib.Path(folder) / f"{label}_txn.txt")
    if not np.array_equal(frequency, check):
        raise ReturnLossError(f"{label}: the two sweeps have different frequencies")
    y_die = die_admittance(impedance_matrix((p_txp, n_txp), (p_txn, n_txn)))
    loss = return_loss_db(differential_reflection(y_die))
    return {"frequency": frequency, "loss_db": loss, "volts": volts,
            "capacitance": pin_capacitance(frequency, y_die), "cpu": cpu}


def state_sweep(env, folder, state, codes):
    """Sweep the grouped driver and pads holding one data state at the trained codes."""
    label, main, agree = state
    preamble = zout.grouped_preamble(env, f"Driver return loss, {label}", codes["pre"],
                                     codes["post"])
    dut = zout.driver_dut(env["vdd"], "driver_grouped", codes["pre"], codes["post"],
                          codes["trim_p"], codes["trim_n"], states=(state,))

    # One state, so the window length only sets where the single PWL point sits
    swing = expected_swing(env["vdd"], codes["pre"], codes["post"], agree)
    return sweep(folder, label, preamble, dut(1e-9), main, swing)


def write_curve(path, frequency, curves, corner, wire_scale):
    names = list(curves)
    table = np.column_stack([frequency] + [curves[name] for name in names])
    header = (f"Differential return loss at the pads, {corner}, wire_scale {wire_scale:g}\n"
              "frequency_hz " + " ".join(names))
    np.savetxt(path, table, fmt="%.6e", header=header)


# Measurement at the trained codes

def return_loss(env, folder, codes, log=log, sweeps=None):
    """Return loss of every data state at the codes, the worst of each band and the pad node.

    sweeps maps each state's label to its state_sweep result where the caller has run them.
    Writes the curves to CURVE_FILE in folder for plotting.
    """
    folder = pathlib.Path(folder)
    log(f"grouped legs and both pads, {sweep_points()} points from {START_HZ / 1e9:g} to "
        f"{STOP_HZ / 1e9:g} GHz, {PORT_OHM:g} ohm differential port")
    results = {}
    for state in STATES:
        label = state[0]
        if sweeps is None:
            result = state_sweep(env, folder / "ac", state, codes)
        elif label in sweeps:
            result = sweeps[label]
        else:
            raise ReturnLossError(f"no sweep of state {label}")
        log(f"{label}: txp {result['volts']['txp']:.4f} V, txn {result['volts']['txn']:.4f} V, "
            f"{result['cpu']:.1f} CPU s ({zout.DESCRIPTIONS[label]})")
        results[label] = result

    # Pick the worst of the states in each band
    frequency = results[STATES[0][0]]["frequency"]
    figures = {"states": {}}
    for figure, band in (("rl_low_db", LOW_BAND), ("rl_high_db", HIGH_BAND)):
        values = {}
        for label, result in results.items():
            if not np.array_equal(result["frequency"], frequency):
                raise ReturnLossError(f"{label} was swept at other frequencies")
            value, at = band_worst(frequency, result["loss_db"], band)
            values[label] = value
            figures["states"][f"{figure}_{label}"] = value
            log(f"{label}: {figure} {value:.2f} dB at {at / 1e9:.2f} GHz")
        label, value = worst_state(values)
        log(f"worst {figure}: {value:.2f} dB, {label}")
        figures[figure] = value

    # Compare the pad node with its budget
    budget = PAD_F * env["cap_scale"] + LEG_AND_WIRE_F
    largest = 0.0
    for label, result in results.items():
        for pad, capacitance in zip(PADS, result["capacitance"]):
            log(f"{label}: {pad} presents {capacitance * 1e15:.1f} fF")
            largest = max(largest, capacitance)
    log(f"largest pad node {largest * 1e15:.1f} fF against a budget of {budget * 1e15:.1f} fF "
        "(150 fF times cap_scale plus 90 fF)")
    figures["pad_node_ff"] = largest * 1e15
    figures["pad_node_budget_ff"] = budget * 1e15

    # Keep the curves for plotting
    curves = {label: result["loss_db"] for label, result in results.items()}
    curves["worst"] = np.min(np.vstack(list(curves.values())), axis=0)
    write_curve(folder / CURVE_FILE, frequency, curves, env["corner"], env["wire_scale"])
    log(f"wrote {folder / CURVE_FILE}")
    figures["cpu_s"] = sum(result["cpu"] for result in results.values())
    return figures
