"""Ring and select counter decks"""

from mdll.kit import ROOT

RING = ROOT / "spice" / "ring.spice"
SELECT_COUNTER = ROOT / "spice" / "sel_counter.spice"
