"""Lane measurements"""

import pathlib

import numpy as np


class MeasureError(ValueError):
    pass


def read_columns(path, names):
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")

    # Load the wrdata pairs of time and value
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as exc:
        raise MeasureError(f"unreadable waveform file {path}: {exc}") from exc
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise MeasureError(f"waveform file {path} has shape {data.shape}, "
                           f"expected {2 * len(names)} columns")

    time = data[:, 0]
    columns = {name: data[:, 2 * index + 1] for index, name in enumerate(names)}
    check_waveform(time, *columns.values())

    # Drop repeated time points left by breakpoints
    keep = np.concatenate(([True], np.diff(time) > 0))
    return time[keep], {name: values[keep] for name, values in columns.items()}


def check_waveform(time, *signals):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise MeasureError("waveform has fewer than two points")
    if not np.all(np.isfinite(time)):
        raise MeasureError("waveform time is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError("waveform time goes backwards")
    for values in signals:
        values = np.asarray(values, dtype=float)
        if values.shape != time.shape:
            raise MeasureError("waveform length differs from its time axis")
        if not np.all(np.isfinite(values)):
            raise MeasureError("waveform holds a value that is not finite")


def _samples(time, voltage, instants):
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise MeasureError(f"sample window {instants[0]:.4g} to {instants[-1]:.4g} s lies "
                           f"outside the waveform {time[0]:.4g} to {time[-1]:.4g} s")
    return np.interp(instants, time, voltage)


def sample_indices(ui, start, stop):
    first = int(np.ceil(start / ui - 1e-9))
    last = int(np.floor(stop / ui + 1e-9)) - 1
    if last < first:
        raise MeasureError("compare window holds no bit")
    return np.arange(first, last + 1)


def eye_height(samples, bits):
    bits = np.asarray(bits)
    ones = samples[bits == 1]
    zeros = samples[bits == 0]
    if ones.size == 0 or zeros.size == 0:
        raise MeasureError("compared bits hold no ones or no zeros")
    return float(ones.min() - zeros.max())


def crossings(time, voltage, start, stop, level=0.0):
    above = voltage > level
    edges = np.nonzero(above[1:] != above[:-1])[0]
    t0, t1 = time[edges], time[edges + 1]
    v0, v1 = voltage[edges] - level, voltage[edges + 1] - level
    instants = t0 + (t1 - t0) * v0 / (v0 - v1)
    return instants[(instants >= start) & (instants <= stop)]


def eye_width(crossing_times, phase, ui):
    if len(crossing_times) == 0:
        raise MeasureError("no zero crossing in the compare window")
    offsets = np.mod(np.asarray(crossing_times) - phase, ui)
    right = offsets.min()
    left = (ui - offsets).min()
    return float(min(right + left, ui) / ui)


def compare_bits(time, voltage, sent, ui, start, stop, latencies, phase_steps=125):
    """Align sent bits with the waveform and count errors.

    Bit n is sampled at (n + latency) * ui + phase. The latency is the one whose
    decisions agree best with the sent bits, and the phase the one with the
    largest eye height at that latency. Where two latencies agree equally, the one
    with the larger eye wins, because the eye centre can lie just past the end of
    one latency's phase range and at the start of the next one's.
    """
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    sent = np.asarray(sent, dtype=int)
    check_waveform(time, voltage)
    if sent.size == 0:
        raise MeasureError("no sent bits")

    indices = sample_indices(ui, start, stop)
    phases = np.arange(phase_steps) * ui / phase_steps
    grid = np.array([_samples(time, voltage, indices * ui + phase) for phase in phases])

    # Find the latency by correlation over the bounded range, then by eye height
    best = None
    for latency in latencies:
        positions = indices - latency
        if positions[0] < 0 or positions[-1] >= sent.size:
            continue
        expected = sent[positions]
        agree = ((grid > 0) == (expected == 1)).sum(axis=1).max()
        if best is not None and agree < best[0]:
            continue
        heights = [eye_height(row, expected) for row in grid]
        height = max(heights)
        if best is None or agree > best[0] or height > best[1]:
            best = (agree, height, latency, heights)
    if best is None:
        raise MeasureError("no latency in range keeps the compare window inside the sent bits")
    latency, heights = best[2], best[3]
    expected = sent[indices - latency]

    # Sample at the phase of the largest eye height
    step = int(np.argmax(heights))
    decisions = (grid[step] > 0).astype(int)
    return {
        "errors": int((decisions != expected).sum()),
        "bits": int(indices.size),
        "latency": int(latency),
        "phase": float(phases[step]),
        "height": float(heights[step]),
        "samples": grid[step],
        "expected": expected,
        "indices": indices,
    }


def eye(time, voltage, sent, ui, start, stop, latencies, phase_steps=125):
    result = compare_bits(time, voltage, sent, ui, start, stop, latencies, phase_steps)
    window_start = result["indices"][0] * ui
    window_stop = (result["indices"][-1] + 1) * ui
    times = crossings(np.asarray(time, dtype=float), np.asarray(voltage, dtype=float),
                      window_start, window_stop)
    width = eye_width(times, result["phase"], ui) if result["height"] > 0 else 0.0
    result["width"] = width
    result["window"] = (window_start, window_stop)
    return result


def duty_cycle(time, voltage, level, start, stop):
    """High time over period of a clock, over its whole periods between start and stop."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    check_waveform(time, voltage)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError("duty-cycle window lies outside the waveform")

    # Crossings of the level, each with its direction
    above = voltage > level
    edges = np.nonzero(above[1:] != above[:-1])[0]
    t0, t1 = time[edges], time[edges + 1]
    v0, v1 = voltage[edges] - level, voltage[edges + 1] - level
    instants = t0 + (t1 - t0) * v0 / (v0 - v1)
    rising = above[edges + 1]
    keep = (instants >= start) & (instants <= stop)
    instants, rising = instants[keep], rising[keep]

    # Every period runs from a rise through one fall to the next rise
    rises = np.nonzero(rising)[0]
    if rises.size < 3:
        raise MeasureError(f"clock rises {rises.size} times in the window, fewer than 3")
    periods = np.diff(instants[rises])
    typical = np.median(periods)
    high = 0.0
    for first, second in zip(rises[:-1], rises[1:]):
        length = instants[second] - instants[first]
        if second - first != 2 or abs(length - typical) > 0.25 * typical:
            raise MeasureError(f"clock is irregular near {instants[first] * 1e9:.3f} ns")
        high += instants[first + 1] - instants[first]
    return float(high / periods.sum())


def energy_per_bit(time, current, vdd, start, stop, bits):
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    check_waveform(time, current)
    if bits <= 0 or stop <= start:
        raise MeasureError("energy window holds no bit")
    if start < time[0] or stop > time[-1]:
        raise MeasureError("energy window lies outside the waveform")

    # Integrate the drawn current over the window
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, current)
    charge = float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)))
    if charge <= 0:
        raise MeasureError(f"supply delivered no charge ({charge:.3g} C)")
    return charge * vdd / bits
