"""Run every leaf deck at the typical corner"""

import sys
from pathlib import Path

from mdll import kit, spice


def main(folder):
    decks = sorted(Path(folder).glob("*.sp"))
    if not decks:
        print(f"no leaf decks in {folder}")
        return 1
    netlists = sorted((kit.ROOT / "build" / "netlists").glob("*.spice"))
    cells = "".join(path.read_text() for path in netlists)
    kit_cells = "".join(kit.cell(name) for name in kit.cells_used(cells))
    failed = 0
    for deck in decks:
        work = kit.ROOT / "build" / "leaves" / deck.stem
        work.mkdir(parents=True, exist_ok=True)
        kit.spiceinit(work)
        lines = deck.read_text().split("\n")
        text = "\n".join([lines[0], kit.header("tt"), cells, kit_cells, *lines[1:]])
        try:
            log = spice.run(text, work, deck.stem)
        except spice.SimulationFailed as failure:
            print(f"{deck.stem}: FAILED {failure}")
            failed += 1
            continue
        if "failed" in log.lower():
            print(f"{deck.stem}: FAILED, a measure found nothing (see {work}/{deck.stem}.log)")
            failed += 1
            continue
        figures = ", ".join(f"{name} {value:.4g}" for name, value in spice.measures(log).items())
        print(f"{deck.stem}: ran, {figures}")
    print(f"{len(decks) - failed} leaf decks ran, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "benches/leaves"))
