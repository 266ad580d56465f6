"""Bench steps side by side"""

import os
import pathlib
import pickle
import signal
import subprocess
import sys

import spice

HERE = pathlib.Path(__file__).resolve()


class StepError(RuntimeError):
    pass


class Step:
    """One call in a Python process of its own, started at once.

    wait4 charges the process and the simulators it waited for to the step alone, so steps that
    run side by side keep their own CPU figures. The result comes back through a pickle in
    folder, and an exception raised in the step is raised again by result().
    """

    def __init__(self, name, folder, function, *args, **kwargs):
        self.name = name
        self.cpu = None
        if getattr(function, "__module__", None) == "__main__":
            raise StepError(f"step {name}: {function.__qualname__} lies in the script that runs, "
                            "which the step's process cannot import")
        folder = pathlib.Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        self.request = folder / f"step_{name}.call"
        self.answer = folder / f"step_{name}.result"
        self.answer.unlink(missing_ok=True)
        with open(self.request, "wb") as request:
            pickle.dump(list(sys.path), request)
            pickle.dump((function, args, kwargs), request)
        sys.stdout.flush()
        sys.stderr.flush()
        self.process = subprocess.Popen([sys.executable, str(HERE), str(self.request),
                                         str(self.answer)])

    def stop(self):
        """End the step and its simulators if it is still running."""
        if self.process.returncode is not None:
            return

        # Signal by pid, where Popen.terminate would poll and reap an ended step first and leave
        # wait_child no child. Until it is reaped the pid stays this step's, so the signal is safe.
        os.kill(self.process.pid, signal.SIGTERM)
        _, self.cpu = spice.wait_child(self.process, f"step {self.name}")

    def result(self, log=print):
        """Wait for the step; return its value or raise what it raised."""
        code, self.cpu = spice.wait_child(self.process, f"step {self.name}", log)
        if not self.answer.is_file():
            raise StepError(f"step {self.name} ended with exit code {code} and no result")
        with open(self.answer, "rb") as answer:
            try:
                kind, value = pickle.load(answer)
            except (pickle.UnpicklingError, EOFError, ValueError, TypeError, AttributeError,
                    ImportError) as exc:
                raise StepError(f"step {self.name} left a garbled result: {exc}") from exc
        if kind == "raised":
            raise value
        if kind != "value":
            raise StepError(f"step {self.name} left a result of kind {kind!r}")
        return value


def stopped(signum, frame):
    """End the simulators that this step started, then the step."""
    for process in list(spice.RUNNING):
        process.kill()
    os._exit(1)


def child(request, answer):
    """Make the call that request holds and keep what came of it in answer."""
    signal.signal(signal.SIGTERM, stopped)

    # Find the caller's modules before the call names them
    with open(request, "rb") as call:
        sys.path[:] = pickle.load(call)
        function, args, kwargs = pickle.load(call)
    try:
        outcome = ("value", function(*args, **kwargs))
    except BaseException as exc:  # noqa: BLE001
        outcome = ("raised", exc)
    sys.stdout.flush()

    # Send an exception that will not make the round trip as its text
    try:
        payload = pickle.dumps(outcome)
        pickle.loads(payload)
    except Exception as exc:  # noqa: BLE001
        payload = pickle.dumps(("raised", StepError(f"{outcome[1]!r} could not be returned: {exc}")))
    pathlib.Path(answer).write_bytes(payload)


# Run as a script, the step takes its error class from the module, so the caller can unpickle it
if __name__ == "__main__":
    import steps
    steps.child(sys.argv[1], sys.argv[2])
