# ==============================================================================
# devices.py
# Device attribution by one-at-a-time perturbations
# ==============================================================================

import dataclasses
import functools
import math
import pathlib
import re

import numpy as np

from robustmargin import cells, kit
from robustmargin.kit import netlist
from robustmargin.methods import noise
from robustmargin.methods.search import Immunity
from robustmargin.spice import decks, rawfile, runner

KIT_PREFIX    = "sky130_fd_pr__"
SWEEP_STEP    = 0.01
LOW_DRAIN     = 0.1
SHIFT         = 0.030
SIZE_STEP     = 0.05
MOBILITY_STEP = 0.05
GUARD         = 0.003
REFERENCE     = "ss_100C_1v60"
SCALE         = "v(v-sweep)"
CURRENTS      = ("i(vlow)", "i(vhigh)")
PROBE         = ("i(vhigh)", "i(vline)")
DIRECT        = "__direct"
MARKER        = "robustmargin"
PENDING       = cells.ROOT / "signoff" / "pending"

# The immunity point of every cell, the widest glitch of the noise grids into
# the third load index of o21ai_2 at ss_100C_1v60. At 0.2 ns the output of
# o21ai_2 A2 and xnor2_1 A and B did not fail below vdd in one state.
WIDTH      = 1.0
LOAD       = 0.00415474
RESOLUTION = 0.00025
HEIGHTS    = 5
SPAN       = 0.1

# Cross-check limits: 5 % of the direct delta, or 1 mV where that delta is
# below 1 mV
AGREEMENT   = 0.05
DELTA_FLOOR = 0.001

# Steps of |dIon|/Ion closer than this share a rank, as the DC solution
# moves by about reltol
ION_TIE = 1e-5

# A DC sweep settles within a fraction of a nanoamp, which an Ioff of a few
# picoamps needs
DC_OPTIONS = "klu reltol=1e-6 abstol=1e-15 vntol=1e-9"

# Printed values hold twelve digits
PRINTED_RELATIVE = 1e-6
PRINTED_ABSOLUTE = 1e-12

# The CI run: one flavour at one corner on one cell pin
CI_FLAVOUR = KIT_PREFIX + "nfet_01v8"
CI_CORNER  = "ss_125C_1v60"
CI_CELL    = cells.PREFIX + "o21ai_2"
CI_PIN     = "A1"


class DeviceError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Flavours
# ------------------------------------------------------------------------------

def short(flavour):
    return flavour.removeprefix(KIT_PREFIX)


def polarity(flavour):
    """+1 for an n-channel flavour, -1 for a p-channel one."""
    name = short(flavour)
    if name.startswith("nfet"):
        return 1
    if name.startswith("pfet"):
        return -1
    raise DeviceError(f"{flavour} is neither an nfet nor a pfet flavour")


def flavours(names):
    """{flavour: ((width, length), ...)} of every device in the netlists of the named cells, in um."""
    found = netlist.flavours(names)
    if not found:
        raise DeviceError(f"the netlists of {', '.join(names)} hold no device")
    for flavour in found:
        polarity(flavour)
    return found


# ------------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------------

PARAMETERS = ("nominal", "threshold", "mobility", "length", "width")
SYMBOLS    = {"threshold": "|Vth|", "mobility": "u0", "length": "L", "width": "W"}


@dataclasses.dataclass(frozen=True)
class Step:
    """One parameter of one flavour moved alone: volts of |Vth|, or a share of L, W or u0."""
    flavour:   str
    parameter: str
    amount:    float

    def __post_init__(self):
        if self.parameter not in PARAMETERS:
            raise DeviceError(f"no step of parameter {self.parameter!r}")
        if self.parameter != "nominal" or self.flavour:
            polarity(self.flavour)

    @property
    def resets(self):
        """Whether the step re-evaluates the subcircuits, which drops every instance alter."""
        return self.parameter in ("length", "width")

    @property
    def session(self):
        """The flavour whose X lines carry W and L as parameters in the step's session, or none.

        An X line that carries any parameter takes another model card where a
        size lies on the edge of two cards: W 1.0 um of pfet_01v8_hvt then
        runs on the card that ends at 1.0 um, 0.3 % more Ion at 125 C. So
        only the steps of L and W run on such lines, each flavour in a session
        of its own with a nominal of its own.
        """
        return self.flavour if self.resets or self.parameter == "nominal" else ""

    @property
    def base(self):
        """The nominal that the step's delta is taken from, in the step's own session."""
        return Step(self.session, "nominal", 0.0) if self.session else NOMINAL

    @property
    def amount_text(self):
        if self.parameter == "threshold":
            return f"{self.amount * 1000:+.0f} mV"
        return f"{self.amount * 100:+.0f} %"

    @property
    def label(self):
        if self.parameter == "nominal":
            return f"nominal, {short(self.flavour)} W and L as parameters" if self.flavour else "nominal"
        return f"{short(self.flavour)} {SYMBOLS[self.parameter]} {self.amount_text}"

    @property
    def key(self):
        if self.parameter == "nominal":
            return f"{short(self.flavour)}:nominal-parameters" if self.flavour else "nominal"
        return f"{short(self.flavour)}:{self.parameter}{self.amount_text.replace(' ', '')}"

    @property
    def delvto(self):
        """The delvto step that moves |Vth| by the amount: positive on an nfet, negative on a pfet."""
        if self.parameter != "threshold":
            raise DeviceError(f"{self.label} is no threshold step")
        return polarity(self.flavour) * self.amount

    def size(self, width, length):
        """(width, length) of a device of the step's flavour under the step."""
        if self.parameter == "width":
            return width * (1 + self.amount), length
        if self.parameter == "length":
            return width, length * (1 + self.amount)
        return width, length


NOMINAL = Step("", "nominal", 0.0)


def ordered(steps):
    """Steps with those that reset last, so that no instance alter follows a reset."""
    return sorted(steps, key=lambda step: (step.session, step.resets, PARAMETERS.index(step.parameter),
                                           step.flavour, -step.amount))


# ------------------------------------------------------------------------------
# Kit subcircuits and bins
# ------------------------------------------------------------------------------

_INCLUDE = re.compile(r"(?i)^\s*\.include\s+\"([^\"]+)\"\s*$")


@functools.cache
def _text(path):
    return pathlib.Path(path).read_text(errors="replace")


@functools.cache
def kit_subcircuit(flavour, section):
    """Lines of a flavour's subcircuit in the kit's model files, from .subckt to .ends."""
    combined = kit.combined_models()
    for line in kit.model_section(section, combined):
        match = _INCLUDE.match(line)
        if not match:
            continue
        text = _text(match[1])
        start = re.search(rf"(?im)^\.subckt\s+{re.escape(flavour)}\s", text)
        if start is None:
            continue
        end = re.compile(r"(?im)^\.ends\b.*$").search(text, start.start())
        if end is None:
            raise DeviceError(f"{match[1]}: subcircuit {flavour} has no .ends")
        return tuple(text[start.start():end.end()].splitlines())
    raise DeviceError(f"section {section} of {combined} defines no subcircuit {flavour}")


def logical(lines):
    """Lines with continuations joined and comments dropped."""
    joined = []
    for line in lines:
        if line.startswith("*") or not line.strip():
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


@dataclasses.dataclass(frozen=True)
class Bin:
    """The sizes of one model card in um: length and width from the lower edge, up to the upper."""
    name: str
    lmin: float
    lmax: float
    wmin: float
    wmax: float

    # A size on an edge takes the card that starts there, as W 1.0 um of
    # pfet_01v8_hvt against 0.9999 and 1.0001 um showed
    def holds(self, width, length):
        edge = 1e-6
        return self.wmin - edge <= width < self.wmax - edge and self.lmin - edge <= length < self.lmax - edge


@functools.cache
def bins(flavour, section):
    """The model cards of a flavour with their sizes, read from the kit's subcircuit."""
    found = []
    for line in logical(kit_subcircuit(flavour, section)):
        card = re.match(r"(?i)\.model\s+(\S+\.\d+)\s", line)
        if card is None:
            continue
        values = {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*([^\s=]+)", line)}
        try:
            sizes = [float(values[key]) * 1e6 for key in ("lmin", "lmax", "wmin", "wmax")]
        except (KeyError, ValueError):
            raise DeviceError(f"{flavour}: model card {card[1]} has no numeric lmin, lmax, wmin and wmax") from None
        found.append(Bin(card[1], *sizes))
    if not found:
        raise DeviceError(f"{flavour}: the kit's subcircuit holds no binned model card")
    return tuple(found)


def bin_of(found, width, length):
    """The card that holds a size, or None where no card does."""
    holding = [card for card in found if card.holds(width, length)]
    if len(holding) > 1:
        raise DeviceError(f"W {width:g} um and L {length:g} um lie in {len(holding)} model cards")
    return holding[0] if holding else None


def size_steps(flavour, sizes, section):
    """(steps, notes) of L and W for a flavour whose devices have these sizes.

    A step that takes any size out of its card is not run, since the next
    card is another model. W 0.42 um of nfet_01v8 and W 1.0 um of
    pfet_01v8_hvt are lower edges, so only their +5 % step is run.
    """
    found = bins(flavour, section)
    steps, notes = [], []
    for parameter, amount in (("length", SIZE_STEP), ("width", SIZE_STEP), ("width", -SIZE_STEP)):
        step = Step(flavour, parameter, amount)
        for width, length in sizes:
            here = bin_of(found, width, length)
            if here is None:
                raise DeviceError(f"{flavour} W {width:g} um L {length:g} um lies in no model card")
            there = bin_of(found, *step.size(width, length))
            if there != here:
                notes.append(f"{step.label} is not run: W {width:g} um L {length:g} um lies on an edge of card "
                             f"{here.name} (W {here.wmin:g} to {here.wmax:g} um, L {here.lmin:g} to "
                             f"{here.lmax:g} um)")
                break
        else:
            steps.append(step)
    return steps, notes


def steps_of(flavour, sizes, section, threshold=True):
    """(steps, notes) of one flavour: threshold, mobility, then the sizes that stay in their cards.

    The steps of L and W come with the nominal of their own session.
    """
    steps = []
    if threshold:
        steps += [Step(flavour, "threshold", SHIFT), Step(flavour, "threshold", -SHIFT)]
    steps += [Step(flavour, "mobility", MOBILITY_STEP), Step(flavour, "mobility", -MOBILITY_STEP)]
    sized, notes = size_steps(flavour, sizes, section)
    if sized:
        steps += [Step(flavour, "nominal", 0.0), *sized]
    return steps, notes



# ------------------------------------------------------------------------------
# Generated files
# ------------------------------------------------------------------------------

def banner(name, description):
    rule = "* " + "=" * 78
    return [rule, f"* {name}", f"* {description}", "* Generated by robustmargin/methods/devices.py", rule, ""]


def generated(path, text):
    """Write a generated file unless it already holds the text, through a temporary name."""
    path = pathlib.Path(path)
    if path.is_file() and path.read_text() == text:
        return path
    return netlist.replace_file(path, text)


def direct_subcircuit(flavour, section):
    """Text of a copy of the kit's subcircuit that takes dvt in its delvto and a mulu0 of mobility.

    The kit's subcircuit takes no delvto on its X line, so the direct check
    passes its shift through this copy, which shares nothing with an alter.
    """
    lines = list(kit_subcircuit(flavour, section))
    body = "\n".join(lines)
    for name in ("dvt", "mobility"):
        if re.search(rf"(?i)\b{name}\b", body):
            raise DeviceError(f"{flavour}: the kit's subcircuit already uses the name {name}")
    head = lines[0].split()
    lines[0] = " ".join([".subckt", flavour + DIRECT, *head[2:], "dvt=0", "mobility=1"])

    # The one delvto term of the BSIM4 instance
    found = [at for at, line in enumerate(lines) if re.match(r"(?i)^\+\s*delvto\s*=", line)]
    if len(found) != 1:
        raise DeviceError(f"{flavour}: the kit's subcircuit sets delvto on {len(found)} lines, not one")
    term = re.fullmatch(r"(?i)\+\s*delvto\s*=\s*\{(.+)\}\s*", lines[found[0]])
    if term is None:
        raise DeviceError(f"{flavour}: the delvto line {lines[found[0]]!r} is not one braced expression")
    if any(re.match(r"(?i)^\+\s*mulu0\s*=", line) for line in lines):
        raise DeviceError(f"{flavour}: the kit's subcircuit sets mulu0, which a term of the copy would replace")
    lines[found[0]] = f"+ delvto = {{({term[1]})+dvt}}"
    lines.insert(found[0] + 1, "+ mulu0 = {mobility}")

    last = lines[-1].split()
    lines[-1] = ".ends" if len(last) == 1 else f".ends {flavour}{DIRECT}"
    title = banner(f"{flavour}{DIRECT}.{section}.spice",
                   f"The kit's {short(flavour)} with dvt and mobility terms")
    return "\n".join(title + lines) + "\n"


def direct_file(flavour, section, folder):
    return generated(pathlib.Path(folder) / f"{flavour}{DIRECT}.{section}.spice", direct_subcircuit(flavour, section))


# ------------------------------------------------------------------------------
# Instances and session lines
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Instance:
    """The BSIM4 instance of one device, its size in um, and the index of its W and L parameters."""
    path:    str
    flavour: str
    width:   float
    length:  float
    group:   int


def instance_path(chain, flavour):
    """ngspice's name of the BSIM4 instance inside a flavour's subcircuit, down a chain of X lines."""
    return "m." + ".".join(part.lower() for part in chain) + ".m" + flavour.lower()


def groups_of(instances):
    """{group: (flavour, width, length)} of the W and L parameters; group 0 is written literally."""
    found = {}
    for instance in instances:
        if instance.group == 0:
            continue
        size = (instance.flavour, instance.width, instance.length)
        if found.setdefault(instance.group, size) != size:
            raise DeviceError(f"parameter group {instance.group} holds two sizes")
    return found


def reference_lines(instances):
    """An analysis, so that mulu0 reads its set-up value, and the kit's values printed.

    mulu0 reads 0 until an analysis has set the instance up. The plots are
    destroyed after it, so that every later let lands in the const plot,
    which outlives the analyses that the restores follow.
    """
    lines = ["set numdgt=12", "op", f"echo {MARKER} reference"]
    lines += [f"print @{instance.path}[delvto] @{instance.path}[mulu0]" for instance in instances]
    return lines + ["destroy all"]


def apply_lines(step, instances):
    """Control lines that move one parameter of every device of the step's flavour."""
    if step.parameter == "nominal":
        return []
    if step.resets:
        lines = []
        for group, (flavour, width, length) in groups_of(instances).items():
            width, length = step.size(width, length) if flavour == step.flavour else (width, length)
            lines.append(f"alterparam width_{group}={decks.number(width)}")
            lines.append(f"alterparam length_{group}={decks.number(length)}")
        return lines + ["reset"]

    # The shift is added to the read-back value, because the kit already sets
    # delvto on the instance from the corner, W and L
    name = "delvto" if step.parameter == "threshold" else "mulu0"
    lines = []
    for at, instance in enumerate(instances):
        if instance.flavour != step.flavour:
            continue
        lines.append(f"let base_{at} = @{instance.path}[{name}]")
        if step.parameter == "threshold":
            sign = "+" if step.delvto >= 0 else "-"
            lines.append(f"let value_{at} = base_{at} {sign} {decks.number(abs(step.delvto))}")
        else:
            lines.append(f"let value_{at} = base_{at} * {decks.number(1 + step.amount)}")
        lines.append(f"alter @{instance.path}[{name}] = value_{at}")
    return lines


def restore_lines(step, instances):
    """Control lines that put the read-back values back after an instance step."""
    if step.parameter not in ("threshold", "mobility"):
        return []
    name = "delvto" if step.parameter == "threshold" else "mulu0"
    return [f"alter @{instance.path}[{name}] = base_{at}" for at, instance in enumerate(instances)
            if instance.flavour == step.flavour]


# ------------------------------------------------------------------------------
# Logged values
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Logged:
    """A value printed before an analysis and what it must be.

    kit: the reference value. shift: the read-back base, equal to the
    reference, plus the amount. scale: the base times the amount. size: the
    amount in metres.
    """
    name:   str
    kind:   str
    base:   str   = ""
    amount: float = 0.0

    def problems(self, values, reference):
        def close(first, second):
            return abs(first - second) <= PRINTED_ABSOLUTE + PRINTED_RELATIVE * max(abs(first), abs(second))

        wanted = [self.name] + ([self.base] if self.base else [])
        missing = [name for name in wanted if name not in values]
        if missing:
            return [f"{', '.join(missing)} was not printed"]
        value = values[self.name]
        if self.kind == "size":
            return [] if close(value, self.amount) else [f"{self.name} is {value:.12g}, not {self.amount:.12g}"]
        kit_value = reference.get(self.name)
        if kit_value is None:
            return [f"{self.name} has no reference value"]
        if self.kind == "kit":
            return [] if close(value, kit_value) else [f"{self.name} is {value:.12g}, not the kit's {kit_value:.12g}"]
        base = values[self.base]
        found = []
        if not close(base, kit_value):
            found.append(f"{self.base} read back {base:.12g}, not the kit's {kit_value:.12g}")
        if self.kind == "scale" and not base > 0:
            found.append(f"{self.base} read back {base:.12g}, which no analysis has set up")
        expected = base + self.amount if self.kind == "shift" else base * self.amount
        if not close(value, expected):
            found.append(f"{self.name} is {value:.12g}, not {expected:.12g}")
        return found


def logged_lines(step, instances):
    """(print lines, [Logged]) of one point of a step."""
    lines, logged = [], []
    for at, instance in enumerate(instances):
        moved = instance.flavour == step.flavour
        if step.session:
            width, length = step.size(instance.width, instance.length) if moved else (instance.width, instance.length)
            lines.append(f"print @{instance.path}[w] @{instance.path}[l]")
            logged += [Logged(f"@{instance.path}[w]", "size", amount=width * 1e-6),
                       Logged(f"@{instance.path}[l]", "size", amount=length * 1e-6)]
        elif moved and step.parameter == "threshold":
            lines.append(f"print base_{at} @{instance.path}[delvto]")
            logged.append(Logged(f"@{instance.path}[delvto]", "shift", f"base_{at}", step.delvto))
        elif moved and step.parameter == "mobility":
            lines.append(f"print base_{at} @{instance.path}[mulu0]")
            logged.append(Logged(f"@{instance.path}[mulu0]", "scale", f"base_{at}", 1 + step.amount))
        else:
            lines.append(f"print @{instance.path}[delvto]")
            logged.append(Logged(f"@{instance.path}[delvto]", "kit"))
    return lines, logged


def printed(log):
    """{segment: {name: value}} of a session log, split at its marker lines."""
    segments, current = {}, None
    for line in log.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == MARKER:
            if words[1] in segments:
                raise DeviceError(f"the log marks {words[1]} twice")
            current = segments[words[1]] = {}
            continue
        match = re.fullmatch(r"\s*(\S+)\s+=\s+(\S+)\s*", line)
        if current is not None and match:
            try:
                current[match[1].lower()] = float(match[2])
            except ValueError:
                current[match[1].lower()] = math.nan
    return segments


def check_log(log, expected):
    """Problems of a session log against {rawfile: [Logged]}: each value printed and right."""
    segments = printed(log)
    reference = segments.get("reference")
    if reference is None:
        return ["the log holds no reference values"]
    found = []
    for name, wanted in expected.items():
        values = segments.get(name)
        if values is None:
            found.append(f"{name}: no values were printed before its analysis")
            continue
        for item in wanted:
            found += [f"{name}: {problem}" for problem in item.problems(values, reference)]
    return found


def log_of(paths):
    """The ngspice log beside the rawfiles of one run."""
    path = pathlib.Path(paths[0]).parent / "ngspice.log"
    if not path.is_file():
        raise DeviceError(f"{path} is missing, so the printed values cannot be checked")
    return path.read_text(errors="replace")


def require_log(paths, expected, label):
    problems = check_log(log_of(paths), expected)
    if problems:
        shown = "; ".join(problems[:4])
        raise DeviceError(f"{label}: the session's printed values are wrong ({len(problems)} problems): {shown}")


# ------------------------------------------------------------------------------
# Id-Vg decks
# ------------------------------------------------------------------------------

def bias_lines(flavour, vdd, probe=False):
    """Drain sources at 0.1 V and at vdd, and the pfet's gate below vpwr."""
    if polarity(flavour) > 0:
        lines = [f"vlow   drain_low   0  {LOW_DRAIN:g}", f"vhigh  drain_high  0  {vdd:g}"]
        if probe:
            lines.append(f"vline  drain_line  0  {vdd:g}")
        return lines
    lines = ["egate  gate_p  vpwr  gate  0  -1",
             f"vlow   drain_low   vpwr  {-LOW_DRAIN:g}", f"vhigh  drain_high  vpwr  {-vdd:g}"]
    if probe:
        lines.append(f"vline  drain_line  vpwr  {-vdd:g}")
    return lines


def terminals(flavour):
    """(gate, source, bulk) nets of a flavour's devices."""
    return ("gate", "0", "0") if polarity(flavour) > 0 else ("gate_p", "vpwr", "vpwr")


def device_line(name, drain, flavour, model, sizes, extra=""):
    gate, source, bulk = terminals(flavour)
    return f"{name}  {drain}  {gate}  {source}  {bulk}  {model}  {sizes}{extra}"


def sweep_lines(name, vdd, vectors=CURRENTS):
    return [f"dc vgate 0 {vdd:g} {SWEEP_STEP:g}", f"write {name} {' '.join(vectors)}", "destroy all"]


@dataclasses.dataclass(frozen=True)
class Built:
    """A batch with the step of each rawfile and the values its log must print, if any."""
    batch:    runner.Batch
    steps:    tuple
    expected: dict


def one_session(steps):
    """The session that all the steps share."""
    sessions = {step.session for step in steps}
    if len(sessions) != 1:
        raise DeviceError(f"steps of {len(sessions)} sessions cannot share a deck")
    return sessions.pop()


def idvg_session(corner, flavour, width, length, steps, build):
    """One deck that runs the steps of one flavour and size by alter, or by alterparam and reset."""
    steps = ordered(steps)
    group = 1 if one_session(steps) else 0
    instances = [Instance(instance_path((name,), flavour), flavour, width, length, group)
                 for name in ("xlow", "xhigh")]
    if group:
        devices = [f".param width_1={decks.number(width)} length_1={decks.number(length)}"]
        sizes = "w={width_1} l={length_1}"
    else:
        devices, sizes = [], f"w={decks.number(width)} l={decks.number(length)}"
    devices += [device_line(name, drain, flavour, flavour, sizes)
                for name, drain in (("xlow", "drain_low"), ("xhigh", "drain_high"))]
    lines, names, expected = reference_lines(instances), [], {}
    for at, step in enumerate(steps):
        name = f"point-{at:03d}.raw"
        prints, logged = logged_lines(step, instances)
        lines += apply_lines(step, instances)
        lines += [f"echo {MARKER} {name}", *prints, *sweep_lines(name, corner.vdd)]
        lines += restore_lines(step, instances)
        names.append(name)
        expected[name] = logged
    kind = "sizes" if group else "instances"
    title = f"robustmargin devices {kind} session {corner.name} {short(flavour)} W {width:g} L {length:g}"
    text = decks.render("devices", corner, {
        "title":   title,
        "library": "",
        "bias":    "\n".join(bias_lines(flavour, corner.vdd)),
        "devices": "\n".join(devices),
        "points":  "\n".join(lines),
        "options": DC_OPTIONS,
    }, build)
    batch = runner.Batch(text, tuple(names), (corner.vdd,) * len(names), CURRENTS, title, SCALE)
    return Built(batch, tuple(steps), expected)


def idvg_direct(corner, flavour, width, length, step, build):
    """A fresh deck of one step, with its sizes on the X lines or its shift through the copied subcircuit."""
    folder = pathlib.Path(build) / "devices" / "netlists"
    library, model, extra = "", flavour, ""
    if step.parameter in ("threshold", "mobility"):
        path = direct_file(flavour, corner.process, folder)
        library = f".include \"{runner.from_worker(path, build)}\""
        model = flavour + DIRECT
        extra = (f" dvt={decks.number(step.delvto)}" if step.parameter == "threshold"
                 else f" mobility={decks.number(1 + step.amount)}")
    width, length = step.size(width, length) if step.flavour == flavour else (width, length)
    sizes = f"w={decks.number(width)} l={decks.number(length)}"
    devices = [device_line(name, drain, flavour, model, sizes, extra)
               for name, drain in (("xlow", "drain_low"), ("xhigh", "drain_high"))]
    title = f"robustmargin devices direct {corner.name} {short(flavour)} {step.key} W {width:g} L {length:g}"
    text = decks.render("devices", corner, {
        "title":   title,
        "library": library,
        "bias":    "\n".join(bias_lines(flavour, corner.vdd)),
        "devices": "\n".join(devices),
        "points":  "\n".join(sweep_lines("point-000.raw", corner.vdd)),
        "options": DC_OPTIONS,
    }, build)
    return Built(runner.Batch(text, ("point-000.raw",), (corner.vdd,), CURRENTS, title, SCALE), (step,), {})


def instance_probe(corner, flavour, width, length, build):
    """A deck with delvto on the X line of one device and not of its twin, both read back.

    ngspice gives an unknown parameter of an X line to no one and says
    nothing, so the kit's subcircuit ignores it.
    """
    shift = polarity(flavour) * SHIFT
    sizes = f"w={decks.number(width)} l={decks.number(length)}"
    devices = [device_line("xplain", "drain_high", flavour, flavour, sizes),
               device_line("xline", "drain_line", flavour, flavour, sizes, f" delvto={decks.number(shift)}")]
    lines = ["set numdgt=12", "op", f"echo {MARKER} reference",
             f"print @{instance_path(('xplain',), flavour)}[delvto] @{instance_path(('xline',), flavour)}[delvto]",
             *sweep_lines("point-000.raw", corner.vdd, PROBE)]
    title = f"robustmargin devices instance-line probe {corner.name} {short(flavour)} W {width:g} L {length:g}"
    text = decks.render("devices", corner, {
        "title":   title,
        "library": "",
        "bias":    "\n".join(bias_lines(flavour, corner.vdd, probe=True)),
        "devices": "\n".join(devices),
        "points":  "\n".join(lines),
        "options": DC_OPTIONS,
    }, build)
    return runner.Batch(text, ("point-000.raw",), (corner.vdd,), PROBE, title, SCALE)


# ------------------------------------------------------------------------------
# Id-Vg figures
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Sweep:
    """Figures of one Id-Vg pair in A and V: |Id| at |Vds| 0.1 V and at vdd against |Vgs|."""
    gate: tuple
    low:  tuple
    high: tuple
    ion:  float
    ioff: float
    vth:  float
    peak: float


def threshold(gate, current):
    """(|Vth|, peak transconductance) by linear extrapolation at the point of maximum transconductance."""
    gate, current = np.asarray(gate, float), np.asarray(current, float)
    if gate.size < 5 or gate.shape != current.shape or not (np.all(np.isfinite(gate)) and np.all(np.isfinite(current))):
        raise DeviceError(f"an Id-Vg sweep needs five finite samples, it has {gate.size}")
    if np.any(np.diff(gate) <= 0):
        raise DeviceError("the gate voltage of a sweep must rise")
    slope = np.gradient(current, gate)
    at = int(np.argmax(slope))
    if at in (0, gate.size - 1) or not slope[at] > 0:
        raise DeviceError(f"the transconductance peaks at the end of the sweep, {gate[at]:g} V")
    return float(gate[at] - current[at] / slope[at]), float(slope[at])


def currents(plot, flavour, vectors=CURRENTS):
    """|Vgs| and the drain currents of a sweep, positive into the channel's drain."""
    sign = -1.0 if polarity(flavour) > 0 else 1.0
    return plot[SCALE].real, [sign * plot[vector].real for vector in vectors]


def sweep_of(path, flavour, vdd):
    plot = rawfile.read_one(path)
    gate, (low, high) = currents(plot, flavour)
    expected = round(vdd / SWEEP_STEP) + 1
    if gate.size != expected or abs(gate[0]) > 1e-9 or abs(gate[-1] - vdd) > 1e-6:
        raise DeviceError(f"{path}: a sweep of {gate.size} points from {gate[0]:g} to {gate[-1]:g} V, "
                          f"not {expected} points from 0 to {vdd:g} V")
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high))):
        raise DeviceError(f"{path}: a drain current is not finite")
    if not (high[-1] > 0 and low[-1] > 0 and high[0] > 0):
        raise DeviceError(f"{path}: the drain current flows the wrong way ({high[-1]:g} A on, {high[0]:g} A off)")
    vth, peak = threshold(gate, low)
    return Sweep(tuple(gate), tuple(low), tuple(high), float(high[-1]), float(high[0]), vth, peak)


def guard(nominal, shifted):
    """Problems of the threshold steps: each must move |Vth| by its amount within 3 mV."""
    found = []
    for step, sweep in shifted.items():
        moved = sweep.vth - nominal.vth
        if not abs(moved - step.amount) <= GUARD:
            found.append(f"{step.label} moved |Vth| by {moved * 1000:+.2f} mV")
    return found


def guards(sweeps):
    """{(corner, flavour, width, length): [problems]} of the threshold steps of each size and corner."""
    found = {}
    for key, steps in sweeps.items():
        shifted = {step: sweep for step, sweep in steps.items() if step.parameter == "threshold"}
        if shifted:
            found[key] = guard(steps[NOMINAL], shifted)
    return found


def relative(value, nominal):
    if not (math.isfinite(value) and math.isfinite(nominal) and nominal != 0):
        raise DeviceError(f"no relative change of {value!r} from {nominal!r}")
    return (value - nominal) / nominal


# ------------------------------------------------------------------------------
# Ranking and agreement
# ------------------------------------------------------------------------------

def ranks(values, tolerance=0.0):
    """{key: rank} by value, greatest first; values within tolerance of a group's first share its rank."""
    for key, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise DeviceError(f"cannot rank {key}: {value!r} is not a number")
    if not (math.isfinite(tolerance) and tolerance >= 0):
        raise DeviceError(f"a tie tolerance of {tolerance!r} is not a number of zero or more")
    order = sorted(values.items(), key=lambda item: (-item[1], str(item[0])))
    found, top, rank = {}, None, 0
    for position, (key, value) in enumerate(order, 1):
        if top is None or top - value > tolerance:
            top, rank = value, position
        found[key] = rank
    return found


def agreement(study, direct, floor=0.0):
    """(agrees, on the floor) of a study delta against its direct delta.

    Without a floor, a direct delta of exactly 0 is a step that did nothing,
    and it never agrees, since a study that did nothing too would match it.
    """
    if not (math.isfinite(study) and math.isfinite(direct)):
        raise DeviceError(f"cannot compare {study!r} with {direct!r}")
    if floor == 0.0 and direct == 0.0:
        return False, False
    if abs(direct) < floor:
        return abs(study - direct) <= floor, True
    return abs(study - direct) <= AGREEMENT * abs(direct), False


# ------------------------------------------------------------------------------
# Id-Vg study
# ------------------------------------------------------------------------------

def sizes_of(names, chosen=None):
    """[(flavour, width, length)] of every device size in the named cells, of the chosen flavours."""
    found = flavours(names)
    unknown = sorted(set(chosen or ()) - set(found))
    if unknown:
        raise DeviceError(f"no device of flavour {', '.join(unknown)} in the netlists")
    return [(flavour, width, length) for flavour, sizes in found.items() if not chosen or flavour in chosen
            for width, length in sizes]


def device_study(corners, sizes, engine, direct=True, probe_corner=None):
    """Id-Vg figures and steps of each size at each corner, with the direct decks and the probe.

    Returns {"sweeps": {(corner, flavour, width, length): {step: Sweep}}, "direct": the same of the
    direct decks, "notes": {(corner, flavour, width, length): [text]}, "probe": {flavour: figures}}.
    Shipped corners run the nominal sweep alone.
    """
    # Sessions and direct decks of every size
    built, owners, notes = [], [], {}
    for corner in corners:
        for flavour, width, length in sizes:
            key = (corner.name, flavour, width, length)
            steps, notes[key] = ([], []) if corner.shipped else steps_of(flavour, [(width, length)], corner.process)
            sessions = {}
            for step in [NOMINAL, *steps]:
                sessions.setdefault(step.session, []).append(step)
            for members in sessions.values():
                built.append(idvg_session(corner, flavour, width, length, members, engine.build))
                owners.append(("session", key))
            if direct and not corner.shipped:
                for step in [NOMINAL, *steps]:
                    if step.parameter != "nominal" or not step.flavour:
                        built.append(idvg_direct(corner, flavour, width, length, step, engine.build))
                        owners.append(("direct", key))
    # One instance-line probe a flavour
    probes = []
    if probe_corner is not None:
        for flavour in dict.fromkeys(flavour for flavour, _, _ in sizes):
            width, length = next((width, length) for name, width, length in sizes if name == flavour)
            probes.append((flavour, width, length, instance_probe(probe_corner, flavour, width, length, engine.build)))

    # Figures, after the printed values of each session
    paths = engine.run([entry.batch for entry in built] + [batch for *_, batch in probes], "devices id-vg")
    found = {"session": {}, "direct": {}}
    for entry, (mode, key), files in zip(built, owners, paths):
        corner = kit.corner(key[0])
        if entry.expected:
            require_log(files, entry.expected, entry.batch.label)
        sweeps = found[mode].setdefault(key, {})
        for step, path in zip(entry.steps, files):
            sweeps[step] = sweep_of(path, key[1], corner.vdd)
    probe = {}
    for (flavour, width, length, batch), files in zip(probes, paths[len(built):]):
        probe[flavour] = probe_figures(files, flavour, width, length, probe_corner)
    return {"sweeps": found["session"], "direct": found["direct"], "notes": notes, "probe": probe}


def probe_figures(files, flavour, width, length, corner):
    """What delvto on the X line did: Ion of both devices and the delvto each read back."""
    plot = rawfile.read_one(files[0])
    _, (plain, line) = currents(plot, flavour, PROBE)
    values = printed(log_of(files)).get("reference", {})
    names = [f"@{instance_path((name,), flavour)}[delvto]" for name in ("xplain", "xline")]
    if any(name not in values for name in names):
        raise DeviceError(f"{corner.name} {short(flavour)}: the probe did not print delvto of both devices")
    return {"corner": corner.name, "width": width, "length": length, "shift": polarity(flavour) * SHIFT,
            "ion_plain": float(plain[-1]), "ion_line": float(line[-1]),
            "delvto_plain": values[names[0]], "delvto_line": values[names[1]],
            "ignored": bool(abs(line[-1] - plain[-1]) <= 1e-9 * abs(plain[-1]) + 1e-15
                            and abs(values[names[1]] - values[names[0]]) <= PRINTED_ABSOLUTE)}


def base_of(step, mode):
    """The nominal of a step: its own session's in the study, the kit's netlist as written in a direct deck."""
    return step.base if mode == "session" else NOMINAL


def ion_table(sweeps, mode, left_out=()):
    """{step: (dIon/Ion, rank by |dIon|/Ion)} of one size and corner."""
    for step in sweeps:
        if base_of(step, mode) not in sweeps:
            raise DeviceError(f"{step.label} has no nominal sweep of its session")
    changes = {step: relative(sweep.ion, sweeps[base_of(step, mode)].ion)
               for step, sweep in sweeps.items() if step.parameter != "nominal" and step not in left_out}
    order = ranks({step: abs(value) for step, value in changes.items()}, ION_TIE)
    return {step: (value, order[step]) for step, value in changes.items()}


# ------------------------------------------------------------------------------
# Immunity search
# ------------------------------------------------------------------------------

def search(keys, fails, limit, resolution=RESOLUTION, count=HEIGHTS, guides=None, span=SPAN):
    """{key: Immunity} of each key, with fails({key: [heights]}) -> {key: [bool]} for one step of all.

    Each step tries count heights spread over every open bracket, so that
    one model load serves count points, and a bracket narrows by count + 1
    a step. A bracket whose upper end has not failed yet takes the limit as
    its last height, and a key that does not fail at the limit is a bound.
    A key with a guide, a height near which its immunity is expected,
    starts with count heights from the guide less span to the guide plus
    span, ends included; a guide that misses costs steps, not the answer.
    """
    if not (math.isfinite(limit) and limit > 0):
        raise DeviceError(f"search limit {limit!r} is not a positive number")
    if not (math.isfinite(resolution) and 0 < resolution < limit):
        raise DeviceError(f"search resolution {resolution!r} is not a positive number below the limit")
    if not (isinstance(count, int) and count >= 2):
        raise DeviceError(f"{count!r} heights a step is not a count of two or more")
    guides = guides or {}
    keys = list(dict.fromkeys(keys))

    # A bracket is (highest pass, least failure or the limit, whether that end failed)
    brackets, heights = {}, {}
    for key in keys:
        brackets[key] = (0.0, limit, False)
        guide = guides.get(key)
        if guide is None:
            heights[key] = [limit * at / count for at in range(1, count)] + [limit]
            continue
        if not (math.isfinite(guide) and 0 < guide <= limit):
            raise DeviceError(f"the guide {guide!r} of {key!r} is not a height up to the limit")
        low, high = max(guide - span, resolution), min(guide + span, limit)
        heights[key] = [low + (high - low) * at / (count - 1) for at in range(count)]

    found = {}
    while heights:

        # Brackets after one step of every open key
        answers = fails(heights)
        for key, tried in heights.items():
            answer = answers.get(key)
            if answer is None or len(answer) != len(tried):
                raise DeviceError(f"the search step gave no answer for every height of {key!r}")
            failing = [height for height, failed in zip(tried, answer) if failed]
            passing = [height for height, failed in zip(tried, answer) if not failed]
            low, high, failed = brackets[key]
            if any(height > least for height in [low, *passing] for least in failing + ([high] if failed else [])):
                raise DeviceError(f"{key!r} passes above a height at which it failed")
            if passing and max(passing) >= limit:
                found[key] = Immunity(limit, True)
                del brackets[key]
                continue
            if failing:
                high, failed = min([high, *failing]) if failed else min(failing), True
            brackets[key] = (max([low, *passing]), high, failed)
        # Heights of the next step
        heights = {}
        for key, (low, high, failed) in list(brackets.items()):
            if failed and high - low < resolution:
                found[key] = Immunity(high, False)
                del brackets[key]
            elif failed:
                heights[key] = [low + (high - low) * at / (count + 1) for at in range(1, count + 1)]
            else:
                heights[key] = [low + (limit - low) * at / count for at in range(1, count)] + [limit]
    return found


# ------------------------------------------------------------------------------
# Immunity decks
# ------------------------------------------------------------------------------

class CopyBench(noise.Bench):
    """The noise bench on a generated copy of a cell's subcircuit."""

    def __init__(self, corner, header, build, path):
        super().__init__(corner, header, build)
        self.path = pathlib.Path(path)

    def netlist(self, cell):
        return netlist.read(cell.name).ports, self.path


def cell_lines(subcircuit, line_of):
    """The .subckt block of a cell with each device line from line_of(device)."""
    lines = [" ".join((".subckt", subcircuit.name) + tuple(subcircuit.ports))]
    lines += [line_of(device) for device in subcircuit.devices]
    return lines + [".ends"]


def others(device):
    return "".join(f" {key}={text}" for key, text in device.parameters if key.lower() not in ("w", "l"))


def session_netlist(cell, folder, flavour=""):
    """(path, instances) of a copy of the cell whose X lines of one flavour take W and L from parameters.

    With no flavour every line is written as the kit wrote it.
    """
    subcircuit = netlist.read(cell.name)
    sizes = sorted({(device.model, device.width_um, device.length_um) for device in subcircuit.devices
                    if device.model == flavour})
    group = {size: at for at, size in enumerate(sizes, 1)}
    name = f"{cell.name}.{short(flavour) if flavour else 'instances'}.session.spice"
    lines = banner(name, f"The kit's cell with W and L of {short(flavour)} as parameters" if flavour
                   else "The kit's cell as written, for instance steps")
    lines += [f".param width_{at}={decks.number(width)} length_{at}={decks.number(length)}"
              for (_, width, length), at in group.items()]

    def line_of(device):
        at = group.get((device.model, device.width_um, device.length_um))
        sizes = (f"w={{width_{at}}} l={{length_{at}}}" if at else
                 f"w={decks.number(device.width_um)} l={decks.number(device.length_um)}")
        return f"{device.name} {' '.join(device.nodes)} {device.model} {sizes}{others(device)}"

    lines += [""] + cell_lines(subcircuit, line_of)
    path = generated(pathlib.Path(folder) / name, "\n".join(lines) + "\n")
    instances = [Instance(instance_path(("xcell", device.name), device.model), device.model, device.width_um,
                          device.length_um, group.get((device.model, device.width_um, device.length_um), 0))
                 for device in subcircuit.devices]
    return path, instances


def direct_netlist(cell, step, section, folder):
    """A copy of the cell with the step written on the X lines of its flavour, the shift through dvt."""
    subcircuit = netlist.read(cell.name)
    lines = banner(f"{cell.name}.{step.key.replace(':', '.')}.spice", f"The kit's cell under {step.label}")
    if step.parameter in ("threshold", "mobility"):
        lines.append(f".include \"{direct_file(step.flavour, section, folder).name}\"")

    def line_of(device):
        model, extra = device.model, ""
        width, length = device.width_um, device.length_um
        if device.model == step.flavour:
            width, length = step.size(width, length)
            if step.parameter == "threshold":
                model, extra = device.model + DIRECT, f" dvt={decks.number(step.delvto)}"
            elif step.parameter == "mobility":
                model, extra = device.model + DIRECT, f" mobility={decks.number(1 + step.amount)}"
        return (f"{device.name} {' '.join(device.nodes)} {model} w={decks.number(width)} "
                f"l={decks.number(length)}{others(device)}{extra}")

    lines += [""] + cell_lines(subcircuit, line_of)
    name = f"{cell.name}.{step.key.replace(':', '.').replace('|', '').replace('%', 'pc')}.spice"
    return generated(pathlib.Path(folder) / name, "\n".join(lines) + "\n")


def glitch_lines(bench, chosen, glitch):
    return [decks.alter_value("cload", glitch.load * bench.header.capacitance_unit),
            decks.alter_pwl("vin", bench.wave(chosen.region, glitch.width, glitch.height))]


def point_lines(glitch, name):
    return [decks.transient(glitch.stop, glitch.step), decks.write(name, noise.VECTORS), "destroy all"]


def session_deck(bench, instances, chosen, blocks, title):
    """A deck of one pin, side state and region that runs each step's glitches after an alter or a reset."""
    lines, names, stops, owners, expected = reference_lines(instances), [], [], [], {}
    for step, glitches in blocks:
        lines += apply_lines(step, instances)
        for glitch in glitches:
            name = f"point-{len(names):03d}.raw"
            prints, logged = logged_lines(step, instances)
            lines += glitch_lines(bench, chosen, glitch)
            lines += [f"echo {MARKER} {name}", *prints, *point_lines(glitch, name)]
            names.append(name)
            stops.append(glitch.stop)
            owners.append((step, glitch))
            expected[name] = logged
        lines += restore_lines(step, instances)
    text = bench.render("noise", cells.cell(chosen.cell), chosen.pin, chosen.side, title, lines, noise.VECTORS,
                        {"keeper": "", "options": noise.OPTIONS})
    return runner.Batch(text, tuple(names), tuple(stops), noise.VECTORS, title), owners, expected


# ------------------------------------------------------------------------------
# Immunity runs
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Request:
    """One glitch of one pin, side state and region, under one step, by session or by direct deck."""
    mode:   str
    corner: str
    chosen: noise.Set
    step:   Step
    glitch: noise.Glitch

    @property
    def key(self):
        return (self.mode, self.corner, self.chosen, self.step, self.glitch.height)


class Glitches:
    """Decks of glitch requests, by session or by direct deck, and their outcomes."""

    def __init__(self, engine):
        self.engine   = engine
        self.benches  = {}
        self.sessions = {}
        self.folder   = engine.build / "devices" / "netlists"

    def corner_bench(self, corner_name, path=None):
        key = (corner_name, path)
        if key not in self.benches:
            corner = kit.corner(corner_name)
            header = kit.header(kit.nearest_shipped(corner).name)
            self.benches[key] = (noise.Bench(corner, header, self.engine.build) if path is None
                                 else CopyBench(corner, header, self.engine.build, path))
        return self.benches[key]

    def session(self, cell, flavour):
        if (cell.name, flavour) not in self.sessions:
            self.sessions[cell.name, flavour] = session_netlist(cell, self.folder, flavour)
        return self.sessions[cell.name, flavour]

    def decks(self, requests, stage):
        """[(batch, [request per rawfile], bench, expected)] of the requests."""
        groups = {}
        for request in requests:
            if request.mode == "session":
                groups.setdefault(("session", request.corner, request.chosen, request.step.session),
                                  []).append(request)
            else:
                groups.setdefault(("direct", request.corner, request.chosen, request.step), []).append(request)
        built = []
        for key, members in groups.items():
            chosen, corner_name = key[2], key[1]
            cell = cells.cell(chosen.cell)
            for part in _chunks_by_step(members):
                title = f"robustmargin devices {key[0]} {corner_name} {chosen.label} {stage} {len(part)} points"
                if key[0] == "session":
                    path, instances = self.session(cell, key[3])
                    bench = self.corner_bench(corner_name, path)
                    blocks = {}
                    for request in part:
                        blocks.setdefault(request.step, []).append(request)
                    order = ordered(blocks)
                    batch, owners, expected = session_deck(bench, instances, chosen,
                                                           [(step, [item.glitch for item in blocks[step]])
                                                            for step in order], title)
                    lookup = {(item.step, item.glitch): item for item in part}
                    built.append((batch, [lookup[owner] for owner in owners], bench, expected))
                else:
                    step = key[3]
                    path = (None if step == NOMINAL else
                            direct_netlist(cell, step, kit.corner(corner_name).process, self.folder))
                    bench = self.corner_bench(corner_name, path)
                    batch = bench.deck(chosen, [item.glitch for item in part], title)
                    built.append((batch, part, bench, None))
        return built

    def run(self, requests, stage):
        """{request key: failed} of each request; a bump not over runs again with a longer window."""
        found, planned, attempt = {}, list(requests), 0
        while planned:
            built = self.decks(planned, stage)
            label = f"{stage}" + (f" retry {attempt}" if attempt else "")
            paths = self.engine.run([entry[0] for entry in built], label)
            again = []
            for (batch, members, bench, expected), files in zip(built, paths):

                # The printed values first, then every point's outcome
                if expected:
                    require_log(files, expected, batch.label)
                for request, path in zip(members, files):
                    bump = noise.measure_point(path, request.chosen, bench)
                    if bump.failed or bump.complete:
                        found[request.key] = bump.failed
                    elif attempt < noise.RETRIES:
                        glitch = request.glitch
                        glitch = (dataclasses.replace(glitch, divisions=2 * glitch.divisions) if bump.coarse
                                  else dataclasses.replace(glitch, tail=2 * glitch.tail))
                        again.append(dataclasses.replace(request, glitch=glitch))
                    else:
                        raise DeviceError(f"{request.chosen.label} under {request.step.label}: the output at "
                                          f"{request.glitch.height:g} V is not measured after {noise.RETRIES} "
                                          f"retries")
            planned, attempt = again, attempt + 1
        return found


def _chunks_by_step(members, size=256):
    """Even chunks of at most size requests, each step kept whole where it fits."""
    if len(members) <= size:
        return [members]
    by_step = {}
    for member in members:
        by_step.setdefault(member.step, []).append(member)
    parts, current = [], []
    for step in ordered(by_step):
        if current and len(current) + len(by_step[step]) > size:
            parts.append(current)
            current = []
        current += by_step[step]
    return parts + ([current] if current else [])


def immunity(keys, engine, stage="immunity", guides=None):
    """{(mode, corner, set, step): Immunity} of each key, every key advancing one search step a batch."""
    runs = Glitches(engine)
    count = {"step": 0}
    limits = {kit.corner(corner).vdd for _, corner, _, _ in keys}
    if len(limits) != 1:
        raise DeviceError(f"the corners of one search need one vdd, not {sorted(limits)}")

    def fails(heights):
        requests = []
        for (mode, corner, chosen, step), tried in heights.items():
            drive = cells.cell(chosen.cell).drive
            requests += [Request(mode, corner, chosen, step,
                                 noise.Glitch(WIDTH, height, LOAD, noise.first_tail(WIDTH, LOAD, drive)))
                         for height in tried]
        found = runs.run(requests, f"{stage} step {count['step']}")
        count["step"] += 1
        return {key: [found[(*key, height)] for height in tried] for key, tried in heights.items()}

    return search(keys, fails, limits.pop(), guides=guides)


# ------------------------------------------------------------------------------
# Targets
# ------------------------------------------------------------------------------

def targets(names, pins=()):
    """[noise.Set] of each pin, side state and stable output state of the named noise cells."""
    found = []
    for name in names:
        cell = cells.cell(name)
        if cell.name not in noise.CELLS:
            raise DeviceError(f"{cell.short} is not a noise cell; the noise cells are "
                              f"{', '.join(cells.cell(other).short for other in noise.CELLS)}")
        chosen = [pin for pin in cell.inputs if not pins or pin in pins]
        unknown = sorted(set(pins) - set(cell.inputs)) if len(names) == 1 else []
        if unknown:
            raise DeviceError(f"{cell.short} has no input {', '.join(unknown)}")
        for pin in chosen:
            found += noise.sets_of(cell, pin, (noise.REGION["low"], noise.REGION["high"]))
    if not found:
        raise DeviceError("no pin of the named cells was chosen")
    return found


def cell_sizes(cell_name, flavour):
    """Sorted (width, length) of a flavour's devices in one cell."""
    return sorted({(device.width_um, device.length_um) for device in netlist.read(cell_name).devices
                   if device.model == flavour})


def cell_steps(cell_name, corner, chosen_flavours, guarded):
    """(steps, notes) of a cell at a corner; a flavour's threshold runs only where its guard held."""
    steps, notes = [], []
    for flavour in chosen_flavours:
        sizes = cell_sizes(cell_name, flavour)
        if not sizes:
            continue
        failed = [size for size in sizes if not guarded.get((corner.name, flavour, *size), False)]
        if failed:
            notes.append(f"the threshold shift of {short(flavour)} was not run, because its guard failed at "
                         f"W {', '.join(f'{width:g}' for width, _ in failed)} um")
        found, more = steps_of(flavour, sizes, corner.process, threshold=not failed)
        steps += found
        notes += more
    return steps, notes


def least_states(found, corner, target_sets):
    """[set] of each cell, pin and region: the side state of least nominal immunity at a corner.

    That state sets the immunity a pin can be relied on for. A search that
    ends at the limit counts as the limit, and equal heights keep the first
    state in the cell's order.
    """
    chosen = {}
    for target in target_sets:
        key = (target.cell, target.pin, target.region.name)
        height = found["session", corner, target, NOMINAL].height
        if key not in chosen or height < chosen[key][0]:
            chosen[key] = (height, target)
    return [target for _, target in chosen.values()]


def study_immunity(corners, target_sets, chosen_flavours, guarded, engine, direct=True, reference=None):
    """({(mode, corner, set, step): Immunity}, {corner: [set]}, {(corner, cell): notes}).

    The nominal of every side state is searched first, at the reference
    corner too, and each step then runs on the side state of least
    immunity of each pin and region at each corner.
    """
    # Nominal of every side state
    names = [corner.name for corner in corners] + ([reference.name] if reference is not None else [])
    found = immunity([("session", name, target, NOMINAL) for name in names for target in target_sets], engine,
                     "nominal immunity")
    # Steps of the chosen side states, guided by their nominal
    keys, notes, chosen = [], {}, {}
    for corner in corners:
        chosen[corner.name] = least_states(found, corner.name, target_sets)
        for target in chosen[corner.name]:
            if (corner.name, target.cell) not in notes:
                notes[corner.name, target.cell] = cell_steps(target.cell, corner, chosen_flavours, guarded)
            for step in notes[corner.name, target.cell][0]:
                keys.append(("session", corner.name, target, step))
            if direct:
                keys += [("direct", corner.name, target, step) for step in [NOMINAL, *notes[corner.name, target.cell][0]]
                         if step.parameter != "nominal" or not step.flavour]
    guides = {key: found["session", key[1], key[2], NOMINAL].height for key in keys}
    found |= immunity(keys, engine, guides=guides)
    return found, chosen, {key: value[1] for key, value in notes.items()}


def immunity_table(found, mode, corner, chosen):
    """{step: (dh in V, rank)} of one target at one corner, or None where a nominal search ends at the limit.

    A step whose own search ends at the limit takes the limit as its
    height, a bound that its direct run must give alike.
    """
    steps = [key[3] for key in found if key[:3] == (mode, corner, chosen)]
    bases = {base_of(step, mode) for step in steps}
    if any(found[mode, corner, chosen, base].bound for base in bases if base in steps):
        return None
    heights = {step: found[mode, corner, chosen, step].height for step in steps}
    changes = {step: heights[step] - heights[base_of(step, mode)] for step in steps if step.parameter != "nominal"}
    order = ranks({step: abs(value) for step, value in changes.items()}, RESOLUTION)
    return {step: (value, order[step]) for step, value in changes.items()}


# ------------------------------------------------------------------------------
# Margin loss
# ------------------------------------------------------------------------------

def loss_terms(loss, sensitivities, changes):
    """([(name, contribution)], remainder) of a margin loss, ranked by size.

    A contribution is the share of the loss that one parameter's change
    explains: minus its sensitivity times its change, so that a term that
    raises the immunity enters negative.
    """
    terms = []
    for name, slope in sensitivities.items():
        if name not in changes:
            raise DeviceError(f"no change of {name} between the corners")
        terms.append((name, -slope * changes[name]))
    terms.sort(key=lambda item: (-abs(item[1]), item[0]))
    return terms, loss - sum(value for _, value in terms)


def trace(found, sweeps, corner, chosen, reference):
    """The margin loss of one target from the reference corner, its terms and remainder, or a note."""
    hot = found.get(("session", corner, chosen, NOMINAL))
    cold = found.get(("session", reference, chosen, NOMINAL))
    if hot is None or cold is None:
        return {"note": "the nominal immunity of both corners was not run"}
    if hot.bound or cold.bound:
        return {"note": "the output does not fail below vdd at one of the corners"}
    loss = cold.height - hot.height
    sensitivities, changes, notes = {}, {}, []
    for flavour in dict.fromkeys(step.flavour for (_, name, target, step) in found
                                 if name == corner and target == chosen and step != NOMINAL):
        sizes = cell_sizes(chosen.cell, flavour)
        if len(sizes) != 1:
            notes.append(f"{short(flavour)} has {len(sizes)} sizes in {chosen.cell}, and its terms need one "
                         f"sensitivity a model card")
            continue
        width, length = sizes[0]
        now = sweeps.get((corner, flavour, width, length), {}).get(NOMINAL)
        before = sweeps.get((reference, flavour, width, length), {}).get(NOMINAL)
        if now is None or before is None:
            notes.append(f"{short(flavour)} W {width:g} um has no Id-Vg sweep at both corners")
            continue
        for parameter, amount, change in (("threshold", SHIFT, now.vth - before.vth),
                                          ("mobility", MOBILITY_STEP, now.peak / before.peak - 1)):
            up = found.get(("session", corner, chosen, Step(flavour, parameter, amount)))
            down = found.get(("session", corner, chosen, Step(flavour, parameter, -amount)))
            if up is None or down is None:
                notes.append(f"the {parameter} steps of {short(flavour)} were not run")
                continue
            name = f"{short(flavour)} {SYMBOLS[parameter]}"
            sensitivities[name] = (up.height - down.height) / (2 * amount)
            changes[name] = change
    terms, remainder = loss_terms(loss, sensitivities, changes)
    return {"loss": loss, "terms": terms, "remainder": remainder, "sensitivities": sensitivities,
            "changes": changes, "notes": notes}


# ------------------------------------------------------------------------------
# Cross-check
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Comparison:
    """One delta and rank of the study against its direct run."""
    corner:      str
    subject:     str
    step:        Step
    study:       float
    direct:      float
    rank:        int
    direct_rank: int
    agrees:      bool
    floor:       bool
    unit:        str

    @property
    def passed(self):
        return self.agrees and self.rank == self.direct_rank

    @property
    def key(self):
        return f"attribution:{self.corner}/{self.subject}/{self.step.key}"

    def row(self, run):
        scale, unit = (1000, "mV") if self.unit == "V" else (100, "%")
        what = []
        if not self.agrees:
            limit = (f"{DELTA_FLOOR * 1000:g} mV floor" if self.floor else f"{AGREEMENT * 100:g} %")
            what.append(f"delta {self.study * scale:+.4g} {unit} against {self.direct * scale:+.4g} {unit} direct, "
                        f"beyond the {limit}")
        if self.rank != self.direct_rank:
            what.append(f"rank {self.rank} against {self.direct_rank} direct")
        text = "; ".join(what)
        return f"{self.key:<64} {text[:1].upper()}{text[1:]}, run {run}."


def compare_ions(study, direct, guarded):
    """[Comparison] of the |dIon|/Ion of each step and size against the direct decks.

    A threshold step whose guard failed was not run, and is left out.
    """
    found = []
    for key, sweeps in study.items():
        if key not in direct:
            continue
        left_out = [] if guarded.get(key, False) else [step for step in sweeps if step.parameter == "threshold"]
        corner, flavour, width, length = key
        ours, theirs = ion_table(sweeps, "session", left_out), ion_table(direct[key], "direct", left_out)
        if set(ours) != set(theirs):
            raise DeviceError(f"{corner} {short(flavour)} W {width:g}: the direct decks ran other steps")
        for step, (value, rank) in ours.items():
            agrees, floor = agreement(value, theirs[step][0])
            found.append(Comparison(corner, f"{short(flavour)}@{width:g}x{length:g}", step, value, theirs[step][0],
                                    rank, theirs[step][1], agrees, floor, "relative"))
    return found


def subject(chosen):
    cell = cells.cell(chosen.cell)
    return f"{cell.short}/{noise.pin_key(chosen.pin, noise.when_of(cell, chosen.pin, chosen.side))}/{chosen.region.name}"


def compare_immunity(found, chosen_sets):
    """[Comparison] of each step's dh against the direct decks, and [notes] of targets not ranked."""
    comparisons, notes = [], []
    for corner, target_sets in chosen_sets.items():
        for chosen in target_sets:
            if ("direct", corner, chosen, NOMINAL) not in found:
                continue
            ours = immunity_table(found, "session", corner, chosen)
            theirs = immunity_table(found, "direct", corner, chosen)
            if ours is None and theirs is None:
                notes.append(f"{corner} {subject(chosen)}: the output does not fail below vdd, so no step is ranked")
                continue

            # A nominal at the limit in one mode alone is a miss of the target
            if ours is None or theirs is None:
                study = found["session", corner, chosen, NOMINAL].height
                direct = found["direct", corner, chosen, NOMINAL].height
                comparisons.append(Comparison(corner, subject(chosen), NOMINAL, study, direct, 0, 0, False, False, "V"))
                continue
            for step, (value, rank) in ours.items():
                agrees, floor = agreement(value, theirs[step][0], DELTA_FLOOR)
                comparisons.append(Comparison(corner, subject(chosen), step, value, theirs[step][0], rank,
                                              theirs[step][1], agrees, floor, "V"))
    return comparisons, notes


def listed(path=PENDING):
    """The attribution keys that the pending list names."""
    if not path.is_file():
        raise DeviceError(f"{path} is missing")
    found = set()
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if words and words[0].startswith("attribution:"):
            if len(words) < 2:
                raise DeviceError(f"{path.name} line {number}: an attribution row needs its key and its reason")
            found.add(words[0])
    return found


# ------------------------------------------------------------------------------
# Study
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Results:
    """Every figure of one attribution run."""
    run:          str
    corners:      list
    reference:    str
    sizes:        list
    sweeps:       dict
    direct:       dict
    notes:        dict
    guards:       dict
    probe:        dict
    targets:      list
    chosen:       dict
    immunity:     dict
    cell_notes:   dict
    ions:         list
    immunities:   list
    unranked:     list
    traces:       dict


def study(corner_names, flavour_names, cell_names, pins, engine, run, reference=True):
    """The attribution of the named flavours and cell pins at the named new corners.

    With reference, the nominal sweeps and searches run at ss_100C_1v60 too,
    and each margin loss is traced.
    """
    corners = [kit.corner(name) for name in corner_names]
    shipped = [corner.name for corner in corners if corner.shipped]
    if shipped or not corners:
        raise DeviceError(f"the attribution runs at the new corners only, not at {', '.join(shipped) or 'no corner'}")
    before = kit.corner(REFERENCE) if reference else None
    sizes = sizes_of(list(cells.CELLS), [kit_name(name) for name in flavour_names])
    chosen_flavours = list(dict.fromkeys(flavour for flavour, _, _ in sizes))
    target_sets = targets([cells.cell(name).name for name in cell_names], pins)

    # Devices, their guard and the instance-line probe
    device = device_study(corners + ([before] if before else []), sizes, engine, probe_corner=corners[0])
    checked = guards(device["sweeps"])
    guarded = {key: not problems for key, problems in checked.items()}

    # Immunity of every target under every step
    found, chosen, cell_notes = study_immunity(corners, target_sets, chosen_flavours, guarded, engine,
                                               reference=before)
    ions = compare_ions(device["sweeps"], device["direct"], guarded)
    immunities, unranked = compare_immunity(found, chosen)
    traces = {}
    if before:
        traces = {(corner, target): trace(found, device["sweeps"], corner, target, before.name)
                  for corner, sets in chosen.items() for target in sets}
    return Results(run, [corner.name for corner in corners], before.name if before else "", sizes,
                   device["sweeps"], device["direct"], device["notes"], checked, device["probe"], target_sets,
                   chosen, found, cell_notes, ions, immunities, unranked, traces)


def kit_name(name):
    """A flavour by its full or short name."""
    return name if name.startswith(KIT_PREFIX) else KIT_PREFIX + name

