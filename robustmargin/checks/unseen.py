# ==============================================================================
# unseen.py
# Timing tables against fresh runs between grid points
# ==============================================================================

import dataclasses
import math

from robustmargin import arcs
from robustmargin.methods import timing


class UnseenError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Miss:
    """The worst point of one table, judged against its allowance."""
    error:     float
    allowed:   float
    simulated: float
    table:     float
    slew:      float
    load:      float

    @property
    def ratio(self):
        return abs(self.error) / self.allowed

    @property
    def percent(self):
        return 100 * self.error / abs(self.simulated) if self.simulated else math.inf

    @property
    def passed(self):
        return self.ratio <= 1.0


def judge(points):
    """The worst of [(slew, load, simulated, interpolated)] in ns and pF."""
    if not points:
        raise UnseenError("no unseen point to judge")
    worst = None
    for entry in points:
        if len(entry) != 4:
            raise UnseenError(f"an unseen point needs slew, load, simulated and table values: {entry!r}")
        slew, load, simulated, table = (float(value) for value in entry)
        if not all(math.isfinite(value) for value in (slew, load, simulated, table)):
            raise UnseenError(f"an unseen point holds a value that is not finite: {entry!r}")
        miss = Miss(table - simulated, timing.allowed(simulated), simulated, table, slew, load)
        if worst is None or miss.ratio > worst.ratio:
            worst = miss
    return worst


# ------------------------------------------------------------------------------
# Arcs kept
# ------------------------------------------------------------------------------

def judge_group(slews, loads, tables, fresh, kind=arcs.COMBINATIONAL):
    """{table: the worst unseen point} of one arc under one side state, from its fresh values.

    A disable arc has delay tables alone, since its transitions are written
    as 0, and every other arc has all four.
    """
    expected = timing.DELAYS if kind == arcs.DISABLE else timing.TABLES
    if sorted(tables) != sorted(expected):
        raise UnseenError(f"a {kind} group holds the tables {', '.join(tables) or 'none'}, not {', '.join(expected)}")
    verdicts = {}
    for table in expected:
        judged = [(slew, load, simulated, timing.interpolate(slews, loads, tables[table], slew, load))
                  for slew, load, simulated in fresh[table]]
        verdicts[table] = judge(judged)
    return verdicts


def fill(results, fresh):
    """Each arc's unseen verdicts and whether it is kept, from the fresh values that timing simulated."""
    for result in results:
        for entry in result["arcs"]:
            key = (result["cell"], entry["related"], entry["side_state"])
            if "failure" in entry or result["unseen_check"] == "none":
                continue
            if key not in fresh:
                raise UnseenError(f"{result['cell']} {entry['related']} under {entry['side_state']} has no fresh "
                                  f"values at its unseen points")
            verdicts = judge_group(result["slews"], result["loads"], entry["tables"], fresh[key],
                                   entry.get("timing_type", arcs.COMBINATIONAL))
            entry["unseen"] = {table: dataclasses.asdict(miss) | {"passed": miss.passed} for table, miss in verdicts.items()}
            entry["kept"] = all(miss.passed for miss in verdicts.values())

        # With no case set, STA takes the slowest group of a pin and sense, so
        # a group left out would leave a faster one in its place. Every group
        # of that pin and sense goes with it.
        for entry in result["arcs"]:
            if entry["kept"]:
                missing = next((other for other in result["arcs"] if not other["kept"] and "with" not in other
                                and (other["related"], other["sense"]) == (entry["related"], entry["sense"])), None)
                if missing is not None:
                    entry |= {"kept": False, "with": missing["when"] or missing["side_state"]}
    return results
