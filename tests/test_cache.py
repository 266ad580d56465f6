# Result cache shared between benches
import json
import multiprocessing
import shutil
import sys
import time
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import cache  # noqa: E402
import model  # noqa: E402

SYNTHETIC = ROOT / "tests" / "cases" / "model_synthetic_tt.txt"
TOOLS = {"ngspice": ["ngspice-45"], "python": "3", "numpy": "2", "osdi": "0"}


def say(message):
    print(f"test_cache: {message}", file=sys.stderr, flush=True)


def project(tmp_path):
    """A small project tree, a header with one include and a netlist, and its corner."""
    root = tmp_path / "project"
    for folder in cache.SOURCE_FOLDERS:
        (root / folder).mkdir(parents=True)
        (root / folder / "file.txt").write_text(f"{folder} text\n")
    include = root / "circuits" / "junction.inc"
    include.write_text(".func junction_area(k) {k*1e-15}\n")
    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n.temp 25\n.param vdd=0.7\n.include \"{include}\"\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* The cells of bench lane\n* pad\n.subckt pad p vdd vss\n"
                       "Cpad p vss {150f*cap_scale}\n.ends\n")
    env = {"corner": "tt", "header": header, "netlist": netlist, "vdd": 0.7, "temp": 25.0,
           "res_scale": 1.0, "cap_scale": 1.0, "wire_scale": 1.0, "seed": 1}
    return root, env


def key(root, env):
    return cache.key_of(cache.corner_inputs(env, root=root, tools=TOOLS))


def test_key_is_stable_and_ignores_comment_lines(tmp_path):
    say("same inputs twice, then the bench and run comments changed")
    root, env = project(tmp_path)
    first = key(root, env)
    assert key(root, env) == first
    netlist = env["netlist"]
    netlist.write_text(netlist.read_text().replace("bench lane", "bench zout"))
    header = env["header"]
    header.write_text(header.read_text().replace("* tt\n", "* tt wire_scale=1.0\n"))
    assert key(root, env) == first


@pytest.mark.parametrize("name, value", [("vdd", 0.665), ("temp", 125.0), ("res_scale", 1.15),
                                         ("cap_scale", 0.85), ("wire_scale", 2.0),
                                         ("corner", "ss_hot"), ("seed", 2)])
def test_key_follows_each_corner_value(tmp_path, name, value):
    say(f"key changes with {name}")
    root, env = project(tmp_path)
    assert key(root, dict(env, **{name: value})) != key(root, env)


@pytest.mark.parametrize("edit", ["header", "netlist", "include"] + list(cache.SOURCE_FOLDERS)
                         + ["new_source", "tools"])
def test_key_follows_each_text(tmp_path, edit):
    say(f"key changes with the text of {edit}")
    root, env = project(tmp_path)
    before = key(root, env)
    if edit == "header":
        env["header"].write_text(env["header"].read_text().replace(".temp 25", ".temp 26"))
    elif edit == "netlist":
        env["netlist"].write_text(env["netlist"].read_text().replace("150f", "300f"))
    elif edit == "include":
        (root / "circuits" / "junction.inc").write_text(".func junction_area(k) {k*2e-15}\n")
    elif edit == "new_source":
        (root / "benches" / "extra.py").write_text("\n")
    elif edit == "tools":
        assert cache.key_of(cache.corner_inputs(env, root=root, tools=dict(TOOLS, numpy="3"))) \
            != before
        return
    else:
        (root / edit / "file.txt").write_text(f"{edit} patched\n")
    assert key(root, env) != before


def test_missing_include_fails(tmp_path):
    say("a header that names a missing file")
    root, env = project(tmp_path)
    (root / "circuits" / "junction.inc").unlink()
    with pytest.raises(cache.CacheError, match="missing file"):
        key(root, env)


def test_missing_source_folder_fails(tmp_path):
    say("a missing source folder")
    root, env = project(tmp_path)
    shutil.rmtree(root / "channel")
    with pytest.raises(cache.CacheError, match="missing source folder"):
        key(root, env)


def producer(folder, text, calls):
    def produce():
        calls.append(1)
        path = Path(folder) / "made.txt"
        path.write_text(text)
        return path
    return produce


def check_text(path):
    if not Path(path).read_text().startswith("result"):
        raise ValueError("not a result")


def test_second_call_reuses(tmp_path, capsys):
    say("two calls with one key, the second copies the stored file")
    calls = []
    store = tmp_path / "cache"
    inputs = {"a": 1}
    first = cache.shared_file("kind", inputs, producer(tmp_path, "result 1", calls),
                              tmp_path / "one.txt", "test", "bench one", check_text, store)
    second = cache.shared_file("kind", inputs, producer(tmp_path, "result 2", calls),
                               tmp_path / "two.txt", "test", "bench two", check_text, store)
    assert len(calls) == 1
    assert first.read_text() == second.read_text() == "result 1"
    output = capsys.readouterr().out
    assert "computing test (kind " in output and "reused test (kind " in output
    assert "computed in bench one" in output


def test_other_key_computes(tmp_path):
    say("a different key computes again")
    calls = []
    store = tmp_path / "cache"
    cache.shared_file("kind", {"a": 1}, producer(tmp_path, "result 1", calls),
                      tmp_path / "one.txt", "test", "one", check_text, store)
    cache.shared_file("kind", {"a": 2}, producer(tmp_path, "result 2", calls),
                      tmp_path / "two.txt", "test", "two", check_text, store)
    assert len(calls) == 2 and (tmp_path / "two.txt").read_text() == "result 2"


@pytest.mark.parametrize("damage", ["truncated", "meta_garbled", "meta_missing", "other_key",
                                    "fails_check", "partial_only"])
def test_damaged_entry_is_not_reused(tmp_path, damage):
    say(f"entry {damage} is computed again")
    calls = []
    store = tmp_path / "cache"
    inputs = {"a": 1}
    cache.shared_file("kind", inputs, producer(tmp_path, "result 1", calls),
                      tmp_path / "one.txt", "test", "one", check_text, store)
    entry = store / "kind" / cache.key_of(dict(inputs, kind="kind"))
    data, meta = entry.with_suffix(".data"), entry.with_suffix(".json")
    if damage == "truncated":
        data.write_text("resu")
    elif damage == "meta_garbled":
        meta.write_text("{\"key\": ")
    elif damage == "meta_missing":
        meta.unlink()
    elif damage == "other_key":
        meta.write_text(json.dumps(dict(json.loads(meta.read_text()), key="0" * 64)))
    elif damage == "fails_check":
        data.write_text("garbage")
        meta.write_text(json.dumps(dict(json.loads(meta.read_text()),
                                        sha256=cache.file_digest(data))))
    elif damage == "partial_only":
        meta.unlink()
        data.unlink()
        (store / "kind" / f".{data.name}.123.part").write_text("res")
    result = cache.shared_file("kind", inputs, producer(tmp_path, "result 2", calls),
                               tmp_path / "two.txt", "test", "two", check_text, store)
    assert len(calls) == 2 and result.read_text() == "result 2"
    assert cache.load_entry(store / "kind", entry.name, check_text)[0] is not None


def slow_caller(store, folder, name, text, hold_s, fail, results):
    """One bench: compute under the key, holding the lock for hold_s."""
    def produce():
        started = time.time()
        time.sleep(hold_s)
        if fail:
            raise RuntimeError("near-end crossings spread 21.4 ps")
        path = Path(folder) / f"{name}.made"
        path.write_text(text)
        results.put(("computed", name, started, time.time()))
        return path
    try:
        path = cache.shared_file("kind", {"a": 1}, produce, Path(folder) / f"{name}.txt",
                                 "test", name, check_text, store)
        results.put(("result", name, path.read_text(), 0.0))
    except cache.SharedFailure as exc:
        results.put(("shared_failure", name, str(exc), 0.0))
    except RuntimeError as exc:
        results.put(("failure", name, str(exc), 0.0))


def run_two(tmp_path, fail):
    context = multiprocessing.get_context("fork")
    results = context.Queue()
    store = tmp_path / "cache"
    first = context.Process(target=slow_caller,
                            args=(store, tmp_path, "first", "result first", 1.5, fail, results))
    first.start()
    time.sleep(0.5)
    second = context.Process(target=slow_caller,
                             args=(store, tmp_path, "second", "result second", 0.0, fail, results))
    second.start()
    first.join(30)
    second.join(30)
    assert first.exitcode == 0 and second.exitcode == 0
    found = []
    while not results.empty():
        found.append(results.get())
    return store, found


def test_lock_serialises_two_callers(tmp_path, monkeypatch):
    say("two processes on one key, the second waits and reuses")
    monkeypatch.setattr(cache, "POLL_S", 0.1)
    _, found = run_two(tmp_path, fail=False)
    computed = [entry for entry in found if entry[0] == "computed"]
    assert [entry[1] for entry in computed] == ["first"]
    texts = {entry[1]: entry[2] for entry in found if entry[0] == "result"}
    assert texts == {"first": "result first", "second": "result first"}


def test_failure_passes_only_to_a_waiting_caller(tmp_path, monkeypatch):
    say("a failure reaches the bench that waited, and a later bench computes again")
    monkeypatch.setattr(cache, "POLL_S", 0.1)
    store, found = run_two(tmp_path, fail=True)
    kinds = {entry[1]: (entry[0], entry[2]) for entry in found}
    assert kinds["first"] == ("failure", "near-end crossings spread 21.4 ps")
    assert kinds["second"] == ("shared_failure", "near-end crossings spread 21.4 ps")
    calls = []
    later = cache.shared_file("kind", {"a": 1}, producer(tmp_path, "result later", calls),
                              tmp_path / "later.txt", "test", "later", check_text, store)
    assert len(calls) == 1 and later.read_text() == "result later"
    assert not (store / "kind" / f"{cache.key_of({'a': 1, 'kind': 'kind'})}.failed").exists()


def test_characterise_reuses_the_parameter_file(tmp_path, monkeypatch):
    say("model.characterise twice at one corner simulates once")
    monkeypatch.setenv("TEXRA_CACHE", str(tmp_path / "cache"))
    _, env = project(tmp_path)
    calls = []

    def simulate(env, folder):
        calls.append(folder)
        path = Path(folder) / f"model_{env['corner']}.txt"
        path.write_text(SYNTHETIC.read_text())
        return path

    monkeypatch.setattr(model, "simulate_blocks", simulate)
    first = model.characterise(env, tmp_path / "lane" / "model")
    second = model.characterise(env, tmp_path / "zout" / "model")
    assert len(calls) == 1
    assert second == tmp_path / "zout" / "model" / "model_tt.txt"
    assert first.read_text() == second.read_text() == SYNTHETIC.read_text()
    model.read_params(second)

    # Another wire scale is another key
    model.characterise(dict(env, wire_scale=2.0), tmp_path / "rl" / "model")
    assert len(calls) == 2


def test_garbled_parameter_entry_is_simulated_again(tmp_path, monkeypatch):
    say("a stored parameter file that does not read is simulated again")
    monkeypatch.setenv("TEXRA_CACHE", str(tmp_path / "cache"))
    _, env = project(tmp_path)
    texts = [SYNTHETIC.read_text().replace("leg_up_ohm 64", "leg_up_ohm 63"), SYNTHETIC.read_text()]
    calls = []

    def simulate(env, folder):
        path = Path(folder) / "model_tt.txt"
        path.write_text(texts[len(calls)])
        calls.append(folder)
        return path

    monkeypatch.setattr(model, "simulate_blocks", simulate)
    model.characterise(env, tmp_path / "one")
    again = model.characterise(env, tmp_path / "two")
    assert len(calls) == 2
    model.read_params(again)


def test_settled_receiver_reused_without_cpu(tmp_path, monkeypatch):
    say("the receiver's settled state is searched once and reused with no CPU charged")
    monkeypatch.setenv("TEXRA_CACHE", str(tmp_path / "cache"))
    _, env = project(tmp_path)
    calls = []

    class Receiver:
        @staticmethod
        def settle(env, folder):
            calls.append(folder)
            return {"ic": {"avg_ck": 0.3512345678901234, "avg_ckb": 0.35}, "duty_error_pct": 0.18,
                    "skew_ps": 0.17, "duty_pct": 50.18, "runs": 3, "cpu_s": 52.0}

    monkeypatch.setitem(sys.modules, "ckrx", Receiver)
    first = cache.settled_receiver(env, tmp_path / "model" / "ckrx")
    second = cache.settled_receiver(env, tmp_path / "lane" / "ckrx")
    assert len(calls) == 1
    assert first["ic"] == second["ic"] == {"avg_ck": 0.3512345678901234, "avg_ckb": 0.35}
    assert first["cpu_s"] == 52.0 and second["cpu_s"] == 0.0


def test_json_result_reads_back_exactly(tmp_path, monkeypatch):
    say("a JSON result with numpy values reads back with the same numbers in both benches")
    monkeypatch.setenv("TEXRA_CACHE", str(tmp_path / "cache"))
    _, env = project(tmp_path)
    table = np.array([299.87654321098765, 1e-3 / 3, 2.0 ** -40])
    calls = []

    def compute():
        calls.append(1)
        return {"up": table, "gain": np.float64(1.0064), "codes": 64}

    first, computed = cache.shared_json("tables", env, compute, tmp_path / "one", "test tables")
    second, again = cache.shared_json("tables", env, compute, tmp_path / "two", "test tables")
    assert computed and not again and len(calls) == 1
    assert first == second
    assert first["up"] == table.tolist() and first["gain"] == 1.0064 and first["codes"] == 64


def hold_lock(path, ready, release):
    import fcntl
    with open(path, "a") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        ready.set()
        release.wait(20)


def test_busy_sees_a_held_lock(tmp_path):
    say("busy is true only while another process holds the entry's lock")
    store = tmp_path / "cache"
    inputs = {"a": 1}
    assert not cache.busy("kind", inputs, store)
    path = store / "kind" / f"{cache.key_of(dict(inputs, kind='kind'))}.lock"
    context = multiprocessing.get_context("fork")
    ready, release = context.Event(), context.Event()
    holder = context.Process(target=hold_lock, args=(path, ready, release))
    holder.start()
    assert ready.wait(20)
    assert cache.busy("kind", inputs, store)
    assert not cache.busy("kind", {"a": 2}, store)
    release.set()
    holder.join(20)
    assert not cache.busy("kind", inputs, store)


def fake_blocks(record):
    """Replica, comparator and receiver stand-ins that note which bench ran them."""
    def note(what, folder):
        with open(record, "a") as handle:
            handle.write(f"{what} {Path(folder).parts[-3]}\n")
        time.sleep(0.2)

    class Zcal:
        @staticmethod
        def replica_tables(env, folder):
            note("replicas", folder)
            return {"up": [300.0 + code for code in range(64)],
                    "down": [301.0 + code for code in range(64)]}

        @staticmethod
        def comparator_offsets(env, folder):
            note("offsets", folder)
            return [1e-3 * (code - 32) for code in range(64)]

    class Receiver:
        @staticmethod
        def settle(env, folder):
            note("settle", folder)
            return {"ic": {"avg_ck": 0.35}, "duty_error_pct": 0.18, "runs": 3, "cpu_s": 50.0}

    return Zcal, Receiver


def bench_characterise(env, folder, record, results):
    def simulate(env, folder):
        with open(record, "a") as handle:
            handle.write(f"prbs {Path(folder).parts[-2]}\n")
        time.sleep(1.5)
        tables, offsets = model.replica_results(env, folder)
        settled = cache.settled_receiver(env, Path(folder) / "ckrx")
        path = Path(folder) / "model_tt.txt"
        text = SYNTHETIC.read_text()
        path.write_text(text + f"# {tables['up'][1]} {offsets[40]} {settled['ic']['avg_ck']}\n")
        return path

    model.simulate_blocks = simulate
    path = model.characterise(env, folder)
    text = path.read_text()
    results.put((Path(folder).name, cache.file_digest(path), text[-40:]))


def test_waiting_bench_takes_the_replicas_meanwhile(tmp_path, monkeypatch):
    say("a second bench at a busy corner simulates the replicas, comparator and receiver")
    monkeypatch.setenv("TEXRA_CACHE", str(tmp_path / "cache"))
    monkeypatch.setattr(cache, "POLL_S", 0.1)
    _, env = project(tmp_path)
    record = tmp_path / "record.txt"
    zcal, receiver = fake_blocks(record)
    monkeypatch.setitem(sys.modules, "zcal", zcal)
    monkeypatch.setitem(sys.modules, "ckrx", receiver)
    context = multiprocessing.get_context("fork")
    results = context.Queue()
    first = context.Process(target=bench_characterise,
                            args=(env, tmp_path / "lane" / "model", record, results))
    first.start()
    time.sleep(0.4)
    second = context.Process(target=bench_characterise,
                             args=(env, tmp_path / "zout" / "model", record, results))
    second.start()
    first.join(30)
    second.join(30)
    assert first.exitcode == 0 and second.exitcode == 0
    runs = record.read_text().split("\n")[:-1]
    assert runs == ["prbs lane", "replicas zout", "offsets zout", "settle zout"]
    found = [results.get(timeout=5) for _ in range(2)]
    assert found[0][1] == found[1][1] and found[0][2].endswith("# 301.0 0.008 0.35\n")
