#!/usr/bin/env python3
# Channel S-parameters
import os
import subprocess
import sys
import time
from pathlib import Path
from typing import NamedTuple

import numpy as np
import skrf

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "channel" / "channel.sp"

PORTS = ("a1p", "a1n", "vp", "vn", "a2p", "a2n",
         "fa1p", "fa1n", "fvp", "fvn", "fa2p", "fa2n")
Z0_OHM = 50.0

# Differential port indices after se2gmm, pairs taken in PORTS order
NEAR_A1, NEAR_V, NEAR_A2, FAR_A1, FAR_V, FAR_A2 = range(6)

FSTEP_HZ = 100e6
FSTOP_HZ = 50e9
UI_S = 62.5e-12


class ChannelError(RuntimeError):
    pass


class PulseResponses(NamedTuple):
    time_s: np.ndarray
    victim: np.ndarray
    fext_a1: np.ndarray
    fext_a2: np.ndarray


def progress(message):
    print(f"channel: {message}", file=sys.stderr, flush=True)


def ac_deck(netlist, fstep_hz, fstop_hz, includes=()):
    points = int(round(fstop_hz / fstep_hz)) + 1
    lines = ["* Channel AC, one run per driven port"]
    lines += [f".include {path}" for path in includes]
    lines += [f".include {netlist}",
              "Xchannel " + " ".join(f"p{i}" for i in range(12)) + " channel"]
    for i in range(12):
        lines.append(f"Rport{i} s{i} p{i} {Z0_OHM:g}")
        lines.append(f"Vport{i} s{i} 0 dc 0 ac 0")
    lines += [".control", "set num_threads=1", "set wr_singlescale"]
    probes = " ".join(f"v(p{i})" for i in range(12))
    for i in range(12):
        if i:
            lines.append(f"alter vport{i - 1} acmag=0")
        lines.append(f"alter vport{i} acmag=1")
        lines.append(f"ac lin {points} 0 {fstop_hz:g}")
        lines.append(f"wrdata drive{i:02d}.txt {probes}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines), points


def simulate(run_dir, netlist=NETLIST, fstep_hz=FSTEP_HZ, fstop_hz=FSTOP_HZ, includes=()):
    """Run ngspice AC on the channel and return its 12-port single-ended network (50 ohm).

    includes are files read ahead of the channel, such as the signoff header and cells.
    """
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise ChannelError(f"netlist {netlist} not found")
    for path in includes:
        if not Path(path).is_file():
            raise ChannelError(f"include {path} not found")
    deck, points = ac_deck(netlist, fstep_hz, fstop_hz, [Path(path).resolve() for path in includes])
    (run_dir / "channel_ac.sp").write_text(deck)
    for old in run_dir.glob("drive*.txt"):
        old.unlink()

    # Run one process for all twelve drives
    progress(f"ngspice AC, 12 drives of {points} points to {fstop_hz / 1e9:g} GHz")
    with open(run_dir / "channel_ac.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "channel_ac.sp"], cwd=run_dir,
                                stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise ChannelError(f"ngspice exited with {result.returncode}, see {run_dir / 'channel_ac.log'}")

    # Convert port voltages to S: the driven port sees a 1 V source behind 50 ohm
    frequency = None
    s = np.zeros((points, 12, 12), complex)
    for j in range(12):
        path = run_dir / f"drive{j:02d}.txt"
        if not path.is_file():
            raise ChannelError(f"ngspice wrote no {path.name}, see {run_dir / 'channel_ac.log'}")
        data = np.loadtxt(path, ndmin=2)
        if data.shape != (points, 25):
            raise ChannelError(f"{path.name} holds {data.shape}, expected ({points}, 25)")
        frequency = data[:, 0]
        volts = data[:, 1::2] + 1j * data[:, 2::2]
        s[:, :, j] = 2 * volts
        s[:, j, j] -= 1
    if not np.all(np.isfinite(s)):
        raise ChannelError("ngspice returned non-finite port voltages")
    network = skrf.Network(frequency=frequency, s=s, z0=Z0_OHM, f_unit="Hz", name="channel")
    network.port_names = list(PORTS)
    return network


def check_network(network):
    if network.nports != 12:
        raise ChannelError(f"expected 12 single-ended ports, got {network.nports}")
    if not np.all(np.isfinite(network.s)):
        raise ChannelError("S-parameters hold NaN or infinite values")


def differential(network):
    """Return the 6-port differential (dd) S-matrix, shape (f, 6, 6), 100 ohm ports."""
    check_network(network)
    mixed = network.copy()
    mixed.se2gmm(p=6)
    return mixed.s[:, :6, :6]


def at_frequency(network, values, freq_hz):
    frequency = network.frequency.f
    if not frequency[0] <= freq_hz <= frequency[-1]:
        raise ChannelError(f"{freq_hz / 1e9:g} GHz lies outside the sweep "
                           f"{frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz")
    value = (np.interp(freq_hz, frequency, values.real)
             + 1j * np.interp(freq_hz, frequency, values.imag))
    if not np.isfinite(value):
        raise ChannelError(f"no finite value at {freq_hz / 1e9:g} GHz")
    return value


def loss_db(network, freq_hz=8e9):
    """Differential insertion loss of the victim pair at freq_hz, positive dB."""
    sdd = differential(network)
    return float(-20 * np.log10(abs(at_frequency(network, sdd[:, FAR_V, NEAR_V], freq_hz))))


def fext_db(network, freq_hz=8e9):
    """Far-end crosstalk from aggressor pairs 1 and 2 into the victim pair at freq_hz, dB."""
    sdd = differential(network)
    figures = []
    for near in (NEAR_A1, NEAR_A2):
        value = abs(at_frequency(network, sdd[:, FAR_V, near], freq_hz))
        if value == 0:
            raise ChannelError("far-end crosstalk is exactly zero")
        figures.append(float(20 * np.log10(value)))
    return tuple(figures)


def pulse_spectrum(frequency, ui_s, rise_s):
    # Trapezoid from t=0: linear edges of rise_s (0 to 100%), ui_s wide at half height
    return (ui_s * np.sinc(frequency * rise_s) * np.sinc(frequency * ui_s)
            * np.exp(-1j * np.pi * frequency * (ui_s + rise_s)))


def pulse_responses(network, ui_s=UI_S, rise_s=15e-12, dt_s=1e-12, span_s=2e-9):
    """Far-end differential responses to a 1 V launched differential pulse one UI wide.

    The pulse is a trapezoid that starts rising at t=0 with linear edges of rise_s (0 to
    100%) and is ui_s wide at half height. 1 V is the differential voltage that a matched
    100 ohm source launches into a matched line. Returns the victim's response and the
    victim's far-end responses to the same pulse on aggressor pair 1 and on pair 2.
    """
    check_network(network)
    frequency = network.frequency.f
    step = np.diff(frequency)
    if len(step) < 2 or frequency[0] != 0 or not np.allclose(step, step[0], rtol=1e-6):
        raise ChannelError("pulse responses need a uniform sweep that starts at 0 Hz")
    if not rise_s < ui_s:
        raise ChannelError("the edge must be shorter than the UI")
    samples = int(round(1 / (step[0] * dt_s)))
    if samples * dt_s < 2 * span_s:
        raise ChannelError("the frequency step is too coarse for the requested span")
    if frequency[-1] * 2 * dt_s > 1 + 1e-9:
        raise ChannelError("the time step is too coarse for the sweep")

    sdd = differential(network)
    spectrum = pulse_spectrum(frequency, ui_s, rise_s)
    keep = int(round(span_s / dt_s))
    waves = []
    for near in (NEAR_V, NEAR_A1, NEAR_A2):
        transfer = sdd[:, FAR_V, near].copy()
        transfer[0] = transfer[0].real
        waves.append(np.fft.irfft(transfer * spectrum, samples)[:keep] / dt_s)
    return PulseResponses(np.arange(keep) * dt_s, *waves)


def write_touchstone(network, run_dir):
    path = Path(run_dir) / "channel"
    network.comments = " Texra channel model channel/channel.sp, ngspice AC"
    network.write_touchstone(str(path), form="ri")
    return path.with_suffix(".s12p")


def main():
    started = time.time()
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "build/channel"))

    # Read the header and cells as signoff asks, although the channel keeps its values at every corner
    includes = [os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST") if os.environ.get(name)]
    try:
        network = simulate(run_dir, includes=includes)
        progress(f"AC done in {time.time() - started:.1f} s")
        touchstone = write_touchstone(network, run_dir)
        progress(f"wrote {touchstone}")
        loss = loss_db(network)
        fext = fext_db(network)
    except ChannelError as error:
        print(f"FAIL channel: {error}", flush=True)
        return 1
    figures = [("loss_8g_db", loss), ("fext_8g_db", fext[0]), ("fext_8g_db", fext[1])]
    if not all(np.isfinite(value) for _, value in figures):
        print("FAIL channel: a figure is not finite", flush=True)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.3f}", flush=True)
    progress(f"finished in {time.time() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
