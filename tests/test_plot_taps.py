"""Tap weight plot tests"""

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import ffe  # noqa: E402
import measure  # noqa: E402
import plot_taps  # noqa: E402


def write_levels(folder, pre, post, levels):
    """Three settled windows of the ffe bench, steady, transition and peak."""
    time = np.arange(0, 3 * ffe.WINDOW_S + 1e-15, 1e-12)
    vdiff = np.select([time < ffe.WINDOW_S, time < 2 * ffe.WINDOW_S], levels[:2], levels[2])
    np.savetxt(folder / f"levels_{pre}_{post}.txt", np.column_stack((time, vdiff)))


def test_weights_from_levels(tmp_path):
    print("plot_taps: post 7 at steady 0.20, transition 0.30, peak 0.30 V")
    for index, (pre, post) in enumerate(ffe.codes()):
        folder = tmp_path / "tt" / f"levels{index % 3}"
        folder.mkdir(parents=True, exist_ok=True)
        levels = (0.20, 0.30, 0.30) if (pre, post) == (0, 7) else (0.35, 0.35, 0.35)
        write_levels(folder, pre, post, levels)
    weights = plot_taps.sweep_weights(tmp_path / "tt")
    assert (4, 7) not in weights
    assert weights[(0, 7)] == pytest.approx((0.0, 0.25, 0.05))
    assert weights[(2, 0)] == pytest.approx((0.0, 0.35, 0.0))


def test_missing_levels_fail(tmp_path):
    print("plot_taps: an ffe folder without its level files")
    (tmp_path / "tt" / "levels0").mkdir(parents=True)
    with pytest.raises(ffe.FfeError):
        plot_taps.sweep_weights(tmp_path / "tt")


def test_garbled_levels_fail(tmp_path):
    print("plot_taps: a level file that holds no numbers")
    for pre, post in ffe.codes():
        folder = tmp_path / "tt" / "levels0"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"levels_{pre}_{post}.txt").write_text("no numbers here\n")
    with pytest.raises(measure.MeasureError):
        plot_taps.sweep_weights(tmp_path / "tt")
