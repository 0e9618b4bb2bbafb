# ==============================================================================
# make_timing_point.py
# Generator of the timing-deck rawfile for the reader tests
# ==============================================================================

import pathlib
import shutil
import sys

from robustmargin import arcs, kit
from robustmargin.methods import timing
from robustmargin.spice import runner

HERE    = pathlib.Path(__file__).resolve().parent
RAWFILE = HERE / "timing_point.raw"
TITLE   = "robustmargin timing deck, one point of inv_1 at tt_025C_1v80, written by make_timing_point.py"


def main():
    corner = kit.corner("tt_025C_1v80")
    bench = timing.Bench(corner, kit.header(corner.name))
    arc = arcs.by_name("inv_1")[0]
    step = 0.1e-9 / 0.6 / 50
    point = timing.Point(0.1, 0.01, (1.5e-9, 1.5e-9), (step, step))
    batch = bench.deck(timing.Set(arc, arc.side_states[0]), [point], TITLE)
    path, = runner.Runner(jobs=1).run([batch], "timing point")[0]
    shutil.copyfile(path, RAWFILE)
    print(f"wrote {RAWFILE}")


if __name__ == "__main__":
    sys.exit(main())
