import argparse
import csv
import fnmatch
import math
import os
import re
import statistics
import sys
import tomllib
from pathlib import Path

HEADER = ["row", "where", "value", "unit", "netlist"]
TOKEN = re.compile(r"\{\{\s*([a-z_]+)(?:\s+([A-Za-z0-9_]+))?\s*\}\}")
ROW_TOKENS = {"min", "typ", "max", "unit", "limit", "where_min", "where_max"}
RUN_TOKENS = {"commit", "values", "netlists", "not_measured"}
NOT_MEASURED = "not measured"


class DatasheetError(Exception):
    pass


# INPUTS
def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no values file at {path}")
    rows = {}
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != HEADER:
            raise DatasheetError(f"{path}: first line is {header}, not {','.join(HEADER)}")
        for record in reader:
            line = reader.line_num
            if len(record) != len(HEADER):
                raise DatasheetError(f"{path}, line {line}: {len(record)} fields, not {len(HEADER)}")
            row, where, text, unit, netlist = (field.strip() for field in record)
            if not row or not where:
                raise DatasheetError(f"{path}, line {line}: no row or no place")
            try:
                value = float(text)
            except ValueError:
                raise DatasheetError(f"{path}, line {line}: value '{text}' is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}, line {line}: value '{text}' is not finite")
            entry = rows.setdefault(row, {"unit": unit, "places": {}})
            if unit != entry["unit"]:
                raise DatasheetError(f"{path}, line {line}: row {row} in '{unit}' and in '{entry['unit']}'")
            if where in entry["places"]:
                raise DatasheetError(f"{path}, line {line}: row {row} at '{where}' twice")
            entry["places"][where] = value
    if not rows:
        raise DatasheetError(f"{path}: no figures")
    return rows


def read_config(path, root):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no configuration at {path}")
    try:
        with path.open("rb") as handle:
            config = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    specs = {}
    for spec in config.get("spec", []):
        if "name" not in spec:
            raise DatasheetError(f"{path}: a [[spec]] row has no name")
        specs[spec["name"]] = spec

    # Included paths are relative to the project's root, as signoff reads them.
    include = config.get("include")
    if include:
        for spec in read_config(Path(root) / include, root)["specs"].values():
            specs.setdefault(spec["name"], spec)
    return {"name": config.get("name", path.stem), "specs": specs}


def read_pending(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no pending list at {path}")
    pending = {}
    for line in path.read_text().splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        pending[key] = reason.strip()
    return pending


def pending_reason(row, config, pending):
    for key, reason in pending.items():
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec" and fnmatch.fnmatchcase(config["name"], parts[0]) \
                and fnmatch.fnmatchcase(row, parts[2]):
            return reason
    return None


def netlist_sources(values_path):
    folder = Path(values_path).resolve().parent.parent / "netlists"
    if not folder.is_dir():
        raise DatasheetError(f"no netlists folder beside the values file ({folder})")
    extracted, schematic = [], []
    for netlist in sorted(folder.glob("*.spice")):
        name = netlist.name[: -len(".spice")]
        if name.endswith(".schematic"):
            schematic.append(name[: -len(".schematic")])
        else:
            extracted.append(name)
    if not extracted and not schematic:
        raise DatasheetError(f"no netlists in {folder}")
    return extracted, schematic


def spoken_list(names):
    if not names:
        return "none"
    if len(names) == 1:
        return names[0]
    return f"{', '.join(names[:-1])} and {names[-1]}"


# FIGURES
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


def row_token(kind, row, values, config, pending, awaited_rows):
    # A pending row may not be written yet, in a bench that does not exist yet. Its figures
    # read "not measured", and its limit and unit are written out in the template.
    spec = config["specs"].get(row)
    awaited = row not in values and pending_reason(row, config, pending) is not None
    if spec is None and not awaited:
        raise DatasheetError(f"the template names row {row}, which the configuration does not hold")
    if spec is None and kind in ("limit", "unit"):
        raise DatasheetError(f"the template asks for the {kind} of row {row}, which the configuration does not hold")
    if kind == "limit":
        return limit_text(spec)
    if kind == "unit":
        return spec.get("unit", "")
    if awaited:
        awaited_rows.setdefault(pending_reason(row, config, pending), set()).add(row)
        return NOT_MEASURED
    if row not in values:
        raise DatasheetError(f"row {row} has no figure in the values file and is not pending")

    if values[row]["unit"] != spec.get("unit", ""):
        raise DatasheetError(f"row {row} is in '{values[row]['unit']}' in the values file "
                             f"and in '{spec.get('unit', '')}' in the configuration")
    places = values[row]["places"]
    if kind == "min":
        return number(min(places.values()))
    if kind == "max":
        return number(max(places.values()))
    if kind == "where_min":
        return min(places, key=places.get)
    if kind == "where_max":
        return max(places, key=places.get)
    typical = [value for where, value in places.items() if corner_of(where) == "tt"]
    if not typical:
        raise DatasheetError(f"row {row} has no figure at tt")
    return number(statistics.fmean(typical))


# TEMPLATE
def not_measured_text(awaited_rows):
    if not awaited_rows:
        return "Every row of this sheet was measured in the run."
    groups = []
    for reason, rows in sorted(awaited_rows.items()):
        names = ", ".join(f"`{row}`" for row in sorted(rows))
        groups.append(f"{names} ({reason})")
    return "Not measured in the run, as the pending list gives it: " + "; ".join(groups) + "."


def render(template, values, config, pending, run):
    # Rows first, so that the list of rows not measured is complete when it is written.
    awaited_rows = {}

    def replace_row(match):
        kind, row = match.group(1), match.group(2)
        if kind in ROW_TOKENS and row:
            return row_token(kind, row, values, config, pending, awaited_rows)
        if kind in RUN_TOKENS and not row:
            return match.group(0)
        raise DatasheetError(f"unknown placeholder '{match.group(0)}'")

    def replace_run(match):
        if match.group(1) == "not_measured":
            return not_measured_text(awaited_rows)
        return run[match.group(1)]()

    text = TOKEN.sub(replace_run, TOKEN.sub(replace_row, template))
    if "{{" in text or "}}" in text:
        raise DatasheetError("the template holds a malformed placeholder")
    return text


def build(template_path, values_path, config_path, pending_path, commit, command, root="."):
    template_path = Path(template_path)
    if not template_path.is_file():
        raise DatasheetError(f"no template at {template_path}")
    if not commit.strip():
        raise DatasheetError("no commit named for the run")
    values = read_values(values_path)
    config = read_config(config_path, root)
    pending = read_pending(pending_path)

    def netlists():
        extracted, schematic = netlist_sources(values_path)
        return (f"{spoken_list(extracted)} extracted from layout, and "
                f"{spoken_list(schematic)} from schematic")

    run = {"commit": lambda: commit, "values": lambda: str(values_path), "netlists": netlists}
    body = render(template_path.read_text(), values, config, pending, run)
    top = (f"Generated by `{command}` (scripts/datasheet.py) from {template_path.as_posix()} and "
           f"{values_path}, the figures of the run on commit {commit}. Edit the template, not this file.\n\n")
    return top + body


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Fills the datasheet template with the figures of one sign-off run.")
    parser.add_argument("--template", default="doc/datasheet.in.md")
    parser.add_argument("--values", required=True)
    parser.add_argument("--commit", required=True)
    parser.add_argument("--config", default="signoff/purediff_ota.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--command", default="make datasheet")
    parser.add_argument("--output", required=True)
    arguments = parser.parse_args(argv)
    try:
        text = build(arguments.template, arguments.values, arguments.config, arguments.pending,
                     arguments.commit, arguments.command)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    # Written whole or not at all, so a failed run leaves the last good datasheet.
    scratch = f"{arguments.output}.new"
    Path(scratch).write_text(text)
    os.replace(scratch, arguments.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
