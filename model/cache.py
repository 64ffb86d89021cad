"""Fits shared between benches"""

import fcntl
import hashlib
from pathlib import Path

from mdll import kit
from mdll.shared import deck_text
from model import fit
from model.parameters import Parameters

FOLDER = kit.ROOT / "build" / "fit_cache"
# Everything a fit reads besides its header and netlist
SOURCES = ("model/*.py", "mdll/*.py", "spice/*.spice")
# Temperature ends of every bench's fit, so that the model, loop and logic benches share one fit a corner
ENDS = (-40.0, 125.0)


def key(corner, header, netlist, temperatures):
    """Hash of what decides a fit: corner, header, cell netlist, temperature ends and the code that fits."""
    digest = hashlib.sha256()
    digest.update(f"{corner}\n{tuple(float(value) for value in temperatures or ())}\n".encode())
    for path in (header, netlist):
        digest.update(deck_text(path).encode() if path else b"kit corner header and build/netlists\n")
    if not header or not netlist:
        for cell in fit.BLOCKS:
            digest.update(deck_text(kit.ROOT / "build" / "netlists" / f"{cell}.spice").encode())
    for pattern in SOURCES:
        for path in sorted(kit.ROOT.glob(pattern)):
            digest.update(path.name.encode())
            digest.update(path.read_bytes())
    return digest.hexdigest()[:20]


def fit_corner(corner, folder, header=None, netlist=None, temperatures=None):
    """The fitted parameters, from the first bench that fits these inputs in this tree.

    Benches of one signoff run fit the same corner from the same decks: the model bench, the loop bench for its
    agreement and the logic bench at tt. The first one fits in its own run folder while the others wait on a lock,
    then read its parameters. A fit that fails leaves nothing behind, so the next bench fits again.
    """
    FOLDER.mkdir(parents=True, exist_ok=True)
    name = key(corner, header, netlist, temperatures)
    stored = FOLDER / f"{name}.json"
    with open(FOLDER / f"{name}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if stored.exists():
            parameters = Parameters.load(stored)
            made = (FOLDER / f"{name}.folder").read_text().strip()
            print(f"fit at {corner}: taken from the fit in {made} with the same decks and code ({stored.name}), "
                  "no ngspice CPU here", flush=True)
            return parameters
        parameters = fit.fit_corner(corner, folder, header, netlist, temperatures)
        (FOLDER / f"{name}.folder").write_text(f"{Path(folder).resolve()}\n")
        parameters.save(stored.with_suffix(".part"))
        stored.with_suffix(".part").rename(stored)
        return parameters
