#!/usr/bin/env python3
"""Training trace and bathtub plots"""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402


def read_table(path, columns):
    path = pathlib.Path(path)
    comments = [line[1:].strip() for line in path.read_text().splitlines() if line.startswith("#")]
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != columns or table.shape[0] < 2 or not np.all(np.isfinite(table)):
        raise ValueError(f"{path} holds {table.shape}, expected rows of {columns} finite values")
    return comments, table


def save(figure, output):
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)

    # Keep the figure small with a 64-colour palette
    Image.open(output).convert("RGB").quantize(colors=64).save(output, optimize=True)
    print(f"plot_model: wrote {output}")


def plot_trace(run_dir, corner, output):
    comments, table = read_table(run_dir / "training_trace.txt", 3)
    print(f"plot_model: {len(table)} training pairs from {run_dir / 'training_trace.txt'}")
    pre, post, margin = table[:, 0].astype(int), table[:, 1].astype(int), table[:, 2]
    grid = np.full((5, 8), np.nan)
    grid[pre, post] = margin
    best = int(np.argmax(margin))
    figure, axes = plt.subplots(figsize=(4.6, 3.0), dpi=100)
    image = axes.imshow(grid, origin="lower", cmap="viridis", aspect="auto")
    for row in range(5):
        for column in range(8):
            if np.isfinite(grid[row, column]):
                axes.text(column, row, f"{grid[row, column]:.0f}", ha="center", va="center",
                          fontsize=7, color="white" if grid[row, column] < np.nanmax(grid) * 0.6 else "black")
    axes.plot(post[best], pre[best], marker="s", markersize=16, fillstyle="none", color="red")
    axes.set_xlabel("post-cursor legs")
    axes.set_ylabel("pre-cursor legs")
    figure.colorbar(image, ax=axes, label="margin (mV)")
    axes.set_title(f"Training margins on the model, {corner}\n"
                   f"signoff sim signoff/texra.toml model --corner {corner}", fontsize=8)
    save(figure, output)


def plot_bathtub(run_dir, corner, output):
    comments, table = read_table(run_dir / "bathtub.txt", 2)
    print(f"plot_model: {len(table)} bathtub points from {run_dir / 'bathtub.txt'}")
    figure, axes = plt.subplots(figsize=(4.6, 3.0), dpi=100)
    axes.plot(1e12 * table[:, 0], np.maximum(table[:, 1], -40), color="tab:blue")
    axes.axhline(-12, color="tab:red", linewidth=0.8)
    axes.set_ylim(-40, 0)
    axes.set_xlabel("sampling phase from the main cursor (ps)")
    axes.set_ylabel("log10 BER, estimate (floor at -40)")
    axes.set_title(f"BER estimate on the model at the trained codes, {corner}\n"
                   "1.5 ps rms random jitter, 2 mV rms input noise", fontsize=8)
    save(figure, output)


def main(argv):
    if len(argv) != 3:
        print("FAIL usage: plot_model.py RUN_DIR CORNER")
        return 2
    run_dir, corner = pathlib.Path(argv[1]), argv[2]
    try:
        plot_trace(run_dir, corner, pathlib.Path(f"doc/figures/training_{corner}.png"))
        plot_bathtub(run_dir, corner, pathlib.Path(f"doc/figures/bathtub_{corner}.png"))
    except (OSError, ValueError, IndexError) as exc:
        print(f"FAIL model plots: {exc}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
