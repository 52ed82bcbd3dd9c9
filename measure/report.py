# ============================================================================
# report.py  printing a bench's figures for signoff
# ============================================================================
import os
import sys
from pathlib import Path

from measure.waves import MeasureError, read_table


def emit(bench, compute):
    """Print each figure as 'name = value'; on a failed measure, say why and return 1."""
    try:
        figures = compute()
    except (KeyError, MeasureError) as error:
        print(f"{bench}: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


def post(bench, table, columns, judge, argv=None):
    """A deck's post script: judge the named wrdata table of the run folder."""
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "."))
    return emit(bench, lambda: judge(read_table(folder / table, columns)))
