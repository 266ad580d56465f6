"""Tests of the source digest"""

import ast
import hashlib
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import provenance  # noqa: E402

FILES = {"circuits/leg.sp": b".subckt leg a b\nR1 a b 1200\n.ends\n",
         "circuits/parts/junction.inc": b".param ajunction=0.1p\n",
         "circuits/pad.sp": b".subckt pad p\nC1 p 0 150f\n.ends\n",
         "channel/channel.sp": b".subckt channel a b\nR1 a b 1\n.ends\n"}
FILES.update({f"benches/{name}.py": f"# {name}\n".encode() for name in provenance.CHARACTERISING})


def make_tree(folder, files, order=None):
    folder.mkdir(parents=True, exist_ok=True)
    for name in order or files:
        path = folder / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_bytes(files[name])
    return folder


def by_hand(files):
    digest = hashlib.sha256()
    for name in sorted(files):
        for field in (name.encode(), files[name]):
            digest.update(len(field).to_bytes(8, "big"))
            digest.update(field)
    return digest.hexdigest()


def test_known_answer(tmp_path):
    print("digest of a small tree against one built by hand")
    tree = make_tree(tmp_path / "tree", FILES)
    assert provenance.source_digest(tree) == by_hand(FILES)
    assert by_hand(FILES) == "d3caaf7ca7a1fb2114ca9d1a05796545b1d6313df4b9b27d9ae78a10649f8de6"


def test_order_of_writing_does_not_matter(tmp_path):
    print("two trees written in opposite orders give one digest")
    first = make_tree(tmp_path / "first", FILES)
    second = make_tree(tmp_path / "second", FILES, order=list(reversed(list(FILES))))
    assert provenance.source_digest(first) == provenance.source_digest(second)


@pytest.mark.parametrize("name", ["circuits/leg.sp", "channel/channel.sp", "benches/model.py",
                                  "benches/spice.py"])
def test_one_byte_changes_the_digest(tmp_path, name):
    print(f"one changed byte in {name} changes the digest")
    before = provenance.source_digest(make_tree(tmp_path / "before", FILES))
    changed = dict(FILES, **{name: FILES[name] + b"*"})
    after = provenance.source_digest(make_tree(tmp_path / "after", changed))
    assert before != after
    assert after == by_hand(changed)


def test_other_files_do_not_count(tmp_path):
    print("a benches module that does not characterise, and other folders, leave the digest")
    before = provenance.source_digest(make_tree(tmp_path / "before", FILES))
    extra = dict(FILES, **{"benches/lane.py": b"# lane\n", "rtl/gearbox.sv": b"module m;\n",
                           "benches/tap_buf.sp": b"* deck\n"})
    assert provenance.source_digest(make_tree(tmp_path / "after", extra)) == before


def test_rename_changes_the_digest(tmp_path):
    print("a renamed file and a file moved to another folder change the digest")
    before = provenance.source_digest(make_tree(tmp_path / "before", FILES))
    renamed = {("circuits/leg2.sp" if name == "circuits/leg.sp" else name): body
               for name, body in FILES.items()}
    moved = {("circuits/junction.inc" if name == "circuits/parts/junction.inc" else name): body
             for name, body in FILES.items()}
    assert provenance.source_digest(make_tree(tmp_path / "renamed", renamed)) != before
    assert provenance.source_digest(make_tree(tmp_path / "moved", moved)) != before


def test_bytes_moved_between_path_and_body_change_the_digest(tmp_path):
    print("a byte moved from a file's body into the next path changes the digest")
    first = dict(FILES, **{"circuits/a": b"xb", "circuits/c": b"1"})
    second = dict(FILES, **{"circuits/a": b"x", "circuits/bc": b"1"})
    assert (provenance.source_digest(make_tree(tmp_path / "first", first))
            != provenance.source_digest(make_tree(tmp_path / "second", second)))


def test_added_empty_file_changes_the_digest(tmp_path):
    print("an added empty file changes the digest")
    before = provenance.source_digest(make_tree(tmp_path / "before", FILES))
    after = provenance.source_digest(make_tree(tmp_path / "after",
                                               dict(FILES, **{"channel/spare.sp": b""})))
    assert before != after


@pytest.mark.parametrize("missing", ["circuits", "channel", "benches/zcal.py"])
def test_missing_part_raises(tmp_path, missing):
    print(f"a tree without {missing} must raise")
    kept = {name: body for name, body in FILES.items() if not name.startswith(missing)}
    with pytest.raises(provenance.ProvenanceError):
        provenance.source_digest(make_tree(tmp_path / "tree", kept))


def test_empty_folder_raises(tmp_path):
    print("an empty channel folder must raise")
    kept = {name: body for name, body in FILES.items() if not name.startswith("channel")}
    tree = make_tree(tmp_path / "tree", kept)
    (tree / "channel").mkdir()
    with pytest.raises(provenance.ProvenanceError, match="no files"):
        provenance.source_digest(tree)


def test_digest_of_the_tree():
    print("the project's sources give a 64-digit digest over circuits, channel and benches")
    digest = provenance.source_digest()
    assert len(digest) == 64 and int(digest, 16) >= 0
    names = {path.relative_to(ROOT).parts[0] for path in provenance.source_files()}
    assert names == {"circuits", "channel", "benches"}


# The characterising modules
def module_names(folder):
    return {path.stem for path in pathlib.Path(folder).glob("*.py")}


def imported(tree, local):
    """Names of local modules that import statements anywhere in tree bring in."""
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            found |= {alias.name.split(".")[0] for alias in node.names}
        elif isinstance(node, ast.ImportFrom) and node.module:
            found.add(node.module.split(".")[0])
    return found & local


def reached_modules(folder, module="model", entry="characterise"):
    """Modules of folder that entry in module reaches.

    From entry, every name that it uses is followed: a function or constant of the module is
    read in turn, and a module of folder that it names counts with every module of folder that
    it imports anywhere, since any of its functions may run. A local variable named like a
    function of the module counts as that function, which errs on the side of reaching more.
    """
    folder = pathlib.Path(folder)
    local = module_names(folder)
    tree = ast.parse((folder / f"{module}.py").read_text())
    definitions, aliases = {}, {}
    for node in tree.body:
        if isinstance(node, (ast.FunctionDef, ast.ClassDef)):
            definitions[node.name] = node
        elif isinstance(node, (ast.Assign, ast.AnnAssign)):
            targets = node.targets if isinstance(node, ast.Assign) else [node.target]
            for target in targets:
                for name in ast.walk(target):
                    if isinstance(name, ast.Name):
                        definitions[name.id] = node
        elif isinstance(node, ast.Import):
            for alias in node.names:
                aliases[alias.asname or alias.name] = alias.name.split(".")[0]
    if entry not in definitions:
        raise AssertionError(f"{module}.py defines no {entry}")

    # Follow the names used from the entry on
    reached, seen, waiting = {module}, set(), [entry]
    while waiting:
        name = waiting.pop()
        if name in seen:
            continue
        seen.add(name)
        node = definitions[name]
        reached |= imported(node, local)
        for used in ast.walk(node):
            if isinstance(used, ast.Name):
                if used.id in definitions:
                    waiting.append(used.id)
                elif aliases.get(used.id) in local:
                    reached.add(aliases[used.id])

    # Add what those modules import, to the end
    waiting = list(reached - {module})
    while waiting:
        name = waiting.pop()
        for other in imported(ast.parse((folder / f"{name}.py").read_text()), local):
            if other not in reached:
                reached.add(other)
                waiting.append(other)
    return reached


def test_characterising_modules_are_listed():
    print("every benches module that characterise reaches is in the list, and only those")
    reached = reached_modules(ROOT / "benches")
    assert reached - set(provenance.CHARACTERISING) == set(), "not listed"
    assert set(provenance.CHARACTERISING) - reached == set(), "listed but not reached"
    assert "logic" not in reached and "lane" not in reached


def test_reach_finds_a_new_import(tmp_path):
    print("a module that characterise reaches through a helper, a constant or a late import is found")
    make_tree(tmp_path, {
        "model.py": (b"import helper\nimport other\nimport unused\nSCALE = helper.SCALE\n"
                     b"def characterise():\n    return step() * SCALE\n"
                     b"def step():\n    import late\n    return late.run()\n"
                     b"def elsewhere():\n    return unused.run()\n"),
        "helper.py": b"import deep\nSCALE = 2\n", "deep.py": b"", "late.py": b"def run(): return 1\n",
        "other.py": b"", "unused.py": b""})
    assert reached_modules(tmp_path) == {"model", "helper", "deep", "late"}


def write_params(folder, *lines):
    path = folder / "model_tt.txt"
    path.write_text("\n".join(["# Texra model parameters at tt", *lines, "corner tt", "vdd 0.7"]) + "\n")
    return path


def test_read_digest(tmp_path):
    print("reading the digest line back")
    digest = by_hand(FILES)
    line = provenance.digest_line(digest)
    assert line == "# circuits, channel and characterisation sha256 " + digest
    assert provenance.read_digest(write_params(tmp_path, line)) == digest


def test_read_digest_missing_line_raises(tmp_path):
    print("a file without the line must raise")
    with pytest.raises(provenance.ProvenanceError, match="carries no line"):
        provenance.read_digest(write_params(tmp_path))


def test_read_digest_of_circuits_alone_raises(tmp_path):
    print("a file with the digest of circuits/ alone must raise and say so")
    with pytest.raises(provenance.ProvenanceError, match="circuits/ alone"):
        provenance.read_digest(write_params(tmp_path, "# circuits sha256 " + "0" * 64))


@pytest.mark.parametrize("line", [
    "# circuits, channel and characterisation sha256 " + "0" * 63,
    "# circuits, channel and characterisation sha256 " + "0" * 65,
    "# circuits, channel and characterisation sha256 " + "g" * 64,
    "# circuits, channel and characterisation sha256 " + "A" * 64,
    "# circuits, channel and characterisation sha1 " + "0" * 40,
    "# circuits, channel and characterisation sha256",
    "# circuits, channel and characterisation sha256 " + "0" * 64 + " extra",
    "# circuits and channel sha256 " + "0" * 64,
])
def test_read_digest_garbled_raises(tmp_path, line):
    print(f"a garbled line must raise: {line!r}")
    with pytest.raises(provenance.ProvenanceError, match="garbled"):
        provenance.read_digest(write_params(tmp_path, line))


def test_read_digest_two_lines_raise(tmp_path):
    print("two digest lines must raise")
    line = "# circuits, channel and characterisation sha256 "
    with pytest.raises(provenance.ProvenanceError, match="not one"):
        provenance.read_digest(write_params(tmp_path, line + "0" * 64, line + "1" * 64))


def test_read_digest_missing_file_raises(tmp_path):
    print("a missing parameter file must raise")
    with pytest.raises(provenance.ProvenanceError):
        provenance.read_digest(tmp_path / "model_tt.txt")


def test_digest_line_refuses_a_bad_digest():
    print("a line is written only for a sha256 digest")
    with pytest.raises(provenance.ProvenanceError):
        provenance.digest_line("0" * 63)
