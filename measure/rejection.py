# ============================================================================
# rejection.py  carrier-path rejection from an AC sweep
# ============================================================================
"""The rejection bench: gain of the filter alone and of filter with Amp_S, against frequency.

The deck writes rejection.txt with columns frequency, lpf_db and path_db.
"""

import math
import sys

from measure.report import post
from measure.waves import MeasureError

CARRIER_HZ = 5e6
INTERFERER_HZ = 20e6


def gain_at(table, name, frequency):
    """Gain in dB at frequency, interpolated on a logarithmic frequency axis."""
    scale, values = table["scale"], table[name]
    if frequency < scale[0] or frequency > scale[-1]:
        raise MeasureError(f"{frequency:g} Hz lies outside the sweep ({scale[0]:g} to {scale[-1]:g} Hz)")
    for index in range(1, len(scale)):
        if scale[index] >= frequency:
            left, right = math.log(scale[index - 1]), math.log(scale[index])
            share = 0.0 if right == left else (math.log(frequency) - left) / (right - left)
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def analyse(table):
    if table["scale"][0] <= 0:
        raise MeasureError("the sweep has a frequency at or below 0 Hz")
    return {
        "rejection_db": gain_at(table, "path_db", CARRIER_HZ) - gain_at(table, "path_db", INTERFERER_HZ),
        "loss_5m_db": -gain_at(table, "lpf_db", CARRIER_HZ),
        "path_gain_5m_db": gain_at(table, "path_db", CARRIER_HZ),
    }


def main(argv=None):
    return post("rejection", "rejection.txt", ["lpf_db", "path_db"], analyse, argv)


if __name__ == "__main__":
    sys.exit(main())
