"""Output impedance measurement tests"""

import math
import pathlib
import sys
import threading
import time

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import spice  # noqa: E402
import zout  # noqa: E402

VDD = 0.7
PREAMBLE = ["* Known source network"]


def network(source_p, source_n, windows=2):
    """Two Thevenin sources with pad capacitance, driving high in window 0 and low in window 1."""
    def lines(window_s):
        levels = [VDD if k % 2 == 0 else 0.0 for k in range(windows)]
        out = []
        for pad, resistance, polarity in (("txp", source_p, 1), ("txn", source_n, 0)):
            wanted = levels if polarity else [VDD - level for level in levels]
            wave = zout.pwl(zout.window_levels(wanted, window_s))
            out.append(f"Vopen_{pad} open_{pad} 0 {wave}")
            out.append(f"Rsource_{pad} open_{pad} {pad} {resistance}")
            out.append(f"Cpad_{pad} {pad} 0 150f")
        return out
    return lines


def run(tmp_path, source_p, source_n, name="known"):
    print(f"measuring a {source_p} ohm and a {source_n} ohm source")
    return zout.measure(tmp_path, name, PREAMBLE, network(source_p, source_n), 2,
                        log=print)[0]


# Known networks

def test_matched_source_reads_50_not_37_5(tmp_path):
    results = run(tmp_path, 50, 50)
    for result in results:
        for pad in zout.PADS:
            assert result[pad]["ohm"] == pytest.approx(50.0, rel=2e-3)

    # Check that a perfect driver's terminated point lies a quarter of the supply from each rail
    assert results[0]["txp"]["volts"] == pytest.approx(0.75 * VDD, abs=1e-4)
    assert results[0]["txn"]["volts"] == pytest.approx(0.25 * VDD, abs=1e-4)
    assert results[1]["txp"]["volts"] == pytest.approx(0.25 * VDD, abs=1e-4)


@pytest.mark.parametrize("source_p, source_n", [(45, 55), (55, 45)])
def test_unequal_sources_keep_their_pads(tmp_path, source_p, source_n):
    for result in run(tmp_path, source_p, source_n):
        assert result["txp"]["ohm"] == pytest.approx(source_p, rel=2e-3)
        assert result["txn"]["ohm"] == pytest.approx(source_n, rel=2e-3)


def test_terminated_point_follows_unequal_sources(tmp_path):
    print("checking the terminated point of a 45 and a 55 ohm source")
    results = run(tmp_path, 45, 55)
    current = VDD / (45 + 55 + zout.TERMINATION_OHM)
    assert results[0]["txp"]["volts"] == pytest.approx(VDD - 45 * current, abs=1e-4)
    assert results[0]["txn"]["volts"] == pytest.approx(55 * current, abs=1e-4)


# Division and worst state

def test_impedance_division():
    print("checking the step over the change in current")
    assert zout.impedance(5e-3, 1.0e-3, 1.1e-3) == pytest.approx(50.0)
    assert zout.impedance(5e-3, -2.0e-3, -1.9e-3) == pytest.approx(50.0)


@pytest.mark.parametrize("base, stepped", [(1e-3, 1e-3), (1.1e-3, 1e-3), (math.nan, 1e-3),
                                           (1e-3, math.inf), ("1e-3", 1.1e-3)])
def test_impedance_rejects_bad_currents(base, stepped):
    print(f"checking that currents {base!r} and {stepped!r} fail")
    with pytest.raises(zout.ZoutError):
        zout.impedance(5e-3, base, stepped)


@pytest.mark.parametrize("values, expected", [
    ({"a": 47.0, "b": 55.0}, ("b", 55.0)), ({"a": 55.0, "b": 47.0}, ("a", 55.0)),
    ({"a": 45.0, "b": 52.0}, ("a", 45.0)), ({"a": 52.0, "b": 45.0}, ("b", 45.0))])
def test_worst_in_both_orders(values, expected):
    print(f"checking the worst of {values}")
    assert zout.worst(values) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(zout.ZoutError):
        zout.worst({})


# Bad simulator output

def test_moving_sample_fails():
    print("checking that a waveform still moving at its sample fails")
    instants = np.linspace(0.0, 1e-9, 1001)
    with pytest.raises(zout.ZoutError):
        zout.settled(instants, instants * 1e6, 0.9e-9, 1e-6, "ramp")
    assert zout.settled(instants, np.full_like(instants, 0.3), 0.9e-9, 1e-6, "flat") == 0.3


def test_sample_outside_run_fails():
    instants = np.linspace(0.0, 1e-9, 11)
    with pytest.raises(zout.ZoutError):
        zout.settled(instants, np.zeros_like(instants), 1.2e-9, 1e-6, "late")


def test_missing_waveform_fails(tmp_path):
    print("checking that a missing waveform file fails")
    with pytest.raises(spice.SpiceError):
        spice.waves(tmp_path, "absent", ["vtxp", "vtxn"], 1e-9)


def test_garbled_waveform_fails(tmp_path):
    print("checking that a garbled waveform file fails")
    (tmp_path / "garbled.txt").write_text("0 0.1 0 0.2\n1e-10 0.1 1e-10 nonsense\n")
    with pytest.raises(spice.SpiceError):
        spice.waves(tmp_path, "garbled", ["vtxp", "vtxn"], 1e-10)


def test_short_waveform_fails(tmp_path):
    print("checking that a run that stopped early fails")
    (tmp_path / "short.txt").write_text("0 0.1 0 0.2\n1e-10 0.1 1e-10 0.2\n")
    with pytest.raises(spice.SpiceError):
        spice.waves(tmp_path, "short", ["vtxp", "vtxn"], 1e-9)


def test_broken_deck_fails(tmp_path):
    print("checking that a deck ngspice cannot run fails")
    broken = lambda window_s: ["Rsource_txp txp 0 50", "Xmissing txn 0 no_such_cell"]  # noqa: E731
    with pytest.raises(spice.SpiceError):
        zout.measure(tmp_path, "broken", PREAMBLE, broken, 1, log=print)



def test_seed_list():
    print("reading the seed option: every seed by default, a chosen list, and refusing bad lists")
    assert zout.seed_list([]) == zout.SEEDS
    assert zout.seed_list(["--seeds", "6,8"]) == (6, 8)
    assert zout.seed_list(["--seeds", "8,6"]) == (8, 6)
    for words in (["--seeds"], ["--seeds", "6,x"], ["--seeds", "6,6"], ["--seeds", "9"],
                  ["--seed", "6"], ["--seeds", ""]):
        with pytest.raises(zout.ZoutError):
            zout.seed_list(words)


# Workers and seeds side by side

def test_worker_count():
    print("reading TEXRA_WORKERS: four by default, a given count, and refusing bad counts")
    assert spice.worker_count({}) == spice.WORKERS == 4
    assert spice.worker_count({"TEXRA_WORKERS": ""}) == 4
    assert spice.worker_count({"TEXRA_WORKERS": "2"}) == 2
    assert spice.worker_count({"TEXRA_WORKERS": " 7 "}) == 7
    for text in ("0", "-2", "two", "2.5"):
        with pytest.raises(spice.SpiceError):
            spice.worker_count({"TEXRA_WORKERS": text})


class Bench:
    """Stand-ins for the training, the seeds' calibration and their output impedance."""

    def __init__(self, fail_trims=(), fail_impedance=(), fail_training=False):
        self.fail_trims, self.fail_impedance = fail_trims, fail_impedance
        self.fail_training = fail_training
        self.trained, self.calibrated = threading.Event(), threading.Event()
        self.beside = None
        self.events, self.lock = [], threading.Lock()
        self.running = self.most = 0

    def note(self, event):
        with self.lock:
            self.events.append(event)
            if sum(1 for noted in self.events if noted[0] == "trims") == 4:
                self.calibrated.set()

    def busy(self, change):
        with self.lock:
            self.running += change
            self.most = max(self.most, self.running)

    def train(self, env, folder):
        # Wait for every seed's calibration, which only ends when it runs beside the training
        self.busy(1)
        self.beside = self.calibrated.wait(timeout=20)
        self.busy(-1)
        self.note("trained")
        if self.fail_training:
            raise zout.ZoutError("training did not converge")
        self.trained.set()
        return {"pre": 1, "post": 5, "trim_p": 30, "trim_n": 31}, 120, 10.0

    def trims(self, env, folder, seed):
        self.busy(1)
        time.sleep(0.05)
        self.busy(-1)
        self.note(("trims", seed, self.trained.is_set()))
        if seed in self.fail_trims:
            raise zout.ZoutError(f"seed {seed} calibration timed out")
        return {"cmp_trim": 32, "trim_p": 20 + seed, "trim_n": 40 + seed}, 1.0 * seed

    def impedance(self, env, folder, seed, pre, post, trims):
        self.busy(1)
        time.sleep(0.02 * (5 - seed))
        self.busy(-1)
        self.note(("impedance", seed, self.trained.is_set()))
        if seed in self.fail_impedance:
            raise zout.ZoutError(f"seed {seed} pad current did not settle")
        return [{"pre": pre, "post": post, "trim_p": trims["trim_p"]}], 100.0


def run_bench(tmp_path, bench, seeds=(1, 2, 3, 4), workers=2):
    return zout.run_seeds({"run_dir": tmp_path}, seeds, workers, bench.train, bench.trims,
                          bench.impedance)


def test_seeds_calibrate_beside_the_training(tmp_path):
    print("calibrating the seeds beside the training, and measuring each at its own trims")
    bench = Bench()
    outcomes, failures = run_bench(tmp_path, bench)
    assert failures == {} and list(outcomes) == [1, 2, 3, 4]
    for seed, (results, trims, cpu) in outcomes.items():
        assert results == [{"pre": 1, "post": 5, "trim_p": 20 + seed}]
        assert trims["trim_n"] == 40 + seed
        assert cpu == pytest.approx(100.0 + seed)

    # Check that every seed calibrated before the training ended and was measured after it
    assert bench.beside
    assert [event for event in bench.events if event[0] == "trims"] == \
        [("trims", seed, False) for seed in (1, 2, 3, 4)]
    assert all(trained for kind, _, trained in
               [event for event in bench.events if event[0] == "impedance"])
    assert bench.most == 2


def test_seeds_keep_their_order_and_failures(tmp_path):
    print("keeping a seed that fails in calibration and one that fails in measurement apart")
    for seeds in ((1, 2, 3, 4), (4, 3, 2, 1)):
        bench = Bench(fail_trims=(2,), fail_impedance=(3,))
        outcomes, failures = run_bench(tmp_path, bench, seeds, workers=3)
        assert list(outcomes) == [seed for seed in seeds if seed in (1, 4)]
        assert list(failures) == [seed for seed in seeds if seed in (2, 3)]
        assert "calibration timed out" in failures[2] and "did not settle" in failures[3]
        assert not any(event == ("impedance", 2, True) for event in bench.events)
        assert bench.most <= 3


def test_failed_training_stops_the_seeds(tmp_path):
    print("checking that a training that fails stops the bench before any seed is measured")
    bench = Bench(fail_training=True)
    with pytest.raises(zout.ZoutError, match="did not converge"):
        run_bench(tmp_path, bench, workers=2)
    assert not any(event[0] == "impedance" for event in bench.events)
