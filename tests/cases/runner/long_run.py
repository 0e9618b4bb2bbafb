# ==============================================================================
# long_run.py
# A long ngspice run through the command, to be stopped
# ==============================================================================

import pathlib
import sys

from robustmargin import cli
from robustmargin.spice import runner

SECTIONS = 200
STOP     = 1e-6

# An RC ladder at a 1 ps step runs for about 40 s, far longer than the
# stop test waits
DECK = """rc ladder that runs for many seconds
vin n0 0 pwl(0 0 1n 0 1.1n 1)
{ladder}
.control
set filetype=binary
save v(n{sections})
tran 1p {stop:g} 0 1p
write ladder.raw v(n{sections})
quit
.endc
.end
"""


def ladder():
    rows = []
    for section in range(SECTIONS):
        rows.append(f"r{section} n{section} n{section + 1} 10")
        rows.append(f"c{section} n{section + 1} 0 10f")
    return DECK.format(ladder="\n".join(rows), sections=SECTIONS, stop=STOP)


def long_command(arguments):
    work = runner.Runner(build=pathlib.Path(sys.argv[1]), jobs=1)
    batch = runner.Batch(ladder(), ("ladder.raw",), (STOP,), (f"v(n{SECTIONS})",), "long ladder")
    work.run([batch], "long")
    return 0


# The corners command is replaced, so that main's own signal handling and
# exit status are the ones under test
if __name__ == "__main__":
    cli.corners_command = long_command
    sys.exit(cli.main(["corners"]))
