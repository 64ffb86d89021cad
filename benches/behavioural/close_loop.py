"""Close the loop on behavioural stand-ins"""

import sys
from pathlib import Path

import numpy

from mdll import loop, measure

HERE = Path(__file__).resolve().parent
PARAMETERS = ".param vdd=0.7 wire=1 cscale=1 rscale=1 gstage=1.39e-4 cstage=3.3f kvctrl=0.75 cunit=0.053f\n"


def main(band=38, vctrl=0.37, trim=3, periods=30):
    folder = Path("build/behavioural")
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(PARAMETERS)
    levels = [str(HERE / "ring.spice"), "spice/core.spice"]
    run = loop.Run("main", 16, band, trim, vctrl, periods)
    print(f"running {run.name}: band {band}, trim {trim}, vctrl {vctrl} V, {periods} periods")
    waves = loop.simulate(run, header.resolve(), (HERE / "blocks.spice").resolve(), [str(Path(level).resolve()) for level in levels], 0.7, folder)
    time = waves["time"]
    ref = measure.crossings(time, waves["v(xcore.ref_p)"], 0.35)
    ring = measure.crossings(time, waves["v(xcore.out_n)"], 0.35)
    out = measure.crossings(time, waves["v(clk_out)"], 0.35)
    for index, edge in enumerate(ref):
        nearest = ring[numpy.argmin(abs(ring - edge))]
        count = numpy.sum((out >= edge) & (out < edge + loop.REF_PERIOD))
        vctrl_now = numpy.interp(edge, time, waves["v(xcore.vctrl)"])
        print(f"period {index}: ring edge {1e12 * (nearest - edge):8.2f} ps, {count} edges, vctrl {vctrl_now:.4f} V")


if __name__ == "__main__":
    main(*[float(value) if "." in value else int(value) for value in sys.argv[1:]])
