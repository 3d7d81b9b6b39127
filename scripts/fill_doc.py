import argparse
import csv
import fnmatch
import json
import math
import os
import re
import shlex
import sys
import textwrap
import tomllib
from functools import cached_property
from pathlib import Path
from statistics import fmean
from types import SimpleNamespace

ROOT = Path(__file__).resolve().parent.parent
HEADER = ["row", "where", "value", "unit", "netlist"]
FIELD = re.compile(r"\{\{(.*?)\}\}", re.DOTALL)
CONDITION = re.compile(r"\{\{if (ran|passed) (.*?)\}\}\n?(.*?)(?:\{\{else\}\}\n?(.*?))?\{\{end\}\}\n?", re.DOTALL)
PASSIVES = {"wcs": "high (wcs)", "bcs": "low (bcs)", "typical": "typical"}


class InputError(Exception):
    pass


# FILES
def read_text(path, what="file"):
    if not Path(path).is_file():
        raise InputError(f"no {what} at {path}")
    return Path(path).read_text()


# ngspice's wrdata, each line the same number of finite numbers, under the header if one is given
def read_columns(path, count=2, header=None, separator=None):
    lines = [(number, line.split(separator)) for number, line in
             enumerate(read_text(path, "data file").splitlines(), 1) if line.strip()]
    if header is not None and (not lines or [field.strip() for field in lines.pop(0)[1]] != header):
        raise InputError(f"{path}: the first line is not '{' '.join(header)}'")
    rows = []
    for number, fields in lines:
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise InputError(f"{path}:{number}: unreadable line") from None
        if len(rows[-1]) != count or not all(map(math.isfinite, rows[-1])):
            raise InputError(f"{path}:{number}: not {count} finite numbers")
    if not rows:
        raise InputError(f"{path}: no data")
    return rows


def read_values(path):
    lines = list(csv.reader(read_text(path, "values file").splitlines()))
    if not lines or lines[0] != HEADER:
        raise InputError(f"{path}: first line is {lines[0] if lines else None}, not {','.join(HEADER)}")
    rows = {}
    for line, record in enumerate(lines[1:], 2):
        try:
            row, where, text, unit, _ = (field.strip() for field in record)
            value = float(text)
        except ValueError:
            raise InputError(f"{path}, line {line}: not five fields, or a value that is not a number") from None
        entry = rows.setdefault(row, {"unit": unit, "places": {}})
        if not row or not where or not math.isfinite(value) or where in entry["places"] or unit != entry["unit"]:
            raise InputError(f"{path}, line {line}: no row or place, a value not finite, a place twice or a unit "
                             f"other than '{entry['unit']}'")
        entry["places"][where] = value
    return rows


# Included paths are relative to the project's root, and a [[cell]] entry overrides the
# [library] defaults of its cell, as signoff reads them.
def read_config(path):
    try:
        config = tomllib.loads(read_text(path, "configuration"))
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path}: {error}") from None
    specs = {spec["name"]: spec for spec in config.get("spec", [])}
    for name, spec in (read_config(ROOT / config["include"])["specs"] if "include" in config else {}).items():
        specs.setdefault(name, spec)
    library = config.get("library", {})
    layouts = {name: library.get("layout") for name in library.get("cells", [])}
    for cell in config.get("cell", []):
        layouts[cell["name"]] = cell.get("layout", layouts.get(cell["name"], library.get("layout")))
    return {"name": config.get("name", Path(path).stem), "specs": specs, "corners": config.get("corner", []),
            "drawn": [name for name, layout in layouts.items() if layout]}


# TEXT
def number(value):
    magnitude = abs(value)
    if magnitude >= 1e6 or 0 < magnitude < 1e-3:
        mantissa, exponent = f"{value:.2e}".split("e")
        return f"{mantissa.rstrip('0').rstrip('.')}e{int(exponent)}"
    if value == round(value) and magnitude < 1e4:
        return str(int(round(value)))
    return f"{value:.{max(0, 2 - math.floor(math.log10(magnitude)))}f}"


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}{unit}"
    if "min" in spec or "max" in spec:
        return f"at least {spec['min']:g}{unit}" if "min" in spec else f"at most {spec['max']:g}{unit}"
    return "reported"


def spoken(names):
    names = list(names)
    return f"{', '.join(names[:-1])} and {names[-1]}" if len(names) > 1 else (names or ["none"])[0]


def rst_table(header, lines):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *lines)]
    rule = " ".join("=" * width for width in widths)
    text = [" ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip() for line in [header] + lines]
    return "\n".join([rule, text[0], rule] + text[1:] + [rule])


def keyed(words):
    return [word for word in words if "=" not in word], dict(word.split("=", 1) for word in words if "=" in word)


def corner_of(where):
    return re.split(r"[ ,]", where, maxsplit=1)[0]


# A run of signoff, whose files are read when the template first asks for them
class Run:
    def __init__(self, name, values=None, config=None, commit=None):
        self.name, self.given = name, {"values": values, "config": config, "commit": commit}

    def need(self, what):
        if not self.given[what]:
            raise InputError(f"no {what} given for run '{self.name}'")
        return self.given[what]

    values = cached_property(lambda self: read_values(self.need("values")))
    config = cached_property(lambda self: read_config(self.need("config")))
    folder = property(lambda self: Path(self.need("values")).parent.parent)
    report = cached_property(lambda self: json.loads(read_text(self.folder / "report.json", "report")))


# Every public method is a field of the templates, called with the words that follow its
# name, so {{drawn chop}} calls drawn("chop"). The row fields min, typ, max, unit and limit go to _row_field.
class Document:
    def __init__(self, runs, pending=None, steps=None):
        self.runs, self.steps, self.awaited = runs, steps, {}
        lines = [line.strip() for line in read_text(pending, "pending list").splitlines()] if pending else []
        self.pending = [(line.split(None, 1) + [""])[:2] for line in lines if line and not line.startswith("#")]

    def _row(self, reference):
        name, _, row = reference.rpartition(":")
        return self.runs[name], row

    # Each step of make records leaves STEP.command, STEP.status and STEP.log in its folder.
    def _step(self, name):
        paths = {suffix: self._path(f"{name}.{suffix}") for suffix in ("command", "status", "log")}
        found = {suffix: path.read_text().strip() if path.is_file() else None for suffix, path in paths.items()}
        if found["status"] is not None and not re.fullmatch(r"-?\d+", found["status"]):
            raise InputError(f"{paths['status']} holds '{found['status']}', not an exit status")
        status = None if found["status"] is None else int(found["status"])
        return SimpleNamespace(name=name, command=found["command"], status=status, log=found["log"] or "",
                               ran=found["command"] is not None and status is not None, passed=status == 0)

    def _path(self, name):
        if not self.steps:
            raise InputError(f"the template reads {name}, but no steps folder was given")
        return Path(self.steps, name)

    def _places(self, reference):
        run, row = self._row(reference)
        if row not in run.values or run.values[row]["unit"] != run.config["specs"][row].get("unit", ""):
            raise InputError(f"row {row} has no figure in {run.given['values']}, or not in the configuration's unit")
        return run.values[row]["places"]

    # ROWS OF A RUN
    # A pending row may not be written yet, by a bench that does not exist yet. Its figures
    # read "not measured", and its limit and unit are written in the template.
    def _row_field(self, kind, reference, *over):
        run, row = self._row(reference)
        if kind in ("limit", "unit"):
            return limit_text(run.config["specs"][row]) if kind == "limit" else run.config["specs"][row].get("unit", "")
        pending = [reason for key, reason in self.pending if re.fullmatch(r"[^:]*:spec:[^:]*", key)
                   and fnmatch.fnmatchcase(run.config["name"], key.split(":")[0])
                   and fnmatch.fnmatchcase(row, key.split(":")[2])]
        if pending and row not in run.values and not over:
            self.awaited.setdefault(pending[0], set()).add(row)
            return "not measured"
        if over and (len(over) != 2 or over[0] != "over"):
            raise InputError(f"'{kind}' takes one row, or ROW over ROW")
        places = self._places(reference)
        if over:
            second = self._places(over[1])
            if set(places) != set(second) or 0 in second.values():
                raise InputError(f"rows {reference} and {over[-1]} differ in their places, or {over[-1]} is zero")
            places = {where: (places[where] / second[where] - 1) * 100 for where in places}
        if kind != "typ":
            return number({"min": min, "max": max}[kind](places.values()))
        if not any(corner_of(where) == "tt" for where in places):
            raise InputError(f"row {row} has no figure at tt")
        return number(fmean(value for where, value in places.items() if corner_of(where) == "tt"))

    def not_measured(self):
        return "Not measured in the run, as the pending list gives it: " + "; ".join(
            ", ".join(f"`{row}`" for row in sorted(rows)) + f" ({reason})" for reason, rows in sorted(self.awaited.items())
        ) + "." if self.awaited else "Every row of this sheet was measured in the run."

    def commit(self, run=""):
        return self.runs[run].need("commit")

    def drawn(self, run=""):
        return spoken(self.runs[run].config["drawn"])

    def netlists(self, run=""):
        folder = self.runs[run].folder.resolve() / "netlists"
        names = [path.name[:-len(".spice")] for path in sorted(folder.glob("*.spice"))]
        if not names:
            raise InputError(f"no netlists in {folder}")
        return f"{spoken(name for name in names if not name.endswith('.schematic'))} extracted from layout, and " \
               f"{spoken(name[:-len('.schematic')] for name in names if name.endswith('.schematic'))} from schematic"

    # CORNERS AND CROSSINGS
    def corners(self, *words):
        runs, about = keyed(words)
        column = about.pop("column", "")
        return rst_table(["Corner", "Process", "Passives", "avdd", "Temperature", column], [
            [corner["name"], corner["process"], PASSIVES[corner.get("res", "typical")], f"{corner['vdd']:g} V",
             f"{corner['temp']:g} C", about.get(corner["name"], "")] for corner in self.runs[runs[0] if runs else ""]
            .config["corners"]])

    # Each cell holds the worst figure of its row at its corner: the lowest or the highest
    # for a one-sided limit, the farthest from the middle for a range. Every miss is listed.
    def _crossing(self, run=""):
        run = self.runs[run]
        names = [corner["name"] for corner in run.config["corners"]]
        lines, misses = [], []
        for spec in run.config["specs"].values():
            if "min" not in spec and "max" not in spec:
                raise InputError(f"row {spec['name']} has no limit to judge")
            middle = (spec.get("min", 0) + spec.get("max", 0)) / 2
            lines.append([spec["name"], limit_text(spec)])
            for name in names:
                entries = [(value, where) for where, value in run.values.get(spec["name"], {"places": {}})["places"]
                           .items() if corner_of(where) == name]
                if not entries:
                    lines[-1].append("no value")
                    misses.append(f"{spec['name']} at {name}: no value")
                    continue
                value, where = max(entries, key=lambda entry: abs(entry[0] - middle)) if len({"min", "max"} & set(spec)) \
                    == 2 else min(entries) if "min" in spec else max(entries)
                missed = value < spec.get("min", -math.inf) or value > spec.get("max", math.inf)
                lines[-1].append(f"{value:.4g}" + " (miss)" * missed)
                misses += [f"{spec['name']} at {where}: {value:.4g} {spec.get('unit', '')}".rstrip()] * missed
        return rst_table(["Row", "Limit"] + names, lines), misses

    def worst_table(self, run=""):
        return self._crossing(run)[0]

    def misses(self, *words):
        runs, texts = keyed(words)
        found = self._crossing(*runs)[1]
        return "\n".join([texts.get("lead", ""), ""] + [f"- {miss}" for miss in found]) if found else texts.get("met", "")

    def verdict(self, run=""):
        return self.runs[run].report["verdict"]

    # STEPS OF MAKE RECORDS AND THE FILES THAT THEY WROTE, BY PATH IN THE STEPS FOLDER
    def command(self, step):
        return self._step(step).command or f"(step {step} was not run)"

    def ended(self, step):
        match = re.search(r"^SIGNOFF \w+.*$", self._step(step).log, re.MULTILINE)
        return f"{match.group(0) if match else 'no verdict line'} (exit {self._step(step).status})"

    def why(self, *steps):
        for step in map(self._step, steps):
            lines = [line.strip() for line in step.log.splitlines() if line.strip()]
            flagged = [line for line in lines if re.search(r"error|fail|no such|not found", line, re.IGNORECASE)]
            if step.command is None or step.status is None:
                return f"step {step.name} was not run" if step.command is None else f"``{step.command}`` did not finish"
            if step.status != 0:
                return f"``{step.command}`` exited with {step.status}: {(flagged or lines or ['no output'])[-1]}"
        return "every step passed"

    def fact(self, name, key):
        found = dict(re.findall(r"^(\w+) = (.*)$", read_text(self._path(name), "facts file"), re.MULTILINE))
        if key not in found:
            raise InputError(f"{self._path(name)} holds no {key}")
        return found[key]

    def figure(self, name, key):
        value = float(self.fact(name, key))
        if not math.isfinite(value):
            raise InputError(f"{self._path(name)}: {key} is not a finite number")
        return number(value)

    # A table under the file's own header, or under the titles given
    def table(self, name, *titles):
        rows = [row for row in csv.reader(read_text(self._path(name), "table").splitlines()) if row]
        for number, row in enumerate(rows, 1):
            if len(row) != len(rows[0]) or any(re.fullmatch(r"[-+]?(nan|inf\w*)", field.strip(), re.IGNORECASE)
                                               for field in row):
                raise InputError(f"{self._path(name)}, line {number}: not {len(rows[0])} fields, or one not finite")
        if len(rows) < 2 or titles and len(titles) != len(rows[0]):
            raise InputError(f"{self._path(name)} holds no line under its header, or not the {len(titles)} columns named")
        return rst_table(list(titles) or rows[0], rows[1:])

    def include(self, name):
        return read_text(self._path(name)).rstrip("\n")

    # Conditions first, then the fields, and the list of rows not measured last, once every
    # row field has been filled
    def render(self, template):
        def condition(match):
            steps = [self._step(name) for name in match.group(2).split()]
            return match.group(3) if all(getattr(step, match.group(1)) for step in steps) else match.group(4) or ""

        def field(match):
            try:
                name, *words = shlex.split(match.group(1)) if not re.search("[{}]", match.group(1)) else ["{"]
                if name == "not_measured":
                    return match.group(0)
                if name in ("min", "typ", "max", "unit", "limit"):
                    return str(self._row_field(name, *words))
                if name.startswith("_") or name == "render" or not callable(getattr(self, name, None)):
                    raise InputError(f"unknown field '{match.group(0)}'")
                return str(getattr(self, name)(*words))
            except (KeyError, IndexError, TypeError, ValueError) as error:
                raise InputError(f"cannot fill '{match.group(0)}': {error!r}") from None

        text = FIELD.sub(field, CONDITION.sub(condition, template)).replace("{{not_measured}}", self.not_measured())
        if "{{" in text or "}}" in text:
            raise InputError("the template holds a malformed field")
        return text


def build(template, runs, command, pending=None, steps=None):
    body = Document(runs, pending, steps).render(read_text(template, "template"))
    commits = list(dict.fromkeys(run.given["commit"] for run in runs.values() if run.given["commit"]))
    if not commits or not all(commit.strip() for commit in commits):
        raise InputError("no commit named for the run")
    sources = [str(template)] + [str(run.given["values"]) for run in runs.values() if run.given["values"]]
    which = f"the figures of the run on commit {commits[0]}" if len(commits) == 1 else f"the runs on commits {spoken(commits)}"
    top = f"Generated by `{command}` (scripts/fill_doc.py) from " \
          f"{spoken(sources + [f'the steps in {steps}'] * bool(steps))}, {which}. Edit the template, not this file."
    # Prose paragraphs of a note are filled again, and tables, lists, literal blocks and headings kept
    if Path(template).suffix == ".rst":
        body = "\n\n".join(part if re.search(r"^( |=|~|- |--|\.\.)", part, re.MULTILINE) else textwrap.fill(
            part, 92, break_on_hyphens=False, break_long_words=False) for part in re.sub(r"\n{3,}", "\n\n", body).split("\n\n"))
        top = textwrap.fill(top.replace("`", "``"), 92, initial_indent=".. ", subsequent_indent="   ",
                            break_on_hyphens=False, break_long_words=False)
    return f"{top}\n\n" + re.sub(r"\n{3,}", "\n\n", body).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fills a document template from the files of sign-off runs.")
    parser.add_argument("template")
    parser.add_argument("output")
    parser.add_argument("--command", required=True, help="the command that makes the document")
    parser.add_argument("--pending", help="the pending list, for rows not measured yet")
    parser.add_argument("--steps", help="the folder of the steps of make records")
    for option in ("values", "config", "commit"):
        parser.add_argument(f"--{option}", action="append", default=[], metavar="[RUN=]VALUE")
    options = parser.parse_args(argv)
    given = {option: [re.fullmatch(r"(?:(\w+)=)?(.*)", item).groups("") for item in getattr(options, option)]
             for option in ("values", "config", "commit")}
    try:
        if any(len(dict(pairs)) < len(pairs) for pairs in given.values()):
            raise InputError("an option given twice for one run")
        values, configs, commits = (dict(given[option]) for option in ("values", "config", "commit"))
        runs = {name: Run(name, values.get(name), configs.get(name), commits.get(name, commits.get("")))
                for name in {**values, **configs, **commits}}
        text = build(options.template, runs, options.command, options.pending, options.steps)
    except InputError as error:
        sys.exit(f"fill_doc: {error}")

    # Written whole or not at all, so that a failed fill leaves the last good document
    Path(f"{options.output}.new").write_text(text)
    os.replace(f"{options.output}.new", options.output)


if __name__ == "__main__":
    main()
