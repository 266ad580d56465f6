"""Bench steps in processes of their own"""

import math
import os
import pathlib
import sys
import time

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import steps  # noqa: E402


def test_value_comes_back(tmp_path):
    step = steps.Step("root", tmp_path, math.sqrt, 16.0)
    assert step.result() == 4.0
    assert step.cpu is not None and step.cpu >= 0


def test_step_runs_in_another_process(tmp_path):
    assert steps.Step("pid", tmp_path, os.getpid).result() != os.getpid()


def test_steps_run_side_by_side(tmp_path):
    started = time.monotonic()
    running = [steps.Step(f"sleep{index}", tmp_path, time.sleep, 1.0) for index in range(3)]
    for step in running:
        step.result()
    assert time.monotonic() - started < 2.5


def test_busy_step_is_charged_its_own_cpu(tmp_path):
    busy = steps.Step("busy", tmp_path, sum, range(60_000_000))
    idle = steps.Step("idle", tmp_path, time.sleep, 1.0)
    assert busy.result() == sum(range(60_000_000))
    idle.result()
    assert busy.cpu > idle.cpu + 0.5


def test_exception_is_raised_again(tmp_path):
    step = steps.Step("bad", tmp_path, int, "twelve")
    with pytest.raises(ValueError, match="twelve"):
        step.result()


class Awkward(Exception):
    def __init__(self, first, second):
        super().__init__(f"{first} and {second}")


def test_exception_that_does_not_pickle_comes_back_as_text(tmp_path):
    step = steps.Step("awkward", tmp_path, steps_raise_awkward)
    with pytest.raises(steps.StepError, match="one and two"):
        step.result()


def steps_raise_awkward():
    raise Awkward("one", "two")


def test_missing_result_fails(tmp_path):
    step = steps.Step("gone", tmp_path, math.sqrt, 1.0)
    step.process.wait()
    step.answer.unlink()
    step.process.returncode = None
    with pytest.raises(Exception):
        step.result()


def test_garbled_result_fails(tmp_path):
    step = steps.Step("garbled", tmp_path, math.sqrt, 1.0)
    while not step.answer.is_file() or step.process.poll() is None:
        time.sleep(0.05)
    step.answer.write_bytes(b"not a pickle")
    step.process.returncode = None
    with pytest.raises(Exception):
        step.result()


def test_stopped_step_ends_its_simulator(tmp_path):
    step = steps.Step("long", tmp_path, long_simulation, tmp_path / "sim")
    time.sleep(3)
    step.stop()
    assert step.process.returncode is not None
    assert not (tmp_path / "sim" / "done").exists()


def long_simulation(folder):
    import spice
    folder.mkdir()
    spice.run_process(["sleep", "30"], folder, folder / "sleep.out", "sleep")
    (folder / "done").write_text("")


def test_stopping_a_finished_step_reaps_it(tmp_path):
    step = steps.Step("quick", tmp_path, math.sqrt, 4.0)
    while not step.answer.is_file():
        time.sleep(0.05)
    time.sleep(0.5)
    step.stop()
    assert step.process.returncode == 0
    assert step.cpu is not None
    step.stop()


def test_stopping_a_joined_step_does_nothing(tmp_path):
    step = steps.Step("joined", tmp_path, math.sqrt, 9.0)
    assert step.result() == 3.0
    step.stop()
    assert step.process.returncode == 0


def test_function_of_the_running_script_is_refused(tmp_path):
    def local():
        return 1
    local.__module__ = "__main__"
    with pytest.raises(steps.StepError, match="cannot import"):
        steps.Step("script", tmp_path, local)


def steps_raise_failed_run():
    import spice
    raise spice.FailedRun("ngspice deck failed", 12.5)


def test_failed_run_comes_back_whole(tmp_path):
    print("steps: a failed ngspice run comes back with its message and its CPU")
    import spice
    step = steps.Step("failed_run", tmp_path, steps_raise_failed_run)
    with pytest.raises(spice.FailedRun, match="ngspice deck failed") as raised:
        step.result()
    assert raised.value.cpu == 12.5
