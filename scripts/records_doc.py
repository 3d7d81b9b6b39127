import argparse
import csv
import json
import os
import re
import subprocess
import sys
import textwrap
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import records_figures as figures  # noqa: E402

TRIM_CONFIG = "records/purediff_ota_records.toml"
REFUSAL_CONFIG = "records/purediff_ota_refusal.toml"
MODEL_RUN = "build/signoff/purediff_ota.sim.model/spec/model/tt"
NOISE_RUN = "build/signoff/purediff_ota_records.sim.noise_spectrum/spec/noise_spectrum/tt"
LINEARITY_RUN = "build/signoff/purediff_ota_records.sim.linearity/spec/linearity/tt"
OUTPUT_FULL_SCALE_V = 2.0
SPOT_FREQUENCIES = [1.0, 10.0, 100.0, 1e3, 1e4, 1e5, 1e6, 1e7, 1e8]

CORNER_ABOUT = {
    "tt": "typical",
    "ss_bcs": "slow NMOS, low resistance: highest untrimmed current",
    "ff_wcs": "fast NMOS, high resistance: lowest untrimmed current",
    "sf_bcs": "slow NMOS sets the current, low resistance",
    "fs_wcs": "fast NMOS sets the current, high resistance",
}
PASSIVES = {"wcs": "high (wcs)", "bcs": "low (bcs)", "typical": "typical"}

INTRODUCTION = """\
These records are made outside CI by ``make records``, which runs every step below whatever
the others did and writes this note from what they left, failures included. They were made
on commit {commit}. The trim record runs the transistors through signoff. The model's records
take the card fitted by a fresh run of the model bench at tt and run it in plain ngspice, with
the compiled model loaded by ``pre_osdi`` and the kit's tt libraries included.

The noise plot is drawn by ``scripts/noise_plot.py`` with matplotlib. The EDA Python has no
matplotlib, so ``make records`` installs it from PyPI into a virtual environment under
``build/plot_venv`` and runs the plot script there.
"""

TRIM_DESIGN = """\
The production procedure reads itest at code 16 and 3.3 V, chooses the code with
``trim/purediff_trim.tcl`` and holds it at 2.7, 3.3 and 3.6 V. The trim bench does all three
in one simulator run for each mismatch sample, and its figure is the worst error of the
reference current against 10 uA over the three supplies. Each process corner runs at 27 C
and 3.3 V, where production trims.

The beta multiplier's current goes as 1/(mu_n Cox R^2), so slow NMOS is paired with low
resistance and fast NMOS with high resistance. These pairings take the untrimmed current
farthest from its target and load the trim range and the procedure's prediction most. The
locked corners of the specification pair them the other way, where the two shifts partly
cancel. Capacitance has no part in a DC trim and follows the resistors, as the HBT corner
does, since the macro has no bipolar device.
"""

REFUSAL_DESIGN = """\
A refused reading makes the trim bench exit with 1 and its message, so that run gives no
value. To show how such a sample appears, ``make records`` also runs the same bench at
fast NMOS with high resistance at -40 C, below the temperature of production, where every
reading falls under the trim range, beside two typical samples that trim
(``records/purediff_ota_refusal.toml``). This is not a production condition.
"""

LINEARITY_DESIGN = """\
The gain-of-two stage of the pga bench is switched-capacitor, so its inputs have no DC path
and a DC transfer cannot be run on it. The record uses the same gain of two with resistors,
1 MOhm in and 2 MOhm back on each side, around the model at tt
(``records/model_linearity.sp``), and the same network around the macro beside it. The
source common mode puts the amplifier's inputs at 0.9 V and vocm is 1.35 V. The differential
input is swept over +-0.5 V in 101 steps, so the differential output spans +-1 V. A straight
line is fitted by least squares, and the residual is the output less that line. Its largest
value is given in mV of differential output and in % of the output full scale, taken as the
ideal span of 2 V.
"""

MODEL_LINEARITY_NOTE = """\
Note that the model's only large-signal terms are the tanh limit of its output current and
the clamps at vsat from either rail. In this closed loop the differential input of the model
stays near zero and each output stays within 0.85 to 1.85 V, so neither is reached, and its
residual is that of a linear circuit. The transistors' column is the measure of the stage's
own linearity.
"""

NOISE_DESIGN = """\
Both spectra use the open-loop set-up of the noise bench: 2 pF cap_cmim on each output, the
slow offset loop and noiseless 100 Ohm sources, at tt, 27 C, 3.3 V and vicm 0.9 V, from 1 Hz
to 100 MHz with 20 points a decade. The transistors run through signoff with ota_core and
cmfb_amp extracted (``records/noise_spectrum.sp``), and the model in plain ngspice
(``records/model_noise.sp``). Each writes its input-referred spectrum with wrdata into its
run folder.
"""


def fail(message):
    print(f"records_doc: {message}", file=sys.stderr)
    sys.exit(1)


def table(header, lines):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *lines)]
    rule = " ".join("=" * width for width in widths)
    text = [rule, " ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    for line in lines:
        text.append(" ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip())
    text.append(rule)
    return "\n".join(text)


def read_text(path):
    if not os.path.isfile(path):
        return None
    with open(path) as handle:
        return handle.read()


# STEPS
# Each step of make records leaves NAME.command, NAME.status and NAME.log in the folder.
class Step:
    def __init__(self, folder, name):
        self.name = name
        command = read_text(os.path.join(folder, f"{name}.command"))
        status = read_text(os.path.join(folder, f"{name}.status"))
        self.log = read_text(os.path.join(folder, f"{name}.log")) or ""
        self.command = command.strip() if command else None
        self.status = int(status.strip()) if status and status.strip().lstrip("-").isdigit() else None

    @property
    def ran(self):
        return self.command is not None and self.status is not None

    @property
    def passed(self):
        return self.ran and self.status == 0

    def why(self):
        if not self.ran:
            return f"step {self.name} was not run"
        lines = [line.strip() for line in self.log.splitlines() if line.strip()]
        flagged = [line for line in lines if re.search(r"error|fail|no such|not found", line, re.IGNORECASE)]
        last = (flagged or lines or ["no output"])[-1]
        return f"``{self.command}`` exited with {self.status}: {last}"

    def verdict(self):
        match = re.search(r"^SIGNOFF \w+.*$", self.log, re.MULTILINE)
        return match.group(0) if match else None


def ran_with(lead, commit, command):
    return [f"{lead} on commit {commit} with::", "", f"    {command}", ""]


# Prose is wrapped at 92 columns. Tables, headings, directives and literal lines are kept.
def wrapped(lines):
    result = []
    for line in lines:
        if "\n" in line or len(line) <= 92 or line.startswith((" ", "=", "-", "~", "..")):
            result.append(line)
        else:
            result += textwrap.wrap(line, 92, break_on_hyphens=False, break_long_words=False)
    return result


# TRIM RECORD
def trim_section(folder, commit, trim, refusal):
    with open(TRIM_CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    row = next(spec for spec in config["spec"] if spec["name"] == "trim")
    corners = {corner["name"]: corner for corner in config["corner"]}
    count = row["samples"]
    run = os.path.join(folder, "trim")

    text = ["Production trim over mismatch", "-----------------------------", "", TRIM_DESIGN]
    corner_lines = []
    for name in row["corners"]:
        corner = corners[name]
        corner_lines.append([name, corner["process"], PASSIVES[corner.get("res", "typical")],
                             f"{corner['vdd']:g} V", f"{corner['temp']:g} C", CORNER_ABOUT.get(name, "")])
    text += [table(["Corner", "Process", "Passives", "avdd", "Temperature", "Choice"], corner_lines), ""]

    if not trim.ran:
        return text + [f"This record could not be made: {trim.why()}.", ""]
    text += ran_with(f"The record was run with {count} mismatch samples a corner", commit, trim.command)
    text += [f"It ended with {trim.verdict() or 'no verdict line'} (exit {trim.status}).", ""]

    # SAMPLES FROM THE RUN FOLDERS
    result_lines = []
    refused = []
    failed = []
    trimmed_total = 0
    for name in row["corners"]:
        samples = figures.trim_samples(run, name, count)
        good = [sample for sample in samples if sample["status"] == "trimmed"]
        trimmed_total += len(good)
        refused += [(name, sample) for sample in samples if sample["status"] == "refused"]
        failed += [(name, sample) for sample in samples if sample["status"] in ("failed", "missing")]
        line = [name, str(len(good)), str(sum(sample["status"] == "refused" for sample in samples)),
                str(sum(sample["status"] in ("failed", "missing") for sample in samples))]
        if len(good) >= 2:
            readings = figures.spread([sample["figures"]["itest_reading_ua"] for sample in good],
                                      figures.TRIM_TARGET_UA)
            currents = figures.spread([sample["figures"]["iref_3v3_ua"] for sample in good],
                                      figures.TRIM_TARGET_UA)
            codes = [int(sample["figures"]["trim_code"]) for sample in good]
            worst = max(good, key=lambda sample: sample["figures"]["error_pct"])
            line += [f"{readings['mean']:.3f} / {readings['sigma']:.3f}", f"{min(codes)} to {max(codes)}",
                     f"{currents['mean']:.3f}", f"{currents['sigma']:.3f}", f"{currents['worst']:.3f}",
                     f"{worst['figures']['error_pct']:.3f} (sample {worst['index']})"]
        else:
            line += ["", "", "", "", "", ""]
        result_lines.append(line)
    text += [table(["Corner", "Trimmed", "Refused", "Other failures", "Reading (uA), mean / sigma",
                    "Codes", "Mean (uA)", "Sigma (uA)", "Worst (uA)", "Worst error (%)"], result_lines), ""]
    text += ["Reading is itest at code 16 before trim. Mean, sigma and worst are those of the reference "
             "current at 3.3 V after trim, the worst being the sample farthest from 10 uA. The worst error "
             "is the bench's figure, the largest of the three supplies, against the specification's 3%.", ""]

    readings = [(sample["figures"]["itest_reading_ua"], name, sample["index"])
                for name in row["corners"] for sample in figures.trim_samples(run, name, count)
                if sample["status"] == "trimmed"]
    if readings:
        try:
            low, high = trim_range()
            lowest, highest = min(readings), max(readings)
            text += [f"The tester entry accepts readings from {low:.3f} to {high:.3f} uA (found by bisection "
                     f"on ``tclsh trim/purediff_trim.tcl``). The lowest reading, {lowest[0]:.3f} uA at "
                     f"{lowest[1]} sample {lowest[2]}, lies {(lowest[0] / low - 1) * 100:.1f}% above the "
                     f"lower end, and the highest, {highest[0]:.3f} uA at {highest[1]} sample {highest[2]}, "
                     f"{(1 - highest[0] / high) * 100:.1f}% below the upper end.", ""]
        except figures.RecordError as error:
            text += [f"The range of the procedure could not be found: {error}.", ""]

    # REFUSALS AND FAILURES
    if refused:
        text += [f"The procedure refused {len(refused)} readings:", ""]
        text += [f"- {name}, sample {sample['index']}: {sample['message']}" for name, sample in refused]
        text.append("")
    else:
        text += [f"The procedure refused none of the {len(row['corners']) * count} readings.", ""]
    if failed:
        text += [f"{len(failed)} samples failed for another reason:", ""]
        text += [f"- {name}, sample {sample['index']}: {sample['message']}" for name, sample in failed]
        text.append("")

    # AGREEMENT WITH SIGNOFF'S FILES
    values = read_values(os.path.join(run, "spec", "values.csv"), "trim")
    item = report_item(os.path.join(run, "report.json"), "trim")
    text += [f"signoff's files agree as follows. spec/values.csv holds {values} values of the row "
             f"against {trimmed_total} trimmed samples, and report.json gives the row "
             f"{item[0]}: \"{item[1]}\".", ""]

    text += ["Refused samples", "~~~~~~~~~~~~~~~", "", REFUSAL_DESIGN]
    if not refusal.ran:
        return text + [f"That run could not be made: {refusal.why()}.", ""]
    refusal_run = os.path.join(folder, "refusal")
    with open(REFUSAL_CONFIG, "rb") as handle:
        refusal_row = tomllib.load(handle)["spec"][0]
    lines = []
    for name in refusal_row["corners"]:
        for sample in figures.trim_samples(refusal_run, name, refusal_row["samples"]):
            message = sample["message"] or f"error {sample['figures'].get('error_pct', 0):.3f} %"
            lines.append([name, str(sample["index"]), sample["status"], message])
    values = read_values(os.path.join(refusal_run, "spec", "values.csv"), "trim")
    item = report_item(os.path.join(refusal_run, "report.json"), "trim")
    text += ran_with("It was run", commit, refusal.command)
    text += [f"It ended with {refusal.verdict() or 'no verdict line'} (exit {refusal.status}).", "",
             table(["Corner", "Sample", "Outcome", "Log"], lines), ""]
    outcomes = [line[2] for line in lines]
    named = len(set(re.findall(r"sample \d+", item[1])))
    sentence = f"report.json gives the row {item[0]}: \"{item[1]}\". spec/values.csv holds {values} values of the row"
    if values == 0 and "trimmed" in outcomes:
        sentence += ", so the samples that trimmed are not there either"
    sentence += (f". report.json names {named} of the {outcomes.count('refused')} refused samples. Refusals "
                 "are therefore counted from each sample's command.log, as in the tables above.")
    text += [sentence, ""]
    return text


# RANGE OF THE PROCEDURE
# The lowest and highest readings that the tester entry accepts, by bisection to 1 nA.
def accepted(reading_ua):
    result = subprocess.run(["tclsh", "trim/purediff_trim.tcl", f"{reading_ua:.4f}uA"],
                            capture_output=True, text=True)
    return result.returncode == 0


def trim_range():
    if not accepted(10.0):
        raise figures.RecordError("the tester entry refuses 10 uA")
    edges = []
    for outside in (1.0, 100.0):
        if accepted(outside):
            raise figures.RecordError(f"the tester entry accepts {outside:g} uA")
        inside = 10.0
        while abs(outside - inside) > 1e-3:
            middle = (inside + outside) / 2
            if accepted(middle):
                inside = middle
            else:
                outside = middle
        edges.append(inside)
    return edges


def read_values(path, row):
    if not os.path.isfile(path):
        return "no file, so no"
    with open(path, newline="") as handle:
        return sum(1 for record in csv.DictReader(handle) if record.get("row") == row)


def report_item(path, row):
    if not os.path.isfile(path):
        return "no report.json", "none"
    with open(path) as handle:
        report = json.load(handle)
    for item in report.get("checks", {}).get("spec", {}).get("items", []):
        if item.get("name") == row:
            return item.get("status", "no status"), item.get("text", "")
    return "no item", "none"


# MODEL CARD
def card_section(commit, steps):
    build, fit = steps["model_build"], steps["model_fit"]
    text = ["Model card", "----------", ""]
    if not build.passed:
        return text + [f"The model was not built: {build.why()}.", ""], None
    if not fit.passed:
        return text + [f"The model bench did not give a card: {fit.why()}.", ""], None
    card_path = os.path.join(MODEL_RUN, "purediff_ota_model.inc")
    card = read_text(card_path)
    if card is None:
        return text + [f"The model bench passed but left no card at {card_path}.", ""], None
    parameters = re.findall(r"^\+\s*(\w+)\s*=\s*(\S+)", card, re.MULTILINE)
    text += ran_with("The model was compiled", commit, build.command)
    text += ran_with("It was fitted at tt", commit, fit.command)
    text += [f"That run wrote ``{card_path}``, and both model records use this card as it is.", "",
             table(["Parameter", "Value"], [[name, value] for name, value in parameters]), ""]
    return text, card_path


# LINEARITY RECORD
def transfer_fit(path):
    rows = figures.read_wrdata(path)
    if len(rows) != 101:
        raise figures.RecordError(f"{path} holds {len(rows)} points, not 101")
    if abs(rows[0][0] + 0.5) > 1e-9 or abs(rows[-1][0] - 0.5) > 1e-9:
        raise figures.RecordError(f"{path} runs from {rows[0][0]:g} to {rows[-1][0]:g} V, not -0.5 to 0.5 V")
    return figures.line_fit([row[0] for row in rows], [row[1] for row in rows])


def linearity_section(folder, commit, steps, card_path):
    model, transistors = steps["linearity"], steps["linearity_transistors"]
    text = ["Linearity of the gain-of-two stage", "----------------------------------", "", LINEARITY_DESIGN]
    fits = {}
    if card_path is None:
        text += ["The model's transfer could not be made: there is no fitted card.", ""]
    elif not model.passed:
        text += [f"The model's transfer could not be made: {model.why()}.", ""]
    else:
        text += ran_with("The model's transfer was run", commit, model.command)
        fits["Model"] = os.path.join(folder, "linearity", "transfer.txt")
    if not transistors.passed:
        text += [f"The transistors' transfer could not be made: {transistors.why()}.", ""]
    else:
        text += ran_with("The same network around the macro, with ota_core and cmfb_amp extracted "
                         "(``records/linearity.sp``), was run", commit, transistors.command)
        fits["Transistors"] = os.path.join(LINEARITY_RUN, "transfer.txt")

    results = {}
    for name, path in fits.items():
        try:
            results[name] = transfer_fit(path)
        except figures.RecordError as error:
            text += [f"The {name.lower()} transfer could not be read: {error}.", ""]
    if not results:
        return text
    names = list(results)

    def row(label, show):
        return [label] + [show(results[name]) for name in names]

    lines = [
        row("Fitted gain", lambda fit: f"{fit['slope']:.5f}"),
        row("Fitted offset (mV)", lambda fit: f"{fit['offset'] * 1e3 + 0.0:.5f}"),
        row("Largest residual (mV)", lambda fit: f"{fit['largest'] * 1e3:+.5f} at vid {fit['largest_at']:+.2f} V"),
        row("Largest residual (% of 2 V full scale)",
            lambda fit: f"{abs(fit['largest']) / OUTPUT_FULL_SCALE_V * 100:.2e}"),
        row("Residual at vid -0.5, 0, +0.5 V (mV)",
            lambda fit: ", ".join(f"{fit['residuals'][index] * 1e3:+.5f}" for index in (0, 50, 100))),
    ]
    text += [table(["Figure"] + names, lines), ""]
    if "Model" in results:
        text += [MODEL_LINEARITY_NOTE, ""]
    return text


# NOISE RECORD
def noise_section(folder, commit, steps, card_path):
    transistors, model, plot = steps["noise_transistors"], steps["noise_model"], steps["plot"]
    text = ["Noise spectrum, model beside transistors", "----------------------------------------", "",
            NOISE_DESIGN]
    spectra = {}
    if not transistors.passed:
        text += [f"The transistors' spectrum could not be made: {transistors.why()}.", ""]
    else:
        text += ran_with("The transistors' spectrum was run", commit, transistors.command)
        spectra["Transistors"] = os.path.join(NOISE_RUN, "noise_spectrum.txt")
    if card_path is None:
        text += ["The model's spectrum could not be made: there is no fitted card.", ""]
    elif not model.passed:
        text += [f"The model's spectrum could not be made: {model.why()}.", ""]
    else:
        text += ran_with("The model's spectrum was run", commit, model.command)
        spectra["Model"] = os.path.join(folder, "noise_model", "noise_spectrum.txt")

    columns = {}
    for name, path in spectra.items():
        try:
            rows = figures.read_wrdata(path)
            frequencies = [row[0] for row in rows]
            values = [row[1] * 1e9 for row in rows]
            columns[name] = [figures.spot(frequencies, values, frequency) for frequency in SPOT_FREQUENCIES]
        except figures.RecordError as error:
            text += [f"The {name.lower()} spectrum could not be read: {error}.", ""]
    if columns:
        names = list(columns)
        lines = []
        for index, frequency in enumerate(SPOT_FREQUENCIES):
            line = [f"{frequency:g}"] + [f"{columns[name][index]:.3g}" for name in names]
            if len(names) == 2:
                line.append(f"{columns['Model'][index] / columns['Transistors'][index]:.2f}")
            lines.append(line)
        header = ["Frequency (Hz)"] + [f"{name} (nV/rtHz)" for name in names]
        if len(names) == 2:
            header.append("Model / transistors")
        text += [table(header, lines), ""]

    if len(columns) == 2:
        try:
            model_rows = figures.read_wrdata(spectra["Model"])
            transistor_rows = figures.read_wrdata(spectra["Transistors"])
            if len(model_rows) != len(transistor_rows) or any(
                    abs(model[0] / transistor[0] - 1.0) > 1e-6 for model, transistor in zip(model_rows, transistor_rows)):
                raise figures.RecordError("the two spectra have different frequencies")
            gaps = [(model[1] / transistor[1] - 1.0, model[0]) for model, transistor in zip(model_rows, transistor_rows)]
            band = [gap for gap in gaps if 1e3 <= gap[1] <= 1e6]
            widest = max(gaps, key=lambda gap: abs(gap[0]))
            widest_band = max(band, key=lambda gap: abs(gap[0]))
            text += [f"Over the whole sweep the model lies within {abs(widest[0]) * 100:.1f}% of the transistors, "
                     f"the widest gap being {widest[0] * 100:+.1f}% at {widest[1]:.3g} Hz. Within 1 kHz to 1 MHz, "
                     f"where the model bench fits the noise, the widest gap is {widest_band[0] * 100:+.1f}% at "
                     f"{widest_band[1]:.3g} Hz.", ""]
        except figures.RecordError as error:
            text += [f"The two spectra could not be compared: {error}.", ""]

    if plot.passed:
        text += ran_with("The plot was drawn from these two spectra", commit, plot.command)
        text += [
                 ".. image:: noise_spectrum.png", "   :alt: input-referred noise of the transistors and the model", ""]
    else:
        text += [f"The plot was not drawn: {plot.why()}. ``doc/noise_spectrum.png`` is not from this run "
                 "if it exists.", ""]
    return text


def main():
    parser = argparse.ArgumentParser(description="doc/records.rst from the runs of make records")
    parser.add_argument("folder", help="build/records")
    options = parser.parse_args()

    commit = read_text(os.path.join(options.folder, "commit"))
    if not commit or not commit.strip():
        fail(f"{options.folder}/commit: missing or empty")
    commit = commit.strip()
    names = ["trim", "refusal", "model_build", "model_fit", "linearity", "linearity_transistors",
             "noise_transistors", "noise_model", "plot"]
    steps = {name: Step(options.folder, name) for name in names}

    text = [
        ".. Generated by scripts/records_doc.py from the runs of make records.",
        "   Rerun make records to renew it, never edit it by hand.",
        "",
        "Records made outside CI",
        "=======================",
        "",
        INTRODUCTION.format(commit=commit),
    ]
    text += trim_section(options.folder, commit, steps["trim"], steps["refusal"])
    card_text, card_path = card_section(commit, steps)
    text += card_text
    text += linearity_section(options.folder, commit, steps, card_path)
    text += noise_section(options.folder, commit, steps, card_path)
    print("\n".join(wrapped(text)).rstrip())
    return 0


if __name__ == "__main__":
    sys.exit(main())
