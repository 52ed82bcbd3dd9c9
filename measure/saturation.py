# ============================================================================
# saturation.py  judging the saturation flags on the whole channel
# ============================================================================
"""The saturation bench: a 20 mV carrier at C-I = -9 dB, then 40 mV at -10 dB.

The deck writes saturation.txt with columns time, carrier, mode_hi, sat_s, sat_i, cmp and
vdda. Each segment is judged over its last JUDGED seconds.
"""

import sys

from measure.report import post
from measure.waves import MeasureError

JUDGED = 8e-6
COLUMNS = ["carrier", "mode_hi", "sat_s", "sat_i", "cmp", "vdda"]


def windows(table):
    """The sample indices of the last JUDGED seconds of each carrier level."""
    scale, carrier = table["scale"], table["carrier"]
    change = next((index for index in range(1, len(scale)) if abs(carrier[index] - carrier[index - 1]) > 1e-4), None)
    if change is None:
        raise MeasureError("the carrier never changes")
    first = [index for index in range(change) if scale[change - 1] - JUDGED <= scale[index]]
    second = [index for index in range(change, len(scale)) if scale[-1] - JUDGED <= scale[index]]
    if scale[change - 1] - scale[0] < 2 * JUDGED or scale[-1] - scale[change] < 2 * JUDGED:
        raise MeasureError("a segment is too short to judge")
    return first, second


def judge(table):
    level = 0.5 * max(table["vdda"])
    quiet, loud = windows(table)

    def always(name, indices, high):
        return all((table[name][index] > level) == high for index in indices)

    return {
        "quiet_ok": int(always("sat_s", quiet, False) and always("sat_i", quiet, False)),
        "flags_ok": int(always("sat_s", loud, True) and always("sat_i", loud, True) and always("mode_hi", loud, True)),
        "cmp_low_at_40mv": int(always("cmp", loud, False)),
    }


def main(argv=None):
    return post("saturation", "saturation.txt", COLUMNS, judge, argv)


if __name__ == "__main__":
    sys.exit(main())
