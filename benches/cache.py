"""Results shared between benches"""

import errno
import fcntl
import hashlib
import json
import os
import pathlib
import platform
import shutil
import subprocess
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
FOLDER = ROOT / "build" / "cache"
SOURCE_FOLDERS = ("benches", "channel", "circuits", "model")
POLL_S = 2.0
HEARTBEAT_S = 300.0
KEY_DIGITS = 16


class CacheError(RuntimeError):
    pass


class SharedFailure(CacheError):
    """The computation failed in another bench while this one waited for it."""


def log(message):
    print(f"cache: {message}", flush=True)


# Key inputs

def file_digest(path):
    digest = hashlib.sha256()
    with open(path, "rb") as handle:
        for block in iter(lambda: handle.read(1 << 20), b""):
            digest.update(block)
    return digest.hexdigest()


def source_digests(folders=SOURCE_FOLDERS, root=ROOT):
    """Digest of every file under the project folders, by path from the project root."""
    root = pathlib.Path(root)
    digests = {}
    for name in folders:
        folder = root / name
        if not folder.is_dir():
            raise CacheError(f"missing source folder {folder}")
        for path in sorted(folder.rglob("*")):
            parts = path.relative_to(root).parts
            if not path.is_file() or "__pycache__" in parts or path.suffix == ".pyc" \
                    or any(part.startswith(".") for part in parts):
                continue
            digests[str(path.relative_to(root))] = file_digest(path)
    if not digests:
        raise CacheError(f"no source files under {', '.join(folders)}")
    return digests


def spice_text(path):
    """Included SPICE text without its whole-line comments, which name the bench or the run."""
    lines = pathlib.Path(path).read_text().splitlines()
    return "\n".join(line for line in lines if not line.startswith("*"))


def include_digests(text):
    """Digest of every file that .include or .lib lines of a header name."""
    digests = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) < 2 or words[0].lower() not in (".include", ".inc", ".lib"):
            continue
        path = pathlib.Path(words[1].strip("'\""))
        if not path.is_file():
            raise CacheError(f"the header names a missing file {path}")
        digests[str(path)] = file_digest(path)
    return digests


def version_text(tool):
    try:
        result = subprocess.run([tool, "--version"], capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as exc:
        raise CacheError(f"{tool} --version did not answer: {exc}") from exc
    return result.stdout.strip()


def tool_versions():
    """Versions of the simulator and the Python stack that shape a result."""
    import numpy
    ngspice = [line.strip() for line in version_text("ngspice").splitlines()
               if "ngspice" in line.lower()]
    osdi = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"
    return {"ngspice": ngspice[:2], "python": platform.python_version(),
            "numpy": numpy.__version__,
            "osdi": file_digest(osdi) if osdi.is_file() else "missing"}


def corner_inputs(env, folders=SOURCE_FOLDERS, root=ROOT, tools=None):
    """Everything a corner's block simulations depend on, for a key."""
    header = spice_text(env["header"])
    return {"corner": env["corner"], "header": header, "includes": include_digests(header),
            "netlist": spice_text(env["netlist"]),
            **{name: float(env[name]) for name in ("vdd", "temp", "res_scale", "cap_scale",
                                                   "wire_scale")},
            "seed": int(env.get("seed", 1)),
            "sources": source_digests(folders, root),
            "tools": tool_versions() if tools is None else tools}


def key_of(inputs):
    text = json.dumps(inputs, sort_keys=True, separators=(",", ":"))
    return hashlib.sha256(text.encode()).hexdigest()


# Entries

def write_atomically(path, data, mode=0o644):
    """Write data beside path and rename it into place, so no reader sees part of it."""
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(f".{path.name}.{os.getpid()}.part")
    with open(partial, "wb") as handle:
        handle.write(data)
        handle.flush()
        os.fsync(handle.fileno())
    os.chmod(partial, mode)
    os.replace(partial, path)


def load_entry(folder, key, check):
    """Metadata of the sound entry for key, or None with the reason that there is none."""
    data = folder / f"{key}.data"
    meta_path = folder / f"{key}.json"
    if not meta_path.exists():
        return None, "no entry"
    try:
        meta = json.loads(meta_path.read_text())
        if meta.get("key") != key:
            return None, "entry names another key"
        if not data.is_file() or file_digest(data) != meta.get("sha256"):
            return None, "stored file does not match its digest"
        if check is not None:
            check(data)
    except Exception as exc:
        return None, f"entry garbled ({type(exc).__name__}: {exc})"
    return meta, None


def store_entry(folder, key, produced, label, origin):
    data = pathlib.Path(produced).read_bytes()
    mode = pathlib.Path(produced).stat().st_mode & 0o777
    write_atomically(folder / f"{key}.data", data, mode)
    meta = {"key": key, "label": label, "origin": str(origin), "sha256": hashlib.sha256(data).hexdigest(),
            "mode": mode, "stored": time.time()}
    write_atomically(folder / f"{key}.json", json.dumps(meta, indent=1).encode())


def copy_out(folder, key, meta, target):
    target = pathlib.Path(target)
    if target.resolve() == (folder / f"{key}.data").resolve():
        return target
    write_atomically(target, (folder / f"{key}.data").read_bytes(), meta.get("mode", 0o644))
    if file_digest(target) != meta["sha256"]:
        raise CacheError(f"copy of entry {key[:KEY_DIGITS]} to {target} does not match its digest")
    return target


def acquire(handle, what):
    """Take the entry's lock, reporting while another bench holds it; return the wait start."""
    started = time.time()
    try:
        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        return started
    except OSError as exc:
        if exc.errno not in (errno.EAGAIN, errno.EACCES):
            raise
    log(f"waiting for {what}, which another bench is computing")
    reported = started
    while True:
        time.sleep(POLL_S)
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            log(f"waited {time.time() - started:.0f} s for {what}")
            return started
        except OSError as exc:
            if exc.errno not in (errno.EAGAIN, errno.EACCES):
                raise
        if time.time() - reported >= HEARTBEAT_S:
            reported = time.time()
            log(f"still waiting for {what}, {(reported - started) / 60:.0f} min")


def shared_file(kind, inputs, produce, target, label, origin, check=None, root=None):
    """The file for inputs at target: copied from the cache, or made once by produce().

    produce() writes the file and returns its path. Two benches with the same key never
    compute at once: the second waits on the entry's lock and then takes the stored file. A
    failure is passed on only to benches that were already waiting for it, and a later bench
    computes again.
    """
    folder = pathlib.Path(root or os.environ.get("TEXRA_CACHE") or FOLDER) / kind
    folder.mkdir(parents=True, exist_ok=True)
    key = key_of(dict(inputs, kind=kind))
    short = key[:KEY_DIGITS]
    what = f"{label} ({kind} key {short})"
    with open(folder / f"{key}.lock", "a") as handle:
        waited_from = acquire(handle, what)
        try:
            meta, reason = load_entry(folder, key, check)
            if meta is not None:
                log(f"reused {what}, computed in {meta['origin']}")
                return copy_out(folder, key, meta, target)

            # Pass on a failure that happened while this bench waited
            failure_path = folder / f"{key}.failed"
            if failure_path.exists():
                try:
                    failure = json.loads(failure_path.read_text())
                except ValueError:
                    failure = {}
                if failure.get("time", 0) >= waited_from:
                    log(f"{what} failed in {failure.get('origin')} while this bench waited")
                    raise SharedFailure(failure.get("message", "no message kept"))

            if reason != "no entry":
                log(f"{what}: {reason}, computing again")
            log(f"computing {what} in {origin}")
            try:
                produced = produce()
            except Exception as exc:
                write_atomically(failure_path, json.dumps(
                    {"message": str(exc), "type": type(exc).__name__, "origin": str(origin),
                     "time": time.time()}).encode())
                raise
            store_entry(folder, key, produced, label, origin)
            if failure_path.exists():
                failure_path.unlink()
            log(f"stored {what} from {origin}")
            if pathlib.Path(produced).resolve() != pathlib.Path(target).resolve():
                shutil.copy(produced, target)
            return pathlib.Path(target)
        finally:
            fcntl.flock(handle, fcntl.LOCK_UN)


# Shared results of the benches

def check_binary(path):
    if pathlib.Path(path).stat().st_size == 0:
        raise CacheError(f"{path} is empty")


def shared_build(name, build, target, origin, folders=("benches", "model", "rtl", "verif")):
    """A Verilator binary at target, built once for each text of its sources.

    The binary depends on no corner, so every bench of a sign-off takes the same one.
    """
    inputs = {"root": str(ROOT), "sources": source_digests(folders),
              "verilator": version_text("verilator"), "binary": name}
    return shared_file("build", inputs, build, target, name, origin, check=check_binary)


def check_json(path):
    if not json.loads(pathlib.Path(path).read_text()):
        raise CacheError(f"{path} holds an empty result")


def plain(value):
    return value.tolist() if hasattr(value, "tolist") else float(value)


def shared_json(kind, env, compute, folder, label):
    """A result of compute() at the corner, made once for each set of inputs and kept as JSON.

    Returns the result read back from its JSON text, in the bench that computed it too, so
    every bench takes exactly the same numbers, and whether this bench computed it.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / f"{kind}.json"
    computed = []

    def produce():
        write_atomically(target, json.dumps(compute(), default=plain, indent=1).encode())
        computed.append(True)
        return target

    shared_file(kind, corner_inputs(env), produce, target, label, folder, check=check_json)
    return json.loads(target.read_text()), bool(computed)


def busy(kind, inputs, root=None):
    """Whether another bench holds the lock of an entry at this moment."""
    folder = pathlib.Path(root or os.environ.get("TEXRA_CACHE") or FOLDER) / kind
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / f"{key_of(dict(inputs, kind=kind))}.lock", "a") as handle:
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except OSError as exc:
            if exc.errno not in (errno.EAGAIN, errno.EACCES):
                raise
            return True
        fcntl.flock(handle, fcntl.LOCK_UN)
    return False


def settled_receiver(env, folder):
    """ckrx.settle at the corner on its grouped copy, searched once for each set of inputs."""
    import ckrx
    settled, computed = shared_json("settle", env, lambda: ckrx.settle(env, folder), folder,
                                    f"receiver settling at {env['corner']}")
    if not isinstance(settled.get("ic"), dict) or not settled["ic"]:
        raise CacheError(f"the receiver settling at {env['corner']} holds no start voltages")

    # Charge a reused search no CPU time, since this bench ran none of it
    if not computed:
        settled["cpu_s"] = 0.0
    return settled
