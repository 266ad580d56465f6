# Channel bench tests
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import channel  # noqa: E402

UI = 62.5e-12
RISE = 15e-12
INDEX = {name: i for i, name in enumerate(channel.PORTS)}


def say(message):
    print(f"test_channel: {message}", file=sys.stderr, flush=True)


def synthetic(paths, fstep=100e6, fstop=50e9, reflect=0.0):
    """12-port network with S[far, near] = gain * exp(-j w delay) for each (far, near, gain, delay)."""
    frequency = np.arange(0, fstop + fstep / 2, fstep)
    s = np.zeros((len(frequency), 12, 12), complex)
    for i in range(12):
        s[:, i, i] = reflect
    for far, near, gain, delay in paths:
        value = gain * np.exp(-2j * np.pi * frequency * delay)
        s[:, INDEX[far], INDEX[near]] = value
        s[:, INDEX[near], INDEX[far]] = value
    return skrf.Network(frequency=frequency, s=s, z0=50, f_unit="Hz")


def through(gain=1.0, delay=0.0, victim_gain=None):
    paths = []
    for line in ("a1p", "a1n", "vp", "vn", "a2p", "a2n"):
        g = victim_gain if (victim_gain is not None and line in ("vp", "vn")) else gain
        paths.append(("f" + line, line, g, delay))
    return paths


def trapezoid(t, start, amplitude):
    rise = np.clip((t - start) / RISE, 0, 1)
    fall = np.clip((t - start - UI) / RISE, 0, 1)
    return amplitude * (rise - fall)


def resistive_netlist(path, victim_ohm, aggressor_ohm):
    lines = ["* resistive lines", ".subckt channel " + " ".join(channel.PORTS)]
    for line in ("a1p", "a1n", "vp", "vn", "a2p", "a2n"):
        value = victim_ohm if line in ("vp", "vn") else aggressor_ohm
        lines.append(f"R{line} {line} f{line} {value}")
    lines += [".ends channel", ""]
    path.write_text("\n".join(lines))
    return path


# Measurement helpers, known answers

def test_loss_of_series_resistors_through_ngspice(tmp_path):
    say("resistive lines through ngspice AC")
    netlist = resistive_netlist(tmp_path / "resistive.sp", 20, 60)
    network = channel.simulate(tmp_path / "run", netlist=netlist, fstep_hz=1e9, fstop_hz=10e9)
    assert network.nports == 12
    # 20 ohm per line in a 100 ohm differential system: S21 = 200 / 240
    assert channel.loss_db(network) == pytest.approx(20 * np.log10(240 / 200), abs=1e-6)
    victim_far, victim_near = INDEX["fvp"], INDEX["vp"]
    assert network.s[3, victim_near, victim_near].real == pytest.approx(20 / 120, abs=1e-9)
    assert network.s[3, victim_far, victim_near].real == pytest.approx(100 / 120, abs=1e-9)
    assert network.s[3, INDEX["fa1p"], INDEX["a1p"]].real == pytest.approx(100 / 160, abs=1e-9)
    with pytest.raises(channel.ChannelError):
        channel.fext_db(network)


def test_loss_reads_the_victim_pair():
    network = synthetic(through(gain=0.25, victim_gain=0.5))
    assert channel.loss_db(network) == pytest.approx(20 * np.log10(2), abs=1e-9)
    network = synthetic(through(gain=0.5, victim_gain=0.25))
    assert channel.loss_db(network) == pytest.approx(20 * np.log10(4), abs=1e-9)


@pytest.mark.parametrize("first, second", [(0.1, 0.02), (0.02, 0.1)])
def test_fext_keeps_aggressor_order(first, second):
    paths = through(0.5) + [("fvp", "a1p", first, 0.0), ("fvn", "a2n", second, 0.0)]
    fext_a1, fext_a2 = channel.fext_db(synthetic(paths))
    # One single-ended coupling reaches the differential view at half its size
    assert fext_a1 == pytest.approx(20 * np.log10(first / 2), abs=1e-9)
    assert fext_a2 == pytest.approx(20 * np.log10(second / 2), abs=1e-9)


def test_pulse_of_ideal_line():
    say("pulse responses of an ideal matched line")
    delay = 100e-12
    paths = through(1.0, delay, victim_gain=0.5) + [("fvp", "a1p", 0.1, delay), ("fvp", "a2p", -0.04, delay)]
    response = channel.pulse_responses(synthetic(paths), ui_s=UI, rise_s=RISE)
    t = response.time_s
    assert t[1] - t[0] == pytest.approx(1e-12)
    # Allow 8% of each amplitude, because the lossless line cut at 50 GHz rings by about 6%
    assert np.max(np.abs(response.victim - trapezoid(t, delay, 0.5))) < 0.04
    assert np.max(np.abs(response.fext_a1 - trapezoid(t, delay, 0.05))) < 0.004
    assert np.max(np.abs(response.fext_a2 - trapezoid(t, delay, -0.02))) < 0.0016
    peak = t[np.argmax(response.victim)]
    assert delay + RISE <= peak + 1e-12 and peak <= delay + UI + 1e-12


# Garbled or missing input

def test_nan_fails():
    network = synthetic(through(0.5))
    network.s[10, 0, 0] = np.nan
    with pytest.raises(channel.ChannelError):
        channel.loss_db(network)
    with pytest.raises(channel.ChannelError):
        channel.pulse_responses(network)


def test_wrong_port_count_fails():
    frequency = np.linspace(0, 20e9, 21)
    network = skrf.Network(frequency=frequency, s=np.zeros((21, 4, 4)), z0=50, f_unit="Hz")
    with pytest.raises(channel.ChannelError):
        channel.loss_db(network)


def test_frequency_outside_sweep_fails():
    network = synthetic(through(0.5), fstop=5e9)
    with pytest.raises(channel.ChannelError):
        channel.loss_db(network, 8e9)


def test_pulse_needs_uniform_sweep_from_dc():
    network = synthetic(through(0.5))
    with pytest.raises(channel.ChannelError):
        channel.pulse_responses(network[1:])


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(channel.ChannelError):
        channel.simulate(tmp_path, netlist=tmp_path / "absent.sp")


def test_garbled_netlist_fails(tmp_path):
    netlist = tmp_path / "garbled.sp"
    netlist.write_text(".subckt channel " + " ".join(channel.PORTS) + "\nXq vp fvp nosuch\n.ends channel\n")
    with pytest.raises(channel.ChannelError):
        channel.simulate(tmp_path / "run", netlist=netlist, fstep_hz=1e9, fstop_hz=10e9)


def test_main_prints_figures_and_touchstone(tmp_path, monkeypatch, capsys):
    paths = through(0.5) + [("fvp", "a1p", 0.1, 0.0), ("fvn", "a2n", 0.02, 0.0)]
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(channel, "simulate", lambda run_dir, includes: synthetic(paths))
    assert channel.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["loss_8g_db = 6.021", "fext_8g_db = -26.021", "fext_8g_db = -40.000"]
    assert (tmp_path / "channel.s12p").is_file()


def test_main_fails_on_simulation_error(tmp_path, monkeypatch, capsys):
    def broken(run_dir, includes):
        raise channel.ChannelError("ngspice exited with 1")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(channel, "simulate", broken)
    assert channel.main() == 1
    output = capsys.readouterr().out
    assert output.startswith("FAIL ")
    assert "=" not in output


# Channel model: transient pulse against the inverse FFT of S21

@pytest.fixture(scope="module")
def model_network(tmp_path_factory):
    say("ngspice AC of channel/channel.sp")
    return channel.simulate(tmp_path_factory.mktemp("channel_ac"))


def test_model_figures(model_network):
    assert 5.75 <= channel.loss_db(model_network) <= 6.25
    for value in channel.fext_db(model_network):
        assert -27 <= value <= -25


def test_transient_pulse_matches_inverse_fft(model_network, tmp_path):
    # Drive the victim at 0 ns and each aggressor pair 2 ns later than the one before
    starts = {"v": 0.0, "a1": 2e-9, "a2": 4e-9}
    drives = {"vp": ("v", 1), "vn": ("v", -1), "a1p": ("a1", 1), "a1n": ("a1", -1),
              "a2p": ("a2", 1), "a2n": ("a2", -1)}
    lines = ["* Channel pulse transient", f".include {channel.NETLIST}",
             "Xchannel " + " ".join(channel.PORTS) + " channel"]
    for port in channel.PORTS:
        if port in drives:
            key, sign = drives[port]
            start = starts[key]
            points = [(start, 0), (start + RISE, sign), (start + UI, sign), (start + UI + RISE, 0)]
            if start > 0:
                points.insert(0, (0, 0))
            wave = " ".join(f"{t:.6g} {v:g}" for t, v in points)
            lines += [f"R{port} s{port} {port} 50", f"V{port} s{port} 0 pwl({wave})"]
        else:
            lines.append(f"R{port} {port} 0 50")
    lines += [".tran 1p 6n 0 1p", ".control", "set num_threads=1", "run",
              "wrdata pulse.txt v(fvp) v(fvn)", ".endc", ".end", ""]
    (tmp_path / "pulse.sp").write_text("\n".join(lines))

    say("ngspice transient, 6 ns at 1 ps")
    result = subprocess.run(["ngspice", "-b", "pulse.sp"], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    data = np.loadtxt(tmp_path / "pulse.txt")
    assert data[-1, 0] == pytest.approx(6e-9, rel=1e-6), "transient stopped early"
    t = data[:, 0]
    measured = data[:, 1] - data[:, 3]

    response = channel.pulse_responses(model_network, ui_s=UI, rise_s=RISE)
    expected = np.zeros_like(t)
    for key, wave in (("v", response.victim), ("a1", response.fext_a1), ("a2", response.fext_a2)):
        expected += np.interp(t - starts[key], response.time_s, wave, left=0, right=0)

    # Hold each window to a few percent of its own peak
    for key, limit in (("v", 0.03), ("a1", 0.15), ("a2", 0.15)):
        window = (t >= starts[key]) & (t < starts[key] + 2e-9)
        peak = np.max(np.abs(expected[window]))
        error = np.max(np.abs(measured[window] - expected[window]))
        say(f"{key}: peak {peak * 1e3:.1f} mV, largest difference {error * 1e3:.2f} mV")
        assert peak > 0.02
        assert error < limit * peak
