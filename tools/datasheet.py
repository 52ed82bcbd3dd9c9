#!/usr/bin/env python3
# ============================================================================
# datasheet.py  alarmsense datasheet from the committed tables
# ============================================================================
"""Write doc/datasheet.md from committed tables only, so that it builds on a fresh clone.

Usage: datasheet.py [--root DIR] [--out FILE]
       datasheet.py --copy-signoff FOLDER --run TEXT    (copies FOLDER/NAME/spec tables into doc/signoff/)
"""

import argparse
import csv
import io
import math
import re
import shutil
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot")
SIGNOFF = ("alarmsense", "core")
PLOTS = ("filter_response.png", "threshold.png", "decision_map.png", "step_levels.png", "core_layout.png")
# Benches that simulate the whole channel or as_core, so their rows include the extracted core.
CORE_BENCHES = {"step", "threshold", "sensitivity", "saturation", "idle", "power", "rejection", "offset"}
RUN_LINE = re.compile(r"^#\s*run:\s*(.+)$")


class SheetError(Exception):
    """A committed table that is missing or can't be read."""


# ---- reading ----------------------------------------------------------------------------

def read_text(path):
    if not path.is_file():
        raise SheetError(f"{path}: missing; it is a committed input of the datasheet")
    return path.read_text(errors="replace")


def signoff_values(path):
    """(run text, {row: [(where, value, unit, netlist)]}) from a copied values.csv."""
    lines = read_text(path).splitlines()
    runs = [RUN_LINE.match(line)[1] for line in lines if RUN_LINE.match(line)]
    if not runs:
        raise SheetError(f"{path}: no '# run:' line names the run that made it")
    body = [line for line in lines if not line.startswith("#")]
    reader = csv.DictReader(io.StringIO("\n".join(body)))
    if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
        raise SheetError(f"{path}: the header is not row,where,value,unit,netlist")
    rows = {}
    for number, entry in enumerate(reader, start=2):
        try:
            value = float(entry["value"])
        except (TypeError, ValueError):
            raise SheetError(f"{path}: line {number}: the value is not a number") from None
        if not entry["row"] or not entry["where"]:
            raise SheetError(f"{path}: line {number}: no row or corner")
        rows.setdefault(entry["row"], []).append((entry["where"], value, entry["unit"], entry["netlist"]))
    if not rows:
        raise SheetError(f"{path}: no figures")
    return runs[0], rows


def signoff_status(path):
    """{about text: status} from a copied table.md."""
    statuses = {}
    for line in read_text(path).splitlines():
        cells = [cell.strip() for cell in re.split(r"(?<!\\)\|", line.strip().strip("|"))]
        if len(cells) == 8 and cells[0] not in ("Row", "---"):
            statuses[cells[0].replace("\\|", "|")] = cells[7]
    if not statuses:
        raise SheetError(f"{path}: no row of a sign-off table")
    return statuses


def limits(root):
    """{row: spec entry} of the locked limits and the project's own rows."""
    found = {}
    for name in ("signoff/alarmsense.limits.toml", "signoff/alarmsense.toml", "signoff/core.toml"):
        try:
            data = tomllib.loads(read_text(root / name))
        except tomllib.TOMLDecodeError as error:
            raise SheetError(f"{root / name}: {error}") from None
        for spec in data.get("spec", []):
            found[spec["name"]] = spec
    return found


def section(path, heading):
    """The lines under a '## N. heading' of a Markdown table file, up to the next heading."""
    lines = read_text(path).splitlines()
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"^##\s+\d+\.\s+{re.escape(heading)}\s*$", line)), None)
    if start is None:
        raise SheetError(f"{path}: no section '{heading}'")
    end = next((index for index in range(start + 1, len(lines)) if lines[index].startswith("#")), len(lines))
    return lines[start + 1:end]


def tables_in(lines, path, heading):
    found = [line for line in lines if line.startswith("|")]
    if len(found) < 3:
        raise SheetError(f"{path}: section '{heading}' holds no table")
    return found


def column_values(lines, path, heading, name):
    """The numbers of one named column of a table's lines."""
    header = [cell.strip() for cell in lines[0].strip().strip("|").split("|")]
    if name not in header:
        raise SheetError(f"{path}: the table of '{heading}' has no column '{name}'")
    index = header.index(name)
    values = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        try:
            values.append(float(cells[index]))
        except (IndexError, ValueError):
            raise SheetError(f"{path}: '{heading}' has a row whose {name} is not a number: {line}") from None
    if not values:
        raise SheetError(f"{path}: the table of '{heading}' has no rows")
    return values


def envelope(path):
    """The multi-tone section: the recorded tables of doc/envelope.md, or a line saying that there
    are none yet. A file that exists but names no commit or holds no table is an error."""
    if not path.is_file():
        return ["The multi-tone results are not yet recorded: doc/envelope.md, which holds them, has not been",
                "written. No figure for signals with an envelope is given in this datasheet."]
    lines = read_text(path).splitlines()
    if not any(re.search(r"\bcommit [0-9a-f]{7,40}\b", line) for line in lines):
        raise SheetError(f"{path}: no line names the commit of the run that made it")
    if sum(line.startswith("|") for line in lines) < 3:
        raise SheetError(f"{path}: holds no table")
    body = []
    for line in lines:
        if re.match(r"^#\s", line):
            continue
        heading = re.match(r"^#{2,}\s+(?:\d+\.\s+)?(.*)$", line)
        body.append(f"**{heading[1].strip()}**" if heading else line)
    while body and not body[0].strip():
        body.pop(0)
    while body and not body[-1].strip():
        body.pop()
    return body


LOGIC_PARAMETERS = ("DEBOUNCE", "HOLDOFF", "IDLE_DWELL", "RELEASE", "SAT_WINDOW", "SAT_COUNT", "GAIN_UP", "GAIN_SETTLE")
SYNC_CLOCKS = 2
CLOCK_US = 0.1


def logic_timing(path):
    """MODE_HI's timing in us from the parameters of the logic, counted from an input edge with
    its synchroniser. Returns the parameters and {cause: (rise_us, fall_us)}, with the first
    release after reset under "reset", which includes the wait for the first clock edge."""
    text = read_text(path)
    found = {}
    for name in LOGIC_PARAMETERS:
        match = re.search(rf"\bparameter\s+int\s+{name}\s*=\s*(\d+)\s*[,)]", text)
        if not match:
            raise SheetError(f"{path}: no integer parameter {name}")
        found[name] = int(match[1])
    if not 1 <= found["SAT_COUNT"] <= found["SAT_WINDOW"]:
        raise SheetError(f"{path}: SAT_COUNT is not between 1 and SAT_WINDOW")
    debounce, release = found["DEBOUNCE"], found["RELEASE"]
    clocks = {
        "cmp": (SYNC_CLOCKS + debounce, SYNC_CLOCKS + debounce + release),
        "sat": (SYNC_CLOCKS + found["SAT_COUNT"], SYNC_CLOCKS + debounce + release),
        "idle": (SYNC_CLOCKS + found["IDLE_DWELL"], SYNC_CLOCKS + 2 * debounce + release),
        "q_hi": (SYNC_CLOCKS, SYNC_CLOCKS + release),
        "reset": (0, 1 + SYNC_CLOCKS + found["HOLDOFF"] + debounce + release),
    }
    return found, {cause: (rise * CLOCK_US, fall * CLOCK_US) for cause, (rise, fall) in clocks.items()}


def first_line(path, prefix):
    line = next((line for line in read_text(path).splitlines() if line.startswith(prefix)), None)
    if line is None:
        raise SheetError(f"{path}: no line naming its run ('{prefix}...')")
    return line


def decision_map(path):
    """(run lines, [(carrier_mv, ci_db, gain, mode_hi, kept)]) of the model's decision map."""
    lines = read_text(path).splitlines()
    runs = [line.lstrip("#").strip() for line in lines if line.startswith("#")]
    if not runs:
        raise SheetError(f"{path}: no '#' line names the run that made it")
    body = [line for line in lines if line.strip() and not line.startswith("#")]
    if not body or body[0].replace(" ", "") != "carrier_mv,ci_db,gain,mode_hi,kept":
        raise SheetError(f"{path}: the header is not carrier_mv,ci_db,gain,mode_hi,kept")
    points = []
    for number, line in enumerate(body[1:], start=2):
        fields = line.split(",")
        try:
            if len(fields) != 5:
                raise ValueError
            carrier, ci, gain, mode, kept = float(fields[0]), float(fields[1]), int(fields[2]), int(fields[3]), int(fields[4])
        except ValueError:
            raise SheetError(f"{path}: data line {number} does not parse: {line}") from None
        if {gain, mode, kept} - {0, 1} or not (math.isfinite(carrier) and math.isfinite(ci)):
            raise SheetError(f"{path}: data line {number}: gain, mode_hi and kept must be 0 or 1")
        points.append((carrier, ci, gain, mode, kept))
    if not points:
        raise SheetError(f"{path}: no points")
    return runs, points


def map_thresholds(points):
    """{carrier_mv: (highest C-I with MODE_HI, lowest C-I with MODE_LO, ordered)} per carrier level."""
    found = {}
    for carrier in sorted({point[0] for point in points}):
        column = sorted((ci, mode) for level, ci, mode in points if level == carrier)
        high = [ci for ci, mode in column if mode == 1]
        low = [ci for ci, mode in column if mode == 0]
        ordered = not high or not low or max(high) < min(low)
        found[carrier] = (max(high) if high else None, min(low) if low else None, ordered)
    return found


# ---- writing ------------------------------------------------------------------------------

def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return ", ".join(parts)


def figure(value):
    return f"{value:.4g}"


def corner_of(where):
    return where.split()[0].rstrip(",")


def row_kind(name, spec, netlist):
    if netlist == "layout":
        return "extracted core"
    bench = spec.get("figure", "").split(".")[0]
    return "schematic, extracted core" if bench in CORE_BENCHES else "schematic"


def electrical(rows, specs):
    """Lines of the minimum, typical and maximum table over the corners."""
    lines = ["| Parameter | Row | Minimum | Typical (tt) | Maximum | Limit | Unit |", "|---|---|---|---|---|---|---|"]
    for name, entries in rows.items():
        spec = specs.get(name, {})
        unit = entries[0][2]
        if not unit:
            continue
        values = [value for _, value, _, _ in entries]
        typical = [value for where, value, _, _ in entries if corner_of(where) == "tt"]
        lines.append(f"| {spec.get('about', name)} | {name} | {figure(min(values))} | "
                     f"{figure(typical[0]) if len(typical) == 1 else ''} | {figure(max(values))} | "
                     f"{limit_text(spec)} | {unit} |")
    return lines


def results(rows, specs, statuses, run):
    lines = ["| Row | Limit | tt | ss_cold | ff_hot | Unit | From | Status |", "|---|---|---|---|---|---|---|---|"]
    for name, entries in rows.items():
        spec = specs.get(name)
        if spec is None:
            raise SheetError(f"row {name} of the sign-off values is in no configuration")
        by_corner = {}
        for where, value, _, _ in entries:
            by_corner.setdefault(corner_of(where), []).append(value)
        cells = []
        for corner in CORNERS:
            values = by_corner.get(corner, [])
            cells.append(" to ".join(figure(value) for value in sorted(values)) if len(values) > 1 else
                         (figure(values[0]) if values else ""))
        status = statuses.get(spec.get("about", ""), "")
        if not status:
            raise SheetError(f"row {name} has no status in the sign-off table of {run}")
        lines.append(f"| {name} | {limit_text(spec)} | " + " | ".join(cells) +
                     f" | {entries[0][2]} | {row_kind(name, spec, entries[0][3])} | {status} |")
    return lines


def build(root):
    root = Path(root)
    specs = limits(root)
    channel_run, channel = signoff_values(root / "doc/signoff/alarmsense/values.csv")
    channel_status = signoff_status(root / "doc/signoff/alarmsense/table.md")
    core_run, core = signoff_values(root / "doc/signoff/core/values.csv")
    core_status = signoff_status(root / "doc/signoff/core/table.md")
    tester_path = root / "doc/tester.md"
    tester_run = first_line(tester_path, "Written by")
    tester_wait = tables_in(section(tester_path, "Wait after a TM edge"), tester_path, "Wait after a TM edge")
    tester_single = tables_in(section(tester_path, "Single tones"), tester_path, "Single tones")
    tester_sweep = tables_in(section(tester_path, "Carrier sweep"), tester_path, "Carrier sweep")
    tester_sequence = section(tester_path, "Sequence")
    tables_in(tester_sequence, tester_path, "Sequence")
    while tester_sequence and not tester_sequence[0].strip():
        tester_sequence = tester_sequence[1:]
    while tester_sequence and not tester_sequence[-1].strip():
        tester_sequence = tester_sequence[:-1]
    tester_waits = column_values(tester_wait, tester_path, "Wait after a TM edge", "Wait (us)")
    sequence_waits = set(column_values(tester_wait, tester_path, "Wait after a TM edge", "Sequence wait (us)"))
    if len(sequence_waits) != 1:
        raise SheetError(f"{tester_path}: the corners give different sequence waits")
    sequence_wait = sequence_waits.pop()
    multi_tone = envelope(root / "doc/envelope.md")
    logic, timing = logic_timing(root / "rtl/as_logic.sv")
    settle = logic["HOLDOFF"] + logic["DEBOUNCE"]
    mismatch_path = root / "doc/mismatch.md"
    mismatch_sets = tables_in(section(mismatch_path, "Sets"), mismatch_path, "Sets")
    mismatch_rows = tables_in(section(mismatch_path, "Every other row at tt"), mismatch_path, "Every other row at tt")
    mismatch_threshold = tables_in(section(mismatch_path, "Threshold"), mismatch_path, "Threshold")
    mismatch_decisions = tables_in(section(mismatch_path, "Decisions at low carrier levels"), mismatch_path,
                                   "Decisions at low carrier levels")
    mismatch_idle = tables_in(section(mismatch_path, "Idle flag"), mismatch_path, "Idle flag")
    corners_path = root / "doc/corners.md"
    corners_run = first_line(corners_path, "Written by")
    corners_list = tables_in(section(corners_path, "Corners"), corners_path, "Corners")
    crossing_lines = read_text(corners_path).splitlines()
    threshold_line = next((line for line in crossing_lines if line.startswith("| rise_db |")), None)
    rejection_line = next((line for line in crossing_lines if line.startswith("| rejection_db |")), None)
    header = next((line for line in crossing_lines if line.startswith("| Figure | tt |")), None)
    if not (threshold_line and rejection_line and header):
        raise SheetError(f"{corners_path}: no rise_db or rejection_db line in its tables")
    map_runs, points = decision_map(root / "doc/decision_map.csv")
    for plot in PLOTS:
        if not (root / "doc" / plot).is_file():
            raise SheetError(f"doc/{plot}: missing; each plot is committed with its generator")

    sensitivity = channel.get("sensitivity")
    if not sensitivity:
        raise SheetError("the sign-off values hold no sensitivity row")
    floor = [value for _, value, _, _ in sensitivity]
    sweep_corners = [line.strip().strip("|").split("|")[0].strip() for line in tester_sweep[2:]]
    sweep_levels = column_values(tester_sweep, tester_path, "Carrier sweep", "Sensitivity (mV)")
    row_levels = {corner_of(where): value for where, value, _, _ in sensitivity}
    above = [level - row_levels[corner] for corner, level in zip(sweep_corners, sweep_levels) if corner in row_levels]
    if not above:
        raise SheetError(f"{tester_path}: the carrier sweep shares no corner with the sensitivity row")

    out = ["# alarmsense interference detector", "",
           "SKY130 hard macro, I path of a 2.3 to 2.7 GHz direct-conversion receiver", "",
           "## 1. Design and function", "",
           "alarmsense sits at the I-path mixer output and compares the wanted carrier with the adjacent-channel",
           "interferer by signal distinction. The carrier path is a third-order elliptic gm-C low-pass followed by",
           "Amp_S, and the interference path is Amp_I alone. Each amplifier drives a full-wave peak detector, and a",
           "preamplifier with a Schmitt trigger compares the two held levels (CMP). The logic debounces CMP on a",
           "10 MHz clock and raises MODE_HI when C-I falls below -9 dB, which selects the mixer's high-linearity",
           "mode. Hysteresis is applied through Amp_I's gain (HYS). A slow DC offset loop in each amplifier nulls",
           "the resting differential across its load, with a high-pass corner near 31 kHz, far under the input",
           "coupling's 190 kHz, so mismatch cannot push an output to the edge of its range.",
           "",
           "MODE_HI is also forced high while either amplifier saturates (SAT_S, SAT_I), while no usable carrier",
           "reaches Amp_S (the idle flag), while Q_HI is high, and during reset and the hold-off after it. With no",
           "carrier MODE_HI is therefore high, the safe state. In test mode (TM high) both paths take TEST_INP and",
           "TEST_INN, and TEST_OUT carries the gain state and the synchronised SAT_I, SAT_S and CMP.", "",
           "A gain switch extends the range downwards. GAIN raises the gain of both amplifiers, and of their test",
           "pairs, by the same step of 12 to 14 dB, so their ratio and the threshold in C-I are unchanged. The logic",
           "keeps the gain state by the rules below, with a settle window after each change in which MODE_HI is",
           "held high, DEC keeps its value and neither flag can change the gain.", "",
           "| Event | Condition | Action |", "|---|---|---|",
           "| reset | RST_N low | low gain |",
           f"| up | low gain, after the hold-off, the idle flag set for {logic['GAIN_UP']} samples in a row | "
           "high gain, settle window |",
           "| down | high gain, SAT_S sampled high | low gain, settle window |",
           f"| settle window | {logic['GAIN_SETTLE']} samples ({logic['GAIN_SETTLE'] * CLOCK_US:g} us) after each change | "
           "MODE_HI high, DEC held, no gain change |", "",
           "In high gain SAT_I still forces MODE_HI, and the idle flag still holds it below the high-gain floor.",
           "The whole-channel rows of the gain switch are not yet judged (section 12).", "",
           f"MODE_HI rises as soon as any cause is set and falls only after every cause has been clear for "
           f"{logic['RELEASE']}",
           f"samples ({logic['RELEASE'] * CLOCK_US:g} us). This release dwell bounds the rate of mode changes on "
           "signals with an envelope,",
           "whose level swings by 10 dB or more within microseconds. The table below gives each cause's timing,",
           "counted in clocks of rtl/as_logic.sv at 10 MHz. The times run from the edge of the input pin to",
           "within one clock, include its two-flop synchroniser and add to the settling of the analog channel.", "",
           "| Cause | Set after | Cleared after | MODE_HI rises after | MODE_HI falls after |",
           "|---|---|---|---|---|",
           f"| CMP (DEC) | {logic['DEBOUNCE']} samples high | {logic['DEBOUNCE']} samples low | "
           f"{timing['cmp'][0]:.1f} us | {timing['cmp'][1]:.1f} us |",
           f"| SAT_S, SAT_I | {logic['SAT_COUNT']} of the last {logic['SAT_WINDOW']} samples high | "
           f"{logic['DEBOUNCE']} samples low | {timing['sat'][0]:.1f} us | {timing['sat'][1]:.1f} us |",
           f"| IDLE (idle flag) | {logic['IDLE_DWELL']} samples high in a row | {logic['DEBOUNCE']} samples low | "
           f"{timing['idle'][0]:.1f} us | {timing['idle'][1]:.1f} us |",
           f"| Q_HI | 1 sample | 1 sample | {timing['q_hi'][0]:.1f} us | {timing['q_hi'][1]:.1f} us |", "",
           "While the idle flag is set, DEC and HYS are held high. When it clears, DEC must still follow CMP",
           "through its debounce, so MODE_HI falls later than on the other causes. The times are for a steady",
           "input.", "",
           "MODE_HI is high while RST_N is low. After RST_N rises, the hold-off holds the decision low and",
           f"MODE_HI high for {settle} clocks, and the release dwell counts from the end of the hold-off. MODE_HI",
           f"therefore first falls about {timing['reset'][1]:.1f} us after RST_N rises "
           f"({timing['reset'][1] + 2:.1f} us into a channel bench, whose RST_N rises at 2 us).", "",
           "## 2. Pins", "",
           "The macro has the pins below. Amplitudes are peak differential, of the source's open-circuit voltage.", "",
           "| Pin | Direction | Function | Voltage range |", "|---|---|---|---|",
           "| INP, INN | input | I-path mixer output | 0.9 V common mode; the C-I decision holds for carriers of 4 to 28 mV (section 8) |",
           "| TEST_INP, TEST_INN | input | tester input, taken by both paths while TM is high | as INP, INN |",
           "| CLK | input | 10 MHz clock | 0 to VDDD |",
           "| RST_N | input | reset, active low, asserted at once and released through a two-flop synchroniser | 0 to VDDD |",
           "| TM | input | test mode | 0 to VDDD |",
           "| Q_HI | input | Q-path decision, ORed into MODE_HI | 0 to VDDD |",
           "| MODE_HI | output | high selects the mixer's high-linearity mode | 0 to VDDD |",
           "| TEST_OUT[3:0] | output | the gain state, SAT_I, SAT_S and CMP while TM is high, else 0 | 0 to VDDD |",
           "| VDDA, VDDD | supply | analog and logic supplies | 1.62 to 1.98 V |",
           "| VSS | supply | ground and substrate | 0 V |", "",
           "## 3. Operating conditions", "",
           "Every figure in this datasheet holds under the conditions below.", "",
           "| Parameter | Minimum | Typical | Maximum | Unit |", "|---|---|---|---|---|",
           "| Supply VDDA, VDDD | 1.62 | 1.8 | 1.98 | V |",
           "| Temperature | -40 | 27 | 85 | C |",
           "| Clock | | 10 | | MHz |",
           "| Source impedance, differential | | 1 | | kOhm |",
           "| Source common mode | | 0.9 | | V |", "",
           "The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and",
           "ff_hot (ff, 1.98 V, 85 C, resistors and capacitors low).", "",
           "## 4. Electrical characteristics", "",
           f"The table below gives the least, typical and greatest figure over the three corners from {channel_run}.",
           "The offset row is the 3-sigma range of 30 mismatch samples at tt, and ratio_mismatch the sigma of 30",
           "samples at tt, so both have no corner spread. The amp_offset rows are the 3-sigma ranges of 30 samples",
           "at tt and at ss_cold.", ""]
    out += electrical(channel, specs) + electrical(core, specs)[2:]
    out += ["", "## 5. Results at every corner", "",
            (f"The rows below come from {channel_run}. The From column" if channel_run == core_run else
             f"The channel's rows below come from {channel_run}, and the core's from {core_run}. The From column"),
            "names the netlist. A row marked schematic, extracted core was simulated with the drawn core as",
            "extracted from its layout (capacitance only) and the other blocks as schematics with junction areas",
            "and estimated wire loads. signoff calls such a row met on the schematic.", ""]
    out += results(channel, specs, channel_status, channel_run)
    out += ["", "The core's own row, on its extracted netlist alone, is below.", ""]
    out += results(core, specs, core_status, core_run)
    out += ["", "![Carrier path response](filter_response.png)", "",
            "The filter's response and that of the whole carrier path are plotted above from doc/data/filter_response.csv.",
            "",
            "## 6. Mismatch and crossings", "",
            "The mismatch sets below were run on the schematic with the extracted core (make mismatch, "
            "tools/mismatch.py), each sample with its own mismatch draw.", ""]
    out += mismatch_sets
    out += ["", "The threshold over its samples is below.", ""]
    out += mismatch_threshold
    out += ["", "The decisions at low carrier levels over mismatch samples are below.", ""]
    out += mismatch_decisions
    out += ["", "The idle flag over mismatch samples is below. Still moving counts samples with a MODE_HI edge in the",
            "last 10 us of a stretch, and settled late those that miss the idle row only by an earlier edge.", ""]
    out += mismatch_idle
    out += ["", "Every other row at tt over its samples is below. Met counts the samples that meet the row's limit.", ""]
    out += mismatch_rows
    out += ["", f"The crossings widen the corners as below. {corners_run}", ""]
    out += corners_list
    out += ["", "The threshold and the rejection at each corner and crossing are below.", "",
            header, "|" + "---|" * (header.count("|") - 1), threshold_line, rejection_line, "",
            "![Threshold over corners and mismatch](threshold.png)", "",
            "## 7. Test sequence", "",
            f"The production test runs with TM high on the whole channel. {tester_run}", ""]
    out += tester_sequence
    out += ["", f"A tone is applied only after a wait of {sequence_wait:g} us from the TM rise, because each TM edge "
            "moves CMP and MODE_HI", "for up to the times below. MODE_HI's release dwell is part of each time.", ""]
    out += tester_wait
    out += ["", "The single-tone steps gave the results below.", ""]
    out += tester_single
    out += ["", "The carrier sweep, each level released from MODE_HI set by a 20 MHz tone, gave the results below.", ""]
    out += tester_sweep
    out += ["", "## 8. Decision map", "",
            "The decision map is the Verilog-A model's MODE_HI over carrier level and C-I (" + "; ".join(map_runs) +
            "). Each point is run in both gains, and the table keeps the carrier levels at which the logic holds",
            "that gain (low gain: the idle flag clear; high gain: SAT_S clear). For each it gives the highest C-I",
            "with MODE_HI and the lowest with MODE_LO.", "",
            "| GAIN | Carrier (mV) | Highest C-I with MODE_HI (dB) | Lowest C-I with MODE_LO (dB) | One boundary |",
            "|---|---|---|---|---|"]
    for gain in (0, 1):
        kept = [(carrier, ci, mode) for carrier, ci, level, mode, held in points if level == gain and held]
        for carrier, (high, low, ordered) in map_thresholds(kept).items():
            out.append(f"| {'high' if gain else 'low'} | {carrier:g} | {'' if high is None else f'{high:g}'} | "
                       f"{'' if low is None else f'{low:g}'} | {'yes' if ordered else 'no'} |")
    out += ["", "![Decision map](decision_map.png)", "",
            "## 9. Signals with an envelope", "",
            "The range for signals with an envelope is stated in RMS terms, because the detectors follow the envelope",
            "and a multi-tone signal peaks higher than a single tone of the same RMS. A level below is the peak of a",
            "single tone of equal RMS, whose RMS is that peak over the square root of 2. Carriers of 5 to 10 mV (3.5",
            "to 7.1 mV RMS) with an interferer at C-I = -3 dB and -15 dB are decided at the right level with no",
            "MODE_HI edge after the first 20 us. The envelope_hold row judges this outside CI, at the three corners by",
            "`make envelope` (signoff/envelope.toml) and at the crossings by `make corners`. Its last runs, signoff sim",
            "of bench/envelope.sp at tt, ss_cold and ff_hot at commit 943b680 (schematic with the extracted core, before",
            "the gain switch), met it. At C-I = -6 dB, 3 dB from the threshold, MODE_HI follows the ratio of",
            "the two envelopes, with the edge rate bounded by the release dwell. A 20 mV carrier (14.1 mV RMS) peaks",
            "near 38 mV with these tones, past the top of the tone range, so its case is recorded and not judged.", "",
            "<!-- multi-tone results: written from doc/envelope.md by tools/datasheet.py -->"]
    out += multi_tone
    out += ["<!-- end of multi-tone results -->", "",
            "## 10. Step response", "",
            "The held levels HOLD_S and HOLD_I and MODE_HI through C-I steps of -3, -15 and -3 dB with a 20 mV carrier",
            "at tt are plotted below from doc/data/step_levels.csv.", "",
            "![Held levels through C-I steps](step_levels.png)", "",
            "## 11. Layout", "",
            "The drawn core holds the hold-capacitor array with dummy columns, the follower quad, the two bleed stacks",
            "and the preamplifier's pairs in ABBA groups with dummies.", "",
            "![as_core layout](core_layout.png)", "",
            "## 12. Known limits", "",
            "The limits below are known and are not met or not built.", "",
            (f"- Sensitivity (stretch row, at most 2.5 mV) is missed at {min(floor):.2f} to {max(floor):.2f} mV over the "
             "corners. Below the idle flag's carrier floor MODE_HI is held high, so a weaker carrier is reported as "
             "interference. The floor moves with mismatch, and 8 of 10 samples at 2.5 mV held MODE_HI (section 6)."
             if max(floor) > 2.5 else
             f"- Sensitivity reads {min(floor):.2f} to {max(floor):.2f} mV over the corners with the gain switch, but "
             "the sensitivity bench's trials do not yet leave room for an up switch, its settle window and the "
             "release dwell, so the figure is not yet read as the high-gain floor."),
            "- The tester sweep's levels are 0.5 mV apart and each starts from MODE_HI with the idle flag set. Its "
            f"sensitivity reads {min(above):.2f} to {max(above):.2f} mV above the sensitivity row at the same corner "
            "(sections 5 and 7).",
            f"- After each TM edge MODE_HI pulses high for up to {max(tester_waits):.2f} us, and the tester must wait "
            "before judging (section 7).",
            "- Power is given at tt alone.",
            "- The gain switch is built in the amplifiers and the logic, and its amplifier rows are judged, but its",
            "whole-channel rows (the gain sequence, the threshold at 2 mV, the sensitivity in high gain), the",
            "stability of the offset loop in high gain, the noise estimate at the floor and the tester's high-gain",
            "step are not yet run. The range down to 1 mV is so far a result of the model alone (section 8)."]
    for line in mismatch_rows[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        met = cells[-1].split(" of ") if len(cells) == 9 else []
        if len(met) != 2 or not all(part.isdigit() for part in met):
            raise SheetError(f"{mismatch_path}: a row of 'Every other row at tt' does not parse: {line}")
        if met[0] != met[1]:
            out.append(f"- {cells[0]} ({cells[2]}) is met by only {cells[-1]} mismatch samples at tt (least "
                       f"{cells[6]}, section 6), whatever it gives at the corners in section 5. It stands in signoff/pending.")
    pending = [row for row, status in channel_status.items() if status == "not measured"]
    if pending:
        out.append(f"- {len(pending)} rows of the model and the logic were not measured in that run: "
                   + "; ".join(pending) + ".")
    return "\n".join(out) + "\n"


def copy_signoff(folder, run, root, names=SIGNOFF):
    """Copy FOLDER/NAME/spec/{table.md,values.csv} into doc/signoff/NAME/ with a line naming the run."""
    for name in names:
        source = Path(folder) / name / "spec"
        target = Path(root) / "doc" / "signoff" / name
        for file in ("table.md", "values.csv"):
            if not (source / file).is_file():
                raise SheetError(f"{source / file}: missing; run signoff first")
        target.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(source / "values.csv", target / "values.csv")
        text = (target / "values.csv").read_text()
        (target / "values.csv").write_text(f"# run: {run}\n{text}")
        (target / "table.md").write_text(f"# run: {run}\n\n{(source / 'table.md').read_text()}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--root", default=".")
    parser.add_argument("--out", default="doc/datasheet.md")
    parser.add_argument("--copy-signoff", metavar="FOLDER")
    parser.add_argument("--run", help="the run that made the copied tables")
    parser.add_argument("--only", nargs="+", metavar="NAME", help="copy these configurations' tables alone")
    args = parser.parse_args(argv)
    try:
        if args.copy_signoff:
            if not args.run:
                raise SheetError("--copy-signoff needs --run naming the run")
            copy_signoff(args.copy_signoff, args.run, args.root, args.only or SIGNOFF)
            print(f"datasheet: copied the sign-off tables of {args.run}")
            return 0
        text = build(args.root)
    except SheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    (Path(args.root) / args.out).write_text(text)
    print(f"datasheet: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
