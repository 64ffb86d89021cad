"""Run results shared between the benches of one tree

Benches of one signoff run repeat some runs from the same decks: the detector-pump bench and the nominal-zero
bench both take the nominal zero at each temperature end of a corner. The first bench to need a result makes it
in its own run folder while the others wait on a lock, then read it. A result that fails leaves nothing behind.
"""

import fcntl
import hashlib
import json
from pathlib import Path

from mdll import kit

FOLDER = kit.ROOT / "build" / "shared_runs"


def deck_text(path):
    """A deck's lines without its comment lines, which signoff fills with the bench's name."""
    return "\n".join(line for line in Path(path).read_text().splitlines() if not line.lstrip().startswith("*"))


def key(kind, decks, patterns, *values):
    """Hash of a result's kind, its decks' text, the files that make it (glob patterns under the tree) and values."""
    digest = hashlib.sha256(f"{kind}\n{values!r}\n".encode())
    for path in decks:
        digest.update(deck_text(path).encode())
    for pattern in patterns:
        paths = sorted(kit.ROOT.glob(pattern))
        if not paths:
            raise FileNotFoundError(f"no file matches {pattern} under {kit.ROOT}")
        for path in paths:
            digest.update(path.name.encode())
            digest.update(path.read_bytes())
    return f"{kind}_{digest.hexdigest()[:20]}"


def shared(name, make, folder):
    """make()'s result (JSON), made here or read from the bench that made it first; returns it and the folder it was
    made in."""
    FOLDER.mkdir(parents=True, exist_ok=True)
    stored = FOLDER / f"{name}.json"
    with open(FOLDER / f"{name}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if stored.exists():
            found = json.loads(stored.read_text())
            return found["result"], Path(found["folder"])
        result = make()
        part = stored.with_suffix(".part")
        part.write_text(json.dumps({"folder": str(Path(folder).resolve()), "result": result}))
        part.rename(stored)
        return result, Path(folder).resolve()
