"""Ring decks and their step limit"""

from mdll.kit import ROOT

RING = ROOT / "spice" / "ring.spice"
SELECT_COUNTER = ROOT / "spice" / "sel_counter.spice"
STEPS_PER_PERIOD = 60
