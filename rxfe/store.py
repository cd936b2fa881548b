"""ngspice runs shared between benches that run the same inputs.

Some benches run identical decks at a corner: the trim's receiver run at the middle code is the chain bench's
run, the p1db's smallest level is the trim's run at the typical corner when the trim selects the middle code,
and the model bench runs the same block benches (lna, baseband, quad) as the trim. ngspice gives the same
result for the same inputs (the seeds are fixed), so a run whose inputs match a finished one takes that run's
files in place of simulating again.

The key is a SHA-256 over all that ngspice reads: the deck, each file that it includes, followed through
.include and .lib, whole-line comments left out (signoff heads each bench's netlist with a comment naming the
bench), the .spiceinit that the run's environment points at with every OSDI model that it loads, and ngspice's
version. A run that fails is not kept. A kept run whose files do not match its manifest raises StoreError, so a
damaged store fails a bench instead of feeding it.

Benches that run the same key side by side wait on a lock file: the first runs, the others take its files.
"""
import fcntl
import hashlib
import json
import os
import re
import shutil
import subprocess
from pathlib import Path

from rxfe import spice

FORMAT = "rxfe store 1"
MANIFEST = "manifest.json"

# .include FILE, .inc FILE and .lib FILE SECTION; a lone '.lib NAME' opens a section and reads nothing.
_INCLUDE = re.compile(r"(?im)^[ \t]*\.(include|inc|lib)[ \t]+(['\"]?)([^'\"\s]+)\2(?:[ \t]+(\S+))?")
_OSDI = re.compile(r"(?im)^[ \t]*osdi[ \t]+(['\"]?)([^'\"\s]+)\1")


class StoreError(RuntimeError):
    """A kept run is damaged, or its inputs cannot be read."""


_file_digests = {}
_version = []


def _without_comments(text):
    return "\n".join(line for line in text.splitlines() if not line.lstrip().startswith("*"))


def _text_digest(text, base, folder, depth=0, children=None):
    """Digest of SPICE text with whole-line comments left out and each included file's name replaced by the
    digest of its own text, so that the same content reached by different paths gives the same key."""
    if depth > 20:
        raise StoreError(f"includes nested more than 20 deep below {base}")

    def content(match):
        if match.group(1).lower() == "lib" and match.group(4) is None:
            return match.group(0)
        name = Path(match.group(3))
        candidates = [name] if name.is_absolute() else [base / name, folder / name]
        path = next((candidate for candidate in candidates if candidate.is_file()), None)
        if path is None:
            raise StoreError(f"included file {name} not found from {base} or {folder}")
        digest = _file_digest(path.resolve(), folder, depth + 1)
        if children is not None:
            children.append((path.resolve(), digest))
        return f".{match.group(1).lower()} {digest} {match.group(4) or ''}"

    return hashlib.sha256(_INCLUDE.sub(content, _without_comments(text)).encode()).hexdigest()


def _file_digest(path, folder, depth=0):
    """_text_digest of a file. It is kept while the file and every file below it are unchanged."""
    state = path.stat()
    memo = (str(path), str(folder), state.st_mtime_ns, state.st_size)
    kept = _file_digests.get(memo)
    if kept and all(_file_digest(child, folder, depth + 1) == digest for child, digest in kept[1]):
        return kept[0]
    children = []
    digest = _text_digest(path.read_text(errors="replace"), path.parent, folder, depth, children)
    _file_digests[memo] = (digest, children)
    return digest


def _binary_digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def _ngspice_version():
    if not _version:
        done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
        _version.append(done.stdout.strip())
    return _version[0]


def _spiceinit_files(folder):
    places = [os.environ.get("SPICE_USERINIT_DIR"), os.environ.get("HOME"), str(folder)]
    return [Path(place) / ".spiceinit" for place in places if place and (Path(place) / ".spiceinit").is_file()]


def inputs_key(deck_text, folder, version=None):
    """SHA-256 over everything that an ngspice run of deck_text in folder reads."""
    folder = Path(folder).resolve()
    digest = hashlib.sha256(FORMAT.encode())
    digest.update((version if version is not None else _ngspice_version()).encode())
    for init in _spiceinit_files(folder):
        text = init.read_text(errors="replace")
        digest.update(b"spiceinit\0" + _without_comments(text).encode())
        for match in _OSDI.finditer(text):
            digest.update(b"osdi\0" + _binary_digest(match.group(2)).encode())
    digest.update(b"deck\0" + _text_digest(deck_text, folder, folder).encode())
    return digest.hexdigest()


def _keep(folder, name, entry):
    """Copy a finished run's files into the store under entry, atomically; a folder with subfolders is not kept."""
    files = [path for path in sorted(folder.iterdir()) if path.name != f"{name}.sp"]
    if any(not path.is_file() for path in files):
        return
    partial = entry.with_name(entry.name + ".partial")
    shutil.rmtree(partial, ignore_errors=True)
    (partial / "files").mkdir(parents=True)
    manifest = {"format": FORMAT, "name": name, "folder": str(folder), "files": {}}
    for path in files:
        stored = {f"{name}.log": "run.log", f"{name}.err": "run.err"}.get(path.name, path.name)
        shutil.copyfile(path, partial / "files" / stored)
        manifest["files"][stored] = _binary_digest(path)
    (partial / MANIFEST).write_text(json.dumps(manifest, indent=1))
    partial.rename(entry)


def _restore(entry, folder, name, deck_text):
    """Put a kept run's files in folder as this run's, and return its log."""
    try:
        manifest = json.loads((entry / MANIFEST).read_text())
        files = manifest["files"]
        if manifest["format"] != FORMAT or "run.log" not in files:
            raise ValueError("not a run of this format")
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise StoreError(f"{entry}: unreadable manifest ({error})") from None
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck_text)
    for stored, sha in files.items():
        source = entry / "files" / stored
        if not source.is_file() or _binary_digest(source) != sha:
            raise StoreError(f"{source}: missing, or not the file that the run wrote")
        target = {"run.log": f"{name}.log", "run.err": f"{name}.err"}.get(stored, stored)
        shutil.copyfile(source, folder / target)
    (folder / f"{name}.stored").write_text(f"taken from {entry}, first run in {manifest.get('folder')}\n")
    text = (folder / f"{name}.log").read_text(errors="replace")
    problems = spice.failures(text)
    if problems:
        raise StoreError(f"{entry}: the kept log reports {'; '.join(problems[:3])}")
    return text


def run(deck_text, folder, name, store, runner=spice.run):
    """runner(deck_text, folder, name), or the files of a finished run with the same inputs from store."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        key = inputs_key(deck_text, folder)
    except (StoreError, OSError):
        return runner(deck_text, folder, name)  # ngspice reports what it cannot read
    store = Path(store)
    store.mkdir(parents=True, exist_ok=True)
    entry = store / key
    with open(store / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if entry.exists():
            return _restore(entry, folder, name, deck_text)
        text = runner(deck_text, folder, name)
        _keep(folder, name, entry)
        return text
