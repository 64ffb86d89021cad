"""Exhaustive gm/ID sweep of the delay cell"""

import math
from dataclasses import dataclass

import numpy

from mdll.gmid.cell import Cell, Fins
from mdll.gmid.tables import TableError


@dataclass(frozen=True)
class Limits:
    # The ring's band 0 at ss runs at 0.69 to 0.70 of this five-stage figure at tt, so 7.4 GHz leaves 9 % over 4.68 GHz
    frequency: float = 7.4e9
    overshoot: float = 1.08
    stages: int = 5
    current: float = 300e-6
    swing_share: float = 0.9
    crossing_window: float = 0.02
    fine: float = 0.14
    fine_near: float = 0.175
    starve: float = 0.30
    offset: float = 1e6


GM_ID_N = tuple(numpy.round(numpy.arange(12.0, 24.01, 1.0), 2))
RATIOS = tuple(numpy.round(numpy.arange(0.70, 1.301, 0.1), 2))
LATCH_SHARES = (0.3, 0.45, 0.6)
BYPASS_SHARES = (0.2, 0.35, 0.5)
LARGEST = 16


def proportions(cell, gm_id_n, gm_id_p, latch, bypass):
    """Fins per unit nMOS width from the inversion levels at the crossing, or None where they cannot meet."""
    n, p, vdd = cell.n, cell.p, cell.vdd
    try:
        gate_p = p.gate_at(gm_id_p)
        gate_n = n.gate_at(gm_id_n)
    except TableError:
        return None
    crossing = vdd - gate_p
    source = crossing - gate_n
    if source < 0.005:
        return None
    i_n, i_p = n.current(gate_n, gate_n), p.current(gate_p, gate_p)

    # equal side currents: W_n i_n = W_p i_p; footer carries both sides at vctrl = vdd/2
    width_p = i_n / i_p
    footer_current = 2 * i_n
    bypass_fins = bypass * footer_current / n.current(vdd, source)
    footer_fins = (1 - bypass) * footer_current / n.current(vdd / 2, source)
    return {"inverter_n": 1 / (1 + latch), "latch_n": latch / (1 + latch), "inverter_p": width_p / (1 + latch),
            "latch_p": width_p * latch / (1 + latch), "footer": footer_fins, "bypass": bypass_fins,
            "crossing": crossing, "source": source}


def fins_at(share, scale):
    whole = {name: max(1, int(round(share[name] * scale))) for name in ("inverter_n", "inverter_p", "latch_n", "latch_p", "footer", "bypass")}
    return Fins(**whole)


def candidates(cell, limits, gamma_rms, gamma_dc):
    """Every design of the sweep as built in whole fins, with its prediction and the limits it misses."""
    vdd = cell.vdd
    speed, seen = {}, {}
    for gm_id_n in GM_ID_N:
        for ratio in RATIOS:
            for latch in LATCH_SHARES:
                for bypass in BYPASS_SHARES:
                    share = proportions(cell, gm_id_n, ratio * gm_id_n, latch, bypass)
                    if share is None:
                        continue

                    # smallest whole-fin scale that reaches the frequency
                    for scale in range(2, LARGEST + 1):
                        fins = fins_at(share, scale)
                        if fins not in speed:
                            speed[fins] = cell.frequency(fins, vdd / 2, limits.stages, cell.capacitance(fins, share["crossing"], share["source"]))
                        if speed[fins] >= limits.frequency:
                            break
                    if fins not in seen:
                        prediction = cell.predict(fins, vdd / 2, limits.stages, gamma_rms, gamma_dc, limits.offset)
                        seen[fins] = {"prediction": prediction, "target": (gm_id_n, round(ratio * gm_id_n, 3), latch, bypass),
                                      "misses": misses(prediction, limits)}
    return list(seen.values())


def misses(prediction, limits):
    vdd = prediction.vdd
    found = []
    if not limits.frequency <= prediction.frequency[round(vdd / 2, 4)] <= limits.overshoot * limits.frequency:
        found.append("frequency")
    if prediction.supply_current > limits.current:
        found.append("current")
    if prediction.swing < limits.swing_share * vdd:
        found.append("swing")
    if abs(prediction.crossing - vdd / 2) > limits.crossing_window:
        found.append("crossing")
    if min(-prediction.fine["low"], prediction.fine["high"]) < limits.fine:
        found.append("fine range")
    if min(-prediction.fine["near_low"], prediction.fine["near_high"]) < limits.fine_near:
        found.append("fine range near")
    if max(-prediction.fine["low"], prediction.fine["high"]) > limits.starve:
        found.append("starve")
    return found


def best(valid):
    """The design of lowest phase noise; fewest fins breaks a tie."""
    return min(valid, key=lambda entry: (round(entry["prediction"].phase_noise, 2), sum(entry["prediction"].fins.as_dict().values())))


def rescore(cell, valid, limits, gamma_rms, gamma_dc):
    """Phase noise of every valid design again with a simulated ISF."""
    for entry in valid:
        prediction = entry["prediction"]
        prediction.white, prediction.flicker = cell.phase_noise(prediction.fins, prediction, limits.stages, gamma_rms, gamma_dc, limits.offset)
        prediction.phase_noise = 10 * math.log10(prediction.white + prediction.flicker)
    return best(valid)


def choose(cell, limits, gamma_rms, gamma_dc=0.0):
    """Sweep, drop the designs that miss a limit, keep the lowest phase noise."""
    every = candidates(cell, limits, gamma_rms, gamma_dc)
    valid = [entry for entry in every if not entry["misses"]]
    if not valid:
        raise RuntimeError(f"none of {len(every)} designs meets every limit")
    return best(valid), valid, every
