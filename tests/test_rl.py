"""Return loss measurement tests"""

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import rl  # noqa: E402

VDD = 0.7
PIN_F = 250e-15

# 50 ohm with 250 fF on each pin, x = 2 pi f R C, |Gamma| = x / sqrt(4 + x^2)
HAND_LOW_DB = 16.183   # 4 GHz, x = 0.3142, |Gamma| = 0.1552
HAND_HIGH_DB = 10.466  # 8 GHz, x = 0.6283, |Gamma| = 0.2997


def grid():
    return rl.START_HZ + rl.STEP_HZ * np.arange(rl.sweep_points())


def pin_admittance(frequency, ohm_p, ohm_n, farad=PIN_F):
    omega = 2 * np.pi * np.asarray(frequency)
    y = np.zeros((len(omega), 2, 2), dtype=complex)
    y[:, 0, 0] = 1 / ohm_p + 1j * omega * farad
    y[:, 1, 1] = 1 / ohm_n + 1j * omega * farad
    return y


def rc_network(ohm_p=50, ohm_n=50):
    """Thevenin pins driving high with a capacitor each, in the shape of the driver deck."""
    return ["Vopen_txp open_txp 0 0.7", f"Rsource_txp open_txp txp {ohm_p}",
            f"Cpin_txp txp 0 {PIN_F:.4g}",
            f"Rsource_txn txn 0 {ohm_n}", f"Cpin_txn txn 0 {PIN_F:.4g}"]


def write_sweep(path, rows):
    path.write_text("\n".join(" ".join(f"{value:.8e}" for value in row) for row in rows) + "\n")
    return path


# Known answers

def test_hand_worked_rc_pins():
    print("rl: 50 ohm and 250 fF on each pin against the hand-worked figures")
    frequency = grid()
    loss = rl.return_loss_db(rl.differential_reflection(pin_admittance(frequency, 50, 50)))
    low, low_at = rl.band_worst(frequency, loss, rl.LOW_BAND)
    high, high_at = rl.band_worst(frequency, loss, rl.HIGH_BAND)
    assert low == pytest.approx(HAND_LOW_DB, abs=0.005)
    assert high == pytest.approx(HAND_HIGH_DB, abs=0.005)
    assert low_at == pytest.approx(4e9)
    assert high_at == pytest.approx(8e9)


def test_reflection_sign_and_port():
    print("rl: 100 ohm pins reflect +1/3 and a capacitive pin turns the phase negative")
    frequency = np.array([1e9, 2e9])
    open_ish = rl.differential_reflection(pin_admittance(frequency, 100, 100, farad=0.0))
    assert open_ish == pytest.approx([1 / 3, 1 / 3], abs=1e-9)
    capacitive = rl.differential_reflection(pin_admittance(frequency, 50, 50))
    assert np.all(capacitive.imag < 0)


def test_termination_is_taken_out():
    print("rl: a 100 ohm termination across the pads is removed from the admittance")
    frequency = grid()
    y_die = pin_admittance(frequency, 45, 55)
    termination = np.array([[1, -1], [-1, 1]]) / rl.PORT_OHM
    z_total = np.linalg.inv(y_die + termination)
    assert rl.die_admittance(z_total) == pytest.approx(y_die, rel=1e-9, abs=1e-12)


def test_pin_capacitance_from_slope():
    print("rl: 250 fF read back from the imaginary admittance")
    frequency = grid()
    for value in rl.pin_capacitance(frequency, pin_admittance(frequency, 50, 50)):
        assert value == pytest.approx(PIN_F, rel=1e-6)


def test_known_network_through_ngspice(tmp_path):
    print("rl: 50 ohm and 250 fF pins through the AC deck in ngspice")
    result = rl.sweep(tmp_path, "known", ["* Known pin network"], rc_network(), 1, VDD / 2)
    assert result["volts"]["txp"] == pytest.approx(0.75 * VDD, abs=1e-4)
    assert result["volts"]["txn"] == pytest.approx(0.25 * VDD, abs=1e-4)
    low, _ = rl.band_worst(result["frequency"], result["loss_db"], rl.LOW_BAND)
    high, _ = rl.band_worst(result["frequency"], result["loss_db"], rl.HIGH_BAND)
    assert low == pytest.approx(HAND_LOW_DB, abs=0.02)
    assert high == pytest.approx(HAND_HIGH_DB, abs=0.02)
    for value in result["capacitance"]:
        assert value == pytest.approx(PIN_F, rel=1e-3)


@pytest.mark.parametrize("main, swing_v", [(0, VDD / 2), (1, VDD / 4)])
def test_wrong_operating_point_fails(tmp_path, main, swing_v):
    print(f"rl: a network driving high {VDD / 2:g} V apart, expected main {main} and {swing_v:g} V")
    with pytest.raises(rl.ReturnLossError):
        rl.sweep(tmp_path, "wrong", ["* Pin network"], rc_network(), main, swing_v)


def test_expected_swing_of_a_state():
    print("rl: ideal swing at pre 0 post 4, steady and transition")
    assert rl.expected_swing(0.7, 0, 4, agree=True) == pytest.approx(0.35 * 16 / 24)
    assert rl.expected_swing(0.7, 0, 4, agree=False) == pytest.approx(0.35)
    assert rl.expected_swing(0.7, 4, 7, agree=True) == pytest.approx(0.35 * 2 / 24)


# Worst of unequal values

@pytest.mark.parametrize("order", [("steady", "transition"), ("transition", "steady")])
def test_worst_state_in_both_orders(order):
    print(f"rl: worst of 9.5 and 11.0 dB given as {order}")
    values = {"steady": 9.5, "transition": 11.0}
    assert rl.worst_state({key: values[key] for key in order}) == ("steady", 9.5)


@pytest.mark.parametrize("dip_hz", [0.5e9, 3.5e9])
def test_band_worst_finds_the_dip_and_ignores_the_other_band(dip_hz):
    print(f"rl: a 7 dB dip at {dip_hz / 1e9:g} GHz, and 3 dB in the high band")
    frequency = grid()
    loss = np.full(frequency.shape, 20.0)
    loss[np.argmin(np.abs(frequency - dip_hz))] = 7.0
    loss[np.argmin(np.abs(frequency - 6e9))] = 3.0
    assert rl.band_worst(frequency, loss, rl.LOW_BAND) == (7.0, pytest.approx(dip_hz))
    assert rl.band_worst(frequency, loss, rl.HIGH_BAND)[0] == 3.0


# Inputs that must fail

def test_missing_state_sweep_fails(tmp_path):
    print("rl: sweeps run by the caller must hold every state")
    env = {"corner": "tt", "cap_scale": 1.0, "wire_scale": 1.0, "vdd": 0.7}
    with pytest.raises(rl.ReturnLossError, match="no sweep of state"):
        rl.return_loss(env, tmp_path, {}, sweeps={})


def test_missing_sweep_fails(tmp_path):
    print("rl: missing sweep file")
    with pytest.raises(rl.ReturnLossError):
        rl.read_sweep(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", ["", "garbled line of text\n", "1e8 1 2 1e8 3\n2e8 1 2 2e8 3\n",
                                  "1e8 1 nan 1e8 3 4\n2e8 1 2 2e8 3 4\n",
                                  "1e8 1 2 1e8 3 4\n2e8 1 2 3e8 3 4\n",
                                  "2e8 1 2 2e8 3 4\n1e8 1 2 1e8 3 4\n"])
def test_bad_sweep_fails(tmp_path, text):
    print(f"rl: sweep file {text[:30]!r} must fail")
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(rl.ReturnLossError):
        rl.read_sweep(path)


def test_good_sweep_reads(tmp_path):
    print("rl: two-row sweep file")
    path = write_sweep(tmp_path / "good.txt", [(1e8, 1, 2, 1e8, 3, 4), (2e8, 5, 6, 2e8, 7, 8)])
    frequency, txp, txn = rl.read_sweep(path)
    assert list(frequency) == [1e8, 2e8]
    assert list(txp) == [1 + 2j, 5 + 6j]
    assert list(txn) == [3 + 4j, 7 + 8j]


@pytest.mark.parametrize("start_hz, stop_hz, step_hz, band", [
    (0.1e9, 7.9e9, 10e6, rl.HIGH_BAND), (0.2e9, 8e9, 10e6, rl.LOW_BAND),
    (0.1e9, 8.1e9, 0.2e9, rl.LOW_BAND)])
def test_band_not_covered_fails(start_hz, stop_hz, step_hz, band):
    print(f"rl: sweep {start_hz / 1e9:g} to {stop_hz / 1e9:g} GHz in {step_hz / 1e6:g} MHz steps, "
          f"band {band[0] / 1e9:g} to {band[1] / 1e9:g} GHz")
    frequency = np.arange(start_hz, stop_hz + step_hz / 2, step_hz)
    loss = np.full(frequency.shape, 12.0)
    with pytest.raises(rl.ReturnLossError):
        rl.band_worst(frequency, loss, band)


@pytest.mark.parametrize("frequency, loss", [([], []), ([4e9, 8e9], [1.0]),
                                             ([4e9, 8e9], [math.nan, 1.0])])
def test_empty_or_unequal_sweep_fails(frequency, loss):
    print(f"rl: {len(frequency)} frequencies and {len(loss)} losses")
    with pytest.raises(rl.ReturnLossError):
        rl.band_worst(frequency, loss, rl.HIGH_BAND)


def test_zero_or_bad_reflection_fails():
    print("rl: reflection of zero or nan")
    for gamma in ([0.1, 0.0], [math.nan], []):
        with pytest.raises(rl.ReturnLossError):
            rl.return_loss_db(gamma)
