# ==============================================================================
# make.py
# Generator of the inverter ramp rawfile
# ==============================================================================

import os
import pathlib
import shutil
import subprocess
import sys
import tempfile

HERE      = pathlib.Path(__file__).resolve().parent
DECK      = HERE / "inverter_ramp.sp"
RAWFILE   = "inverter_ramp.raw"
MODELS    = "sky130A/libs.tech/combined/sky130.lib.spice"
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"


def main():
    if "PDK_ROOT" not in os.environ:
        raise SystemExit("make.py: PDK_ROOT is not set")
    models = pathlib.Path(os.environ["PDK_ROOT"]) / MODELS
    if not models.is_file():
        raise SystemExit(f"make.py: no model library at {models}")

    # Deck with the models path
    text = DECK.read_text()
    if text.count("{models}") != 1:
        raise SystemExit(f"{DECK.name}: one {{models}} field expected")
    text = text.replace("{models}", str(models))

    # Run
    with tempfile.TemporaryDirectory() as folder:
        folder = pathlib.Path(folder)
        (folder / ".spiceinit").write_text(SPICEINIT)
        (folder / DECK.name).write_text(text)
        run = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder,
                             capture_output=True, text=True)
        log = run.stdout + run.stderr
        errors = [line for line in log.splitlines()
                  if line.lower().startswith("error")]
        if run.returncode != 0 or errors:
            raise SystemExit(f"ngspice failed with exit code "
                             f"{run.returncode}:\n{log[-2000:]}")
        if not (folder / RAWFILE).is_file():
            raise SystemExit(f"ngspice wrote no {RAWFILE}:\n{log[-2000:]}")
        shutil.copyfile(folder / RAWFILE, HERE / RAWFILE)
    print(f"wrote {HERE / RAWFILE}")


if __name__ == "__main__":
    sys.exit(main())
