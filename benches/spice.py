"""Corner environment and ngspice runs"""

import os
import pathlib
import re
import subprocess
import threading
import time

import measure

HEARTBEAT_S = 300
POLL_S = 0.05

# Simulators of this process still running, for a step that is stopped
RUNNING = set()

# Worker threads of a bench that runs seeds side by side, settable on a shared machine
WORKERS_VARIABLE = "TEXRA_WORKERS"
WORKERS = 4
PROBLEMS = ("error", "timestep too small", "singular matrix", "aborted", "unknown subckt",
            "could not find", "no such")
CORNER_VARIABLES = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
                    "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_RES_SCALE", "SIGNOFF_CAP_SCALE",
                    "SIGNOFF_WIRE_SCALE"]


class SpiceError(RuntimeError):
    pass


class FailedRun(SpiceError):
    """A run that did not come out clean, with the CPU seconds that it took."""

    def __init__(self, message, cpu):
        super().__init__(message)
        self.cpu = cpu

    # Rebuild from both fields, so that a step can hand the failure back through a pickle
    def __reduce__(self):
        return type(self), (str(self), self.cpu)


def number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError) as exc:
        raise SpiceError(f"{what} is not a number: {text!r}") from exc
    if value != value or value in (float("inf"), float("-inf")):
        raise SpiceError(f"{what} is not finite: {text!r}")
    return value


def corner():
    """The corner that signoff set up for a command bench."""
    missing = [name for name in CORNER_VARIABLES if not os.environ.get(name)]
    if missing:
        raise SpiceError("missing corner variables: " + " ".join(missing))
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise SpiceError(f"missing file {path}")
    run_dir = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    vdd = number(os.environ["SIGNOFF_VDD"], "SIGNOFF_VDD")
    if not 0.5 < vdd < 1.0:
        raise SpiceError(f"SIGNOFF_VDD {vdd} V is outside the kit's range")
    return {"header": header, "netlist": netlist, "run_dir": run_dir, "vdd": vdd,
            "corner": os.environ["SIGNOFF_CORNER"],
            "temp": number(os.environ["SIGNOFF_TEMP"], "SIGNOFF_TEMP"),
            "res_scale": number(os.environ["SIGNOFF_RES_SCALE"], "SIGNOFF_RES_SCALE"),
            "cap_scale": number(os.environ["SIGNOFF_CAP_SCALE"], "SIGNOFF_CAP_SCALE"),
            "wire_scale": number(os.environ["SIGNOFF_WIRE_SCALE"], "SIGNOFF_WIRE_SCALE"),
            "seed": int(os.environ.get("SIGNOFF_SEED") or "1")}


# One lock for the output, so that lines printed by threads side by side stay whole
OUTPUT_LOCK = threading.Lock()


def say(line):
    """Print one whole line."""
    with OUTPUT_LOCK:
        print(line, flush=True)


def worker_count(environ=None):
    """Worker count from TEXRA_WORKERS, or WORKERS where it is unset or empty."""
    text = (os.environ if environ is None else environ).get(WORKERS_VARIABLE, "").strip()
    if not text:
        return WORKERS
    try:
        count = int(text)
    except ValueError as exc:
        raise SpiceError(f"{WORKERS_VARIABLE}={text!r} is not a whole number") from exc
    if count < 1:
        raise SpiceError(f"{WORKERS_VARIABLE}={text!r} leaves no worker")
    return count


def spiceinit(folder):
    """Start-up file for the OSDI model, where signoff has not set one."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if os.environ.get("SPICE_USERINIT_DIR"):
        return
    pdk = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))

    # Replace the file whole, so that a run starting beside another never reads it half written
    partial = folder / f".spiceinit.{os.getpid()}"
    partial.write_text(f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi\nset num_threads=1\n")
    os.replace(partial, folder / ".spiceinit")


def wait_child(process, name, log=print, heartbeat_s=HEARTBEAT_S):
    """Wait for one child; return its exit code and its own CPU seconds.

    wait4 charges the child alone, so runs that threads start side by side each get their own
    figure, where a difference of RUSAGE_CHILDREN would take in whatever else ended meanwhile.
    """
    started = time.monotonic()
    beat = started + heartbeat_s
    while True:
        pid, status, usage = os.wait4(process.pid, os.WNOHANG)
        if pid == process.pid:
            break
        if time.monotonic() > beat:
            log(f"{name} running, {(time.monotonic() - started) / 60:.0f} min")
            beat += heartbeat_s
        time.sleep(POLL_S)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def run_process(command, folder, output_path, name, log=print, env=None):
    """Run a command in folder with its output in output_path; return exit code and CPU seconds."""
    with open(output_path, "w") as output_file:
        process = subprocess.Popen(command, cwd=folder, stdout=output_file,
                                   stderr=subprocess.STDOUT, env=env)
        RUNNING.add(process)
        try:
            return wait_child(process, name, log)
        finally:
            RUNNING.discard(process)


def run(folder, name, deck, log=print):
    """Run one deck in batch mode; return its output and CPU seconds, or raise on any problem."""
    folder = pathlib.Path(folder)
    spiceinit(folder)
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck)
    output_path = folder / f"{name}.out"
    returncode, cpu = run_process(["ngspice", "-b", deck_path.name], folder, output_path,
                                  f"ngspice {name}", log)
    output = output_path.read_text(errors="replace")

    # Any complaint voids the run
    problems = [line.strip() for line in output.splitlines()
                if any(word in line.lower() for word in PROBLEMS)]
    if returncode != 0 or problems:
        detail = "; ".join(problems[:5]) or f"exit code {returncode}"
        detail = re.sub(r"(?i)timestep too small", "time step too small", detail)
        raise FailedRun(f"ngspice {name} failed ({detail}), see {output_path}", cpu)
    return output, cpu


def waves(folder, name, columns, stop):
    """Read a wrdata file and check that the transient reached its stop time."""
    try:
        instants, values = measure.read_columns(pathlib.Path(folder) / f"{name}.txt", columns)
    except measure.MeasureError as exc:
        raise SpiceError(f"ngspice {name}: {exc}") from exc
    if instants[-1] < stop * (1 - 1e-6):
        raise SpiceError(f"ngspice {name} stopped at {instants[-1] * 1e9:.3f} ns "
                         f"of {stop * 1e9:.3f} ns")
    return instants, values


def wrap(words, first):
    """Words after first, continued on + lines of at most about 100 characters."""
    lines, line = [], first
    for word in words:
        if len(line) + len(word) > 98:
            lines.append(line)
            line = "+"
        line += " " + word
    lines.append(line)
    return "\n".join(lines)


def pwl(points):
    """PWL source text from (time, value) pairs, wrapped for ngspice."""
    words = [f"{instant * 1e12:.4f}p {value:.6g}" for instant, value in points]
    lines, line = [], "PWL("
    for word in words:
        if len(line) + len(word) > 96:
            lines.append(line)
            line = "+ "
        line += word + " "
    lines.append(line.rstrip() + ")")
    return "\n".join(lines)


def held_wave(name, plus, minus, points, stop):
    """Behavioural source through the corners, holding the last level past the run.

    A PWL source makes every corner a breakpoint, after which ngspice restarts from a tenth of
    the step, and the lane's edges cost it about 7% more time points. This source sets no
    breakpoints, and the run's largest step must still resolve every edge.
    """
    points = list(points) + [(max(stop, points[-1][0]) + 1e-9, points[-1][1])]
    words = [f"{instant:.7e}, {value:.6g}," for instant, value in points]
    words[-1] = words[-1].rstrip(",") + ")"
    return wrap(words, f"B{name} {plus} {minus} V=pwl(time,")
