# ============================================================================
# waves.py  reading ngspice wrdata tables
# ============================================================================
"""Tables written by ngspice's wrdata with wr_singlescale and wr_vecnames set."""

import math
import re
from pathlib import Path


class MeasureError(Exception):
    """The input can't give the figure: a missing file, a column or a line that doesn't parse."""


def read_table(path, names):
    """Return {name: list of floats} for the first column and each named vector."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")
    header = [re.sub(r"^v\((.*)\)$", r"\1", word.lower()) for word in lines[0]]
    columns = {}
    for name in names:
        if name.lower() not in header:
            raise MeasureError(f"{path}: no column {name} among {' '.join(lines[0])}")
        columns[name] = header.index(name.lower())
    table = {header[0]: [], **{name: [] for name in names}}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise MeasureError(f"{path}:{number}: {len(words)} fields where the header has {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: a field is not a number") from None
        if not all(map(math.isfinite, values)):
            raise MeasureError(f"{path}:{number}: a field is not finite")
        table[header[0]].append(values[0])
        for name, column in columns.items():
            table[name].append(values[column])
    scale = table[header[0]]
    if any(later < earlier for earlier, later in zip(scale, scale[1:])):
        raise MeasureError(f"{path}: the first column ({lines[0][0]}) goes backwards")
    table["scale"] = scale
    return table


def value_at(scale, values, point):
    """Linear interpolation of values at point, which must lie inside the scale."""
    if not scale or point < scale[0] or point > scale[-1]:
        raise MeasureError(f"{point:g} lies outside the data ({scale[0]:g} to {scale[-1]:g})")
    for index in range(1, len(scale)):
        if scale[index] >= point:
            left, right = scale[index - 1], scale[index]
            if right == left:
                return values[index]
            share = (point - left) / (right - left)
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def crossings(scale, values, level):
    """Times at which values pass level, each with +1 for a rise and -1 for a fall."""
    found = []
    for index in range(1, len(scale)):
        before, after = values[index - 1] - level, values[index] - level
        if before < 0 <= after or before >= 0 > after:
            share = before / (before - after)
            time = scale[index - 1] + share * (scale[index] - scale[index - 1])
            found.append((time, 1 if after >= 0 else -1))
    return found


def stretches(scale, stretch, numbers, shortest):
    """[(start, end)] of the stretches, which must carry exactly the given numbers in order. Each
    but a lead-in numbered 0 must last at least shortest seconds."""
    number = [round(value) for value in stretch]
    found, start = [], 0
    for index in range(1, len(scale) + 1):
        if index == len(scale) or number[index] != number[index - 1]:
            found.append((number[start], scale[start], scale[index - 1]))
            start = index
    seen = [each for each, _, _ in found]
    if seen != list(numbers):
        raise MeasureError(f"stretches {seen}, where {list(numbers)} were expected in order")
    for each, start, end in found:
        if each and end - start < shortest:
            raise MeasureError(f"stretch {each} lasts {1e6 * (end - start):.1f} us, under {1e6 * shortest:.0f} us")
    return [(start, end) for _, start, end in found]
