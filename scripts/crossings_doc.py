import argparse
import csv
import json
import os
import sys
import textwrap
import tomllib

INTRODUCTION = """\
The locked corners of the specification pair slow transistors with high resistance and
capacitance, and fast transistors with low, each at its own end of the supply and
temperature ranges. The crossings below take the same ranges the other way round. Each
block's shortest testbench was run once at each crossing, outside CI, {netlists}: refloop and startup for the reference, ac for
ota_core with bias_gen, cmfb for cmfb_amp, pga for the whole macro, and trim at 27 C without
mismatch. The rows and limits are those of the specification's locked file, unchanged, and
the two bias-point rows of the ac and cmfb testbenches.
"""

CHOICE = """\
The last four crossings run at 2.7 V and 85 C. The low supply leaves the least headroom for
the cascodes, the reference's mirror and the output swing of 1.35 V +- 0.5 V, and the hot end
gives the lowest mobility, so the largest overdrives and the lowest output resistance. On the
locked corners the worst gain, unity-gain frequency, noise, closed-loop error, start-up time
and reference loop margin all fell at the hot end. Only the amplifier's two phase margins
were worst cold (ff_cold), where both had more than 15 degrees to spare, and these crossings
were not rerun cold.
"""

CORNER_ABOUT = {
    "ss_cold": "slow and cold (the locked ss_cold corner, as a check of this run)",
    "ff_hot_low": "fast and hot at the low supply",
    "ss_bcs": "slow transistors, low resistance: highest reference current",
    "ff_wcs": "fast transistors, high resistance: lowest reference current",
    "sf": "slow NMOS sinks against a fast PMOS pair",
    "fs": "fast NMOS sinks against a slow PMOS pair",
}


PASSIVES = {"wcs": "high (wcs)", "bcs": "low (bcs)", "typical": "typical"}

NOT_RUN = """\
The noise, psrr, offset and supply testbenches were not run at the crossings, and trim ran
without mismatch. No figure here comes from the model.
"""


def fail(message):
    print(f"crossings_doc: {message}", file=sys.stderr)
    sys.exit(1)


def read_values(path):
    if not os.path.isfile(path):
        fail(f"{path}: no such file")
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except (KeyError, TypeError, ValueError):
                fail(f"{path}: unreadable record {record}")
            corner = record["where"].split()[0]
            values.setdefault((record["row"], corner), []).append((value, record["where"]))
    return values


def limit_text(spec):
    unit = spec.get("unit", "")
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g} {unit}".rstrip()
    if "min" in spec:
        return f"at least {spec['min']:g} {unit}".rstrip()
    return f"at most {spec['max']:g} {unit}".rstrip()


def outside(spec, value):
    return ("min" in spec and value < spec["min"]) or ("max" in spec and value > spec["max"])


def worst(spec, entries):
    if "min" in spec and "max" not in spec:
        return min(entries)
    if "max" in spec and "min" not in spec:
        return max(entries)
    middle = (spec["min"] + spec["max"]) / 2
    return max(entries, key=lambda entry: abs(entry[0] - middle))


def table(header, lines):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *lines)]
    rule = " ".join("=" * width for width in widths)
    text = [rule, " ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    for line in lines:
        text.append(" ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip())
    text.append(rule)
    return "\n".join(text)


def main():
    parser = argparse.ArgumentParser(description="doc/crossings.rst from a crossing run")
    parser.add_argument("config")
    parser.add_argument("run", help="the run's --out folder")
    parser.add_argument("commit", help="file holding the commit that the run was made on")
    options = parser.parse_args()

    with open(options.config, "rb") as handle:
        config = tomllib.load(handle)
    values = read_values(os.path.join(options.run, "spec", "values.csv"))
    report_path = os.path.join(options.run, "report.json")
    if not os.path.isfile(report_path):
        fail(f"{report_path}: no such file")
    with open(report_path) as handle:
        verdict = json.load(handle).get("verdict")
    if not verdict:
        fail(f"{report_path}: no verdict")
    with open(options.commit) as handle:
        commit = handle.read().strip()
    if not commit:
        fail(f"{options.commit}: empty")

    corners = config["corner"]
    names = [corner["name"] for corner in corners]
    drawn = [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]
    if drawn:
        netlists = (f"with {' and '.join(drawn)} extracted from their layouts and the other "
                    "blocks on their schematic netlists with estimated wire loads")
    else:
        netlists = "on the schematic netlists with their estimated wire loads"

    # CORNERS
    corner_lines = []
    for corner in corners:
        passives = PASSIVES[corner.get("res", "typical")]
        corner_lines.append([corner["name"], corner["process"], passives, f"{corner['vdd']:g} V",
                             f"{corner['temp']:g} C", CORNER_ABOUT.get(corner["name"], "")])

    # RESULTS
    result_lines = []
    misses = []
    for spec in config["spec"]:
        line = [spec["name"], limit_text(spec)]
        for name in names:
            entries = values.get((spec["name"], name))
            if not entries:
                line.append("no value")
                misses.append(f"{spec['name']} at {name}: no value")
                continue
            value, where = worst(spec, entries)
            mark = ""
            if outside(spec, value):
                mark = " (miss)"
                misses.append(f"{spec['name']} at {where}: {value:.4g} {spec.get('unit', '')}".rstrip())
            line.append(f"{value:.4g}{mark}")
        result_lines.append(line)

    text = [
        ".. Generated by scripts/crossings_doc.py from the crossing run's spec/values.csv.",
        "   Rerun make crossings to renew it, never edit it by hand.",
        "",
        "Crossing runs",
        "=============",
        "",
        textwrap.fill(INTRODUCTION.format(netlists=netlists).replace("\n", " ").strip(), 92) + "\n",
        "Corners",
        "-------",
        "",
        table(["Corner", "Process", "Passives", "avdd", "Temperature", "Crossing"], corner_lines),
        "",
        CHOICE,
        "Results",
        "-------",
        "",
        f"The figures below were made on commit {commit} with::",
        "",
        "    make crossings",
        "",
        f"which runs ``signoff run {options.config} -j 2 --out {options.run}``.",
        "Each cell holds the worst figure at that corner over both input common modes where the",
        "row has them, and trim is read at 27 C at each corner's process and passives.",
        f"The run ended with SIGNOFF {verdict}.",
        "",
        table(["Row", "Limit"] + names, result_lines),
        "",
    ]
    if misses:
        text += ["The misses at the crossings:", ""]
        text += [f"- {miss}" for miss in misses]
    else:
        text.append("Every row is met at every crossing.")
    text += ["", NOT_RUN.rstrip()]
    print("\n".join(text))
    return 0


if __name__ == "__main__":
    sys.exit(main())
