#!/usr/bin/env python3
"""FFE tap weight plot"""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import ffe  # noqa: E402
import measure  # noqa: E402
import plot_model  # noqa: E402


def sweep_weights(run_dir):
    """Tap weights in volts for each pair of the pre axis and the post axis of a model run."""
    weights = {}
    for pre, post in ffe.codes():
        if pre and post:
            continue
        found = sorted(run_dir.glob(f"levels*/levels_{pre}_{post}.txt"))
        if len(found) != 1:
            raise ffe.FfeError(f"{len(found)} level files of pair ({pre}, {post}) under {run_dir}")
        time, columns = measure.read_columns(found[0], ["vdiff"])
        weights[(pre, post)] = ffe.weights(*ffe.levels_from_wave(time, columns["vdiff"]))
    return weights


def main():
    parser = argparse.ArgumentParser(description="Plot the FFE tap weights against code")
    parser.add_argument("run_dir", type=pathlib.Path,
                        help="taps folder of one model bench run (RUN/model/taps)")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--output", type=pathlib.Path)
    parser.add_argument("--run", help="run named in the title (default: the signoff sim command)")
    args = parser.parse_args()
    corner = args.corner
    output = args.output or pathlib.Path(f"doc/figures/taps_{corner}.png")
    run = args.run or f"signoff sim signoff/texra.toml model --corner {corner}"

    # Weights of both axes
    try:
        weights = sweep_weights(args.run_dir)
    except (OSError, measure.MeasureError, ffe.FfeError) as exc:
        print(f"FAIL plot_taps: {exc}")
        return 1
    print(f"plot_taps: {len(weights)} pairs from {args.run_dir}")

    # One panel an axis, weights in mV and the tap's strength in dB
    figure, panels = plt.subplots(1, 2, figsize=(6.4, 3.0), dpi=100, sharey=True)
    axes = (("pre", ffe.PRE_CODES, 0, ffe.preshoot_db, "preshoot"),
            ("post", ffe.POST_CODES, 2, ffe.de_emphasis_db, "de-emphasis"))
    for panel, (tap, codes, index, strength, word) in zip(panels, axes):
        pairs = [(code, 0) if tap == "pre" else (0, code) for code in codes]
        taps = [1e3 * weights[pair][index] for pair in pairs]
        mains = [1e3 * weights[pair][1] for pair in pairs]
        top = weights[pairs[-1]]
        panel.plot(list(codes), mains, "o-", color="tab:blue", label="w_main")
        panel.plot(list(codes), taps, "s-", color="tab:orange",
                   label=f"w_{tap}, {word} {strength(*top):.2f} dB at {codes[-1]}")
        panel.set_xlabel(f"{tap}-cursor legs ({'post' if tap == 'pre' else 'pre'} at 0)")
        panel.grid(True, alpha=0.4)
        panel.legend(fontsize=7, loc="center right")
    panels[0].set_ylabel("tap weight at the pads (mV)")
    figure.suptitle(f"Texra FFE tap weights, {corner}, transistors, DC into 100 ohm\n{run}",
                    fontsize=8)
    plot_model.save(figure, output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
