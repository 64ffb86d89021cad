"""Close the loop on behavioural stand-ins"""

import importlib.util
import os
import sys
from pathlib import Path

from mdll import kit

HERE = Path(__file__).resolve().parent
STAND_INS = ".param gstage=1.39e-4 cstage=3.3f kvctrl=0.75 cunit=0.053f ctap=0.35f\n"


def main():
    folder = (kit.ROOT / "build" / "behavioural").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    kit.spiceinit(folder)
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    header = folder / "header.spice"
    header.write_text(kit.header("tt") + STAND_INS)
    spec = importlib.util.spec_from_file_location("loop_bench", HERE.parent / "loop.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    print("closing the loop on behavioural stand-ins at tt")
    bench.main(header, HERE / "blocks.spice", folder, 0.7, 1.0, [HERE / "ring.spice", kit.ROOT / "spice" / "core.spice"])


if __name__ == "__main__":
    sys.exit(main())
