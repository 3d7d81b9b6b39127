import argparse
import csv
import fnmatch
import inspect
import json
import math
import os
import re
import shlex
import statistics
import subprocess
import sys
import textwrap
import tomllib
from functools import cached_property
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import records_figures as figures  # noqa: E402

HEADER = ["row", "where", "value", "unit", "netlist"]
TOKEN = re.compile(r"\{\{(.*?)\}\}", re.DOTALL)
CONDITION = re.compile(r"\{\{if\s+(.*?)\}\}\n?(.*?)(?:\{\{else\}\}\n?(.*?))?\{\{end\}\}\n?", re.DOTALL)
BLOCK = re.compile(r"\x00(\d+)\x00")
NOT_MEASURED = "not measured"
WIDTH = 92
PASSIVES = {"wcs": "high (wcs)", "bcs": "low (bcs)", "typical": "typical"}
STATUSES = {"trimmed": ("trimmed",), "refused": ("refused",), "failed": ("failed", "missing"),
            "all": ("trimmed", "refused", "failed", "missing")}


class FillError(Exception):
    pass


class Block(str):  # stands on its own lines, never wrapped
    pass


# VALUES
def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise FillError(f"no values file at {path}")
    rows = {}
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != HEADER:
            raise FillError(f"{path}: first line is {header}, not {','.join(HEADER)}")
        for record in reader:
            line = reader.line_num
            if len(record) != len(HEADER):
                raise FillError(f"{path}, line {line}: {len(record)} fields, not {len(HEADER)}")
            row, where, text, unit, _ = (field.strip() for field in record)
            if not row or not where:
                raise FillError(f"{path}, line {line}: no row or no place")
            try:
                value = float(text)
            except ValueError:
                raise FillError(f"{path}, line {line}: value '{text}' is not a number") from None
            if not math.isfinite(value):
                raise FillError(f"{path}, line {line}: value '{text}' is not finite")
            entry = rows.setdefault(row, {"unit": unit, "places": {}})
            if unit != entry["unit"]:
                raise FillError(f"{path}, line {line}: row {row} in '{unit}' and in '{entry['unit']}'")
            if where in entry["places"]:
                raise FillError(f"{path}, line {line}: row {row} at '{where}' twice")
            entry["places"][where] = value
    return rows


def read_config(path, root="."):
    path = Path(path)
    if not path.is_file():
        raise FillError(f"no configuration at {path}")
    try:
        config = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise FillError(f"{path}: {error}") from None
    specs = {}
    for spec in config.get("spec", []):
        if "name" not in spec:
            raise FillError(f"{path}: a [[spec]] row has no name")
        specs[spec["name"]] = spec

    # Included paths are relative to the project's root, as signoff reads them.
    if config.get("include"):
        for spec in read_config(Path(root) / config["include"], root)["specs"].values():
            specs.setdefault(spec["name"], spec)
    # A [[cell]] entry overrides the [library] defaults of its cell, as signoff reads them.
    library = config.get("library", {})
    cells = {name: {"name": name, "layout": library.get("layout", "")} for name in library.get("cells", [])}
    for cell in config.get("cell", []):
        cells.setdefault(cell["name"], {"name": cell["name"], "layout": library.get("layout", "")}).update(cell)
    return {"name": config.get("name", path.stem), "specs": specs,
            "corners": config.get("corner", []), "cells": list(cells.values())}


def read_pending(path):
    path = Path(path)
    if not path.is_file():
        raise FillError(f"no pending list at {path}")
    pending = {}
    for line in path.read_text().splitlines():
        line = line.strip()
        if line and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            pending[key] = reason.strip()
    return pending


# FIGURES AND TEXT
def number(value):
    if value == 0:
        return "0"
    magnitude = abs(value)
    if magnitude >= 1e6 or magnitude < 1e-3:
        mantissa, exponent = f"{value:.2e}".split("e")
        return f"{mantissa.rstrip('0').rstrip('.')}e{int(exponent)}"
    if value == round(value) and magnitude < 1e4:
        return str(int(round(value)))
    decimals = max(0, 2 - math.floor(math.log10(magnitude)))
    return f"{value:.{decimals}f}"


def corner_of(where):
    return re.split(r"[ ,]", where, maxsplit=1)[0]


def limit_text(spec):
    unit = spec.get("unit", "")
    low, high = spec.get("min"), spec.get("max")
    suffix = f" {unit}" if unit else ""
    if low is not None and high is not None:
        return f"{low:g} to {high:g}{suffix}"
    if low is not None:
        return f"at least {low:g}{suffix}"
    if high is not None:
        return f"at most {high:g}{suffix}"
    return "reported"


def spoken_list(names):
    names = list(names)
    if len(names) < 2:
        return names[0] if names else "none"
    return f"{', '.join(names[:-1])} and {names[-1]}"


def table(header, lines):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *lines)]
    rule = " ".join("=" * width for width in widths)
    text = [rule, " ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    text += [" ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines]
    return Block("\n".join(text + [rule]))


# A paragraph of prose with a line longer than the width is filled again. Paragraphs with
# literal lines, rules, lists, comments or blocks are kept as they are.
def wrapped(text, width):
    paragraphs = text.split("\n\n")
    for index, paragraph in enumerate(paragraphs):
        lines = paragraph.split("\n")
        if any(len(line) > width for line in lines) and \
                not any(line.startswith((" ", "=", "-", "~", "..", "\x00")) for line in lines):
            paragraphs[index] = textwrap.fill(" ".join(line.rstrip() for line in lines), width, break_on_hyphens=False,
                                              break_long_words=False)
    return "\n\n".join(paragraphs)


def arguments(words):
    keyed = dict(word.split("=", 1) for word in words if "=" in word)
    return [word for word in words if "=" not in word], keyed


# RUNS
class Run:
    def __init__(self, name, values=None, config=None, commit=None, root="."):
        self.name, self.values_path, self.config_path, self.commit, self.root = name, values, config, commit, root

    def need(self, what):
        value = {"values": self.values_path, "config": self.config_path, "commit": self.commit}[what]
        if not value:
            raise FillError(f"no {what} given for run '{self.name}'" if self.name else f"no {what} given")
        return value

    @cached_property
    def values(self):
        return read_values(self.need("values"))

    @cached_property
    def config(self):
        return read_config(self.need("config"), self.root)

    @property
    def folder(self):
        return Path(self.need("values")).parent.parent

    @cached_property
    def report(self):
        path = self.folder / "report.json"
        if not path.is_file():
            raise FillError(f"no report at {path}")
        try:
            return json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise FillError(f"{path}: {error}") from None

    def spec(self, row):
        if row not in self.config["specs"]:
            raise FillError(f"the template names row {row}, which the configuration does not hold")
        return self.config["specs"][row]


# Each step of make records leaves NAME.command, NAME.status and NAME.log in its folder.
class Step:
    def __init__(self, folder, name):
        def read(suffix):
            path = Path(folder) / f"{name}.{suffix}"
            return path.read_text() if path.is_file() else None

        command, status = read("command"), read("status")
        self.name, self.log = name, read("log") or ""
        self.command = command.strip() if command else None
        self.status = int(status) if status and re.fullmatch(r"\s*-?\d+\s*", status) else None
        self.ran = self.command is not None and self.status is not None
        self.passed = self.ran and self.status == 0

    def why(self):
        if not self.ran:
            return f"step {self.name} was not run"
        lines = [line.strip() for line in self.log.splitlines() if line.strip()]
        flagged = [line for line in lines if re.search(r"error|fail|no such|not found", line, re.IGNORECASE)]
        return f"``{self.command}`` exited with {self.status}: {(flagged or lines or ['no output'])[-1]}"

    def verdict(self):
        match = re.search(r"^SIGNOFF \w+.*$", self.log, re.MULTILINE)
        return match.group(0) if match else "no verdict line"


# DOCUMENT
class Document:
    def __init__(self, runs, pending=None, steps=None, files=None):
        self.runs, self.pending, self.steps_folder, self.files = runs, pending or {}, steps, files or {}
        self.awaited, self.cache = {}, {}

    def run(self, name=""):
        if name not in self.runs:
            raise FillError(f"the template names run '{name}', which was not given")
        return self.runs[name]

    def row(self, reference):
        name, _, row = reference.rpartition(":")
        return self.run(name), row

    def step(self, name):
        if not self.steps_folder:
            raise FillError(f"the template reads step {name}, but no steps folder was given")
        return Step(self.steps_folder, name)

    def file(self, name):
        if name not in self.files:
            raise FillError(f"the template reads file {name}, which was not given")
        return self.files[name]

    def cached(self, key, make):
        if key not in self.cache:
            self.cache[key] = make()
        return self.cache[key]

    def pending_reason(self, run, row):
        for key, reason in self.pending.items():
            parts = key.split(":")
            if len(parts) == 3 and parts[1] == "spec" and fnmatch.fnmatchcase(run.config["name"], parts[0]) \
                    and fnmatch.fnmatchcase(row, parts[2]):
                return reason
        return None

    def places(self, reference):
        run, row = self.row(reference)
        spec = run.spec(row)
        if row not in run.values:
            raise FillError(f"row {row} has no figure in {run.values_path} and is not pending")
        if run.values[row]["unit"] != spec.get("unit", ""):
            raise FillError(f"row {row} is in '{run.values[row]['unit']}' in the values file "
                            f"and in '{spec.get('unit', '')}' in the configuration")
        return run.values[row]["places"]

    def render(self, template, width=0):
        blocks = []

        def condition(match):
            kind, *names = shlex.split(match.group(1))
            if kind not in ("ran", "passed") or not names:
                raise FillError(f"unknown condition '{match.group(1)}'")
            holds = all(getattr(self.step(name), kind) for name in names)
            return match.group(2) if holds else match.group(3) or ""

        def replace(match, late=False):
            if "{" in match.group(1) or "}" in match.group(1):
                raise FillError("the template holds a malformed placeholder")
            try:
                words = shlex.split(match.group(1))
            except ValueError as error:
                raise FillError(f"unreadable placeholder '{match.group(0)}': {error}") from None
            if not words or words[0] not in FIELDS:
                raise FillError(f"unknown placeholder '{match.group(0)}'")
            if (words[0] in LATE) != late:
                return match.group(0)
            try:
                inspect.signature(FIELDS[words[0]]).bind(self, *words)
            except TypeError:
                raise FillError(f"wrong number of words in '{match.group(0)}'") from None
            result = FIELDS[words[0]](self, *words)
            if isinstance(result, Block):
                blocks.append(result)
                return f"\x00{len(blocks) - 1}\x00"
            return str(result)

        # Rows first, so that the list of rows not measured is complete when it is written.
        text = TOKEN.sub(replace, CONDITION.sub(condition, template))
        text = TOKEN.sub(lambda match: replace(match, late=True), text)
        if "{{" in text or "}}" in text:
            raise FillError("the template holds a malformed placeholder")
        if width:
            text = wrapped(text, width)
        text = BLOCK.sub(lambda match: blocks[int(match.group(1))], text)
        return re.sub(r"\n{3,}", "\n\n", text).rstrip() + "\n"


# ROW FIELDS
def row_field(doc, kind, *args):
    if len(args) == 3 and args[1] == "over" and kind in ("min", "typ", "max", "where_min", "where_max"):
        first, second = doc.places(args[0]), doc.places(args[2])
        if set(first) != set(second) or 0 in second.values():
            raise FillError(f"rows {args[0]} and {args[2]} differ in their places, or {args[2]} is zero")
        return pick(kind, {where: (first[where] / second[where] - 1) * 100 for where in first}, args[0])
    if len(args) != 1:
        raise FillError(f"'{kind}' takes one row, or ROW over ROW")

    # A pending row may not be written yet, in a bench that does not exist yet. Its figures
    # read "not measured", and its limit and unit are written out in the template.
    run, row = doc.row(args[0])
    spec = run.config["specs"].get(row)
    reason = doc.pending_reason(run, row) if row not in run.values else None
    if spec is None and reason is None:
        run.spec(row)
    if kind in ("limit", "unit"):
        if spec is None:
            raise FillError(f"the template asks for the {kind} of row {row}, which the configuration does not hold")
        return limit_text(spec) if kind == "limit" else spec.get("unit", "")
    if reason is not None:
        doc.awaited.setdefault(reason, set()).add(row)
        return NOT_MEASURED
    return pick(kind, doc.places(args[0]), row)


def pick(kind, places, row):
    if kind in ("min", "max"):
        return number((min if kind == "min" else max)(places.values()))
    if kind in ("where_min", "where_max"):
        return (min if kind == "where_min" else max)(places, key=places.get)
    typical = [value for where, value in places.items() if corner_of(where) == "tt"]
    if not typical:
        raise FillError(f"row {row} has no figure at tt")
    return number(statistics.fmean(typical))


def not_measured(doc, _):
    if not doc.awaited:
        return "Every row of this sheet was measured in the run."
    groups = [", ".join(f"`{row}`" for row in sorted(rows)) + f" ({reason})"
              for reason, rows in sorted(doc.awaited.items())]
    return "Not measured in the run, as the pending list gives it: " + "; ".join(groups) + "."


def netlists(doc, _, run=""):
    folder = doc.run(run).folder.resolve() / "netlists"
    if not folder.is_dir():
        raise FillError(f"no netlists folder beside the values file ({folder})")
    names = [netlist.name[: -len(".spice")] for netlist in sorted(folder.glob("*.spice"))]
    if not names:
        raise FillError(f"no netlists in {folder}")
    schematic = [name[: -len(".schematic")] for name in names if name.endswith(".schematic")]
    extracted = [name for name in names if not name.endswith(".schematic")]
    return f"{spoken_list(extracted)} extracted from layout, and {spoken_list(schematic)} from schematic"


# CORNERS AND CROSSINGS
def corners(doc, _, *words):
    runs, about = arguments(words)
    column = about.pop("column", "")
    lines = [[corner["name"], corner["process"], PASSIVES[corner.get("res", "typical")], f"{corner['vdd']:g} V",
              f"{corner['temp']:g} C", about.get(corner["name"], "")] for corner in doc.run(*runs).config["corners"]]
    return table(["Corner", "Process", "Passives", "avdd", "Temperature", column], lines)


def worst(spec, entries):
    if "min" in spec and "max" not in spec:
        return min(entries)
    if "max" in spec and "min" not in spec:
        return max(entries)
    if "min" not in spec:
        raise FillError(f"row {spec['name']} has no limit to judge")
    middle = (spec["min"] + spec["max"]) / 2
    return max(entries, key=lambda entry: abs(entry[0] - middle))


def outside(spec, value):
    return ("min" in spec and value < spec["min"]) or ("max" in spec and value > spec["max"])


# Each cell holds the worst figure of its row at its corner, and every miss is listed.
def crossing(doc, run):
    def make():
        names = [corner["name"] for corner in run.config["corners"]]
        lines, misses = [], []
        for spec in run.config["specs"].values():
            places = run.values.get(spec["name"], {"places": {}})["places"]
            line = [spec["name"], limit_text(spec)]
            for name in names:
                entries = [(value, where) for where, value in places.items() if corner_of(where) == name]
                if not entries:
                    line.append("no value")
                    misses.append(f"{spec['name']} at {name}: no value")
                    continue
                value, where = worst(spec, entries)
                line.append(f"{value:.4g}" + (" (miss)" if outside(spec, value) else ""))
                if outside(spec, value):
                    misses.append(f"{spec['name']} at {where}: {value:.4g} {spec.get('unit', '')}".rstrip())
            lines.append(line)
        return table(["Row", "Limit"] + names, lines), misses
    return doc.cached(("crossing", run.name), make)


def worst_table(doc, _, run=""):
    return crossing(doc, doc.run(run))[0]


def misses(doc, _, *words):
    runs, texts = arguments(words)
    found = crossing(doc, doc.run(*runs))[1]
    if not found:
        return texts.get("met", "")
    return Block("\n".join([texts.get("lead", ""), ""] + [f"- {miss}" for miss in found]))


def verdict(doc, _, run=""):
    report = doc.run(run).report
    if not report.get("verdict"):
        raise FillError(f"the report of run '{run}' holds no verdict")
    return report["verdict"]


def drawn(doc, _, run=""):
    return spoken_list(cell["name"] for cell in doc.run(run).config["cells"] if cell.get("layout"))


# TRIM SAMPLES
def samples(doc, reference):
    def make():
        run, row = doc.row(reference)
        spec = run.spec(row)
        if "samples" not in spec:
            raise FillError(f"row {row} has no mismatch samples")
        names = spec.get("corners") or [corner["name"] for corner in run.config["corners"]]
        return [(name, sample) for name in names
                for sample in figures.trim_samples(run.folder, name, spec["samples"])]
    return doc.cached(("samples", reference), make)


def of_status(doc, reference, status):
    if status not in STATUSES:
        raise FillError(f"unknown sample outcome '{status}'")
    return [(name, sample) for name, sample in samples(doc, reference) if sample["status"] in STATUSES[status]]


def trim_table(doc, _, reference):
    lines = []
    for name in dict.fromkeys(name for name, _ in samples(doc, reference)):
        own = [sample for corner, sample in samples(doc, reference) if corner == name]
        good = [sample for sample in own if sample["status"] == "trimmed"]
        line = [name, str(len(good)), str(sum(sample["status"] == "refused" for sample in own)),
                str(sum(sample["status"] in STATUSES["failed"] for sample in own))]
        if len(good) >= 2:
            readings = figures.spread([sample["figures"]["itest_reading_ua"] for sample in good],
                                      figures.TRIM_TARGET_UA)
            currents = figures.spread([sample["figures"]["iref_3v3_ua"] for sample in good],
                                      figures.TRIM_TARGET_UA)
            codes = [int(sample["figures"]["trim_code"]) for sample in good]
            high = max(good, key=lambda sample: sample["figures"]["error_pct"])
            line += [f"{readings['mean']:.3f} / {readings['sigma']:.3f}", f"{min(codes)} to {max(codes)}",
                     f"{currents['mean']:.3f}", f"{currents['sigma']:.3f}", f"{currents['worst']:.3f}",
                     f"{high['figures']['error_pct']:.3f} (sample {high['index']})"]
        else:
            line += [""] * 6
        lines.append(line)
    return table(["Corner", "Trimmed", "Refused", "Other failures", "Reading (uA), mean / sigma", "Codes",
                  "Mean (uA)", "Sigma (uA)", "Worst (uA)", "Worst error (%)"], lines)


def sample_table(doc, _, reference):
    lines = [[name, str(sample["index"]), sample["status"],
              sample["message"] or f"error {sample['figures'].get('error_pct', 0):.3f} %"]
             for name, sample in samples(doc, reference)]
    return table(["Corner", "Sample", "Outcome", "Log"], lines)


def count(doc, _, reference, status, *zero):
    found = len(of_status(doc, reference, status))
    return arguments(zero)[1].get("zero", "0") if found == 0 else str(found)


def sample_list(doc, _, reference, *statuses):
    return Block("\n".join(f"- {name}, sample {sample['index']}: {sample['message']}"
                           for status in statuses for name, sample in of_status(doc, reference, status)))


def tester_accepts(reading_ua):
    result = subprocess.run(["tclsh", "trim/purediff_trim.tcl", f"{reading_ua:.4f}uA"], capture_output=True, text=True)
    return result.returncode == 0


def accepted_range(doc):
    def make():
        try:
            return figures.accepted_range(tester_accepts)
        except figures.RecordError as error:
            raise FillError(f"the range of the trim procedure cannot be found: {error}") from None
    return doc.cached("accepted", make)


def accepted(doc, _, end):
    if end not in ("low", "high"):
        raise FillError(f"'accepted' takes low or high, not {end}")
    return f"{accepted_range(doc)[end == 'high']:.3f}"


def reading(doc, _, reference, end, *margin):
    if end not in ("lowest", "highest") or margin not in ((), ("margin",)):
        raise FillError(f"'reading' takes lowest or highest, then margin or nothing, not {end} {' '.join(margin)}")
    found = [(sample["figures"]["itest_reading_ua"], name, sample["index"])
             for name, sample in of_status(doc, reference, "trimmed")]
    if not found:
        raise FillError(f"no sample of {reference} trimmed")
    value, name, index = min(found) if end == "lowest" else max(found)
    if not margin:
        return f"{value:.3f} uA at {name} sample {index}"
    low, high = accepted_range(doc)
    return f"{((value / low - 1) if end == 'lowest' else (1 - value / high)) * 100:.1f}"


def mismatch_samples(doc, _, reference):
    run, row = doc.row(reference)
    if "samples" not in run.spec(row):
        raise FillError(f"row {row} has no mismatch samples")
    return str(run.spec(row)["samples"])


def values_count(doc, _, reference):
    run, row = doc.row(reference)
    return str(len(run.values.get(row, {"places": {}})["places"]))


def report_item(doc, _, reference, key):
    run, row = doc.row(reference)
    for item in run.report.get("checks", {}).get("spec", {}).get("items", []):
        if item.get("name") == row:
            return item.get(key, f"no {key}")
    raise FillError(f"the report of run '{run.name}' has no item {row}")


def named(doc, field, reference):
    text = report_item(doc, field, reference, "text")
    return str(sum(f"{name} sample {sample['index']}" in text for name, sample in of_status(doc, reference, "refused")))


# MODEL RECORDS
def card(doc, _, name):
    path = Path(doc.file(name))
    if not path.is_file():
        raise FillError(f"no model card at {path}")
    parameters = re.findall(r"^\+\s*(\w+)\s*=\s*(\S+)", path.read_text(), re.MULTILINE)
    if not parameters:
        raise FillError(f"{path} holds no parameter")
    return table(["Parameter", "Value"], [list(parameter) for parameter in parameters])


# A column, written as STEP+STEP:LABEL=FILE, is read when each of its steps passed.
def columns(doc, words, read):
    found = {}
    for word in words:
        steps, _, rest = word.partition(":")
        label, _, name = rest.partition("=")
        if all(doc.step(step).passed for step in steps.split("+")):
            try:
                found[label] = read(doc.file(name))
            except figures.RecordError as error:
                raise FillError(str(error)) from None
    return found


def transfer_table(doc, _, *words):
    fits = columns(doc, words, figures.transfer_fit)
    if not fits:
        return Block("")

    def row(label, show):
        return [label] + [show(fit) for fit in fits.values()]

    return table(["Figure"] + list(fits), [
        row("Fitted gain", lambda fit: f"{fit['slope']:.5f}"),
        row("Fitted offset (mV)", lambda fit: f"{fit['offset'] * 1e3 + 0.0:.5f}"),
        row("Largest residual (mV)", lambda fit: f"{fit['largest'] * 1e3:+.5f} at vid {fit['largest_at']:+.2f} V"),
        row("Largest residual (% of 2 V full scale)", lambda fit: f"{abs(fit['largest']) / 2.0 * 100:.2e}"),
        row("Residual at vid -0.5, 0, +0.5 V (mV)",
            lambda fit: ", ".join(f"{fit['residuals'][index] * 1e3:+.5f}" for index in (0, 50, 100))),
    ])


def spectra_table(doc, _, *words):
    spots = columns(doc, words, figures.spot_values)
    if not spots:
        return Block("")
    names = list(spots)
    header = ["Frequency (Hz)"] + [f"{name} (nV/rtHz)" for name in names]
    if len(names) == 2:
        header.append(f"{names[1]} / {names[0].lower()}")
    lines = []
    for index, frequency in enumerate(figures.SPOT_FREQUENCIES):
        line = [f"{frequency:g}"] + [f"{spots[name][index]:.3g}" for name in names]
        if len(names) == 2:
            line.append(f"{spots[names[1]][index] / spots[names[0]][index]:.2f}")
        lines.append(line)
    return table(header, lines)


def gap(doc, _, first, second, *words):
    flags, band = arguments(words)
    try:
        ratio, frequency = figures.widest_gap(figures.read_wrdata(doc.file(first)), figures.read_wrdata(doc.file(second)),
                                              float(band.get("from", 0)), float(band.get("to", math.inf)))
    except (figures.RecordError, ValueError) as error:
        raise FillError(f"the spectra {first} and {second} cannot be compared: {error}") from None
    if "size" in flags:
        return f"{abs(ratio) * 100:.1f}"
    return f"{ratio * 100:+.1f}% at {frequency:.3g} Hz"


# PRINTED FIGURES AND TABLES OF A RECORD
# A figures file holds "name = number" lines, and a table file is a CSV of numbers under a
# header line, with the template giving the column titles.
def printed(doc, name):
    def make():
        path = Path(doc.file(name))
        if not path.is_file():
            raise FillError(f"no figures file at {path}")
        found = figures.read_figures(path.read_text())
        if not found:
            raise FillError(f"{path} holds no figure")
        return found
    return doc.cached(("printed", name), make)


def figure(doc, _, name, key):
    found = printed(doc, name)
    if key not in found:
        raise FillError(f"{doc.file(name)} holds no figure {key}")
    return number(found[key])


def csv_table(doc, _, name, *titles):
    path = Path(doc.file(name))
    if not path.is_file():
        raise FillError(f"no table at {path}")
    with path.open(newline="") as handle:
        rows = [row for row in csv.reader(handle) if row]
    if len(rows) < 2:
        raise FillError(f"{path} holds no line under its header")
    if len(titles) != len(rows[0]):
        raise FillError(f"{path} has {len(rows[0])} columns, and the template names {len(titles)}")
    for line, row in enumerate(rows[1:], 2):
        if len(row) != len(titles):
            raise FillError(f"{path}, line {line}: {len(row)} fields, not {len(titles)}")
        for field in row:
            try:
                if not math.isfinite(float(field)):
                    raise ValueError
            except ValueError:
                raise FillError(f"{path}, line {line}: '{field}' is not a finite number") from None
    return table(list(titles), rows[1:])


# Every field takes the document and the words of its placeholder, its own name first.
FIELDS = {
    **{kind: row_field for kind in ("min", "typ", "max", "unit", "limit", "where_min", "where_max")},
    "not_measured": not_measured,
    "commit": lambda doc, _, run="": doc.run(run).need("commit"),
    "values": lambda doc, _, run="": str(doc.run(run).need("values")),
    "config": lambda doc, _, run="": str(doc.run(run).need("config")),
    "folder": lambda doc, _, run="": str(doc.run(run).folder),
    "path": lambda doc, _, name: doc.file(name),
    "netlists": netlists,
    "drawn": drawn,
    "corners": corners,
    "worst_table": worst_table,
    "misses": misses,
    "verdict": verdict,
    "samples": mismatch_samples,
    "command": lambda doc, _, step: doc.step(step).command or f"(step {step} was not run)",
    "status": lambda doc, _, step: str(doc.step(step).status),
    "signoff_line": lambda doc, _, step: doc.step(step).verdict(),
    "why": lambda doc, _, *steps: next((doc.step(step).why() for step in steps if not doc.step(step).passed),
                                       "every step passed"),
    "trim_table": trim_table,
    "sample_table": sample_table,
    "count": count,
    "sample_list": sample_list,
    "accepted": accepted,
    "reading": reading,
    "values_count": values_count,
    "report": report_item,
    "named": named,
    "card": card,
    "transfer_table": transfer_table,
    "spectra_table": spectra_table,
    "gap": gap,
    "figure": figure,
    "csv_table": csv_table,
}
LATE = {"not_measured"}


# COMMAND
def build(template, runs, command, pending=None, steps=None, files=None):
    template = Path(template)
    if not template.is_file():
        raise FillError(f"no template at {template}")
    commits = list(dict.fromkeys(run.commit for run in runs.values() if run.commit))
    if not commits or not all(commit.strip() for commit in commits):
        raise FillError("no commit named for the run")
    document = Document(runs, read_pending(pending) if pending else {}, steps, files)
    body = document.render(template.read_text(), WIDTH if template.suffix == ".rst" else 0)

    # Each values file is named with its run's commit when the runs differ in commit.
    sources = [f"{run.values_path}" + (f" (run on commit {run.commit})" if len(commits) > 1 else "")
               for run in runs.values() if run.values_path] + ([f"the steps in {steps}"] if steps else [])
    which = f", the figures of the run on commit {commits[0]}" if len(commits) == 1 else ""
    top = (f"Generated by `{command}` (scripts/fill_doc.py) from {spoken_list([template.as_posix()] + sources)}"
           f"{which}. Edit the template, not this file.")
    if template.suffix == ".rst":
        top = textwrap.fill(top.replace("`", "``"), WIDTH, initial_indent=".. ", subsequent_indent="   ",
                            break_on_hyphens=False, break_long_words=False)
    return f"{top}\n\n{body}"


def named_options(items, flag):
    options = {}
    for item in items:
        name, equals, value = item.partition("=")
        name, value = (name, value) if equals and re.fullmatch(r"\w+", name) else ("", item)
        if name in options:
            raise FillError(f"{flag} given twice for run '{name}'")
        options[name] = value
    return options


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fills a document template from the files of sign-off runs.")
    parser.add_argument("template")
    parser.add_argument("output")
    parser.add_argument("--command", required=True, help="the command that makes the document")
    parser.add_argument("--values", action="append", default=[], metavar="[RUN=]VALUES_CSV")
    parser.add_argument("--config", action="append", default=[], metavar="[RUN=]CONFIG")
    parser.add_argument("--commit", action="append", default=[], metavar="[RUN=]COMMIT")
    parser.add_argument("--file", action="append", default=[], metavar="NAME=PATH")
    parser.add_argument("--pending", help="the pending list, for rows not measured yet")
    parser.add_argument("--steps", help="the folder of the steps of make records")
    options = parser.parse_args(argv)
    try:
        values, configs = named_options(options.values, "--values"), named_options(options.config, "--config")
        commits, files = named_options(options.commit, "--commit"), named_options(options.file, "--file")
        if "" in files:
            raise FillError("--file takes NAME=PATH")
        runs = {name: Run(name, values.get(name), configs.get(name), commits.get(name, commits.get("")))
                for name in {**values, **configs, **commits}}
        text = build(options.template, runs, options.command, options.pending, options.steps, files)
    except FillError as error:
        print(f"fill_doc: {error}", file=sys.stderr)
        return 1

    # Written whole or not at all, so a failed fill leaves the last good document.
    scratch = f"{options.output}.new"
    Path(scratch).write_text(text)
    os.replace(scratch, options.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
