#!/usr/bin/env python3
import argparse
import csv
import dataclasses
import fnmatch
import json
import math
import os
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIELDS = ["row", "where", "value", "unit", "netlist"]
UNITS = {"uA": "µA", "uV": "µV", "um2": "µm²", "Ohm": "Ω"}
LAYOUT_KEYS = ("layout", "extracted", "parasitics", "netlist")

# Benches that simulate no SPICE netlist: the error model, the Icarus bench
# of gray_to_binary and the routed block from the stock flow.
MODEL = "model"
EXTRACTED = "extracted layout"
SCHEMATIC = "schematic"
FIXED_SOURCES = {"logic": "RTL", "flow": "routed layout"}


class DatasheetError(Exception):
    pass


@dataclasses.dataclass
class Row:
    name: str
    figure: str
    unit: str = ""
    about: str = ""
    min: float = None
    max: float = None
    stretch: bool = False
    corners: tuple = ()
    reason: str = ""
    samples: int = 0
    statistic: str = "worst"

    @property
    def bench(self):
        return self.figure.rpartition(".")[0]

    @property
    def quantity(self):
        return self.figure.rpartition(".")[2]

    def limit_text(self):
        unit = unit_text(self.unit)
        if self.min is not None and self.max is not None:
            return f"{self.min:g} to {self.max:g} {unit}".strip()
        if self.min is not None:
            return f"≥ {self.min:g} {unit}".strip()
        if self.max is not None:
            return f"≤ {self.max:g} {unit}".strip()
        return ""

    def signoff_limits(self):
        """The limits as signoff words them in table.md."""
        words = [f"at {word} {bar:.7g}" for word, bar in (("least", self.min), ("most", self.max)) if bar is not None]
        return ", ".join(words) or "no limit"

    def margin(self, value):
        sides = [sign * (value - bar) for sign, bar in ((1, self.min), (-1, self.max)) if bar is not None]
        return min(sides, default=0)


@dataclasses.dataclass(eq=False)
class Configuration:
    name: str
    path: pathlib.Path
    kind: str
    corners: list
    cells: dict
    benches: dict
    rows: list


def unit_text(unit):
    return UNITS.get(unit, unit)


def number_text(value):
    if value == 0:
        return "0"
    if float(value).is_integer() and abs(value) < 1e6:
        return f"{value:.0f}"
    return f"{value:.4g}"


# CONFIGURATIONS

def read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def load_configuration(path, root):
    content = read_toml(path)
    included = content.get("include", [])
    parts = [read_toml(root / one) for one in ([included] if isinstance(included, str) else included)]
    parts.append(content)
    merged = {}
    for part in parts:
        for key, value in part.items():
            if isinstance(value, list):
                merged.setdefault(key, []).extend(value)
            elif isinstance(value, dict):
                merged.setdefault(key, {}).update(value)
            else:
                merged.setdefault(key, value)
    rows = []
    for entry in merged.get("spec", []):
        known = {field.name for field in dataclasses.fields(Row)}
        row = Row(**{key: value for key, value in entry.items() if key in known})
        row.corners = tuple(row.corners)
        if not row.figure:
            raise DatasheetError(f"{path}: row {row.name} names no figure")
        rows.append(row)
    library = merged.get("library", {})
    cells = {name: False for name in library.get("cells", [])}
    for entry in merged.get("cell", []):
        cells[entry["name"]] = any(key in entry for key in LAYOUT_KEYS)
    return Configuration(
        name=merged.get("name", path.stem), path=path, kind=merged.get("kind", ""),
        corners=[corner["name"] for corner in merged.get("corner", [])], cells=cells,
        benches={entry["name"]: entry for entry in merged.get("bench", [])}, rows=rows)


def configurations(root):
    paths = sorted(path for path in (root / "signoff").glob("*.toml") if not path.name.endswith(".limits.toml"))
    if not paths:
        raise DatasheetError(f"{root / 'signoff'}: no configuration")
    return [load_configuration(path, root) for path in paths]


# SOURCE OF A FIGURE
# A deck bench simulates the extraction when it instantiates, directly or
# through the subcircuits of its .include chain, a cell that the configuration
# lists with a layout (the comparator row). A command bench simulates the
# cells of its cell list, so any of them with a layout makes it extracted.
# The model benches run calgray's error model, whatever blocks they simulate
# for its figures. values.csv is not used here, since signoff calls a figure
# schematic whenever any cell of its bench stays a schematic.

def deck_lines(path, root, seen=()):
    if path in seen:
        return
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    text = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(root), text).replace("\n+", " ")
    for number, line in enumerate(text.split("\n")):
        line = line.strip()
        if not line or line[0] == "*" or number == 0 and not seen and not line.startswith("."):
            continue
        match = re.match(r"""\.inc\w*\s+['"]?([^'"\s]+)""", line, re.I)
        if not match:
            yield line
            continue
        name = os.path.expandvars(match[1])
        for place in (path.parent / name, root / name):
            if place.is_file() and place.resolve().is_relative_to(root.resolve()):
                yield from deck_lines(place.resolve(), root, (*seen, path))
                break


def deck_instances(path, root):
    """Subcircuit names that the deck reaches from its top level."""
    uses, scope, control = {"": []}, [""], False
    for line in deck_lines(path, root):
        words = re.split(r"(?i)\s+(?:params:|\S+\s*=)", line)[0].split()
        first = words[0].lower()
        control = first == ".control" or control and first != ".endc"
        if control:
            continue
        if first == ".subckt" and len(words) > 1:
            scope.append(words[1].lower())
        elif first == ".ends" and len(scope) > 1:
            scope.pop()
        elif first[0] == "x" and len(words) > 1:
            uses.setdefault(scope[-1], []).append(words[-1].lower())
    reached, todo = [], list(uses[""])
    while todo:
        name = todo.pop(0)
        if name not in reached:
            reached.append(name)
            todo += uses.get(name, [])
    return reached


def figure_source(configuration, bench_name, root):
    if bench_name in FIXED_SOURCES:
        return FIXED_SOURCES[bench_name]
    if bench_name in configuration.cells:
        return "layout"
    entry = configuration.benches.get(bench_name)
    if entry is None:
        return "not built"
    drawn = {name.lower() for name, has_layout in configuration.cells.items() if has_layout}
    if "deck" in entry:
        used = set(deck_instances(root / entry["deck"], root))
    else:
        script = root / entry["command"].split()[-1]
        if script.is_file() and re.search(r"(?m)^from calgray import .*\bmodel\b", script.read_text()):
            return MODEL
        used = {name.lower() for name in entry.get("cell", [])}
    return EXTRACTED if used & drawn else SCHEMATIC


# RUN FOLDER

def read_values(folder, configuration):
    path = folder / configuration.name / "spec" / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"{path}: missing; the run did not finish the spec check of {configuration.name}")
    rows = {row.name: row for row in configuration.rows}
    values = {}
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != FIELDS:
        raise DatasheetError(f"{path}: the first line is not {','.join(FIELDS)}")
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(FIELDS):
            raise DatasheetError(f"{path}:{number}: {len(line)} fields, not {len(FIELDS)}")
        name, where, text, unit, _ = line
        if name not in rows:
            raise DatasheetError(f"{path}:{number}: {name} is no row of {configuration.path.name}")
        if not re.fullmatch(NUMBER, text.strip()) or not math.isfinite(float(text)):
            raise DatasheetError(f"{path}:{number}: '{text}' is not a finite number")
        if unit != rows[name].unit:
            raise DatasheetError(f"{path}:{number}: unit {unit!r}, the row's is {rows[name].unit!r}")
        corner = re.split(r",| sample ", where)[0].strip()
        if corner not in configuration.corners:
            raise DatasheetError(f"{path}:{number}: {where!r} names no corner of {configuration.path.name}")
        values.setdefault(name, {}).setdefault(corner, []).append(float(text))
    return values


def read_statuses(folder, configuration):
    """Each row's status as signoff wrote it in table.md, matched on its words and limits."""
    path = folder / configuration.name / "spec" / "table.md"
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if len(lines) < 2 or not lines[0].startswith("| Row | Limit |"):
        raise DatasheetError(f"{path}: not a signoff table")
    found = []
    for number, line in enumerate(lines[2:], start=3):
        cells = [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line)[1:-1]]
        if len(cells) != 8:
            raise DatasheetError(f"{path}:{number}: {len(cells)} columns, not 8")
        found.append(cells)
    statuses = {}
    for row in configuration.rows:
        match = next((cells for cells in found if cells[0] == (row.about or row.name) and cells[1] == row.signoff_limits()), None)
        if match:
            found.remove(match)
            status = re.sub(r" on the schematic| \(stretch\)", "", match[7])
            if status not in ("met", "missed", "measured", "not measured"):
                raise DatasheetError(f"{path}: row {row.name} has the status '{match[7]}'")
            statuses[row.name] = status
    return statuses


def read_report(folder, configuration):
    path = folder / configuration.name / "report.json"
    try:
        report = json.loads(path.read_text())
        return report["verdict"], {item["name"]: item for item in report["checks"]["spec"]["items"]}
    except OSError:
        raise DatasheetError(f"{path}: missing") from None
    except (ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: unreadable ({error!r})") from None


def read_pending(path):
    rows = []
    try:
        text = path.read_text()
    except OSError:
        raise DatasheetError(f"{path}: missing") from None
    for line in text.splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            key, _, reason = line.strip().partition(" ")
            rows.append((key, reason.strip()))
    return rows


def pending_reason(pending, configuration, row):
    for key, reason in pending:
        parts = key.split(":")
        if len(parts) >= 3 and parts[1] == "spec" and fnmatch.fnmatchcase(configuration.name, parts[0]) \
                and fnmatch.fnmatchcase(row.name, parts[2].split("/")[0]):
            return reason
    return None


def printed(folder):
    """Every 'name = number' line of a run's post or command output."""
    figures = {}
    for name in ("command.log", "post.log"):
        path = folder / name
        if path.is_file():
            for name, value in re.findall(rf"(?m)^(\w+) = ({NUMBER})\s*$", path.read_text(errors="replace")):
                figures.setdefault(name, float(value))
    return figures


def bench_figures(folder, entries, configuration, bench, names):
    """{corner: {name: value}} of the named printed figures, at each corner where the bench's rows have values."""
    corners = [corner for corner in configuration.corners
               if any(corner in entry.values for entry in entries
                      if entry.configuration is configuration and entry.row.bench == bench)]
    if not corners:
        raise DatasheetError(f"{configuration.name}: the {bench} bench gave no row a value, and the datasheet needs its {', '.join(names)}")
    found = {}
    for corner in corners:
        run = folder / configuration.name / "spec" / bench / corner
        figures = printed(run) if run.is_dir() else {}
        if missing := [name for name in names if name not in figures]:
            raise DatasheetError(f"{run}: no {', '.join(missing)} printed")
        found[corner] = {name: figures[name] for name in names}
    return found


# COLLECTION

@dataclasses.dataclass
class Entry:
    configuration: Configuration
    row: Row
    source: str
    corners: list
    values: dict
    status: str
    pending: str
    report: dict = None


def collect(folder, root, pending, with_report=True):
    entries, verdicts = [], {}
    for configuration in configurations(root):
        values = read_values(folder, configuration)
        statuses = read_statuses(folder, configuration)
        items = {}
        if with_report:
            verdicts[configuration.name], items = read_report(folder, configuration)
        for row in configuration.rows:
            corners = list(row.corners or configuration.corners)
            reason = pending_reason(pending, configuration, row)
            found = values.get(row.name, {})
            if absent := [corner for corner in corners if corner not in found]:
                if reason is None:
                    raise DatasheetError(f"{configuration.name} row {row.name} has no value at {', '.join(absent)},"
                                         " and signoff/pending does not list it")
            if found and row.name not in statuses:
                raise DatasheetError(f"{folder / configuration.name / 'spec' / 'table.md'}: no line for row {row.name}")
            entries.append(Entry(configuration, row, figure_source(configuration, row.bench, root), corners, found,
                                 statuses.get(row.name, "not measured"), reason, items.get(row.name)))
    return entries, verdicts


def worst(row, numbers):
    return min(numbers, key=row.margin)


def status_text(entry):
    words = {"met": "met", "measured": "printed", "missed": "**missed**", "not measured": "**not run**"}[entry.status]
    if entry.report and entry.report.get("status") == "error":
        words = "**failed to run**"
    if entry.row.stretch:
        words = "stretch, " + words
    if entry.pending is not None:
        words += ", open"
    return words


# DOCUMENT

def table(header, lines):
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    text += ["| " + " | ".join(str(cell).replace("|", r"\|") for cell in line) + " |" for line in lines]
    return "\n".join(text)


def figure_cell(entry, corner):
    numbers = entry.values.get(corner)
    if corner not in entry.corners:
        return ""
    if not numbers:
        return "not run"
    value = number_text(worst(entry.row, numbers))
    if entry.row.samples and entry.row.statistic == "worst" and len(numbers) > 1:
        value += f" (worst of {len(numbers)} samples)"
    elif entry.row.samples and entry.row.statistic != "worst":
        value += f" ({entry.row.statistic} of {entry.row.samples})"
    return value


def figures_section(entries, configuration):
    chosen = [entry for entry in entries if entry.configuration is configuration]
    header = ["row", "figure", "limit", *configuration.corners, "unit", "source", "status"]
    lines = [[entry.row.name, entry.row.about or entry.row.figure, entry.row.limit_text() or "none",
              *[figure_cell(entry, corner) for corner in configuration.corners],
              unit_text(entry.row.unit), entry.source, status_text(entry)] for entry in chosen]
    return table(header, lines)


def duty_range(entries):
    slack = {}
    for entry in entries:
        if entry.row.figure in ("flow.setup_slack_ns", "flow.hold_slack_ns"):
            numbers = [number for numbers in entry.values.values() for number in numbers]
            if numbers:
                slack[entry.row.quantity] = min(numbers)
    if len(slack) < 2:
        return None
    # The Gray register captures on the falling edge what q launched after the
    # rising edge, so the high phase carries the setup margin and the low phase
    # the hold margin. The worst slack may come from a whole-cycle path, which
    # makes the range narrower than the half-cycle path alone allows.
    period = 2.5
    low = max(0.0, 0.5 - slack["setup_slack_ns"] / period)
    high = min(1.0, 0.5 + slack["hold_slack_ns"] / period)
    return low, high, slack["setup_slack_ns"], slack["hold_slack_ns"]


def q_delays(folder, entries, configuration):
    figures = bench_figures(folder, entries, configuration, "ramp", ["q_delay_min_ns", "q_delay_max_ns"])
    earliest = min(figures.values(), key=lambda one: one["q_delay_min_ns"])
    latest = max(figures.values(), key=lambda one: one["q_delay_max_ns"])
    corner_early = next(corner for corner, one in figures.items() if one is earliest)
    corner_late = next(corner for corner, one in figures.items() if one is latest)
    return earliest["q_delay_min_ns"], corner_early, latest["q_delay_max_ns"], corner_late


def document(folder, run, entries, verdicts, pending, plots):
    calgray = next((entry.configuration for entry in entries if entry.configuration.name == "calgray"), None)
    if calgray is None:
        raise DatasheetError("no configuration named calgray")
    references = bench_figures(folder, entries, calgray, "ladder", ["vrefp_v", "vrefn_v", "reference_current_ma",
                                                           "reference_resistance_ohm"])
    earliest, early_corner, latest, late_corner = q_delays(folder, entries, calgray)
    duty = duty_range(entries)
    period = 2.5
    lines = [f"Generated by benches/datasheet.py from {folder}, {run}. Edit the generator, not this file.", ""]

    lines += ["# Calgray datasheet", "",
              "Calgray is a 5-bit, 400 MS/s flash ADC on SKY130. Thirty-one comparator slices compare a "
              "single-ended input with the taps of a resistor ladder between vrefp and vrefn. A comparator that "
              "stays undecided reads as a one, and three-input NAND gates select exactly one line of a precharged "
              "Gray ROM, so a late decision costs at most 1 LSB. TSPC flip-flops register the Gray code q4..q0, "
              "and the logic stage gray_to_binary registers it again and converts it to the binary code "
              "code4..code0.", ""]

    # PINS
    lines += ["## Pins", "", table(["pin", "direction", "levels", "timing"], [
        ["vin", "input", "1.0 to 1.6 V, through 50 Ω", "sampled at the falling edge of clk"],
        ["vrefp", "input", "reference top, see Operating conditions", "static"],
        ["vrefn", "input", "reference bottom, see Operating conditions", "static"],
        ["clk", "input", "0 to vdd", "400 MHz, samples at its falling edge"],
        ["pd", "input", "0 to vdd, high for power-down", "asynchronous"],
        ["q4..q0", "output", "0 to vdd, Gray code", f"change {earliest:.3f} to {latest:.3f} ns after the next rising edge of clk"],
        ["vdd", "supply", "1.71 to 1.89 V", ""],
        ["vss", "ground", "0 V", ""],
        ["rst_n", "input (gray_to_binary)", "0 to vdd, low for reset", "asynchronous, clears both registers"],
        ["code4..code0", "output (gray_to_binary)", "0 to vdd, binary code", "registered at the falling edge of clk"],
    ]), "", "gray_to_binary takes q4..q0, clk and pd from the converter and shares its supply.", ""]

    # OPERATING CONDITIONS
    corners = calgray.corners
    lines += ["## Operating conditions", "", table(["condition", "range"], [
        ["supply vdd", "1.71 to 1.89 V"],
        ["temperature", "−20 to 85 °C"],
        ["input vin", "1.0 to 1.6 V, from a 50 Ω source"],
        ["sampling rate", "400 MS/s"],
    ]), "",
        "The references come from the testbench through 2 Ω sources at 1.6 V and 1.0 V. The ladder and the bias "
        "draw their current through those sources, so the pins sit inside the source levels, and full scale is set "
        "at the pins. The ladder bench gives the pins below with vin at mid-scale and the latches in reset.", "",
        table(["figure", *references], [
            ["vrefp at the pin", *[f"{references[c]['vrefp_v']:.4f} V" for c in references]],
            ["vrefn at the pin", *[f"{references[c]['vrefn_v']:.4f} V" for c in references]],
            ["reference current", *[f"{references[c]['reference_current_ma']:.2f} mA" for c in references]],
            ["reference input resistance", *[f"{references[c]['reference_resistance_ohm']:.2f} Ω" for c in references]],
        ]), ""]

    # TIMING
    if duty and duty[0] > duty[1]:
        duty_text = f"none: setup slack {duty[2]:.3f} ns and hold slack {duty[3]:.3f} ns leave no duty cycle"
    elif duty:
        duty_text = (f"{duty[0] * 100:.0f} to {duty[1] * 100:.0f} % (setup slack {duty[2]:.3f} ns, "
                     f"hold slack {duty[3]:.3f} ns from the flow)")
    else:
        duty_text = "not available: the flow bench has given no setup and hold slack in this run"
    lines += ["## Timing", "",
              "The converter samples vin at the falling edge of clk. The latches reset while clk is high and "
              "decide while it is low, and q4..q0 change shortly after the next rising edge. The Gray register of "
              "gray_to_binary captures q4..q0 at the falling edge one cycle after the sampling edge, and the binary "
              "register captures the converted code one cycle later.", "",
              table(["figure", "value"], [
                  ["sampling edge", "falling edge of clk"],
                  ["q4..q0 change after the next rising edge of clk",
                   f"{earliest:.3f} ns ({early_corner}) to {latest:.3f} ns ({late_corner})"],
                  ["q4..q0 latency from the sampling edge, 50 % duty cycle",
                   f"{period / 2 + earliest:.3f} to {period / 2 + latest:.3f} ns"],
                  ["code4..code0 latency", "valid after the falling edge of clk two cycles after the sampling edge"],
                  ["clk duty-cycle range allowed by the logic's setup and hold", duty_text],
              ]), "",
              "The converter's own timing window allows a duty cycle of 45 to 55 % at 400 MS/s "
              "(Calgray, Timing window). The q4..q0 figures are the ramp bench's earliest and latest change over "
              "the corners of this run. The flow times the Gray inputs with its own fixed input delays, so the "
              "duty-cycle range holds while q4..q0 stay inside them.", ""]

    # POWER-DOWN
    lines += ["## Power-down", "",
              "With pd high the bias is off, clk_buf is held low and clk_late high, and q4..q0 are held high "
              "(Gray 11111, code 21). The clock driver gates clk with pd, so a running clk draws no switching "
              "current. The ladder stays across the reference pins and draws its current from them. gray_to_binary "
              "stops its clock and holds both registers at 0.", "",
              "- After pd rises, the supply current falls to its floor once the bias has discharged, in about 30 ns.",
              "- After pd falls, the outputs are wrong until the bias has recovered. They are not valid during "
              "power-down or for 40 cycles after it.", ""]
    chosen = [entry for entry in entries if entry.row.figure in ("powerdown.pd_supply_ua", "powerdown.wake_cycles")
              and entry.configuration is calgray]
    if chosen:
        lines += [table(["figure", "limit", *corners], [
            [entry.row.about, entry.row.limit_text(), *[figure_cell(entry, c) for c in corners]]
            for entry in chosen]), ""]

    # FIGURES
    lines += ["## Figures", "",
              "Every row of the sign-off configurations, with the worst value at each corner. The source says what "
              "was simulated: the error model, the schematic, or the extracted layout of the comparator row. Rows "
              "marked open stand in signoff/pending, and stretch rows gate nothing.", ""]
    for configuration in dict.fromkeys(entry.configuration for entry in entries):
        verdict = verdicts.get(configuration.name)
        lines += [f"### {configuration.name}", ""]
        if verdict:
            lines += [f"signoff verdict of this configuration: SIGNOFF {verdict}.", ""]
        else:
            lines += ["No report.json was read, so this table carries no verdict.", ""]
        lines += [figures_section(entries, configuration), ""]

    # CURVES
    if plots:
        lines += ["## Curves", ""]
        for title, name, caption in plots:
            lines += [f"![{title}]({name})", "", caption, ""]

    # RUNS NOT MADE
    lines += runs_section(entries, verdicts)

    # OPEN ITEMS
    lines += ["## Open items", "", "Every row of signoff/pending, with its reason.", "",
              table(["item", "reason"], [[f"`{key}`", reason] for key, reason in pending]), ""]
    return "\n".join(lines)


def runs_section(entries, verdicts):
    corners = list(dict.fromkeys(corner for entry in entries for corner in entry.configuration.corners))
    benches = {}
    for entry in entries:
        made = benches.setdefault(entry.row.bench, {"corners": set(), "reasons": [], "samples": 0, "wanted": set()})
        made["corners"] |= set(entry.values)
        made["wanted"] |= set(entry.corners)
        made["samples"] = max(made["samples"], entry.row.samples)
        fewer = set(entry.corners) < set(entry.configuration.corners)
        if fewer and entry.row.reason and entry.row.reason not in made["reasons"]:
            made["reasons"].append(entry.row.reason)
    lines = ["## Runs not made", "",
             "The table shows, for each bench, the corners at which it gave its rows a value. A blank cell is a "
             "corner that no row of the bench asks for, with the rows' reason where they give one.", ""]
    rows = []
    for bench, made in benches.items():
        cells = ["run" if corner in made["corners"] else "**not run**" if corner in made["wanted"] else ""
                 for corner in corners]
        samples = f"{made['samples']} mismatch samples" if made["samples"] else ""
        rows.append([bench, *cells, samples, "; ".join(made["reasons"])])
    lines += [table(["bench", *corners, "mismatch", "reason for fewer corners"], rows), ""]

    missing = [entry for entry in entries if any(corner not in entry.values for corner in entry.corners)]
    if missing:
        lines += ["These rows have no value at some of their corners, and stand in signoff/pending:", "",
                  table(["configuration", "row", "figure", "not run at", "reason"], [
                      [entry.configuration.name, entry.row.name, entry.row.figure,
                       ", ".join(corner for corner in entry.corners if corner not in entry.values), entry.pending]
                      for entry in missing]), ""]
    unused = [f"{configuration.name}: {bench}" for configuration in dict.fromkeys(entry.configuration for entry in entries)
              for bench in configuration.benches if bench not in {entry.row.bench for entry in entries
                                                                  if entry.configuration is configuration}]
    if unused:
        lines += ["No row uses these benches, so signoff did not run them: " + ", ".join(unused) + ".", ""]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet from a finished sign-off run.")
    parser.add_argument("folder", nargs="?", default="build/signoff", help="run folder of signoff (build/signoff)")
    parser.add_argument("--run", required=True, help='the run it came from, e.g. "CI run of commit abc1234"')
    parser.add_argument("--root", default=str(ROOT), help="project root with signoff/ and the benches")
    parser.add_argument("--pending", help="open items (default: signoff/pending of the root)")
    parser.add_argument("--output", default="doc/datasheet.md", help="datasheet, relative to the root")
    parser.add_argument("--no-plots", action="store_true", help="leave out the curves")
    parser.add_argument("--without-report", action="store_true",
                        help="for signoff sim folders, which have no report.json; the datasheet then says so")
    options = parser.parse_args(argv)

    root = pathlib.Path(options.root)
    folder = pathlib.Path(options.folder)
    output = root / options.output
    try:
        if not folder.is_dir():
            raise DatasheetError(f"{folder}: no such run folder")
        pending = read_pending(pathlib.Path(options.pending) if options.pending else root / "signoff" / "pending")
        entries, verdicts = collect(folder, root, pending, not options.without_report)
        plots = []
        if not options.no_plots:
            import plot_datasheet
            try:
                plots = plot_datasheet.draw(folder, output.parent, options.run)
            except (plot_datasheet.PlotError, ValueError) as error:
                raise DatasheetError(f"curves: {error}") from None
        text = document(folder, options.run, entries, verdicts, pending, plots)
    except DatasheetError as error:
        raise SystemExit(f"datasheet: {error}") from None
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    print(f"datasheet: wrote {output}")


if __name__ == "__main__":
    main()
