#!/usr/bin/env python3
# Channel loss and crosstalk figure
import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np
import skrf

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import channel  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


def source_label(touchstone):
    if "texra.sim.channel" in touchstone.resolve().parts:
        return "signoff sim signoff/texra.toml channel --corner tt"
    return "python3 benches/channel.py"


def main():
    parser = argparse.ArgumentParser(description="Plot the channel's loss and far-end crosstalk")
    parser.add_argument("touchstone", type=Path, help="channel.s12p written by benches/channel.py")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "figures" / "channel.png")
    parser.add_argument("--source", help="run named in the caption (default: from the path)")
    args = parser.parse_args()

    # Read the run
    if not args.touchstone.is_file():
        print(f"FAIL plot_channel: {args.touchstone} not found")
        return 1
    network = skrf.Network(str(args.touchstone))
    try:
        sdd = channel.differential(network)
    except channel.ChannelError as error:
        print(f"FAIL plot_channel: {error}")
        return 1
    frequency = network.frequency.f
    keep = (frequency > 0) & (frequency <= 20e9)
    gigahertz = frequency[keep] / 1e9

    # Plot loss and both crosstalk curves
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    curves = [("Insertion loss, victim", sdd[:, channel.FAR_V, channel.NEAR_V], "C0"),
              ("FEXT from pair 1", sdd[:, channel.FAR_V, channel.NEAR_A1], "C1"),
              ("FEXT from pair 2", sdd[:, channel.FAR_V, channel.NEAR_A2], "C2")]
    for label, values, colour in curves:
        style = "--" if "pair 2" in label else "-"
        axis.plot(gigahertz, 20 * np.log10(np.abs(values[keep])), style, color=colour, label=label)
    loss = channel.loss_db(network)
    fext = channel.fext_db(network)
    axis.plot([8], [-loss], "o", color="C0")
    axis.plot([8, 8], list(fext), "o", color="C1")
    axis.annotate(f"-{loss:.2f} dB", (8, -loss), textcoords="offset points", xytext=(6, 6), fontsize=8)
    axis.annotate(f"{max(fext):.2f} dB", (8, max(fext)), textcoords="offset points", xytext=(6, 6),
                  fontsize=8)
    axis.set_xlim(0, 20)
    axis.set_ylim(-60, 0)
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel("Differential S-parameter (dB)")
    axis.grid(True, alpha=0.4)
    axis.legend(loc="lower right", fontsize=8)
    source = args.source or source_label(args.touchstone)
    axis.set_title(f"Channel model, 20 mm, pads excluded\nngspice AC from `{source}`", fontsize=9)
    figure.tight_layout()

    # Write the figure
    args.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.output)
    print(f"plot_channel: wrote {args.output}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
