# ==============================================================================
# search.py
# Least failing height by bisection
# ==============================================================================

import dataclasses
import math

RESOLUTION = 0.001


class SearchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Bisection
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Immunity:
    """The least failing height found, or the search limit when the output never failed there."""
    height: float
    bound:  bool


def bisect(keys, fails, limit, resolution=RESOLUTION):
    """{key: Immunity} of each key, with fails({key: height}) -> {key: bool} for one step of all.

    The limit is simulated first. A key that does not fail there is a bound.
    The others are bisected between 0 and the limit until the bracket is
    narrower than the resolution, and take the bracket's upper end.
    """
    if not (math.isfinite(limit) and limit > 0):
        raise SearchError(f"search limit {limit!r} is not a positive number")
    if not (math.isfinite(resolution) and 0 < resolution < limit):
        raise SearchError(f"search resolution {resolution!r} is not a positive number below the limit")
    keys = list(dict.fromkeys(keys))
    answers = fails({key: limit for key in keys})
    brackets, found = {}, {}
    for key in keys:
        if key not in answers:
            raise SearchError(f"the search step gave no answer for {key!r}")
        if answers[key]:
            brackets[key] = (0.0, limit)
        else:
            found[key] = Immunity(limit, True)
    while brackets:
        middles = {key: (low + high) / 2 for key, (low, high) in brackets.items()}
        answers = fails(middles)
        for key, middle in middles.items():
            if key not in answers:
                raise SearchError(f"the search step gave no answer for {key!r}")
            low, high = brackets[key]
            brackets[key] = (low, middle) if answers[key] else (middle, high)
        for key, (low, high) in list(brackets.items()):
            if high - low < resolution:
                found[key] = Immunity(high, False)
                del brackets[key]
    return found
