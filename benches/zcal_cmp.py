#!/usr/bin/env python3
"""Comparator trim and resolution"""

import concurrent.futures
import os
import pathlib
import resource
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import spice  # noqa: E402
import zcal  # noqa: E402

RANGE_CODES = (0, 31, 63)
CENTRE_CODE = 32
OVERDRIVES_V = (0.5e-3,) * 4 + (1e-3,) * 2 + (2e-3,) * 2


def log(message):
    print(f"zcal_cmp: {message}", flush=True)


def trim_figures(levels, trips):
    """Range each way, largest step and straightness from the DAC levels and trip points.

    trips holds the trip point in volts at codes 0, 31, 32 and 63. Every step is the DAC
    step scaled by the gain fitted to codes 0 and 63, and codes 31 and 32 check the line.
    """
    for code in (0, 31, 32, 63):
        if code not in trips:
            raise zcal.ZcalError(f"no trip point at code {code}")
    line, gain = zcal.offsets_from(levels, {0: trips[0], 63: trips[63]})
    offsets = {code: -zcal.finite(trip, f"trip point at code {code}") for code, trip in trips.items()}
    steps = [line[code + 1] - line[code] for code in range(zcal.CODES - 1)]
    return {
        "range_up_mv": 1e3 * offsets[63],
        "range_down_mv": -1e3 * offsets[0],
        "range_mv": 1e3 * min(offsets[63], -offsets[0]),
        "step_max_mv": 1e3 * max(steps),
        "monotonic": int(min(steps) > 0),
        "gain": gain,
        "line_error_mv": 1e3 * max(abs(offsets[code] - line[code]) for code in (31, 32)),
        "offset_mid_mv": 1e3 * offsets[CENTRE_CODE],
        "step_mid_mv": 1e3 * (offsets[32] - offsets[31]),
    }


def main():
    # signoff leaves SIGNOFF_SEED empty for a bench without samples, and this one draws none
    if not os.environ.get("SIGNOFF_SEED", "").strip():
        os.environ["SIGNOFF_SEED"] = "1"
    try:
        env = spice.corner()
    except spice.SpiceError as failure:
        print(f"FAIL zcal_cmp: {failure}")
        return 1
    folder = env["run_dir"]
    log(f"corner {env['corner']}, vdd {env['vdd']} V, clock 250 MHz, inputs through "
        f"{zcal.INPUT_SOURCE_OHM} ohm")

    try:
        log("stepping the trim DAC through 64 codes with the clock held low")
        levels, dac_cpu = zcal.dac_levels(env, folder / "dac")

        # Search the trip point at both ends and mid-code, then test resolution at mid-code
        log(f"searching the trip point at codes {', '.join(map(str, RANGE_CODES))} and "
            f"{CENTRE_CODE}, then {len(OVERDRIVES_V)} decisions about the trip at {CENTRE_CODE}")
        ends = [(f"code{code}", code, levels[code]) for code in RANGE_CODES]
        centre = [(f"code{CENTRE_CODE}", CENTRE_CODE, levels[CENTRE_CODE])]
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            first = pool.submit(zcal.searches, env, folder / "ends", "ends", ends)
            second = pool.submit(zcal.searches, env, folder / "centre", "centre", centre,
                                 None, OVERDRIVES_V)
            (found_ends, ends_cpu), (found_centre, centre_cpu) = first.result(), second.result()
        found = {**found_ends, **found_centre}
        trips = {code: found[f"code{code}"]["trip_v"] for code in RANGE_CODES + (CENTRE_CODE,)}
        figures = trim_figures(levels, trips)
        resolved = zcal.resolved_overdrive(found[f"code{CENTRE_CODE}"]["bits"], OVERDRIVES_V)
    except (spice.SpiceError, zcal.ZcalError) as failure:
        print(f"FAIL zcal_cmp: {failure}")
        return 1

    for code in sorted(trips):
        log(f"code {code}: offset {-1e3 * trips[code]:+.3f} mV")
    log(f"gain from the DAC to the trip point {figures['gain']:.4f}, codes 31 and 32 within "
        f"{figures['line_error_mv']:.3f} mV of the line through codes 0 and 63")
    log(f"step from code 31 to 32 searched directly {figures['step_mid_mv']:.3f} mV, each "
        f"trip point to {1e3 * zcal.search_resolution(zcal.SEARCH_DECISIONS):.3f} mV")
    for name in ("range_mv", "range_up_mv", "range_down_mv", "step_max_mv", "offset_mid_mv"):
        print(f"trim_{name} = {figures[name]:.3f}")
    print(f"trim_monotonic = {figures['monotonic']}")
    if resolved is None:
        print(f"FAIL zcal_cmp: decisions about the trip point are wrong or late up to "
              f"{1e3 * max(OVERDRIVES_V):g} mV")
    else:
        log(f"every decision right within 2 ns from {1e3 * resolved:g} mV of the trip point")
        print(f"resolve_mv = {1e3 * resolved:g}")
    log(f"CPU: DAC {dac_cpu:.0f} s, searches {ends_cpu:.0f} s and {centre_cpu:.0f} s")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
