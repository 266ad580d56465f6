# Model parameter file and model runs
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402

SYNTHETIC = ROOT / "tests" / "cases" / "model_synthetic_tt.txt"
SAMPLES = 32
UIS = 32
VERILATOR = shutil.which("verilator")


def say(message):
    print(f"test_model: {message}", file=sys.stderr, flush=True)


def step_of(pulse):
    """Step response whose one-UI pulse is pulse: the sum of pulses a UI apart."""
    step = np.array(pulse, dtype=float)
    for j in range(SAMPLES, step.size):
        step[j] += step[j - SAMPLES]
    return step


def rectangular(level_v, fext_v=0.0, duty_pct=0.0):
    """Parameters with a step of level_v a leg 3 UI after the boundary, equal rise and fall,
    and flat crosstalk."""
    params = model.read_params(SYNTHETIC)
    rise = np.zeros(SAMPLES * UIS)
    rise[3 * SAMPLES:] = level_v
    fext = np.zeros(SAMPLES * UIS)
    fext[3 * SAMPLES:4 * SAMPLES] = fext_v
    params.update(leg_rise_v=rise, leg_fall_v=-rise, fext1_v=fext, fext2_v=fext.copy(),
                  duty_error_pct=duty_pct, pulse_trim_p=32, pulse_trim_n=32)
    return params


def write(tmp_path, params, name="params.txt"):
    sources = {name: "test" for name in model.SCALARS + model.TABLES + model.PULSES}
    return model.write_params(tmp_path / name, params, "test", sources)


def test_synthetic_file_reads():
    say("reading the synthetic typical file")
    params = model.read_params(SYNTHETIC)
    assert params["corner"] == "tt_synthetic"
    assert params["samples_per_ui"] == SAMPLES
    assert len(params["leg_up_ohm"]) == 64
    assert params["sources"]["leg_rise_v"].startswith("synthetic")
    assert -params["leg_fall_v"][-1] == params["leg_rise_v"][-1] > 0


def test_round_trip(tmp_path):
    say("writing and reading back a parameter file")
    params = rectangular(0.01)
    path = write(tmp_path, params)
    again = model.read_params(path)
    for name in model.TABLES + model.PULSES:
        assert np.allclose(again[name], params[name], rtol=1e-8, atol=1e-15)
    assert again["pulse_trim_p"] == 32 and again["vdd"] == params["vdd"]


@pytest.mark.parametrize("change", ["missing", "count", "unknown", "nan", "short", "twice", "old_pulse"])
def test_garbled_file_fails(tmp_path, change):
    say(f"garbled parameter file: {change}")
    text = write(tmp_path, rectangular(0.01)).read_text().splitlines()
    index = next(i for i, line in enumerate(text) if line.startswith("leg_up_ohm "))
    if change == "missing":
        del text[index]
    elif change == "count":
        text[index] = text[index].replace("leg_up_ohm 64", "leg_up_ohm 65")
    elif change == "unknown":
        text.append("leg_sideways_ohm 1 5")
    elif change == "nan":
        text[index] = text[index] + " nan"
        text[index] = text[index].replace("leg_up_ohm 64", "leg_up_ohm 65")
    elif change == "short":
        words = text[index].split()
        text[index] = " ".join(["leg_up_ohm", "63"] + words[2:-1])
    elif change == "old_pulse":
        text.append("leg_pulse_v 2 0.1 0.2")
    else:
        text.append(text[index])
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(model.ModelError):
        model.read_params(path)


@pytest.mark.parametrize("last", [(0.01, -0.0099), (0.01, 0.01), (-0.01, 0.01), (0.0, 0.0)])
def test_edges_must_settle_to_opposite_values(tmp_path, last):
    say(f"edge records ending on {last[0]:g} and {last[1]:g} are refused by writer and reader")
    params = rectangular(0.01)
    params["leg_rise_v"][-1], params["leg_fall_v"][-1] = last
    with pytest.raises(model.ModelError, match="leg_fall_v"):
        write(tmp_path, params)

    # Edit a good file's last fall value, so the reader meets it too
    good = write(tmp_path, rectangular(0.01), "good.txt").read_text().splitlines()
    index = next(i for i, line in enumerate(good) if line.startswith("leg_fall_v "))
    words = good[index].split()
    words[-1] = repr(last[1])
    good[index] = " ".join(words)
    index = next(i for i, line in enumerate(good) if line.startswith("leg_rise_v "))
    words = good[index].split()
    words[-1] = repr(last[0])
    good[index] = " ".join(words)
    path = tmp_path / "edited.txt"
    path.write_text("\n".join(good) + "\n")
    with pytest.raises(model.ModelError, match="leg_fall_v"):
        model.read_params(path)


def test_edges_of_unequal_length_are_refused(tmp_path):
    say("a fall record one UI shorter than the rise is refused")
    params = rectangular(0.01)
    params["leg_fall_v"] = params["leg_fall_v"][SAMPLES:]
    with pytest.raises(model.ModelError, match="whole UIs of equal length"):
        write(tmp_path, params)


def test_writer_needs_sources(tmp_path):
    say("a record without its origin is refused")
    with pytest.raises(model.ModelError):
        model.write_params(tmp_path / "p.txt", rectangular(0.01), "test", {"vdd": "x"})


SENT = model.prbs(31, model.FIT_SEED, 200)

# Sent bit where the fitted history starts; the tests' near end reaches the fit start at 0.2 ns
# in UI 3
FIT_FROM = 4


def smooth_edge(height, centre, width):
    """A far-end edge from 0 to height, centred on centre seconds after the boundary."""
    def edge(ages):
        return height * 0.5 * (1 + np.tanh((ages - centre) / width))
    return edge


# Rise and fall of 24 legs: the fall comes 20 ps later and slower
RISE = smooth_edge(0.33, 150e-12, 15e-12)
FALL = smooth_edge(-0.33, 170e-12, 25e-12)


def link_waves(rise=RISE, fall=FALL, phase_s=20e-12, bits_count=200, sign=1.0, near_bits=None,
               tau_s=None):
    """Near and far ends of a link that sends the fit's PRBS31 with boundaries at phase_s.

    The far end adds rise at every rising transition and fall at every falling one on an
    offset of -0.1 V. The near end carries near_bits (by default the bits sent), either as
    shaped UIs or, with tau_s, through a one-pole low-pass whose crossings move with the bits
    before them.
    """
    ui = model.UI_S
    instants = np.arange(0, (bits_count + 1) * ui, 0.25e-12)
    bits = SENT[:bits_count]
    carried = 2 * np.array(bits if near_bits is None else near_bits) - 1.0
    near = np.zeros_like(instants)
    far = np.full_like(instants, -0.1 + rise(1.0) * bits[0])
    for index, level in enumerate(carried):
        boundary = phase_s + index * ui
        ages = instants - boundary
        within = (ages >= 0) & (ages < ui)
        if tau_s is None:
            near[within] = 0.3 * level * np.sin(np.pi * ages[within] / ui) ** 0.25
        else:
            near[within] = level
        if index and bits[index] != bits[index - 1]:
            far += (rise if bits[index] else fall)(ages)
    far *= sign
    if tau_s is not None:
        step = instants[1] - instants[0]
        decay = np.exp(-step / tau_s)
        filtered = np.empty_like(near)
        filtered[0] = near[0]
        for index in range(1, near.size):
            filtered[index] = decay * filtered[index - 1] + (1 - decay) * near[index]
        near = 0.3 * filtered
    return instants, far, near


def record_ages():
    return np.arange(SAMPLES * UIS) * model.UI_S / SAMPLES


def crossing(record, level):
    """First age at which a record passes level, by linear interpolation."""
    index = int(np.nonzero(np.abs(record) >= abs(level))[0][0])
    ages = record_ages()
    fraction = (abs(level) - abs(record[index - 1])) / (abs(record[index]) - abs(record[index - 1]))
    return ages[index - 1] + fraction * (ages[index] - ages[index - 1])


def test_fit_edges_known_answer():
    say("PRBS fit: per-leg rise and fall are the link's edges over the legs, settling to +L and -L")
    instants, far, near = link_waves()
    fit = model.fit_edges(instants, far, near, 0.2e-9, SENT, FIT_FROM, legs=24)
    assert fit["phase"] == pytest.approx(20e-12, abs=0.5e-12)
    ages = record_ages()
    assert np.allclose(fit["rise"], RISE(ages) / 24, atol=1e-6)
    assert np.allclose(fit["fall"], FALL(ages) / 24, atol=1e-6)
    assert fit["rise"][-1] == pytest.approx(0.33 / 24, rel=1e-6)
    assert fit["fall"][-1] == -fit["rise"][-1]
    assert np.all(fit["rise"][-SAMPLES:] == fit["rise"][-1])
    assert fit["residual"] < 1e-5
    assert fit["count"] == model.FIT_BITS == len(fit["rows"])
    assert fit["far_grid"].shape == (len(fit["bits"]), SAMPLES)
    assert fit["near_mid_min"] == pytest.approx(0.3, rel=0.01)


def test_fit_edges_keeps_each_edge_in_its_place():
    say("PRBS fit: the later, slower fall stays the fall, and swapping the edges swaps the records")
    instants, far, near = link_waves()
    fit = model.fit_edges(instants, far, near, 0.2e-9, SENT, FIT_FROM, legs=24)
    level = 0.5 * 0.33 / 24
    assert crossing(fit["rise"], level) == pytest.approx(150e-12, abs=0.3e-12)
    assert crossing(fit["fall"], level) == pytest.approx(170e-12, abs=0.3e-12)
    late_rise = smooth_edge(0.33, 170e-12, 25e-12)
    early_fall = smooth_edge(-0.33, 150e-12, 15e-12)
    instants, far, near = link_waves(late_rise, early_fall)
    swapped = model.fit_edges(instants, far, near, 0.2e-9, SENT, FIT_FROM, legs=24)
    assert np.allclose(swapped["rise"], -fit["fall"], atol=1e-6)
    assert np.allclose(swapped["fall"], -fit["rise"], atol=1e-6)


def test_fit_edges_refuses_prbs7():
    say("PRBS fit: on PRBS7 the bits cannot tell old rises from falls, so the fit is refused")
    global SENT
    kept = SENT
    try:
        SENT = model.prbs(7, 0x7F, 200)
        instants, far, near = link_waves()
        with pytest.raises(model.ModelError, match="do not determine every weight"):
            model.fit_edges(instants, far, near, 0.2e-9, SENT, FIT_FROM, legs=24)
    finally:
        SENT = kept


def test_fit_edges_fits_the_same_bits_from_any_start():
    say("PRBS fit: a later fit start with the same first sent bit fits the same UIs")
    instants, far, near = link_waves()
    early = model.fit_edges(instants, far, near, 0.2e-9, SENT, 10, legs=24)
    late = model.fit_edges(instants, far, near, 0.6e-9, SENT, 10, legs=24)
    assert np.array_equal(early["rows"] + early["first"], late["rows"] + late["first"])
    assert early["first"] < late["first"]

    # Only the mean phase of the crossings after the start moves, by far under a sample
    assert np.allclose(early["rise"], late["rise"], atol=1e-9)
    assert np.allclose(early["fall"], late["fall"], atol=1e-9)
    moved = model.fit_edges(instants, far, near, 0.2e-9, SENT, 11, legs=24)
    assert moved["rows"][0] == early["rows"][0] + 1


@pytest.mark.parametrize("fit_from", [2, -1, 4.0, None, True, 70])
def test_fit_edges_refuses_a_bad_first_bit(fit_from):
    say(f"PRBS fit: a first sent bit of {fit_from!r} is before the fit start, garbled or too late")
    instants, far, near = link_waves()
    with pytest.raises(model.ModelError):
        model.fit_edges(instants, far, near, 0.2e-9, SENT, fit_from, legs=24)


def test_fit_edges_refuses_an_inverted_far_end():
    say("PRBS fit: a far end that falls after a one has the wrong sign and fails")
    instants, far, near = link_waves(sign=-1.0)
    with pytest.raises(model.ModelError, match="settles .* lower after a one"):
        model.fit_edges(instants, far, near, 0.2e-9, SENT, FIT_FROM, legs=24)


def test_fit_edges_needs_a_toggling_near_end():
    say("PRBS fit: a silent near end or a run too short for the fit fails")
    instants, far, near = link_waves()
    with pytest.raises(model.ModelError):
        model.fit_edges(instants, far, np.full_like(near, 0.3), 0.2e-9, SENT, FIT_FROM)
    short = instants < 150 * model.UI_S
    with pytest.raises(model.ModelError, match="fewer than 127"):
        model.fit_edges(instants[short], far[short], near[short], 0.2e-9, SENT, FIT_FROM)
    with pytest.raises(model.ModelError):
        model.fit_edges(instants, far[:-1], near, 0.2e-9, SENT, FIT_FROM)
    far[5000] = np.nan
    with pytest.raises(model.ModelError):
        model.fit_edges(instants, far, near, 0.2e-9, SENT, FIT_FROM)


def test_fit_edges_catches_a_wrong_bit():
    say("PRBS fit: one near-end bit unlike the bit sent in UI 100 fails and names that UI")
    wrong = list(SENT)
    wrong[100] = 1 - wrong[100]
    instants, far, near = link_waves(near_bits=wrong)
    with pytest.raises(model.ModelError, match=r"in 1 of \d+ UIs .* latency 0 UI .*UI 100\)"):
        model.fit_edges(instants, far, near, 0.2e-9, SENT, FIT_FROM, legs=24)


def test_fit_edges_passes_a_jittery_near_end():
    say("PRBS fit: a slow near end with large data-dependent jitter but the right bits passes")
    instants, far, near = link_waves(tau_s=1.15 * model.UI_S)
    fit = model.fit_edges(instants, far, near, 0.2e-9, SENT, FIT_FROM, legs=24)
    phase = fit["phase"]

    # Check that crossings stray past a quarter UI and some UIs stay small in the middle
    found = model.measure.crossings(instants, near, 0.2e-9, instants[-1])
    spread = (found - phase + model.UI_S / 2) % model.UI_S - model.UI_S / 2
    assert np.abs(spread).max() > 0.3 * model.UI_S
    assert fit["spread"] == pytest.approx(np.abs(spread).max())
    middle = np.interp(phase + (np.arange(4, 190) + 0.5) * model.UI_S, instants, near)
    assert np.abs(middle).min() < 0.25 * np.abs(middle).max()
    assert fit["near_mid_min"] < 0.25 * 0.3

    # The boundary moves with the near end, and the edges keep their times from the far end
    assert phase > 20e-12 + 0.2 * model.UI_S
    level = 0.5 * 0.33 / 24
    assert crossing(fit["rise"], level) + phase == pytest.approx(170e-12, abs=0.5e-12)
    assert crossing(fit["fall"], level) + phase == pytest.approx(190e-12, abs=0.5e-12)
    assert fit["rise"][-1] == pytest.approx(0.33 / 24, rel=1e-4)
    assert fit["residual"] < 1e-4


def test_fit_edges_sent_bits_shifted_by_one():
    say("PRBS fit: sent bits shifted by one whole bit match one UI later, a slip partway fails")
    instants, far, near = link_waves()
    reference = model.fit_edges(instants, far, near, 0.2e-9, SENT, FIT_FROM, legs=24)
    later = model.prbs(31, model.FIT_SEED, 201)[1:]
    shifted = model.fit_edges(instants, far, near, 0.2e-9, later, FIT_FROM - 1, legs=24)
    assert np.array_equal(shifted["rise"], reference["rise"])
    assert np.array_equal(shifted["fall"], reference["fall"])
    first = 3
    near_bits = (np.interp(20e-12 + (np.arange(first, 199) + 0.5) * model.UI_S, instants, near)
                 > 0).astype(int)
    assert model.match_sent_bits(near_bits, first, SENT) == 0
    assert model.match_sent_bits(near_bits, first, later) == 1
    assert model.match_sent_bits(near_bits, first, [0] + SENT) == -1
    with pytest.raises(model.ModelError, match="at 2 latencies"):
        model.match_sent_bits([0, 1] * 70, 2, [0, 1] * 71)

    # Repeat bit 89, so the near end runs one bit behind from UI 90 on
    slipped = SENT[:90] + SENT[89:-1]
    instants, far, near = link_waves(near_bits=slipped)
    with pytest.raises(model.ModelError, match="differ from the sent bits"):
        model.fit_edges(instants, far, near, 0.2e-9, SENT, FIT_FROM, legs=24)


@pytest.mark.parametrize("sent", [None, [], "0110", [0, 1, 2] * 70, [0.5] * 200, SENT[:100],
                                  [0, 1] * 100])
def test_fit_edges_refuses_missing_or_garbled_sent_bits(sent):
    say(f"PRBS fit: sent bits {str(sent)[:24]} are refused")
    instants, far, near = link_waves()
    with pytest.raises(model.ModelError):
        model.fit_edges(instants, far, near, 0.2e-9, sent, FIT_FROM, legs=24)


# Replay of a run through the edge records, and the eye check of the fit
def test_replay_known_answer():
    say("replay: two legs, a rise arriving after 2 samples and a fall after 3, four samples a UI")
    rise = np.array([0, 0, 1, 1, 1, 1, 1, 1]) * 0.5
    fall = np.array([0, 0, 0, -1, -1, -1, -1, -1]) * 0.5
    wave = model.replay(rise, fall, [0, 1, 0, 0], 2, 4)
    assert np.array_equal(wave, [[0, 0, 0, 0], [0, 0, 1, 1], [1, 1, 1, 0], [0, 0, 0, 0]])

    # Swapped edges, twice the legs and a start high each give another answer
    assert np.array_equal(model.replay(-fall, -rise, [0, 1, 0, 0], 2, 4),
                          [[0, 0, 0, 0], [0, 0, 0, 1], [1, 1, 0, 0], [0, 0, 0, 0]])
    assert np.array_equal(model.replay(rise, fall, [0, 1, 0, 0], 4, 4), 2 * wave)
    assert np.array_equal(model.replay(rise, fall, [1, 0, 1, 1], 2, 4),
                          [[1, 1, 1, 1], [1, 1, 1, 0], [0, 0, 1, 1], [1, 1, 1, 1]])


def test_replay_holds_the_last_value():
    say("replay: an edge older than its record holds the record's last value")
    rise = np.array([0.25, 0.5, 1.0, 1.0])
    wave = model.replay(rise, -rise, [0, 1, 1, 1, 1], 1, 2)
    assert np.array_equal(wave.ravel(), [0, 0, 0.25, 0.5, 1, 1, 1, 1, 1, 1])


@pytest.mark.parametrize("case", ["bits", "empty", "nan", "length", "ends", "negative", "uis"])
def test_replay_refuses_bad_input(case):
    say(f"replay: bad input ({case}) fails")
    rise = np.array([0.0, 0.5, 1.0, 1.0])
    fall = -rise
    bits = [0, 1, 0, 1]
    if case == "bits":
        bits = [0, 2, 0, 1]
    elif case == "empty":
        bits = []
    elif case == "nan":
        rise = np.array([0.0, np.nan, 1.0, 1.0])
    elif case == "length":
        fall = fall[:2]
    elif case == "ends":
        fall = np.array([0.0, -0.5, -1.0, -0.9])
    elif case == "negative":
        rise, fall = fall, rise
    else:
        rise, fall = rise[:3], fall[:3]
    with pytest.raises(model.ModelError):
        model.replay(rise, fall, bits, 1, 2)


def test_best_eye_known_answer():
    say("eye: lowest one less highest zero at each position, the best position, bits delayed")
    bits = np.array([1, 0, 1, 0, 1, 1])
    grid = np.array([[9.0, 9.0], [9.0, 9.0], [0.30, 0.20], [-0.10, -0.25], [0.20, 0.35],
                     [-0.20, -0.05]])
    rows = np.array([0, 1, 2, 3])

    # With two samples a UI, bit r at positions 4 and 5 reads grid row r + 2
    assert model.best_eye(grid, bits, rows, [4, 5]) == pytest.approx(0.30)
    assert model.best_eye(grid, bits, rows, [5, 4]) == pytest.approx(0.30)
    assert model.best_eye(grid, bits, rows, [5]) == pytest.approx(0.25)
    assert model.best_eye(2 * grid, bits, rows, [4, 5]) == pytest.approx(0.60)
    assert model.best_eye(-grid, 1 - bits, rows, [4, 5]) == pytest.approx(0.30)
    assert model.best_eye(grid, 1 - bits, rows, [4, 5]) == pytest.approx(-0.50)

    # Without the delay the bits meet the wrong UIs
    assert model.best_eye(grid, bits, rows, [0, 1]) == pytest.approx(-8.7)


@pytest.mark.parametrize("case", ["shape", "ones", "nan", "bits", "beyond", "rows"])
def test_best_eye_refuses_bad_input(case):
    say(f"eye: bad input ({case}) fails")
    bits = np.array([1, 0, 1, 0])
    grid = np.array([[0.3, 0.2], [-0.1, -0.2], [0.2, 0.1], [-0.3, -0.1]])
    rows, positions = [0, 1, 2], [0, 1, 2]
    if case == "shape":
        grid = grid[:3]
    elif case == "ones":
        bits = np.array([1, 1, 1, 0])
    elif case == "nan":
        grid[1, 1] = np.nan
    elif case == "bits":
        bits = np.array([1, 0, 3, 0])
    elif case == "beyond":
        positions = [4, 5]
    else:
        rows = []
    with pytest.raises(model.ModelError):
        model.best_eye(grid, bits, rows, positions)


def fitted(tmp_path, instants, far, near):
    """The fit of a run and its records as written to and read back from a file."""
    fit = model.fit_edges(instants, far, near, 0.2e-9, SENT, FIT_FROM, legs=24)
    params = rectangular(0.01)
    params.update(leg_rise_v=fit["rise"], leg_fall_v=fit["fall"])
    return fit, model.read_params(write(tmp_path, params))


def test_fit_eyes_of_a_linear_link(tmp_path):
    say("fit check: on a link of two edges the replayed eye equals the run's own eye")
    fit, params = fitted(tmp_path, *link_waves())
    eyes = model.fit_eyes(params, fit)
    positions = np.arange(model.EYE_UIS * SAMPLES)
    assert eyes["transistor"] == pytest.approx(model.best_eye(fit["far_grid"], fit["bits"],
                                                              fit["rows"], positions))
    assert eyes["model"] == pytest.approx(eyes["transistor"], rel=1e-4)
    assert eyes["error_pct"] < 0.01
    assert 0.2 < eyes["transistor"] < 0.33


def test_fit_eyes_catch_a_bad_record(tmp_path):
    say("fit check: records at twice or half the swing or with a weak fall fail, with both eyes")
    fit, params = fitted(tmp_path, *link_waves())
    for change in ("double", "half", "weak fall"):
        bad = dict(params)
        if change in ("double", "half"):
            scale = 2.0 if change == "double" else 0.5
            bad.update(leg_rise_v=scale * params["leg_rise_v"],
                       leg_fall_v=scale * params["leg_fall_v"])
        else:
            bad["leg_fall_v"] = params["leg_fall_v"].copy()
            bad["leg_fall_v"][:4 * SAMPLES] *= 0.8
        with pytest.raises(model.ModelError, match=r"eye of [\d.]+ mV against [\d.]+ mV"):
            model.fit_eyes(bad, fit)


def test_fit_eyes_limit_and_closed_eye(tmp_path):
    say("fit check: a replay 4% off passes the 5% limit and fails a 3% one; a closed eye fails")
    fit, params = fitted(tmp_path, *link_waves())
    scaled = dict(params, leg_rise_v=1.04 * params["leg_rise_v"],
                  leg_fall_v=1.04 * params["leg_fall_v"])
    assert model.fit_eyes(scaled, fit)["error_pct"] == pytest.approx(4.0, rel=1e-3)
    with pytest.raises(model.ModelError):
        model.fit_eyes(scaled, fit, limit_pct=3.0)
    closed = dict(fit, far_grid=np.zeros_like(fit["far_grid"]))
    with pytest.raises(model.ModelError, match="closed"):
        model.fit_eyes(params, closed)
    with pytest.raises(model.ModelError):
        model.fit_eyes(params, dict(fit, far_grid=fit["far_grid"][:-1]))


def test_prbs_matches_lane():
    say("PRBS7 period and the lane's generator")
    bits = model.prbs(7, 0x7F, 254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    with pytest.raises(model.ModelError):
        model.prbs(7, 0, 10)


def test_code_arguments_reject_out_of_range():
    say("codes out of range are refused before the model runs")
    with pytest.raises(model.ModelError):
        model.code_arguments({"trim_p": 64, "trim_n": 3, "pre": 0, "post": 0})
    with pytest.raises(model.ModelError):
        model.code_arguments({"trim_p": 3, "trim_n": 3, "pre": 5, "post": 0})


def test_launches_from_the_model_lines():
    say("launches are taken from the model's line at the trained codes, and must be there")
    text = ("link_model: main 22 pre 0 post 2 trim 31 33 weight 1.0 phase_s 1.8e-10 "
            "launches_s 2.0e-11 4.0e-11 eye_v 0.1\n"
            "link_model: main 21 pre 1 post 2 trim 31 33 weight 1.0 phase_s 1.8e-10 "
            "launches_s 3.0e-11 5.0e-11 eye_v 0.1\n")
    assert model.model_launches(text, 1, 2, 31, 33) == [3.0e-11, 5.0e-11]
    assert model.model_launches(text, 0, 2, 31, 33) == [2.0e-11, 4.0e-11]
    with pytest.raises(model.ModelError):
        model.model_launches(text, 0, 3, 31, 33)
    with pytest.raises(model.ModelError):
        model.model_launches(text.replace("3.0e-11", "x"), 1, 2, 31, 33)


@pytest.fixture(scope="module")
def evaluator(tmp_path_factory):
    if VERILATOR is None:
        pytest.fail("verilator is not on PATH")
    say("building the run on the model in Verilator, which holds the evaluation top")
    return model.build_step(tmp_path_factory.mktemp("eval"))


def test_model_eye_known_answer(tmp_path, evaluator):
    say("model eye on flat pulses: 24 legs, then post 2, then both aggressors")
    level = 0.01
    bits = model.prbs(7, 0x7F, 400)
    codes = {"trim_p": 32, "trim_n": 32, "pre": 0, "post": 0}
    quiet = write(tmp_path, rectangular(level), "quiet.txt")
    assert model.model_eye(quiet, codes, bits, [0.0, 0.0], folder=tmp_path / "a", binary=evaluator) == \
        pytest.approx(24 * level, rel=1e-6)
    codes["post"] = 2
    assert model.model_eye(quiet, codes, bits, [0.0, 0.0], folder=tmp_path / "b", binary=evaluator) == \
        pytest.approx(20 * level, rel=1e-6)
    noisy = write(tmp_path, rectangular(level, fext_v=0.004), "noisy.txt")
    assert model.model_eye(noisy, codes, bits, [0.0, 0.0], folder=tmp_path / "c", binary=evaluator) == \
        pytest.approx(20 * level - 2 * 0.004, rel=1e-6)


def test_model_weight_and_prbs31(tmp_path, evaluator):
    say("PRBS31 run: leg weight against the budget's, and no errors on a clean link")
    sys.path.insert(0, str(ROOT / "budget"))
    import link_budget
    params = rectangular(0.01)
    path = write(tmp_path, params)
    codes = {"trim_p": 10, "trim_n": 15, "pre": 1, "post": 3}
    figures = model.prbs31_run(path, codes, 5000, tmp_path / "long", binary=evaluator)
    assert figures["bits"] == 5000
    assert figures["errors"] == 0
    expected = link_budget.leg_weight(params, 24, 10, 15)
    assert expected != pytest.approx(1.0, abs=0.01)
    assert figures["weight"] == pytest.approx(expected, rel=1e-6)


def test_model_refuses_garbled_file(tmp_path, evaluator):
    say("the SystemVerilog reader stops on an unknown record")
    path = write(tmp_path, rectangular(0.01))
    path.write_text(path.read_text() + "leg_sideways_ohm 1 5\n")
    with pytest.raises(model.ModelError):
        model.model_eye(path, {"trim_p": 32, "trim_n": 32, "pre": 0, "post": 0},
                        model.prbs(7, 0x7F, 300), [0.0, 0.0], folder=tmp_path / "g", binary=evaluator)


@pytest.mark.parametrize("last_fall", ["-0.0099", "0.01", "-0.0100001"])
def test_model_refuses_edges_that_end_apart(tmp_path, evaluator, last_fall):
    say(f"the SystemVerilog reader stops on a fall that ends on {last_fall} against a rise at 0.01")
    lines = write(tmp_path, rectangular(0.01)).read_text().splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith("leg_fall_v "))
    lines[index] = " ".join(lines[index].split()[:-1] + [last_fall])
    path = tmp_path / "apart.txt"
    path.write_text("\n".join(lines) + "\n")
    folder = tmp_path / "run"
    folder.mkdir()
    model.write_stimulus(folder / "stimulus.txt", model.prbs(7, 0x7F, 300),
                         [model.prbs(15, seed, 300) for seed in model.AGGRESSOR_SEEDS], [0.0, 0.0], 40)
    codes = model.code_arguments({"trim_p": 32, "trim_n": 32, "pre": 0, "post": 0})
    with pytest.raises(model.ModelError, match="one positive swing and its negative"):
        model.run_command([str(evaluator), "+eval", f"+params={path}", "+stimulus=stimulus.txt"]
                          + codes, folder, "apart")

    # The same file with the fall ending on -0.01 runs
    lines[index] = " ".join(lines[index].split()[:-1] + ["-0.01"])
    path.write_text("\n".join(lines) + "\n")
    output, _ = model.run_command([str(evaluator), "+eval", f"+params={path}",
                                   "+stimulus=stimulus.txt"] + codes, folder, "together")
    assert model.parse_eval(output)["eye_height_v"] == pytest.approx(0.24, rel=1e-6)


def test_shunt_pads_known_answer():
    say("a 150 fF shunt on a matched through gives S21 = 2 / (2 + j w C Z0), port order kept")
    import skrf
    frequency = np.array([0.0, 4e9, 8e9])
    s = np.zeros((3, 12, 12), complex)
    for near, far in ((2, 8), (3, 9), (0, 6)):
        s[:, far, near] = s[:, near, far] = 1.0
    network = skrf.Network(frequency=frequency, s=s, z0=50, f_unit="Hz")
    network.port_names = [f"p{i}" for i in range(12)]
    loaded = model.shunt_loaded(network, [8, 9], 150e-15)
    expected = 2 / (2 + 2j * np.pi * frequency * 150e-15 * 50)
    assert np.allclose(loaded.s[:, 8, 2], expected)
    assert np.allclose(loaded.s[:, 9, 3], expected)
    assert np.allclose(loaded.s[:, 6, 0], 1.0)
    assert loaded.port_names == network.port_names


def test_crosstalk_scale_and_origin():
    say("crosstalk record: vdd launched, t = 0 at the aggressor's edge centre, both pairs kept apart")
    import skrf
    delay = 200e-12
    frequency = np.arange(0, 50e9 + 50e6, 100e6)
    s = np.zeros((len(frequency), 12, 12), complex)
    index = {name: i for i, name in enumerate(model.channel.PORTS)}
    for far, near, gain in (("fvp", "a1p", 0.05), ("fvn", "a1n", 0.05), ("fvp", "a2p", 0.02),
                            ("fvn", "a2n", 0.02)):
        s[:, index[far], index[near]] = gain * np.exp(-2j * np.pi * frequency * delay)
        s[:, index[near], index[far]] = s[:, index[far], index[near]]
    network = skrf.Network(frequency=frequency, s=s, z0=50, f_unit="Hz")
    network.port_names = list(model.channel.PORTS)
    first, second = model.crosstalk_pulses(network, 0.7, 0.0)
    dt = model.UI_S / model.SAMPLES_PER_UI
    middle = int(round((delay + model.UI_S / 2) / dt))
    assert first[middle] == pytest.approx(0.7 * 0.05, rel=0.03)
    assert second[middle] == pytest.approx(0.7 * 0.02, rel=0.03)
    assert abs(first[int(round((delay - 15e-12) / dt))]) < 0.05 * 0.7 * 0.05
    half = first.max() / 2
    rising = np.nonzero(first > half)[0][0] * dt
    assert rising == pytest.approx(delay, abs=dt)


def ramp_eye(bits, level, duty_pct, first):
    """Eye height of a one-UI ramp step on 24 legs, odd boundaries moved by the duty error."""
    shift = 2 * SAMPLES * duty_pct / 100
    amplitude = np.array([1.0 if bit else -1.0 for bit in bits])

    def step(age):
        return 24 * level * np.clip((age - 3 * SAMPLES) / SAMPLES, 0, 1)

    best = None
    for phase in range(4 * SAMPLES - SAMPLES // 2, 4 * SAMPLES + SAMPLES // 2):
        values = []
        for n in range(first, len(bits) - 1):
            now = n * SAMPLES + phase
            oldest = max(1, n - 6)
            total = 0.5 * amplitude[oldest - 1] * step(1e9)
            for k in range(oldest, n + 2):
                if amplitude[k] != amplitude[k - 1]:
                    boundary = k * SAMPLES + (shift if k % 2 else 0.0)
                    total += 0.5 * (amplitude[k] - amplitude[k - 1]) * step(now - boundary)
            values.append(total)
        values = np.array(values)
        sent = np.array(bits[first:len(bits) - 1])
        height = values[sent == 1].min() - values[sent == 0].max()
        best = height if best is None else max(best, height)
    return best


@pytest.mark.parametrize("duty_pct", [0.0, 10.0, -10.0])
def test_duty_cycle_moves_odd_boundaries(tmp_path, evaluator, duty_pct):
    say(f"ramp step with a {duty_pct:g}% duty-cycle error against a direct superposition")
    level = 0.01
    ramp = np.clip((np.arange(SAMPLES * UIS) - 3 * SAMPLES) / SAMPLES, 0, 1) * level
    params = rectangular(level, duty_pct=duty_pct)
    params.update(leg_rise_v=ramp, leg_fall_v=-ramp)
    path = write(tmp_path, params)
    bits = model.prbs(7, 0x7F, 300)
    codes = {"trim_p": 32, "trim_n": 32, "pre": 0, "post": 0}
    height = model.model_eye(path, codes, bits, [0.0, 0.0], compare_from=40,
                             folder=tmp_path / "eye", binary=evaluator)
    expected = ramp_eye(bits, level, duty_pct, 40)
    assert height == pytest.approx(expected, rel=1e-6)

    # A 10% error moves the odd boundaries by 6.4 of the 32 samples a UI
    if duty_pct:
        assert expected < ramp_eye(bits, level, 0.0, 40) - 0.1 * 24 * level


def interpolated(record, positions):
    """A step record at positions in samples: zero up to 0, held at its last value after it."""
    values = np.interp(positions, np.arange(record.size), record)
    return np.where(positions <= 0, 0.0, values)


def group_levels(bits, main, pre, post):
    """Levels of the main, pre and post legs in each UI: the bit, the inverted next bit and the
    inverted previous bit, the ends repeated."""
    now = 2 * np.asarray(bits, dtype=float) - 1
    after = np.append(now[1:], now[-1])
    before = np.insert(now[:-1], 0, now[0])
    return [(main, now), (pre, -after), (post, -before)]


def boundary_positions(count, phase, duty_pct):
    """Age in samples of boundary k at the sample of bit n, odd boundaries moved by the duty error."""
    n = np.arange(count)[:, None]
    k = np.arange(1, count)[None, :]
    return (n - k) * SAMPLES + phase - (k % 2) * 2 * SAMPLES * duty_pct / 100


def pulse_far_end(step, bits, main, pre, post, duty_pct, phase):
    """Far end as the model summed it with one step: half of each change of the net level."""
    level = sum(legs * values for legs, values in group_levels(bits, main, pre, post))
    ages = boundary_positions(len(bits), phase, duty_pct)
    return 0.5 * level[0] * step[-1] + interpolated(step, ages) @ (0.5 * np.diff(level))


def edge_far_end(rise, fall, bits, main, pre, post, duty_pct, phase):
    """Far end with the rise of every group of legs that goes up and the fall of every group
    that goes down."""
    groups = group_levels(bits, main, pre, post)
    rising = sum(legs * (np.diff(values) > 0) for legs, values in groups)
    falling = sum(legs * (np.diff(values) < 0) for legs, values in groups)
    level = sum(legs * values for legs, values in groups)
    ages = boundary_positions(len(bits), phase, duty_pct)
    return (0.5 * level[0] * rise[-1] + interpolated(rise, ages) @ rising
            + interpolated(fall, ages) @ falling)


def reference_eye(far_end, rise, fall, bits, main, pre, post, duty_pct, first):
    """Best eye over one UI of phases around the largest mean symbol response with the taps,
    as the model searches, with far_end one of the two sums above."""
    linear = (rise - fall) / 2
    symbol = linear - np.concatenate((np.zeros(SAMPLES), linear[:-SAMPLES]))
    early = np.concatenate((symbol[SAMPLES:], np.zeros(SAMPLES)))
    late = np.concatenate((np.zeros(SAMPLES), symbol[:-SAMPLES]))
    cursor = int(np.argmax(main * symbol - pre * early - post * late))
    sent = np.asarray(bits[first:len(bits) - 1])
    best = None
    for phase in range(max(cursor - SAMPLES // 2, 0), cursor + SAMPLES // 2):
        values = far_end(phase)[first:len(bits) - 1]
        height = values[sent == 1].min() - values[sent == 0].max()
        best = height if best is None else max(best, height)
    return best


def test_equal_edges_give_the_pulse_model(tmp_path, evaluator):
    say("model eye with R = -F, taps and a duty error against the one-step superposition")
    level = 0.01
    ramp = np.clip((np.arange(SAMPLES * UIS) - 3 * SAMPLES) / SAMPLES, 0, 1) * level
    ramp += 0.2 * level * np.exp(-np.arange(SAMPLES * UIS) / 90.0) * (np.arange(SAMPLES * UIS) > 96)
    ramp[-SAMPLES:] = ramp[-1]
    params = rectangular(level, duty_pct=3.0)
    params.update(leg_rise_v=ramp, leg_fall_v=-ramp)
    path = write(tmp_path, params)
    ramp = model.read_params(path)["leg_rise_v"]
    bits = model.prbs(7, 0x7F, 300)
    codes = {"trim_p": 32, "trim_n": 32, "pre": 1, "post": 3}
    height = model.model_eye(path, codes, bits, [0.0, 0.0], compare_from=40,
                             folder=tmp_path / "eye", binary=evaluator)
    expected = reference_eye(lambda phase: pulse_far_end(ramp, bits, 20, 1, 3, 3.0, phase),
                             ramp, -ramp, bits, 20, 1, 3, 3.0, 40)
    # The model prints its eye to 1 nV
    assert height == pytest.approx(expected, abs=1e-9)


def test_unequal_edges_each_at_their_own_transition(tmp_path, evaluator):
    say("model eye with a later, slower fall, taps and a duty error against a direct sum of edges")
    ages = record_ages()
    rise, fall = RISE(ages) / 24, FALL(ages) / 24
    rise[-SAMPLES:], fall[-SAMPLES:] = rise[-1], -rise[-1]
    params = rectangular(0.01, duty_pct=3.0)
    params.update(leg_rise_v=rise, leg_fall_v=fall)
    path = write(tmp_path, params)
    written = model.read_params(path)
    rise, fall = written["leg_rise_v"], written["leg_fall_v"]
    bits = model.prbs(7, 0x7F, 300)
    codes = {"trim_p": 32, "trim_n": 32, "pre": 1, "post": 3}
    height = model.model_eye(path, codes, bits, [0.0, 0.0], compare_from=40,
                             folder=tmp_path / "eye", binary=evaluator)

    def eye(first, second):
        return reference_eye(lambda phase: edge_far_end(first, second, bits, 20, 1, 3, 3.0, phase),
                             first, second, bits, 20, 1, 3, 3.0, 40)
    expected = eye(rise, fall)
    assert height == pytest.approx(expected, abs=1e-9)

    # The rise or the mean edge in place of both give another eye
    assert abs(eye(rise, -rise) - expected) > 0.01 * expected
    mean = (rise - fall) / 2
    assert abs(eye(mean, -mean) - expected) > 0.01 * expected
