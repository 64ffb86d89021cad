"""gm/ID sizing run: tables, sweep, ISF and ngspice check"""

import argparse
import json
import sys
import time
from pathlib import Path

from mdll import kit, spice
from mdll.gmid import cell as cell_model
from mdll.gmid import ring, sizing, tables

PRIOR_GAMMA_RMS = 0.5


def control_points(vdd):
    middle = vdd / 2
    points = [0.15, 0.18, 0.2, 0.22, middle - 0.02, middle, middle + 0.02, vdd - 0.22, vdd - 0.2, vdd - 0.18, vdd - 0.15]
    return [round(point, 4) for point in points]


def sweep_figures(results, points, vdd):
    """Fine range and relative gain 1/f df/dvctrl from a control sweep."""
    frequency = {point: entry["frequency"] for point, entry in zip(points, results)}
    middle = round(vdd / 2, 4)
    f0 = frequency[middle]
    gain = {}
    for centre, (below, above) in ((0.2, (0.18, 0.22)), (middle, (points[4], points[6])), (round(vdd - 0.2, 4), (points[7], points[9]))):
        gain[centre] = (frequency[above] - frequency[below]) / (above - below) / frequency[centre]
    return {"f0": f0, "low": frequency[0.15] / f0 - 1, "high": frequency[points[-1]] / f0 - 1,
            "near_low": frequency[0.2] / f0 - 1, "near_high": frequency[points[8]] / f0 - 1, "gain": gain,
            "current": results[5]["current"], "crossing": results[5]["crossing"], "swing": results[5]["swing"]}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mdll.gmid")
    parser.add_argument("--out", default=str(kit.ROOT / "build" / "gmid"))
    parser.add_argument("--corners", action="store_true", help="also run the control sweep at ss and ff")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    start = time.time()
    vdd = float(kit.corner("tt")["vdd"])
    limits = sizing.Limits()

    # build the lookup tables
    print(f"gmid: sweeping nmos_lvt and pmos_lvt per fin at tt into {out}")
    tables.sweep(out, "tt")
    devices = tables.load(out)
    cell = cell_model.Cell(devices, vdd, temperature=float(kit.corner("tt")["temp"]) + 273.15)
    for name, table in devices.items():
        gates, ratio = table.branch()
        print(f"gmid: {name} gm/ID {ratio[-1]:.1f} to {ratio[0]:.1f} 1/V at vds = vgs, ID/fin at vdd {table.current(vdd, vdd) * 1e6:.1f} uA")

    # sweep the inversion levels
    print(f"gmid: sweeping (gm/ID)n over {sizing.GM_ID_N[0]} to {sizing.GM_ID_N[-1]} 1/V, (gm/ID)p over 0.7 to 1.3 of it")
    chosen, valid, every = sizing.choose(cell, limits, PRIOR_GAMMA_RMS)
    print(f"gmid: {len(every)} designs in whole fins, {len(valid)} meet every limit ({time.time() - start:.0f} s)")

    # simulate the ISF of the choice, rank again with it, and repeat while the choice moves
    isf = {}
    for attempt in range(3):
        fins = chosen["prediction"].fins
        if fins not in isf:
            ring_four = cell.predict(fins, vdd / 2, 4, PRIOR_GAMMA_RMS)
            print(f"gmid: kicking a ring of four cells {fins.as_dict()} {ring.KICKS} times")
            figures, phases, samples = ring.isf_run(fins, out / "isf", ring_four.node_capacitance, ring_four.swing)
            gamma_rms, gamma_dc = ring.isf_moments(phases, samples)
            isf[fins] = (figures, gamma_rms, gamma_dc, phases, samples)
            print(f"gmid: Gamma_rms {gamma_rms:.3f}, Gamma_dc {gamma_dc:+.3f} ({time.time() - start:.0f} s)")
        _, gamma_rms, gamma_dc, _, _ = isf[fins]
        chosen = sizing.rescore(cell, valid, limits, gamma_rms, gamma_dc)
        if chosen["prediction"].fins == fins:
            break
    else:
        raise RuntimeError("the choice still moves after three ISF runs")
    fins = chosen["prediction"].fins
    figures, gamma_rms, gamma_dc, phases, samples = isf[fins]
    five = chosen["prediction"]
    four = cell.predict(fins, vdd / 2, 4, gamma_rms, gamma_dc, limits.offset)
    target = chosen["target"]

    # check the choice in ngspice
    points = control_points(vdd)
    print(f"gmid: control sweep of the five-stage ring at tt, vctrl {points[0]} to {points[-1]} V")
    sweep = sweep_figures(ring.control_sweep(fins, out / "sweep_tt", "tt", points), points, vdd)

    print()
    print(f"Chosen cell: {fins.as_dict()}")
    print(f"  sweep point (gm/ID)n {target[0]:.1f}, (gm/ID)p {target[1]:.1f} 1/V, latch share {target[2]}, bypass share {target[3]}")
    print(f"  as built at the crossing: (gm/ID)n {four.gm_id_n:.1f}, (gm/ID)p {four.gm_id_p:.1f} 1/V, footer node {four.source * 1e3:.0f} mV, "
          f"node capacitance {four.node_capacitance * 1e15:.2f} fF")
    print(f"  node capacitance at the crossing, five-stage ring:")
    for name, (value, junction) in cell.budget(fins, five.crossing, five.source).items():
        print(f"    {name:22s} {value * 1e18:6.0f} aF, drain junctions {junction * 1e18:4.0f} aF")
    print(f"  band bank switches against the stage delay with the bank open:")
    for bit, (capacitor, switch, product, constant) in enumerate(cell.bank_switches(five, limits.stages)):
        print(f"    b{bit}: {capacitor * 1e15:5.3f} fF, {switch} fins, R_on C {product * 1e12:5.2f} ps, {product / constant:.2f} of {constant * 1e12:4.1f} ps")
    xi_n, xi_p = cell.noise_factors(four)
    print(f"  xi_n {xi_n:.3f}, xi_p {xi_p:.3f}, Gamma_rms {gamma_rms:.3f}, Gamma_dc {gamma_dc:+.3f} ({len(samples)} kicks)")
    print()
    rows = [("ring of four cells, tt, vctrl = vdd/2", "", ""),
            ("frequency (GHz)", f"{four.frequency[round(vdd / 2, 4)] / 1e9:.2f}", f"{figures['frequency'] / 1e9:.2f}"),
            ("cell supply current (uA)", f"{four.supply_current * 1e6:.0f}", f"{figures['current'] * 1e6:.0f}"),
            ("swing (V)", f"{four.swing:.3f}", f"{figures['swing']:.3f}"),
            ("crossing point (V)", f"{four.crossing:.3f}", f"{figures['crossing']:.3f}"),
            ("phase noise at 1 MHz (dBc/Hz)", f"{four.phase_noise:.1f}", "none, see note"),
            ("ring of four cells and a mux-like cell, tt", "", ""),
            ("frequency at vdd/2 (GHz)", f"{five.frequency[round(vdd / 2, 4)] / 1e9:.2f}", f"{sweep['f0'] / 1e9:.2f}"),
            ("cell supply current (uA)", f"{five.supply_current * 1e6:.0f}", f"{sweep['current'] * 1e6:.0f}"),
            ("fine range 0.15 V to vdd - 0.15 V (%)", f"{five.fine['low'] * 100:+.1f} / {five.fine['high'] * 100:+.1f}", f"{sweep['low'] * 100:+.1f} / {sweep['high'] * 100:+.1f}"),
            ("fine range 0.2 V to vdd - 0.2 V (%)", f"{five.fine['near_low'] * 100:+.1f} / {five.fine['near_high'] * 100:+.1f}", f"{sweep['near_low'] * 100:+.1f} / {sweep['near_high'] * 100:+.1f}"),
            ("phase noise at 1 MHz (dBc/Hz)", f"{five.phase_noise:.1f}", "none, see note")]
    for centre, value in sweep["gain"].items():
        predicted = five.gain.get(round(centre, 4))
        rows.append((f"relative gain at {centre:.2f} V (1/V)", f"{predicted:.2f}" if predicted is not None else "", f"{value:.2f}"))
    print(f"{'Figure':44s} {'Predicted':>16s} {'ngspice':>16s}")
    for name, predicted, simulated in rows:
        print(f"{name:44s} {predicted:>16s} {simulated:>16s}")
    print("note: ngspice has no periodic noise analysis, so phase noise is the model's estimate with the simulated ISF")

    # other corners on request
    corners = {"tt": sweep}
    if arguments.corners:
        for corner in ("ss", "ff"):
            corner_vdd = float(kit.corner(corner)["vdd"])
            corner_points = control_points(corner_vdd)
            print(f"gmid: control sweep of the five-stage ring at {corner}")
            corners[corner] = sweep_figures(ring.control_sweep(fins, out / f"sweep_{corner}", corner, corner_points), corner_points, corner_vdd)
        print()
        print(f"{'Corner':8s} {'f0 (GHz)':>9s} {'0.15 V ends (%)':>18s} {'0.2 V ends (%)':>18s} {'gain at 0.2 V, vdd/2, vdd-0.2 V (1/V)':>40s}")
        for corner, entry in corners.items():
            gains = ", ".join(f"{value:.2f}" for value in entry["gain"].values())
            print(f"{corner:8s} {entry['f0'] / 1e9:9.2f} {entry['low'] * 100:+8.1f} / {entry['high'] * 100:+6.1f} "
                  f"{entry['near_low'] * 100:+8.1f} / {entry['near_high'] * 100:+6.1f} {gains:>40s}")

    # record the choice
    record = {"fins": fins.as_dict(), "bank": {"capacitors": list(cell.bank[0]), "switches": list(cell.bank[1])},
              "node_capacitance": {name: value for name, (value, _) in cell.budget(fins, five.crossing, five.source).items()},
              "target": {"gm_id_n": target[0], "gm_id_p": target[1], "latch_share": target[2], "bypass_share": target[3]},
              "gamma_rms": gamma_rms, "gamma_dc": gamma_dc,
              "predicted": {"four": {"frequency": four.frequency[round(vdd / 2, 4)], "current": four.supply_current, "swing": four.swing,
                                     "crossing": four.crossing, "phase_noise": four.phase_noise},
                            "five": {"frequency": five.frequency[round(vdd / 2, 4)], "fine": five.fine, "phase_noise": five.phase_noise}},
              "ngspice": {"four": figures, "five": {corner: {key: value for key, value in entry.items() if key != "gain"} | {"gain": {str(k): v for k, v in entry["gain"].items()}}
                                                    for corner, entry in corners.items()}}}
    (out / "choice.json").write_text(json.dumps(record, indent=1, default=float) + "\n")
    print(f"gmid: choice written to {out / 'choice.json'} ({time.time() - start:.0f} s)")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationFailed, tables.TableError, RuntimeError, ValueError) as failure:
        print(f"gmid: FAILED {failure}")
        sys.exit(1)
