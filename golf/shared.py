"""Results that several benches of one sign-off compute alike, computed once.

At each corner eight command benches trim the same deck, the im3 and model benches run the same
two-tone transients, and every yield sample trims the same nominal circuit. A result is stored,
for the benches of one signoff run, under a key made from what decides it: the deck with every
file it includes from the bench's run folder, comments left out, and a tag. The first bench to
need it computes it under a file lock; the others wait and read it.
"""

import fcntl
import hashlib
import os
import pickle
import re
from pathlib import Path

INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)
SEED = re.compile(r"^\.option\s+seed\s*=", re.IGNORECASE)

MAGIC = b"golf shared result 1\n"


class SharedError(RuntimeError):
    """A stored result that can't be read, or a key that can't be made."""


def folder_of(run):
    """Where the benches of one signoff run keep what they share: beside the spec folder that holds
    every bench's run folder, which signoff empties at each run; the run folder itself elsewhere."""
    run = Path(run)
    spec = next((folder for folder in (run, *run.parents) if folder.name == "spec"), None)
    return (spec.parent if spec is not None else run) / "shared"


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


def key(deck, run, tag, mismatch_off=False):
    """Key of a result computed on deck (a path) in the bench's run folder, under tag (any repr-able
    value)."""
    text = deck_text(deck, (Path(run).resolve(),), mismatch_off)
    return hashlib.sha256((text + "\0" + repr(tag)).encode()).hexdigest()


def once(name, compute, folder):
    """The result stored under name in folder, or compute() stored there; one process computes at a time."""
    folder = Path(folder)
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
