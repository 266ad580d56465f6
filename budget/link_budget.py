#!/usr/bin/env python3
"""Link budget"""

import argparse
import math
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import channel  # noqa: E402
import model  # noqa: E402

RJ_RMS_S = 1.5e-12
NOISE_RMS_V = 2e-3
UPSAMPLE = 8
BIN_V = 0.1e-3
TERM_OHM = 50.0
LEGS = 24
CHECK_EDGE_S = 20e-12
CHECK_STOP_S = 2.5e-9


class BudgetError(RuntimeError):
    pass


def log(message):
    print(f"budget: {message}", flush=True)


def leg_weight(params, active, trim_p, trim_n):
    """Pulse scale of one leg at the trims against the characterised leg, as the model takes it."""
    if not 0 < active <= LEGS:
        raise BudgetError(f"{active} active legs")
    siemens = 0.5 * (1 / params["leg_up_ohm"][trim_p] + 1 / params["leg_down_ohm"][trim_n])
    pulse_siemens = 0.5 * (1 / params["leg_up_ohm"][params["pulse_trim_p"]]
                           + 1 / params["leg_down_ohm"][params["pulse_trim_n"]])
    return (siemens / pulse_siemens * (params["pulse_legs"] * pulse_siemens + 1 / TERM_OHM)
            / (active * siemens + 1 / TERM_OHM))


def tap_sum(response, samples, main, pre, post, sign):
    """A per-leg response summed over the three leg groups, pre one UI early and post one UI
    late, each of those two times sign."""
    early = np.concatenate((response[samples:], np.zeros(samples)))
    late = np.concatenate((np.zeros(samples), response[:-samples]))
    return main * response + sign * (pre * early + post * late)


def symbol_responses(params, codes):
    """Victim responses to one +1 symbol and to one transition, and the aggressor responses to
    one +1 symbol, in volts, one sample every UI/S, with the leg weight.

    With the per-leg rising and falling edge responses R and F, an edge is D = (R - F) / 2
    times its sign plus C = (R + F) / 2. The symbol response is the linear part, half of
    D(t) - D(t - T) for a symbol of plus or minus one. C lands once at every transition of
    each leg group, on rises and falls alike, so the transition response adds it up with the
    pre group's transition one UI early and the post group's one UI late.
    """
    samples = int(params["samples_per_ui"])
    pre, post = codes["pre"], codes["post"]
    main = LEGS - pre - post
    weight = leg_weight(params, LEGS, codes["trim_p"], codes["trim_n"])
    rise = np.asarray(params["leg_rise_v"], dtype=float)
    fall = np.asarray(params["leg_fall_v"], dtype=float)
    linear = (rise - fall) / 2
    pulse = linear - np.concatenate((np.zeros(samples), linear[:-samples]))
    victim = 0.5 * weight * tap_sum(pulse, samples, main, pre, post, -1)
    transition = weight * tap_sum((rise + fall) / 2, samples, main, pre, post, 1)
    aggressors = [0.5 * np.asarray(params[name], dtype=float) for name in ("fext1_v", "fext2_v")]
    return victim, transition, aggressors, weight


def upsample(response, factor):
    grid = np.arange(len(response) * factor) / factor
    return np.interp(grid, np.arange(len(response)), response)


def cursors(response, position, period):
    """Samples of response at position plus every whole period, inside the record."""
    first = position % period
    return response[first::period], (position - first) // period


def largest_sum(response, period):
    """Largest sum of magnitudes over the samples one period apart."""
    padded = np.concatenate((np.abs(response), np.zeros(-len(response) % period)))
    return float(padded.reshape(-1, period).sum(axis=0).max())


def spread(pdf, offsets):
    """Distribution of x plus or minus each offset with equal chance, on the bin grid."""
    for offset in offsets:
        shift = int(round(abs(offset) / BIN_V))
        if shift == 0:
            continue
        if shift >= len(pdf) // 2:
            raise BudgetError("the voltage grid is too narrow for the intersymbol interference")
        wider = np.zeros_like(pdf)
        wider[shift:] += 0.5 * pdf[:-shift]
        wider[:-shift] += 0.5 * pdf[shift:]
        pdf = wider
    return pdf


def log10_sum(values, axis=None):
    """log10 of the sum of 10**values, without underflow."""
    values = np.asarray(values, dtype=float)
    top = np.max(values, axis=axis, keepdims=True)
    total = top + np.log10(np.sum(10 ** (values - top), axis=axis, keepdims=True))
    return np.squeeze(total, axis=axis) if axis is not None else float(total.item())


def log10_q(x):
    """log10 of the Gaussian tail probability, with the asymptotic series where erfc underflows."""
    x = np.atleast_1d(np.asarray(x, dtype=float))
    result = np.empty_like(x)
    direct = x < 30
    result[direct] = np.log10([0.5 * math.erfc(value / math.sqrt(2)) for value in x[direct]])
    far = x[~direct]
    result[~direct] = (-0.5 * far ** 2 * math.log10(math.e) - np.log10(far * math.sqrt(2 * math.pi))
                       + np.log10(1 - 1 / far ** 2 + 3 / far ** 4))
    return result


def bathtub(params, codes, launches_s, rj_s=RJ_RMS_S, noise_v=NOISE_RMS_V):
    """log10 BER against sampling phase over one UI either side of the main cursor.

    Intersymbol interference and both aggressors at their launches are taken as equally
    likely +1 and -1 symbols, the noise as Gaussian with noise_v rms at the sampler, the
    random jitter as Gaussian with rj_s rms on the sampling instant, and the ck8 duty-cycle
    error as two equal jitter peaks one duty-cycle shift apart. The part of the driver's
    edges that rises and falls alike (symbol_responses) lands at every transition, and the
    transitions of random data are independent events of probability one half. At each
    cursor it therefore adds half its value to the mean and a spread of plus or minus half
    its value. Its correlation with the bits around the transition is neglected. The mean
    shift moves ones and zeros the same way against the sampler's zero threshold, so the BER
    is the mean of the two. Returns the phase offsets in seconds from the cursor and log10 of
    the BER at each.
    """
    if rj_s <= 0 or noise_v <= 0:
        raise BudgetError("jitter and noise must be positive")
    samples = int(params["samples_per_ui"])
    ui_s = float(params["ui_s"])
    period = samples * UPSAMPLE
    dt = ui_s / period
    victim, transition, aggressors, _ = symbol_responses(params, codes)
    victim = upsample(victim, UPSAMPLE)
    transition = upsample(transition, UPSAMPLE)
    aggressors = [upsample(response, UPSAMPLE) for response in aggressors]
    cursor = int(np.argmax(victim))

    # Voltage grid wide enough for every cursor at once
    reach = sum(largest_sum(response, period) for response in [victim, transition] + aggressors)
    half = int(math.ceil((reach + 8 * noise_v) / BIN_V)) + 1
    grid = (np.arange(2 * half + 1) - half) * BIN_V
    table_v = np.arange(-2 * reach - BIN_V, 2 * reach + 2 * BIN_V, BIN_V)
    table_q = log10_q(table_v / noise_v)

    # BER with a fixed sampling instant, from one UI before the cursor to one after
    half_ber = math.log10(0.5)
    offsets = np.arange(-period, period + 1)
    fixed = np.full(len(offsets), half_ber)
    for index, offset in enumerate(offsets):
        position = cursor + offset
        if position < 0 or position >= len(victim):
            continue
        pdf = np.zeros(len(grid))
        pdf[half] = 1.0
        others, main_index = cursors(victim, position, period)
        pdf = spread(pdf, np.delete(others, main_index))
        edges = cursors(transition, position, period)[0] / 2
        pdf = spread(pdf, edges)
        for response, launch in zip(aggressors, launches_s):
            pdf = spread(pdf, cursors(response, position - int(round(launch / dt)), period)[0])
        keep = pdf > 0
        terms = [math.log10(0.5) + np.log10(pdf[keep])
                 + np.interp(victim[position] + sign * edges.sum() + grid[keep], table_v, table_q)
                 for sign in (1, -1)]
        fixed[index] = min(half_ber, log10_sum(np.concatenate(terms)))

    # Random jitter over the whole span and the two duty-cycle peaks on the sampling instant
    shift = 0.5 * 2 * ui_s * float(params["duty_error_pct"]) / 100
    steps = np.arange(-period, period + 1)
    weights = -0.5 * (steps * dt / rj_s) ** 2 * math.log10(math.e)
    weights -= log10_sum(weights)
    terms = []
    for peak in (-shift, shift):
        moved = np.arange(len(offsets))[:, None] + steps[None, :] + peak / dt
        values = np.interp(moved, np.arange(len(offsets)), fixed, left=half_ber, right=half_ber)
        terms.append(math.log10(0.5) + weights[None, :] + values)
    return offsets * dt, log10_sum(np.concatenate(terms, axis=1), axis=1)


def estimate(params, codes, launches_s, rj_s=RJ_RMS_S, noise_v=NOISE_RMS_V):
    """log10 of the lowest BER over the bathtub, with the bathtub itself in log10."""
    phases, log10_ber = bathtub(params, codes, launches_s, rj_s, noise_v)
    return float(log10_ber.min()), phases, log10_ber


def check_deck(netlist, stop):
    """Channel alone, a 1 V differential pulse launched on the victim, every port at 50 ohm."""
    ui = channel.UI_S
    edge = CHECK_EDGE_S
    lines = ["* Channel pulse against the inverse FFT", f".include {netlist}",
             "Xchannel " + " ".join(f"p{i}" for i in range(12)) + " channel"]
    for i, name in enumerate(channel.PORTS):
        if name in ("vp", "vn"):
            level = 1.0 if name == "vp" else -1.0
            lines.append(f"V{name} s{i} 0 PWL(0 0 {edge:.6g} {level} {ui:.6g} {level} "
                         f"{ui + edge:.6g} 0)")
            lines.append(f"R{name} s{i} p{i} {channel.Z0_OHM:g}")
        else:
            lines.append(f"R{name} p{i} 0 {channel.Z0_OHM:g}")
    far_p, far_n = channel.PORTS.index("fvp"), channel.PORTS.index("fvn")
    lines += [f".tran 0.5p {stop:.6g} 0 0.5p", ".control", "run",
              f"let vfar = v(p{far_p}) - v(p{far_n})", "wrdata check.txt vfar", ".endc", ".end", ""]
    return "\n".join(lines)


def pulse_check(network, folder, stop=CHECK_STOP_S):
    """Largest difference between the transient and inverse-FFT pulses, in % of the peak."""
    import spice
    folder = pathlib.Path(folder)
    netlist = ROOT / "channel" / "channel.sp"
    spice.run(folder, "check", check_deck(netlist, stop))
    instants, columns = spice.waves(folder, "check", ["vfar"], stop)
    reference = channel.pulse_responses(network, channel.UI_S, rise_s=CHECK_EDGE_S, dt_s=0.5e-12)
    keep = reference.time_s <= stop
    transient = np.interp(reference.time_s[keep], instants, columns["vfar"])
    peak = np.abs(reference.victim[keep]).max()
    if not peak > 0:
        raise BudgetError("the inverse FFT pulse is empty")
    return float(100 * np.abs(transient - reference.victim[keep]).max() / peak)


def simulate_channel(folder):
    try:
        return channel.simulate(pathlib.Path(folder), ROOT / "channel" / "channel.sp")
    except channel.ChannelError as exc:
        raise BudgetError(f"channel: {exc}") from exc


def channel_figures(network):
    """Differential loss and far-end crosstalk of each aggressor pair at 8 GHz, in dB."""
    try:
        loss = channel.loss_db(network)
        fext = channel.fext_db(network)
    except channel.ChannelError as exc:
        raise BudgetError(f"channel: {exc}") from exc
    return {"loss_8g_db": loss, "fext1_8g_db": fext[0], "fext2_8g_db": fext[1]}


def write_bathtub(path, phases, ber, label):
    lines = [f"# {label}", "# phase_s log10_ber"]
    lines += [f"{phase:.6e} {value:.6e}" for phase, value in zip(phases, ber)]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Link budget at the given codes")
    parser.add_argument("params")
    parser.add_argument("--trim-p", type=int, required=True)
    parser.add_argument("--trim-n", type=int, required=True)
    parser.add_argument("--pre", type=int, required=True)
    parser.add_argument("--post", type=int, required=True)
    parser.add_argument("--launches", type=float, nargs=2, required=True, metavar="SECONDS")
    parser.add_argument("--folder", default="build/budget")
    parser.add_argument("--channel", action="store_true", help="also simulate and check the channel")
    options = parser.parse_args(argv)
    folder = pathlib.Path(options.folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        params = model.read_params(options.params)
        codes = {"trim_p": options.trim_p, "trim_n": options.trim_n, "pre": options.pre,
                 "post": options.post}
        if options.channel:
            network = simulate_channel(folder / "ac")
            figures = channel_figures(network)
            for name, value in figures.items():
                print(f"{name} = {value:.3f}")
            print(f"pulse_check_pct = {pulse_check(network, folder / 'check'):.2f}")
        log(f"BER estimate with {RJ_RMS_S * 1e12:g} ps rms random jitter and "
            f"{NOISE_RMS_V * 1e3:g} mV rms noise")
        log10_ber, phases, ber = estimate(params, codes, options.launches)
    except (BudgetError, model.ModelError) as exc:
        print(f"FAIL budget: {exc}")
        return 1
    write_bathtub(folder / "bathtub.txt", phases, ber, f"{options.params} {codes}")
    print(f"log10_ber = {log10_ber:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
