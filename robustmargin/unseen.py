# ==============================================================================
# unseen.py
# Timing tables against fresh runs between grid points
# ==============================================================================

import dataclasses
import math

BOUND_PERCENT = 5.0
BOUND_NS      = 0.002


class UnseenError(ValueError):
    pass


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


def allowed(simulated):
    """5 % of the simulated value or 2 ps, whichever is larger, in ns."""
    return max(BOUND_PERCENT / 100 * abs(simulated), BOUND_NS)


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
        miss = Miss(table - simulated, allowed(simulated), simulated, table, slew, load)
        if worst is None or miss.ratio > worst.ratio:
            worst = miss
    return worst
