#!/usr/bin/env python3
"""Model parameters, calibration and training on the model"""

import math
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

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
    """Write a parameter file. sources maps each record to where it came from."""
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
