"""Source digest of the model parameter files"""

import hashlib
import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parents[1]
FOLDERS = ("circuits", "channel")

# Every module in benches/ that model.characterise runs or imports for it
CHARACTERISING = ("channel", "ckrx", "clocking", "group", "leg", "measure", "model", "spice", "steps",
                  "zcal")

LINE_START = "# circuits"
LINE = re.compile(r"# circuits, channel and characterisation sha256 ([0-9a-f]{64})")
OLD_LINE = re.compile(r"# circuits sha256 [0-9a-f]{64}")


class ProvenanceError(RuntimeError):
    pass


def source_files(root=ROOT):
    """Every file under circuits/ and channel/, and the characterising modules in benches/."""
    root = pathlib.Path(root)
    files = []
    for name in FOLDERS:
        folder = root / name
        if not folder.is_dir():
            raise ProvenanceError(f"no {name} folder {folder}")
        found = [path for path in folder.rglob("*") if path.is_file()]
        if not found:
            raise ProvenanceError(f"no files under {folder}")
        files += found
    for name in CHARACTERISING:
        path = root / "benches" / f"{name}.py"
        if not path.is_file():
            raise ProvenanceError(f"no characterising module {path}")
        files.append(path)
    return sorted(files, key=lambda path: path.relative_to(root).as_posix())


def source_digest(root=ROOT):
    """sha256 over the source files, each relative path and its contents, in path order."""
    root = pathlib.Path(root)
    digest = hashlib.sha256()

    # Prefix each path and each body with its length, so that no byte can move from a file's
    # contents into the next path and leave the same stream
    for path in source_files(root):
        for field in (path.relative_to(root).as_posix().encode(), path.read_bytes()):
            digest.update(len(field).to_bytes(8, "big"))
            digest.update(field)
    return digest.hexdigest()


def digest_line(digest):
    """The comment line that carries a digest in a parameter file."""
    if not re.fullmatch(r"[0-9a-f]{64}", digest):
        raise ProvenanceError(f"not a sha256 digest: {digest!r}")
    return f"# circuits, channel and characterisation sha256 {digest}"


def read_digest(path):
    """The source digest that a parameter file carries."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ProvenanceError(f"no parameter file {path}")
    lines = [line.rstrip("\r\n") for line in path.read_text(errors="replace").splitlines()
             if line.startswith(LINE_START)]
    if not lines:
        raise ProvenanceError(f"{path.name} carries no line '# circuits, channel and "
                              f"characterisation sha256 <64 hex digits>'")
    if len(lines) > 1:
        raise ProvenanceError(f"{path.name} carries {len(lines)} digest lines, not one")
    if OLD_LINE.fullmatch(lines[0].rstrip()):
        raise ProvenanceError(f"{path.name} carries a digest of circuits/ alone: {lines[0]!r}")
    match = LINE.fullmatch(lines[0].rstrip())
    if not match:
        raise ProvenanceError(f"{path.name} has a garbled digest line: {lines[0]!r}")
    return match.group(1)
