"""Results that several benches of one sign-off compute alike, computed once.

At each corner eight command benches trim the same deck, the im3 and model benches run the same
two-tone transients, and every yield sample trims the same nominal circuit. A result is stored
under a key made from what decides it: the deck with every file it includes from the run folder
or the project, comments left out, the measurement code and a tag. The first bench to need it
computes it under a file lock; the others wait and read it. Reading a stored result gives the same
value as computing it, so a run's figures do not depend on which bench came first.
"""

import fcntl
import hashlib
import os
import pickle
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "shared"

INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)
SEED = re.compile(r"^\.option\s+seed\s*=", re.IGNORECASE)

MAGIC = b"golf shared result 1\n"


class SharedError(RuntimeError):
    """A stored result that can't be read, or a key that can't be made."""


def _source_hash():
    digest = hashlib.sha256()
    for path in sorted((ROOT / "golf").glob("*.py")):
        digest.update(path.name.encode() + b"\0" + path.read_bytes() + b"\0")
    return digest.hexdigest()


def deck_text(path, roots, mismatch_off=False):
    """The deck at path with every .include under one of roots replaced by its own text, and full-line
    comments left out. The seed option is left out only with mismatch_off, where the header's
    mismatch is switched off before the result is computed, so every sample's nominal is alike."""
    path = Path(path)
    if not path.is_file():
        raise SharedError(f"no deck {path} to make a key from")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("*") or not line.strip():
            continue
        if mismatch_off and SEED.match(line):
            continue
        match = INCLUDE.match(line)
        if match and any(Path(match.group(1)).resolve().is_relative_to(root) for root in roots):
            lines.append(deck_text(match.group(1), roots, mismatch_off))
        else:
            lines.append(line)
    return "\n".join(lines)


def key(deck, folder, tag, mismatch_off=False):
    """Key of a result computed on deck (a path) in the run folder, under tag (any repr-able value)."""
    text = deck_text(deck, (Path(folder).resolve(), ROOT), mismatch_off)
    digest = hashlib.sha256()
    for part in (text, _source_hash(), repr(tag)):
        digest.update(part.encode() + b"\0")
    return digest.hexdigest()


def once(name, compute, folder=None):
    """The result stored under name, or compute() stored there; one process computes at a time."""
    folder = Path(folder or FOLDER)
    folder.mkdir(parents=True, exist_ok=True)
    entry = folder / f"{name}.pickle"
    with open(folder / f"{name}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if entry.exists():
            data = entry.read_bytes()
            if not data.startswith(MAGIC):
                raise SharedError(f"stored result {entry} is not one of ours")
            try:
                return pickle.loads(data[len(MAGIC):])
            except Exception as error:
                raise SharedError(f"stored result {entry} can't be read: {error}") from None
        value = compute()
        partial = entry.with_suffix(f".{os.getpid()}.partial")
        partial.write_bytes(MAGIC + pickle.dumps(value))
        os.replace(partial, entry)
        return value
