# ==============================================================================
# pins.py
# Input pin capacitance by transition matching
# ==============================================================================

import dataclasses
import math

import numpy as np

from robustmargin import arcs, cells, measure
from robustmargin.spice import decks, rawfile, runner

# The copies of a pin fill a net of about NET_FF, near the max_capacitance
# of the weaker drivers at the hot corners, so that every pin sees about the
# slowest edge that a legal net gives. A sizing run with SIZING_COPIES at the
# first load index sets the count.
DRIVER          = "inv_1"
DRIVER_SLEW_NS  = 0.05
NET_FF          = 100.0
SIZING_COPIES   = 16

# Loads on each copy's output, in geometric steps from the first load index
# to a share of the cell's max_capacitance
LOAD_POINTS     = 5
LOAD_SHARE      = 0.5

# Reference capacitors, each the total on the driver, in geometric steps
REFERENCE_FF    = (8.0, 300.0)
REFERENCE_STEP  = 1.02
REFERENCE_BATCH = 16

# The start switches of an enable edge begin to open at the first time and
# are open at the second, both before the driver's edge starts at START_NS
OPENING_NS      = 0.005
OPEN_NS         = 0.01

WINDOW_NS       = 12.0
PIN_WINDOW_NS   = 6.0
STEPS_PER_RAMP  = 3
RETRIES         = 2
SETTLED         = 0.02
START_NS        = 0.02
VECTORS         = ("v(in)", "v(pin)")
EDGES           = ("rise", "fall")


class PinError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# States and loads
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Request:
    """One pin under one side state, on copies of its cell that each carry output_load farads."""
    cell:        object
    pin:         str
    side:        arcs.SideState
    output_load: float
    copies:      int = SIZING_COPIES


def load_range(first, top, points=LOAD_POINTS):
    """Loads in farads from first to top in geometric steps, both ends included."""
    if not (math.isfinite(first) and math.isfinite(top) and 0 < first < top) or points < 2:
        raise PinError(f"a receiver load range of {points} points from {first:g} F to {top:g} F does not read")
    ratio = (top / first) ** (1 / (points - 1))
    return [float(decks.number(first * ratio ** at)) for at in range(points - 1)] + [float(decks.number(top))]


def states_of(cell, pin):
    """The side states under which a pin's capacitance is measured, from the arcs it starts."""
    found = []
    for arc in (*arcs.arcs(cell), *arcs.three_state_arcs(cell)):
        if arc.related != pin:
            continue
        for side in arc.side_states:
            found += [side.rise, side.fall] if isinstance(side, arcs.EdgeStates) else [side]
    found = list(dict.fromkeys(found))
    if not found:
        raise PinError(f"{cell.name}: no arc starts at {pin}, so no side state holds its other inputs")
    return found


def start_rails(cell, pin, side, vdd):
    """{pin edge: volts} at which start switches hold the outputs, or None where the pin enables nothing.

    An enable edge starts with each output at the rail opposite its enabled
    level, as the enable arcs start, so that the whole swing of the output
    loads the pin. The disable edge starts from the driven level.
    """
    if not cell.enable or pin not in arcs.names(arcs.parse(cell.enable)):
        return None
    levels = dict(side.levels)
    driven = arcs.evaluate(arcs.parse(cell.function), levels)
    rails = {}
    for edge, level in (("rise", 1), ("fall", 0)):
        enables = arcs.enabled(cell, levels | {pin: level})
        rails[edge] = vdd * (1 - driven) if enables else vdd * driven
    return rails


def reference_loads():
    """The reference capacitors in farads, each the total on the driver."""
    low, high = REFERENCE_FF
    count = math.ceil(math.log(high / low) / math.log(REFERENCE_STEP)) + 1
    return [float(decks.number(low * REFERENCE_STEP ** at * 1e-15)) for at in range(count)]


def net_copies(capacitance):
    """The number of copies of a pin of capacitance farads that fill a net of about NET_FF."""
    if not math.isfinite(capacitance) or capacitance <= 0:
        raise PinError(f"a pin of {capacitance!r} F cannot size a net")
    return max(1, round(NET_FF * 1e-15 / capacitance))


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def driver_edges(vdd):
    """(pin edge, driver input low, driver input high) of each transient; the driver inverts."""
    return (("fall", 0.0, vdd), ("rise", vdd, 0.0))


def transients(bench, name, window, rails=None):
    """Control lines of both pin edges, each from its own operating point."""
    start = START_NS * 1e-9
    ramp = bench.ramp(DRIVER_SLEW_NS)
    stop = float(decks.number(start + ramp + window))
    lines = []
    for edge, low, high in driver_edges(bench.vdd):
        if rails:
            lines.append(decks.alter_pwl("vrail", [(0, rails[edge]), (1, rails[edge])]))
        lines += [decks.alter_pwl("vin", [(0, low), (start, low), (start + ramp, high)]),
                  decks.transient(stop, ramp / STEPS_PER_RAMP),
                  decks.write(name, VECTORS),
                  "destroy all"]
    return lines, stop


def render(bench, title, held, load, lines, cell=None):
    """A deck of the reference driver with its load lines."""
    driver = cells.cell(DRIVER)
    includes = []
    for included in dict.fromkeys(name for name in (driver, cell) if name is not None):
        _, path = bench.netlist(included)
        includes.append(f".include \"{runner.from_worker(path, bench.build)}\"")
    ports, _ = bench.netlist(driver)
    nodes = ["in" if port in driver.inputs else "pin" if port == driver.output else decks.node(port)
             for port in ports]
    return decks.render("pin_capacitance", bench.corner, {
        "title":        title,
        "includes":     "\n".join(includes),
        "held":         "\n".join(held),
        "driver_nodes": " ".join(nodes),
        "driver":       driver.name,
        "load":         "\n".join(load),
        "saved":        " ".join(VECTORS),
        "points":       "\n".join(lines),
    }, bench.build)


def reference_deck(bench, loads, window):
    """The driver into each reference capacitor, one rawfile a capacitor."""
    lines, names, stops = [], [], []
    for at, load in enumerate(loads):
        name = f"reference-{at:03d}.raw"
        transient, stop = transients(bench, name, window)
        lines += [decks.alter_value("cref", load), *transient]
        names.append(name)
        stops.append((stop, stop))
    title = (f"robustmargin pin capacitance {bench.corner.name} reference {len(loads)} loads "
             f"window {window * 1e9:.6g} ns")
    text = render(bench, title, [], ["cref pin 0 1f"], lines)
    return runner.Batch(text, tuple(names), tuple(stops), VECTORS, title)


def pin_deck(bench, cell, pin, side, output_load, window, copies=SIZING_COPIES):
    """The driver into copies of a pin, the cell's other inputs held at a side state."""
    ports, _ = bench.netlist(cell)
    held = [f"vhold_{name.lower()} {name.lower()} 0 {bench.vdd * level:g}" for name, level in side.levels]
    rails = start_rails(cell, pin, side, bench.vdd)
    load = []
    for copy in range(1, copies + 1):
        nodes = ["pin" if port == pin else f"out{copy}" if port == cell.output else decks.node(port)
                 for port in ports]
        load += [f"xcopy{copy} {' '.join(nodes)} {cell.name}",
                 f"cout{copy} out{copy} 0 {decks.number(output_load)}"]
        if rails:
            load.append(f"sstart{copy} out{copy} rail release 0 start")

    # Start switches of an enable pin
    if rails:
        load += ["vrail    rail    0 pwl(0 0 1 0)",
                 f"vrelease release 0 pwl(0 1 {decks.number(OPENING_NS * 1e-9)} 1 {decks.number(OPEN_NS * 1e-9)} 0)",
                 ".model start sw vt=0.5 vh=0 ron=1 roff=1e12"]
    name = "pin.raw"
    lines, stop = transients(bench, name, window, rails)
    title = (f"robustmargin pin capacitance {bench.corner.name} {cell.short} {pin} {side.label} "
             f"{copies} copies window {window * 1e9:.6g} ns")
    text = render(bench, title, held, load, lines, cell)
    return runner.Batch(text, (name,), ((stop, stop),), VECTORS, title)


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def transitions(path, bench):
    """{pin edge: transition in s} of one rawfile, or None when the pin did not settle."""
    plots = rawfile.read(path)
    if len(plots) != 2:
        raise PinError(f"{path} holds {len(plots)} plots, not one for each pin edge")
    begin = START_NS * 1e-9
    found = {}
    for (edge, _, _), plot in zip(driver_edges(bench.vdd), plots):
        missing = [name for name in ("time", "v(pin)") if name not in plot.names]
        if missing:
            raise PinError(f"{path} has no vector {', '.join(missing)}")
        time, node = plot["time"].real, plot["v(pin)"].real
        end = float(time[-1])
        rises = edge == "rise"
        if not measure.settled(time, node, bench.vdd if rises else 0.0, SETTLED * bench.vdd, end):
            return None
        found[edge] = measure.transition(time, node, bench.vdd, rises, bench.thresholds, begin, end)
    return found


def matched(transition, loads, times):
    """The capacitor that gives the driver the same transition, by linear interpolation."""
    loads, times = np.asarray(loads, float), np.asarray(times, float)
    if loads.size < 2 or loads.shape != times.shape or not np.all(np.isfinite(times)):
        raise PinError(f"a reference curve of {loads.size} loads and {times.size} transitions does not read")
    if np.any(np.diff(loads) <= 0) or np.any(np.diff(times) <= 0):
        raise PinError("the reference transition does not rise with the reference load")
    if not math.isfinite(transition) or not times[0] <= transition <= times[-1]:
        raise PinError(f"transition {transition * 1e12:.4g} ps lies outside the reference curve, "
                       f"{times[0] * 1e12:.4g} to {times[-1] * 1e12:.4g} ps")
    return float(np.interp(transition, times, loads))


def run_settled(batches, bench, engine, stage, rebuild, window=WINDOW_NS * 1e-9):
    """{index: transitions} of each batch, each run again with longer windows until its pins settle.

    Each batch must have been built with the given window.
    """
    found, windows = {}, {at: window for at in range(len(batches))}
    pending = dict(enumerate(batches))
    for attempt in range(RETRIES + 1):
        owners = list(pending)
        files = engine.run([pending[at] for at in owners], stage + (f" retry {attempt}" if attempt else ""))
        again = {}
        for at, paths in zip(owners, files):
            results = [transitions(path, bench) for path in paths]
            if any(result is None for result in results):
                windows[at] *= 2
                again[at] = rebuild(at, windows[at])
                continue
            found[at] = results
        if not again:
            return found
        pending = again
    at = next(iter(pending))
    raise PinError(f"{pending[at].label}: the driven pin did not settle after {RETRIES} longer windows")


def matched_requests(requests, loads, times, bench, engine, stage):
    """[{"rise", "fall"} in farads] of each request, the matched capacitor divided by its copies."""
    def deck(request, window):
        return pin_deck(bench, request.cell, request.pin, request.side, request.output_load, window, request.copies)

    measured = run_settled([deck(request, PIN_WINDOW_NS * 1e-9) for request in requests], bench, engine, stage,
                           lambda at, window: deck(requests[at], window), PIN_WINDOW_NS * 1e-9)
    found = []
    for at, request in enumerate(requests):
        entry = {}
        for edge, transition in measured[at][0].items():
            try:
                entry[edge] = matched(transition, loads, times[edge]) / request.copies
            except PinError as error:
                raise PinError(f"{request.cell.name} {request.pin} {request.side.text} {edge}: {error}") from None
        found.append(entry)
    return found


def measure_pins(requests, bench, engine):
    """{(cell name, pin): {"rise", "fall"}} in library units, the largest over each pin's side states.

    Each request holds one side state at one output load. A sizing run of
    each side state at its lightest load sets the number of copies of each
    pin. The requests of a side state make up the receiver's load range, and
    the state's value for each edge is the middle of the least and greatest
    capacitance over that range.
    """
    loads = reference_loads()
    parts = [loads[at:at + REFERENCE_BATCH] for at in range(0, len(loads), REFERENCE_BATCH)]
    references = run_settled([reference_deck(bench, part, WINDOW_NS * 1e-9) for part in parts], bench, engine,
                             f"pin reference {bench.corner.name}",
                             lambda at, window: reference_deck(bench, parts[at], window))
    times = {edge: [entry[edge] for at in range(len(parts)) for entry in references[at]] for edge in EDGES}

    # Copies of each pin from the sizing run
    lightest = {}
    for request in requests:
        key = (request.cell.name, request.pin, request.side)
        if key not in lightest or request.output_load < lightest[key].output_load:
            lightest[key] = dataclasses.replace(request, copies=SIZING_COPIES)
    sizing = matched_requests(list(lightest.values()), loads, times, bench, engine,
                              f"pin sizing {bench.corner.name}")
    largest_mean = {}
    for request, entry in zip(lightest.values(), sizing):
        key = (request.cell.name, request.pin)
        largest_mean[key] = max(largest_mean.get(key, 0.0), sum(entry.values()) / len(entry))
    copies = {key: net_copies(value) for key, value in largest_mean.items()}

    # Load range of each side state
    sized = [dataclasses.replace(request, copies=copies[request.cell.name, request.pin]) for request in requests]
    found = matched_requests(sized, loads, times, bench, engine, f"pin capacitance {bench.corner.name}")
    unit = bench.header.capacitance_unit
    by_state = {}
    for request, entry in zip(sized, found):
        by_state.setdefault((request.cell.name, request.pin, request.side), []).append(entry)
    by_pin = {}
    for (name, pin, _), entries in by_state.items():
        by_pin.setdefault((name, pin), []).append({edge: value / unit for edge, value in middle(entries).items()})
    return {key: largest(entries) for key, entries in by_pin.items()}


def middle(entries):
    """{"rise", "fall"}: the middle of each edge's least and greatest capacitance over a load range."""
    if len(entries) < 2 or any(sorted(entry) != sorted(EDGES) for entry in entries):
        raise PinError(f"a load range needs a rise and a fall capacitance at two or more loads, not {entries!r}")
    return {edge: (min(entry[edge] for entry in entries) + max(entry[edge] for entry in entries)) / 2
            for edge in EDGES}


def largest(entries):
    """{"rise", "fall"}: each edge's largest capacitance over the side states."""
    if not entries or any(sorted(entry) != sorted(EDGES) for entry in entries):
        raise PinError(f"a pin needs a rise and a fall capacitance under each side state, not {entries!r}")
    return {edge: max(entry[edge] for entry in entries) for edge in EDGES}
