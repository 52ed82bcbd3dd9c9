# ============================================================================
# search.py  reading back an in-run bisection
# ============================================================================
"""The controller of a search bench strobes each decision. These helpers read the trials
back from the deck's table and check that each one was the middle of the bracket.
"""

from measure.waves import MeasureError, crossings, value_at

LOOK_BACK = 20e-9


def strobed(table, names):
    """For each rising strobe edge, the named columns just before it (a level is high when
    it is above half the supply)."""
    scale = table["scale"]
    level = 0.5 * max(table["vdda"])
    found = []
    for time, sense in crossings(scale, table["strobe"], level):
        if sense > 0:
            when = max(scale[0], time - LOOK_BACK)
            found.append({name: value_at(scale, table[name], when) for name in names} | {"level": level})
    return found


def narrow(trials, low, high, resolution, tolerance):
    """Apply trials [(value, answer_above)] to the bracket [low, high] and return it.

    Each value must be the middle of the bracket within tolerance, the bisection must stop
    as soon as the bracket is no wider than resolution, and not before.
    """
    for value, answer_above in trials:
        if high - low <= resolution:
            raise MeasureError("the controller went on after the bracket was narrow enough")
        middle = 0.5 * (low + high)
        if abs(value - middle) > tolerance:
            raise MeasureError(f"a trial at {value:.3f} is not the middle of [{low:.3f}, {high:.3f}]")
        if answer_above:
            low = middle
        else:
            high = middle
    if high - low > resolution:
        raise MeasureError(f"the bisection stopped at a bracket of {high - low:.3f}")
    return low, high
