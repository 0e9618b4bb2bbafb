# ==============================================================================
# probes.py
# Driver of the second review's probe decks
# ==============================================================================

import concurrent.futures
import dataclasses
import pathlib
import re
import subprocess
import sys
import tempfile

import numpy as np

from robustmargin import kit, measure
from robustmargin.kit import netlist
from robustmargin.spice import decks, rawfile, runner

HERE       = pathlib.Path(__file__).resolve().parent
PREFIX     = "sky130_fd_sc_hd__"
VDD        = 1.6
LEVEL      = VDD / 2
RESOLUTION = 1e-3
FINE       = 0.25e-3
JOBS       = 2
START      = 1e-9
TIMEOUT    = 3600

# Output tail after the triangle ends, long enough for the heaviest load to
# pass its extreme, and the steps per width of the plan's glitch runs
TAIL_FIXED      = 1e-9
TAIL_PER_FARAD  = 20e-9 / 1e-12
STEPS_PER_WIDTH = 20

# Project options, and a tight variant for the sub-millivolt comparison
OPTIONS     = "klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"
TIGHT       = "klu method=gear reltol=1e-5 chgtol=1e-16 trtol=0.15"
TIGHT_STEPS = 200

# A released Z floats and keeps creeping after the glitch, so its failure is
# judged in a fixed window, and the highest passing height is run again over
# a long window to show what the creep does
FLOAT_TAIL = 5e-9
LONG_TAIL  = 100e-9


class ProbeError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Decks and runs
# ------------------------------------------------------------------------------

def fill(template, fields):
    """Deck text of a template with every field filled once."""
    path = HERE / template
    text = path.read_text()
    for name, value in fields.items():
        if text.count("{" + name + "}") != 1:
            raise ProbeError(f"{path.name}: one {{{name}}} field expected")
        text = text.replace("{" + name + "}", str(value))
    left = re.findall(r"\{\w+\}", text)
    if left:
        raise ProbeError(f"{path.name}: field {left[0]} has no value")
    return text


def run(deck, cells, rawfiles, temp):
    """The named rawfiles of one deck run in a temporary folder."""
    with tempfile.TemporaryDirectory(prefix="review-") as folder:
        folder = pathlib.Path(folder)
        (folder / ".spiceinit").write_text(runner.SPICEINIT)
        (folder / "deck.sp").write_text(deck)
        for cell in cells:
            netlist.write(cell, folder)
        try:
            done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder,
                                  capture_output=True, text=True,
                                  errors="replace", timeout=TIMEOUT)
        except subprocess.TimeoutExpired as error:
            raise ProbeError(f"{deck.splitlines()[0]}: stopped after "
                             f"{TIMEOUT} s") from error
        log = done.stdout + done.stderr

        # Good run
        found = []
        if done.returncode != 0:
            found.append(f"ngspice exited with {done.returncode}")
        found += [f"log line: {match[0].strip()}"
                  for match in runner.ERROR.finditer(log)]
        temps = {float(value) for value in
                 re.findall(r"Doing analysis at TEMP = (\S+)", log)}
        if temps != {float(temp)}:
            found.append(f"analyses ran at {sorted(temps)} C, not {temp} C")
        missing = [name for name in rawfiles if not (folder / name).is_file()]
        found += [f"{name} was not written" for name in missing]
        if found:
            tail = "\n".join(log.strip().splitlines()[-15:])
            raise ProbeError(f"{deck.splitlines()[0]}: {'; '.join(found[:4])}"
                             f"\nlog tail:\n{tail}")
        return {name: rawfile.read_one(folder / name) for name in rawfiles}


# ------------------------------------------------------------------------------
# Threshold voltage
# ------------------------------------------------------------------------------

def threshold(gate, current):
    """Linear extrapolation at the point of maximum transconductance."""
    transconductance = np.gradient(current, gate)
    peak = int(np.argmax(transconductance))
    if peak in (0, gate.size - 1):
        raise ProbeError(f"maximum transconductance at the sweep's end, "
                         f"{gate[peak]} V")
    return gate[peak] - current[peak] / transconductance[peak]


def thresholds(temp):
    """|Vth| of nfet_01v8 and pfet_01v8_hvt at one temperature."""
    deck = fill("idvg.sp", {"models": decks.models(), "temp": f"{temp:g}"})
    plot = run(deck, (), ("idvg.raw",), temp)["idvg.raw"]
    gate = plot["v(gn)"].real
    if gate.size != 161 or abs(gate[-1] - VDD) > 1e-9:
        raise ProbeError(f"idvg.raw at {temp} C: sweep of {gate.size} points "
                         f"to {gate[-1]} V, 161 to {VDD} V expected")

    # Drain currents flow into the nfet drain and out of the pfet drain
    nfet = -plot["i(vdrain_n)"].real
    pfet = plot["i(vdrain_p)"].real
    for name, current in (("nfet", nfet), ("pfet", pfet)):
        if current[-1] <= 0.0:
            raise ProbeError(f"idvg.raw at {temp} C: {name} current "
                             f"{current[-1]} A at full gate drive")
    return threshold(gate, nfet), threshold(gate, pfet)


# ------------------------------------------------------------------------------
# Glitch points
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Glitch:
    template: str
    cell:     str
    temp:     float
    source:   str
    input:    str
    output:   str
    rest:     float
    sign:     int
    width:    float
    load:     float
    rising:   bool
    pulled:   bool
    tail:     float
    options:  str = OPTIONS
    steps:    int = STEPS_PER_WIDTH

    @property
    def label(self):
        return (f"{self.cell} {self.input} at {self.temp:g} C, "
                f"{self.width * 1e9:g} ns, {self.load * 1e15:g} fF")

    @property
    def stop(self):
        return START + 2 * self.width + self.tail

    @property
    def step(self):
        return self.width / self.steps


def point_lines(glitch, height, name):
    """Control lines of one point."""
    peak = glitch.rest + glitch.sign * height
    wave = [(0, glitch.rest), (START, glitch.rest),
            (START + glitch.width, peak), (START + 2 * glitch.width, glitch.rest)]
    lines = [decks.alter_pwl(glitch.source, wave),
             decks.alter_value("cload", glitch.load)]
    if glitch.template.startswith("ebufn"):
        pull = [(0, 1), (0.4e-9, 1), (0.5e-9, 0)] if glitch.pulled else [(0, 0)]
        lines.append(decks.alter_pwl("vpull", pull))
    lines += [decks.transient(glitch.stop, glitch.step),
              decks.write(name, (glitch.input, glitch.output)),
              "destroy all"]
    return lines


def judge(glitch, height, plot):
    """Whether the output crossed vdd/2, with its range and start level."""
    time   = plot["time"].real
    output = plot[glitch.output].real
    if time[-1] < glitch.stop * (1 - 1e-6):
        raise ProbeError(f"{plot.path}: stops at {time[-1]} s of "
                         f"{glitch.stop} s")
    failed = measure.crossings(time, output, LEVEL, glitch.rising).size > 0
    start  = float(np.interp(START, time, output))

    # A passing driven output must be on its way back
    if not failed and not glitch.pulled:
        direction = 1 if glitch.rising else -1
        excursion = direction * (output - start)
        if excursion[-1] > max(excursion.max() / 2, 1e-3):
            raise ProbeError(f"{plot.path}: output has not recovered at "
                             f"{time[-1]} s, height {height} V")
    return dict(failed=failed, start=start, least=float(output.min()),
                greatest=float(output.max()), end=float(output[-1]))


def simulate(points):
    """Results of (glitch, height) points, one deck per template and corner."""
    groups = {}
    for at, (glitch, height) in enumerate(points):
        groups.setdefault((glitch.template, glitch.cell, glitch.temp,
                           glitch.options), []).append(at)

    def one(key):
        template, cell, temp, options = key
        lines, names = [], []
        for at in groups[key]:
            name = f"point-{at:03d}.raw"
            lines += point_lines(*points[at], name)
            names.append(name)
        extra = ("operating_point.raw",) if template.startswith("ebufn") else ()
        deck = fill(template, {"models": decks.models(), "temp": f"{temp:g}",
                               "options": options,
                               "points": "\n".join(lines)})
        return key, run(deck, (PREFIX + cell,), (*names, *extra), temp)

    results = [None] * len(points)
    operating = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        for key, plots in pool.map(one, groups):
            for at in groups[key]:
                results[at] = judge(*points[at], plots[f"point-{at:03d}.raw"])
            if "operating_point.raw" in plots:
                operating[key] = float(plots["operating_point.raw"]["v(z)"]
                                       .real[0])
    return results, operating


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Search:
    glitch:     Glitch
    resolution: float = RESOLUTION
    lower:      float = 0.0
    upper:      float = VDD
    done:       bool = False
    limit:      bool = False
    zero:       dict = None

    @property
    def immunity(self):
        return None if self.limit else self.upper


def search(searches, extra=()):
    """Immunity of each search, with the extra points run in the first batch."""
    # Limit and zero height
    points = [(item.glitch, height) for item in searches
              for height in (0.0, VDD)]
    results, operating = simulate(points + list(extra))
    for at, item in enumerate(searches):
        zero, limit = results[2 * at], results[2 * at + 1]
        if zero["failed"]:
            raise ProbeError(f"{item.glitch.label}: the output fails with no "
                             f"glitch")
        item.zero = zero
        if not limit["failed"]:
            item.done = item.limit = True
    first = results[len(points):]

    # Bisection to the resolution
    while True:
        open_searches = [item for item in searches if not item.done]
        if not open_searches:
            return first, operating
        points = [(item.glitch, (item.lower + item.upper) / 2)
                  for item in open_searches]
        results, _ = simulate(points)
        for item, (_, height), result in zip(open_searches, points, results):
            if result["failed"]:
                item.upper = height
            else:
                item.lower = height
            item.done = item.upper - item.lower < item.resolution


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

def o21ai(temp, width, load, options=OPTIONS, steps=STEPS_PER_WIDTH):
    return Glitch("o21ai_2_glitch.sp", "o21ai_2", temp, "vb1", "v(b1)",
                  "v(y)", 0.0, 1, width, load, False, False,
                  TAIL_FIXED + TAIL_PER_FARAD * load, options, steps)


def ebufn(pulled, tail=FLOAT_TAIL):
    return Glitch("ebufn_2_glitch.sp", "ebufn_2", 125.0, "vte_b", "v(te_b)",
                  "v(z)", VDD, -1, 1e-9, 4.15e-15, pulled, pulled, tail)


def entry(value):
    return "does not fail at vdd" if value is None else f"{value:.4f} V"


def report_thresholds():
    print("case 1(a) |Vth| in V, extrapolated at maximum gm, |Vds| = 0.1 V")
    temps = (100.0, 125.0)
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        found = dict(zip(temps, pool.map(thresholds, temps)))
    for temp, (nfet, pfet) in found.items():
        print(f"  {temp:5.0f} C  nfet_01v8 {nfet:.4f}  pfet_01v8_hvt {pfet:.4f}")


def report_temperature(case1):
    print("case 1(b) noise_immunity_low of o21ai_2 B1, A1=1 A2=0, "
          "1.0 ns, 4.15 fF")
    for (temp, tight), item in case1.items():
        print(f"  {temp:5.0f} C  {'tight' if tight else 'project'} options, "
              f"bracket {item.lower:.5f} to {item.upper:.5f} V")


def report_three_state(case3, unpulled, operating):
    print("case 3 ebufn_2, A=1.6 V, TE_B resting 1.6 V, 125 C, 4.15 fF")
    key = ("ebufn_2_glitch.sp", "ebufn_2", 125.0, OPTIONS)
    print(f"  (a) operating point of Z {operating[key]:.4f} V")
    print(f"  (b) 1.6 V dip, no pull: Z from {unpulled['start']:.4f} V, "
          f"least {unpulled['least']:.4f} V, greatest "
          f"{unpulled['greatest']:.4f} V, crosses 0.8 V: "
          f"{unpulled['failed']}")
    zero = case3.zero
    print(f"  (c) preset to 0 V, released: Z at glitch start "
          f"{zero['start'] * 1e3:.3f} mV, at the end with no glitch "
          f"{zero['end'] * 1e3:.3f} mV, immunity {entry(case3.immunity)} "
          f"in a window to {case3.glitch.stop * 1e9:g} ns")

    # Highest passing and least failing heights over the long window
    heights = (case3.lower, case3.upper)
    long = ebufn(True, LONG_TAIL)
    results, _ = simulate([(long, height) for height in heights])
    for height, result in zip(heights, results):
        print(f"      {height:.4f} V to {long.stop * 1e9:g} ns: greatest Z "
              f"{result['greatest']:.4f} V, Z at the end "
              f"{result['end']:.4f} V, crosses 0.8 V: {result['failed']}")


def report_loads(case4, loads):
    print("case 4 o21ai_2 B1, A1=1 A2=0, 125 C")
    for width in (1e-9, 0.2e-9):
        values = [case4[width, load].immunity for load in loads]
        for index, (load, value) in enumerate(zip(loads, values), start=1):
            print(f"  {width * 1e9:.1f} ns  load {index}  "
                  f"{load * 1e15:9.4f} fF  {entry(value)}")
        if values[3] is None or values[4] is None:
            print("  loads 4 and 5 do not both fail, no extrapolation")
            continue

        # Linear extrapolation from loads 4 and 5
        slope = (values[4] - values[3]) / (loads[4] - loads[3])
        for index in (6, 7):
            simulated = values[index - 1]
            guess = values[3] + slope * (loads[index - 1] - loads[3])
            if simulated is None:
                print(f"  load {index}: extrapolated {guess:.4f} V, simulated "
                      f"does not fail at vdd")
                continue
            error = guess - simulated
            bound = max(0.05 * simulated, 15e-3)
            print(f"  load {index}: extrapolated {guess:.4f} V, simulated "
                  f"{simulated:.4f} V, error {error * 1e3:+.1f} mV "
                  f"({100 * error / simulated:+.1f} %), bound "
                  f"{bound * 1e3:.1f} mV, "
                  f"{'within' if abs(error) <= bound else 'outside'}")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    loads = kit.index_values(PREFIX + "o21ai_2", "ss_100C_1v60")[1]
    loads = [value * 1e-12 for value in loads]

    # Device thresholds
    report_thresholds()

    # Searches of cases 1, 3 and 4
    case1 = {}
    for tight, options, steps in ((False, OPTIONS, STEPS_PER_WIDTH),
                                  (True, TIGHT, TIGHT_STEPS)):
        for temp in (100.0, 125.0):
            glitch = o21ai(temp, 1e-9, 4.15e-15, options, steps)
            case1[temp, tight] = Search(glitch, FINE)
    case4 = {(width, load): Search(o21ai(125.0, width, load))
             for width in (1e-9, 0.2e-9) for load in loads}
    case3 = Search(ebufn(True))
    first, operating = search([*case1.values(), *case4.values(), case3],
                              [(ebufn(False), VDD)])

    # Figures
    report_temperature(case1)
    report_three_state(case3, first[0], operating)
    report_loads(case4, loads)


if __name__ == "__main__":
    sys.exit(main())
