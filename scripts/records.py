import argparse
import csv
import io
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy

from fill_doc import InputError, read_columns, read_config, read_text, read_values

TRIM_FIGURES = ("itest_reading_ua", "trim_code", "iref_3v3_ua", "iref_2v7_ua", "iref_3v6_ua", "error_pct")
TRIM_TARGET_UA = 10.0
SPOT_HZ = (1.0, 10.0, 100.0, 1e3, 1e4, 1e5, 1e6, 1e7, 1e8)
GROUPS = ("pair", "sinks", "tops")
SOURCES = {"fold": ("pair", "sinks"), "top": ("tops",)}
FIRST_S = 40e-6         # start of the first sample
SAMPLE_S = 1e-6         # sample interval T
STEP_S = 50e-9          # time step of the injected noise
CHANGE_S = 60e-9        # tone level change, inside the reset
STAGE_GAIN = 2.0
SEGMENT = 1024
BAND_HZ = 45e3
CODE_LINE = re.compile(r"^code\s+(\d+)\s+(\S+) uA\s+predicted\s+(\S+) uA$", re.MULTILINE)
PRINTED = re.compile(r"^[ \t]*(\w+) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)[ \t\r]*$", re.MULTILINE)


def write(path, lines):
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    with open(f"{path}.new", "w") as handle:
        handle.write("\n".join(lines) + "\n")
    os.replace(f"{path}.new", path)


def write_table(path, header, rows):
    text = io.StringIO()
    csv.writer(text, lineterminator="\n").writerows([header] + list(rows))
    write(path, text.getvalue().splitlines())


def printed(path, names):
    found = {name: float(value) for name, value in PRINTED.findall(read_text(path, "log"))}
    if any(name not in found for name in names):
        raise InputError(f"{path}: no {', '.join(name for name in names if name not in found)}")
    return found


# TRIM RECORD
# A sample is trimmed only when every figure of the bench was printed, and refused only on the
# bench's own message.
def trim(options):
    run, config = Path(options.run), read_config(options.config)
    spec, samples = config["specs"]["trim"], []
    for corner in spec.get("corners") or [corner["name"] for corner in config["corners"]]:
        for index in range(1, spec["samples"] + 1):
            log = run / "spec" / "trim" / f"{corner}_sample_{index}" / "command.log"
            text = log.read_text() if log.is_file() else ""
            found = {name: float(value) for name, value in PRINTED.findall(text)}
            refusal = re.search(r"trim procedure refused (.*)$", text, re.MULTILINE)
            last = ([line.strip() for line in text.splitlines() if line.strip()] or ["empty log"])[-1]
            status, message = ("missing", "no run folder or log") if not log.is_file() else \
                ("refused", refusal.group(1).strip()) if refusal else \
                ("failed", last) if any(name not in found for name in TRIM_FIGURES) else ("trimmed", "")
            samples.append({"corner": corner, "index": index, "status": status, "message": message, "figures": found})
    rows = []
    for corner in dict.fromkeys(sample["corner"] for sample in samples):
        own = [sample for sample in samples if sample["corner"] == corner]
        good = [sample for sample in own if sample["status"] == "trimmed"]
        rows.append([corner, len(good), sum(sample["status"] == "refused" for sample in own),
                     sum(sample["status"] in ("failed", "missing") for sample in own)] + [""] * 6)
        if len(good) >= 2:
            readings, currents = (spread([sample["figures"][name] for sample in good])
                                  for name in ("itest_reading_ua", "iref_3v3_ua"))
            codes = [int(sample["figures"]["trim_code"]) for sample in good]
            high = max(good, key=lambda sample: sample["figures"]["error_pct"])
            rows[-1][4:] = [f"{readings[0]:.3f} / {readings[1]:.3f}", f"{min(codes)} to {max(codes)}",
                            f"{currents[0]:.3f}", f"{currents[1]:.3f}", f"{currents[2]:.3f}",
                            f"{high['figures']['error_pct']:.3f} (sample {high['index']})"]
    write_table(Path(options.out, "corners.csv"), ["Corner", "Trimmed", "Refused", "Other failures",
                "Reading (uA), mean / sigma", "Codes", "Mean (uA)", "Sigma (uA)", "Worst (uA)", "Worst error (%)"], rows)
    write_table(Path(options.out, "samples.csv"), ["Corner", "Sample", "Outcome", "Log"], [
        [sample["corner"], sample["index"], sample["status"],
         sample["message"] or f"error {sample['figures'].get('error_pct', 0):.3f} %"] for sample in samples])
    write(Path(options.out, "failures.txt"), [f"- {sample['corner']}, sample {sample['index']}: {sample['message']}"
                                              for outcome in (("refused",), ("failed", "missing"))
                                              for sample in samples if sample["status"] in outcome])

    # signoff's own account of the same run, beside the samples' logs
    values = read_values(run / "spec" / "values.csv")
    try:
        item = {item["name"]: item for item in json.loads(read_text(run / "report.json", "report"))["checks"]["spec"]
                ["items"]}["trim"]
    except (KeyError, ValueError) as error:
        raise InputError(f"{run / 'report.json'}: no item trim in its spec check ({error!r})") from None
    counts = {outcome: sum(sample["status"] in statuses for sample in samples) for outcome, statuses in
              (("all", ("trimmed", "refused", "failed", "missing")), ("trimmed", ("trimmed",)),
               ("refused", ("refused",)), ("failed", ("failed", "missing")))}
    facts = {"samples": spec["samples"], **counts, "refused_or_none": counts["refused"] or "none",
             "failed_or_none": counts["failed"] or "none", "values": len(values.get("trim", {"places": {}})["places"]),
             "status": item["status"], "text": " ".join(item["text"].split()),
             "named": sum(f"{sample['corner']} sample {sample['index']}" in item["text"]
                          for sample in samples if sample["status"] == "refused")}
    readings = sorted((sample["figures"]["itest_reading_ua"], sample["corner"], sample["index"])
                      for sample in samples if sample["status"] == "trimmed")
    if readings:
        low, high = accepted_range()
        facts.update(accepted_low=f"{low:.3f}", accepted_high=f"{high:.3f}",
                     lowest=f"{readings[0][0]:.3f} uA at {readings[0][1]} sample {readings[0][2]}",
                     lowest_margin=f"{(readings[0][0] / low - 1) * 100:.1f}",
                     highest=f"{readings[-1][0]:.3f} uA at {readings[-1][1]} sample {readings[-1][2]}",
                     highest_margin=f"{(1 - readings[-1][0] / high) * 100:.1f}")
    write(Path(options.out, "facts.txt"), [f"{name} = {value}" for name, value in facts.items()])


# Mean, sample sigma (n - 1) and the value farthest from the target
def spread(values):
    mean = sum(values) / len(values)
    return mean, math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1)), \
        max(values, key=lambda value: abs(value - TRIM_TARGET_UA))


def tester_accepts(reading_ua):
    return subprocess.run(["tclsh", "trim/purediff_trim.tcl", f"{reading_ua:.4f}uA"], capture_output=True).returncode == 0


# The lowest and highest readings that the tester entry accepts, by bisection to 1 nA
def accepted_range():
    if not tester_accepts(TRIM_TARGET_UA) or tester_accepts(1.0) or tester_accepts(100.0):
        raise InputError("the tester entry refuses the target, or accepts 1 or 100 uA")
    edges = []
    for outside in (1.0, 100.0):
        inside = TRIM_TARGET_UA
        while abs(outside - inside) > 1e-3:
            middle = (inside + outside) / 2
            inside, outside = (middle, outside) if tester_accepts(middle) else (inside, middle)
        edges.append(inside)
    return edges


# MODEL RECORDS
def model(options):
    card = re.findall(r"^\+\s*(\w+)\s*=\s*(\S+)", read_text(options.card, "model card"), re.MULTILINE)
    if not card or len(options.noise) != 2:
        raise InputError(f"{options.card} holds no parameter, or --noise is not the reference, then one spectrum")
    write_table(Path(options.out, "card.csv"), ["Parameter", "Value"], card)
    fits = {label: line_fit(path) for label, path in (item.split("=", 1) for item in options.transfer)}
    write_table(Path(options.out, "transfer.csv"), ["Figure"] + list(fits), [
        [label] + [show(fit) for fit in fits.values()] for label, show in (
            ("Fitted gain", lambda fit: f"{fit['slope']:.5f}"),
            ("Fitted offset (mV)", lambda fit: f"{fit['offset'] * 1e3 + 0.0:.5f}"),
            ("Largest residual (mV)", lambda fit: f"{fit['largest'] * 1e3:+.5f} at vid {fit['at']:+.2f} V"),
            ("Largest residual (% of 2 V full scale)", lambda fit: f"{abs(fit['largest']) / 2.0 * 100:.2e}"),
            ("Residual at vid -0.5, 0, +0.5 V (mV)",
             lambda fit: ", ".join(f"{fit['residuals'][index] * 1e3:+.5f}" for index in (0, 50, 100))))])

    # Spot values in nV/rtHz, and the widest gaps of the second spectrum from the first
    (first, reference), (second, rows) = [(label, read_columns(path)) for label, path in
                                          (item.split("=", 1) for item in options.noise)]
    if len(rows) != len(reference) or any(abs(row[0] / other[0] - 1) > 1e-6 for row, other in zip(rows, reference)):
        raise InputError("the two spectra have different frequencies")
    spots = [[spot(found, frequency) * 1e9 for frequency in SPOT_HZ] for found in (reference, rows)]
    write_table(Path(options.out, "spectra.csv"), ["Frequency (Hz)", f"{first} (nV/rtHz)", f"{second} (nV/rtHz)",
                                                   f"{second} / {first.lower()}"], [
        [f"{frequency:g}", f"{spots[0][index]:.3g}", f"{spots[1][index]:.3g}", f"{spots[1][index] / spots[0][index]:.2f}"]
        for index, frequency in enumerate(SPOT_HZ)])
    gaps = [(row[1] / other[1] - 1, row[0]) for row, other in zip(rows, reference)]
    whole = max(gaps, key=lambda gap: abs(gap[0]))
    fitted = max((gap for gap in gaps if 1e3 <= gap[1] <= 1e6), key=lambda gap: abs(gap[0]))
    write(Path(options.out, "facts.txt"), [f"card = {options.card}", f"gap_size = {abs(whole[0]) * 100:.1f}",
                                           f"gap = {whole[0] * 100:+.1f}% at {whole[1]:.3g} Hz",
                                           f"fit_band_gap = {fitted[0] * 100:+.1f}% at {fitted[1]:.3g} Hz"])


# Least squares of the 101 points from -0.5 to +0.5 V, and the residual that the line leaves
def line_fit(path):
    rows = read_columns(path)
    if len(rows) != 101 or abs(rows[0][0] + 0.5) > 1e-9 or abs(rows[-1][0] - 0.5) > 1e-9:
        raise InputError(f"{path}: {len(rows)} points from {rows[0][0]:g} to {rows[-1][0]:g} V, not 101 from -0.5 to 0.5 V")
    xs, ys = [row[0] for row in rows], [row[1] for row in rows]
    mean_x, mean_y = sum(xs) / len(xs), sum(ys) / len(ys)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / sum((x - mean_x) ** 2 for x in xs)
    residuals = [y - (slope * x + mean_y - slope * mean_x) for x, y in zip(xs, ys)]
    largest = max(range(len(xs)), key=lambda index: abs(residuals[index]))
    return {"slope": slope, "offset": mean_y - slope * mean_x, "residuals": residuals, "largest": residuals[largest],
            "at": xs[largest]}


# Interpolated on log-log axes between the two nearest points, never extrapolated
def spot(rows, frequency):
    rows = numpy.array(rows)
    if not rows[0, 0] <= frequency <= rows[-1, 0] or numpy.any(numpy.diff(rows[:, 0]) <= 0) or numpy.any(rows[:, 1] <= 0):
        raise InputError(f"{frequency:g} Hz outside a spectrum from {rows[0, 0]:g} to {rows[-1, 0]:g} Hz, or one not rising")
    return math.exp(numpy.interp(math.log(frequency), numpy.log(rows[:, 0]), numpy.log(rows[:, 1])))


# CHOPPED VARIANT'S NOISE SOURCES
# wrdata of the sizing bench: frequency, then the total and each group, input referred
def sizing(path):
    rows = numpy.array(read_columns(path, 8))
    if numpy.any(numpy.diff(rows[:, 0]) <= 0):
        raise InputError(f"{path}: the frequencies do not rise")
    return rows[:, 0], {name: rows[:, 2 * index + 1] for index, name in enumerate(("total",) + GROUPS)}


# The flicker part is the density squared less its value at the top of the sweep, where every
# group is white, fitted as K*(1 kHz/f)^alpha by least squares on log-log axes.
def flicker_fit(frequencies, density, low=10.0, high=1e4):
    band = (frequencies >= low) & (frequencies <= high)
    excess = density[band] ** 2 - density[-1] ** 2
    if frequencies[-1] < 10 * high or band.sum() < 3 or numpy.any(excess <= 0):
        raise InputError(f"no flicker to fit from {low:g} to {high:g} Hz, or a sweep that ends below {10 * high:g} Hz")
    slope, intercept = numpy.polyfit(numpy.log(frequencies[band] / 1e3), numpy.log(excess), 1)
    level, alpha = math.exp(intercept), -slope
    return {"level": level, "alpha": alpha,
            "fit_error": float(numpy.max(numpy.abs(level * (frequencies[band] / 1e3) ** -alpha / excess - 1)))}


# Gaussian white noise of unit variance has a one-sided density of 2*step, so each bin is
# scaled by sqrt(S(f)/(2*step)). The mean is zero and the sequence is periodic in its length.
def shaped_noise(fits, step, count, generator):
    spectrum = numpy.fft.rfft(generator.standard_normal(count))
    frequencies = numpy.fft.rfftfreq(count, step)[1:]
    gains = numpy.concatenate(([0.0], numpy.sqrt(sum(fit["level"] * (frequencies / 1e3) ** -fit["alpha"]
                                                     for fit in fits) / (2 * step))))
    return numpy.fft.irfft(spectrum * gains, count)


def pwl(name, times, values):
    pairs = [f"{time:.7e} {value:.6e}" for time, value in zip(times, values)]
    return "\n".join([f"V{name} {name} 0 pwl("] + ["+ " + "  ".join(pairs[index:index + 4])
                                                   for index in range(0, len(pairs), 4)] + ["+ )"])


# Each source is the input-referred flicker of its groups in volts, which the deck turns into
# gm*v/2 between two nodes. The points sit half a step off the sample grid, because two
# breakpoints a rounding error apart stopped the transient with a timestep of 1e-20 s.
def chop_sources(options):
    frequencies, spectra = sizing(os.path.join(options.sizing, "sizing_spectra.txt"))
    gm = printed(os.path.join(options.sizing, "command.log"), ["gm_pair_ms"])["gm_pair_ms"] * 1e-3
    if gm <= 0:
        raise InputError(f"{options.sizing}/command.log: gm_pair_ms is not positive")
    fits = {name: flicker_fit(frequencies, spectra[name]) for name in GROUPS}
    generator = numpy.random.default_rng(options.seed)
    count = int(round((options.samples + 2) * SAMPLE_S / STEP_S))
    times = FIRST_S + STEP_S * (numpy.arange(count) + 0.5)
    waves = {source: shaped_noise([fits[group] for group in groups], STEP_S, count, generator)
             for source, groups in SOURCES.items()}
    write(options.out, [f"* Generated by scripts/records.py chop_sources from {options.sizing}/sizing_spectra.txt",
                        f"* with seed {options.seed}. Do not edit: rerun the script.",
                        f".param t_first={FIRST_S:.6e} t_sample={SAMPLE_S:.6e} n_samples={options.samples + 1}",
                        f".param gm_pair={gm:.6e} noise_start={times[0]:.7e} noise_stop={times[-1]:.7e}"]
          + [pwl(f"{source}_noise", numpy.concatenate(([0.0], times)), numpy.concatenate(([0.0], wave)))
             for source, wave in waves.items()])
    share = sum(fit["level"] for fit in fits.values()) / flicker_fit(frequencies, spectra["total"])["level"]
    write(options.summary, [f"seed = {options.seed}", f"gm_pair_ms = {gm * 1e3:.6g}", f"step_ns = {STEP_S * 1e9:.6g}",
                            f"points = {count}", f"group_share_pct = {share * 100:.4g}"] + [
        f"{name}_{key} = {value:{form}}" for name, fit in fits.items() for key, value, form in (
            ("flicker_1k_nv", math.sqrt(fit["level"]) * 1e9, ".6g"), ("alpha", fit["alpha"], ".6g"),
            ("fit_error_pct", fit["fit_error"] * 100, ".3g"))])


# TONE LEVELS
# A level a sample, changed in the middle of the reset, where the deck holds the input at vicm.
# The tones sit on bins of the pair averages, so the levels repeat after that many samples.
def chop_levels(options):
    bins, pairs = options.bins, options.pairs
    if min(bins) < 1 or max(bins) >= pairs // 2 or len(set(bins)) != len(bins):
        raise InputError(f"tone bins must lie from 1 to {pairs // 2 - 1}, each once")
    index = numpy.arange(pairs + 1)
    levels = sum(options.amplitude * numpy.sin(2 * math.pi * bin * index / pairs + math.pi * order * order / len(bins))
                 for order, bin in enumerate(bins))
    times, values = [0.0], [levels[0]]
    for time, previous, level in zip(FIRST_S + SAMPLE_S * index[1:] + CHANGE_S, levels[:-1], levels[1:]):
        times += [time, time + 5e-9]
        values += [previous, level]
    write(options.out, [f"* Generated by scripts/records.py chop_levels, bins {' '.join(map(str, bins))} of {pairs} pair "
                        "averages. Do not edit: rerun the script.",
                        f".param t_first={FIRST_S:.6e} t_sample={SAMPLE_S:.6e} n_samples={len(levels)}",
                        pwl("level", times, values)])


# STREAMED SAMPLES
# wrdata with vector names, the sample index first
def samples(path, names):
    rows = numpy.array(read_columns(path, len(names) + 1, header=["index"] + list(names)))
    if len(rows) < 2 or numpy.any(rows[:, 0] != numpy.arange(len(rows))):
        raise InputError(f"{path}: fewer than two samples, or samples out of order")
    return {name: rows[:, index + 1] for index, name in enumerate(names)}


def chop_signs(levels):
    if levels.max() <= 0 or levels.min() < -0.5 or levels.max() > 4.0:
        raise InputError(f"chop levels from {levels.min():g} to {levels.max():g} V, never high or no logic level")
    return numpy.where(levels > levels.max() / 2, 1.0, -1.0)


def pair_average(values):
    return (values[1:] + values[:-1]) / 2


# Welch's estimate: Hann window, segments overlapping by half, the mean of each segment
# removed, one-sided density in units squared per Hz. The DC bin is left out.
def welch(values, segment=SEGMENT):
    if len(values) < segment:
        raise InputError(f"{len(values)} values are fewer than one segment of {segment}")
    window = numpy.hanning(segment + 1)[:segment]
    starts = range(0, len(values) - segment + 1, segment // 2)
    power = sum(numpy.abs(numpy.fft.rfft((values[start:start + segment] - values[start:start + segment].mean())
                                         * window)) ** 2 for start in starts)
    density = 2 * SAMPLE_S * power / (len(starts) * numpy.sum(window ** 2))
    density[-1] /= 2
    return numpy.fft.rfftfreq(segment, SAMPLE_S)[1:], density[1:], len(starts)


# The noise gain is the transfer from the injected noise to the held samples below 20 kHz,
# where the errors at the read and when the reset opens are nearly the same. The ideal spectra
# run the injected noise through that gain, the chop signs and the pair average.
def chop_spectrum(options):
    names = ("output", "injected", "injected_open", "chop_level")
    runs = {"chopped": samples(options.chopped, names), "unchopped": samples(options.unchopped, names)}
    held = runs["unchopped"]
    if len(runs["chopped"]["output"]) != len(held["output"]) or \
            not numpy.array_equal(runs["chopped"]["injected"], held["injected"]):
        raise InputError("the two runs hold different numbers of samples, or did not see the same noise")
    signs = {name: chop_signs(run["chop_level"]) for name, run in runs.items()}
    if numpy.any(signs["unchopped"] != 1) or numpy.any(signs["chopped"][1:] == signs["chopped"][:-1]):
        raise InputError("the unchopped run toggled, or the chopped run missed a toggle")
    measured, applied = (numpy.fft.rfft(held[name] - held[name].mean()) for name in ("output", "injected"))
    band = (numpy.fft.rfftfreq(len(held["output"]), SAMPLE_S) > 0) & (numpy.fft.rfftfreq(len(held["output"]), SAMPLE_S) <= 20e3)
    if float(numpy.sum(numpy.abs(applied[band]) ** 2)) == 0.0:
        raise InputError("no injected noise up to 20 kHz")
    signed_gain = float(numpy.real(numpy.sum(measured[band] * numpy.conj(applied[band])))) / \
        float(numpy.sum(numpy.abs(applied[band]) ** 2))
    gain, sign = abs(signed_gain), math.copysign(1.0, signed_gain)

    # Split of that gain into the loop's part and the part that the reset holds
    matrix = numpy.column_stack([held["injected"], held["injected_open"], numpy.ones(len(held["output"]))])
    split, _, rank, _ = numpy.linalg.lstsq(matrix, held["output"], rcond=None)
    if rank < 3:
        raise InputError("the injected noise does not vary")
    spectra, ideal = {}, {}
    for name, run in runs.items():
        frequencies, spectra[name], segments = welch(pair_average(run["output"]) / STAGE_GAIN)
        ideal[name] = welch(pair_average(gain * signs[name] * run["injected"]) / STAGE_GAIN)[1]

    # At the stage's input, where the noise gain over 2 takes the .noise spectra
    static_frequencies, static = sizing(options.sizing)
    estimate = printed(options.estimate, ("chopped_1k_nv", "vn_100k_nv"))
    refer, at = gain / STAGE_GAIN, int(numpy.argmin(numpy.abs(numpy.log(frequencies / 1e3))))
    unchopped, chopped, spot_hz = spectra["unchopped"][at], spectra["chopped"][at], frequencies[at]
    static_spot = spot(list(zip(static_frequencies, static["total"])), spot_hz)
    floor = estimate["vn_100k_nv"] * 1e-9 * refer
    inside, step = frequencies <= BAND_HZ, frequencies[1] - frequencies[0]
    figures = {
        "samples": len(held["output"]), "pairs": len(held["output"]) - 1, "segment": SEGMENT, "segments": segments,
        "bin_hz": frequencies[0], "spot_hz": spot_hz, "noise_gain": gain, "read_gain": split[0] * sign,
        "open_gain": split[1] * sign, "unchopped_1k_nv": math.sqrt(unchopped) * 1e9,
        "chopped_1k_nv": math.sqrt(chopped) * 1e9, "ideal_unchopped_1k_nv": math.sqrt(ideal["unchopped"][at]) * 1e9,
        "ideal_chopped_1k_nv": math.sqrt(ideal["chopped"][at]) * 1e9,
        "sized_flicker_1k_nv": math.sqrt(static_spot ** 2 - static["total"][-1] ** 2) * refer * 1e9,
        "floor_nv": floor * 1e9, "estimate_1k_nv": estimate["chopped_1k_nv"] * refer,
        "floor_pair_nv": estimate["vn_100k_nv"], "estimate_pair_1k_nv": estimate["chopped_1k_nv"],
        "chopped_with_floor_1k_nv": math.sqrt(chopped + floor ** 2) * 1e9,
        "chopped_band_uv": math.sqrt(float(numpy.sum(spectra["chopped"][inside])) * step) * 1e6,
        "unchopped_band_uv": math.sqrt(float(numpy.sum(spectra["unchopped"][inside])) * step) * 1e6,
        "floor_band_uv": floor * math.sqrt(BAND_HZ - frequencies[0] + frequencies[1] - frequencies[0]) * 1e6,
        "estimate_excess_pct": (estimate["chopped_1k_nv"] / estimate["vn_100k_nv"] - 1) * 100,
        "suppression_1k_db": 10 * math.log10(unchopped / chopped)}
    figures["excess_1k_pct"] = (figures["chopped_with_floor_1k_nv"] / figures["floor_nv"] - 1) * 100
    write(options.figures, [f"{name} = {value:.6g}" for name, value in figures.items()])
    write(options.spectra, [f"{frequency:.6e} {chopped:.6e} {unchopped:.6e}" for frequency, chopped, unchopped
                            in zip(frequencies, numpy.sqrt(spectra["chopped"]), numpy.sqrt(spectra["unchopped"]))])


# PAIR-AVERAGE GAIN
# The samples repeat after the given number of pair averages, so each tone sits on a bin of
# a rectangular DFT over the last period. Gains are against the ideal gain of 2.
def chop_gain(options):
    found = samples(options.samples, ("output", "input", "chop_level"))
    signs = chop_signs(found["chop_level"])
    if numpy.any(signs[1:] == signs[:-1]):
        raise InputError("chop missed a toggle")
    pairs = len(found["output"]) - 1
    averaged, single = numpy.fft.rfft(pair_average(found["output"])), numpy.fft.rfft(found["output"][1:])
    applied = numpy.fft.rfft(found["input"][1:])
    rows = []
    for bin in options.bins:
        if not 1 <= bin < pairs // 2 or abs(applied[bin]) < 1e-3 * numpy.max(numpy.abs(applied[1:])):
            raise InputError(f"no tone at bin {bin}, or a bin outside 1 to {pairs // 2 - 1}")
        rows.append((bin / (pairs * SAMPLE_S), abs(averaged[bin]) / (STAGE_GAIN * abs(applied[bin])),
                     abs(math.cos(math.pi * bin / pairs)), abs(single[bin]) / (STAGE_GAIN * abs(applied[bin]))))
    write(options.table, ["frequency_khz,pair_gain,cosine,difference_pct,stage_gain"] + [
        f"{frequency / 1e3:.3f},{pair:.5f},{cosine:.5f},{(pair / cosine - 1) * 100:+.3f},{stage:.5f}"
        for frequency, pair, cosine, stage in rows])
    inside = [row for row in rows if row[0] <= BAND_HZ]
    if not inside:
        raise InputError("no tone inside the band")
    write(options.figures, [f"worst_band_pct = {max(abs(row[1] / row[2] - 1) for row in inside) * 100:.6g}",
                            f"droop_band_pct = {(1 - min(row[1] / rows[0][1] for row in inside)) * 100:.6g}"])


# PLOTS
def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


def chop_plots(options):
    plt = pyplot()
    found = printed(os.path.join(options.spectrum, "figures.txt"), ("noise_gain", "estimate_1k_nv", "floor_nv", "spot_hz"))
    streamed = numpy.array(read_columns(os.path.join(options.spectrum, "spectra.txt"), 3))
    static = numpy.array(read_columns(options.sizing, 8))
    refer = found["noise_gain"] / 2
    flicker = numpy.sqrt(numpy.maximum(static[:, 1] ** 2 - static[-1, 1] ** 2, 0))
    low, high = streamed[0, 0] / 2, 2.5e5
    inside = (static[:, 0] >= low) & (static[:, 0] <= high)
    noise_figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    for x, y, style, color, width, label in (
            (streamed[:, 0], streamed[:, 2] * 1e9, "-", "tab:red", 1.2, "streamed, chop held, pair-averaged"),
            (streamed[:, 0], streamed[:, 1] * 1e9, "-", "tab:blue", 1.2, "streamed, chopped, pair-averaged"),
            (static[inside, 0], static[inside, 1] * refer * 1e9, "-", "0.2", 1.0, ".noise, static, whole"),
            (static[inside, 0], flicker[inside] * refer * 1e9, "--", "0.2", 1.0, ".noise, static, flicker part (injected)")):
        axes.loglog(x, y, style, color=color, linewidth=width, label=label)
    axes.axhline(found["floor_nv"], color="0.5", linestyle=":", linewidth=1.0, label="white floor, .noise at 100 kHz")
    axes.plot([found["spot_hz"]], [found["estimate_1k_nv"]], "o", color="tab:green", markersize=6,
              label="chop_noise estimate at 1 kHz")
    axes.axvline(BAND_HZ, color="0.7", linewidth=0.8)
    axes.set(xlim=(low, high), ylim=(0.03 * float(numpy.min(streamed[streamed[:, 0] <= BAND_HZ, 1:])) * 1e9, None),
             xlabel="Frequency (Hz)", ylabel="Noise at the stage's input (nV/rtHz)")
    axes.set_title(f"Chopped variant at 1 MS/s, tt, injected flicker only (noise gain {refer * 2:.2f})", fontsize=9)
    axes.grid(True, which="major", linewidth=0.5)
    axes.grid(True, which="minor", linewidth=0.2)
    axes.legend(fontsize=7, loc="lower left")

    rows = numpy.array(read_columns(os.path.join(options.gain, "gain.csv"), 5, separator=",", header=[
        "frequency_khz", "pair_gain", "cosine", "difference_pct", "stage_gain"]))
    smooth = numpy.linspace(0, rows[:, 0].max() * 1.1, 200)
    gain_figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.plot(smooth, numpy.abs(numpy.cos(numpy.pi * smooth * 1e3 * 1e-6)), "-", color="0.3", linewidth=1.0,
              label="|cos(pi f T)|, T = 1 us")
    axes.plot(rows[:, 0], rows[:, 1], "o", color="tab:blue", label="pair averages, over the ideal gain of 2")
    axes.plot(rows[:, 0], rows[:, 4], "s", color="tab:orange", markersize=4, label="single samples, over 2")
    axes.axhline(0.99, color="0.6", linestyle=":", linewidth=0.8)
    axes.axvline(BAND_HZ / 1e3, color="0.7", linewidth=0.8)
    axes.set(xlabel="Tone frequency (kHz)", ylabel="Gain against 2")
    axes.set_title("Chopped variant at 1 MS/s, tt: gain of the pair averages", fontsize=9)
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=7, loc="lower left")
    stamped(noise_figure, options.noise_png, options.run)
    stamped(gain_figure, options.gain_png, options.run)


# The command and commit of the run at the lower left, and in the file's description
def stamped(figure, path, run):
    figure.text(0.01, 0.01, run, fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, metadata={"Description": f"Generated by scripts/records.py from {run}; rerun make records "
                                                  "to renew it"})


# A wrdata file written with wr_singlescale and wr_vecnames
def curve(path, names):
    header = read_text(path, "curve file").split("\n", 1)[0].split()
    data = numpy.array(read_columns(path, len(header), header))
    if any(name not in header for name in names) or len(data) < 10:
        raise InputError(f"{path}: {len(data)} points of {header}, not 10 or more of {names}")
    return {name: data[:, header.index(name)] for name in names} | {"scale": data[:, 0]}


def save(figure, path, source):
    figure.tight_layout()
    figure.text(0.99, 0.005, source, ha="right", va="bottom", fontsize=6, color="0.4")
    figure.savefig(path, dpi=100)
    if Path(path).stat().st_size > 150_000:
        raise InputError(f"{path} is {Path(path).stat().st_size} bytes, over 150 kB")


# DATASHEET CURVES
def curves(options):
    plt = pyplot()
    runs, output, source = Path(options.runs) / "spec", Path(options.output), f"make curves, commit {options.commit}"
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.2))
    for corner in ("tt", "ss_hot", "ff_cold"):
        found = curve(runs / "open_loop" / corner / "open_loop.dat", ["gain_db", "phase_deg"])
        gain_axis.semilogx(found["scale"], found["gain_db"], label=corner)
        phase_axis.semilogx(found["scale"], numpy.degrees(numpy.unwrap(numpy.radians(found["phase_deg"]))), label=corner)
    gain_axis.axhline(0, color="0.6", linewidth=0.8)
    gain_axis.set(ylabel="Differential gain (dB)", title="Open loop, 2 pF on each output, vicm 0.9 V")
    gain_axis.legend()
    phase_axis.set(ylabel="Phase (deg)", xlabel="Frequency (Hz)")
    for axis in (gain_axis, phase_axis):
        axis.grid(True, which="both", linewidth=0.3)
    save(figure, output / "open_loop_gain_phase.png", source)

    # Reset phases of the pga testbench: until 40 us, and from 41.5 to 43.5 us
    found = curve(runs / "pga_step" / "tt" / "pga_step.dat", ["v(outp)", "v(outn)", "vout", "vin"])
    time, shown = found["scale"] * 1e6, found["scale"] * 1e6 >= 39.8
    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    for start, end in ((39.8 - 40, 0.0), (1.5, 3.5)):
        axis.axvspan(start, end, color="0.92", linewidth=0)
    for name, label in (("v(outp)", "outp"), ("v(outn)", "outn"), ("vout", "outp - outn")):
        axis.plot(time[shown] - 40, found[name][shown], label=label)
    axis.plot(time[shown] - 40, -2 * found["vin"][shown], "--", color="0.5", linewidth=0.8, label="-2 x input step")
    axis.set(xlabel="Time from the end of the first reset (us)", ylabel="Voltage (V)",
             title="Gain-of-two stage at tt, steps of +0.5 V and -0.5 V (reset shaded)")
    axis.legend(fontsize=8, loc="lower right")
    axis.grid(True, linewidth=0.3)
    save(figure, output / "pga_step_response.png", source)

    found = curve(runs / "startup" / "tt" / "startup.dat", ["v(avdd)", "iref_ua", "inject_ua", "vcm"])
    figure, axes = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.0))
    for axis, lines, unit in ((axes[0], (("v(avdd)", "avdd"), ("vcm", "output common mode")), "Voltage (V)"),
                              (axes[1], (("iref_ua", "reference current"), ("inject_ua", "start-up injector")),
                               "Current (uA)")):
        for name, label in lines:
            axis.plot(found["scale"] * 1e6, found[name], label=label)
        axis.set_ylabel(unit)
        axis.legend(fontsize=8)
        axis.grid(True, linewidth=0.3)
    axes[1].set_xlabel("Time (us)")
    axes[0].set_title("Power-up at tt, 10 us supply ramp, code 16")
    save(figure, output / "reference_startup.png", source)

    found = CODE_LINE.findall(read_text(options.trim_sweep, "trim sweep"))
    if sorted(int(code) for code, _, _ in found) != list(range(32)):
        raise InputError(f"{options.trim_sweep}: the sweep holds codes {[int(code) for code, _, _ in found]}, not 0 to 31")
    codes, current, predicted = (numpy.array([float(line[index]) for line in found]) for index in range(3))
    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    axis.plot(codes.astype(int), current, "o", markersize=4, label="simulated")
    axis.plot(codes.astype(int), predicted, "-", linewidth=0.8, label="predicted from code 16")
    axis.axhline(10.0, color="0.5", linestyle="--", linewidth=0.8, label="target")
    axis.set(xlabel="Trim code", ylabel="Reference current (uA)", xticks=range(0, 32, 4),
             title="Reference current against trim code at tt, 3.3 V, 27 C")
    axis.legend(fontsize=8)
    axis.grid(True, linewidth=0.3)
    save(figure, output / "trim_codes.png", f"scripts/reference_runs.tcl alpha, commit {options.commit}")


# NOISE SPECTRUM OF MAKE RECORDS
def noise_plot(options):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for label, path, style in (("transistors, drawn cells extracted", options.transistors, "-"),
                               ("Verilog-A model, fitted at tt", options.model, "--")):
        rows = numpy.array(read_columns(path))
        axes.loglog(rows[:, 0], rows[:, 1] * 1e9, style, label=label, linewidth=1.5)
    axes.set(xlabel="Frequency (Hz)", ylabel="Input-referred noise (nV/rtHz)")
    axes.set_title("purediff-ota noise at tt, 27 C, 3.3 V, vicm 0.9 V", fontsize=10)
    axes.grid(True, which="major", linewidth=0.5)
    axes.grid(True, which="minor", linewidth=0.2)
    axes.legend(fontsize=8)
    stamped(figure, options.out, options.run)


# A bare name is a path, --NAME a required option, and a kind may follow a colon
COMMANDS = {
    "trim": "run config out",
    "model": "card out --transfer:list --noise:list",
    "noise_plot": "transistors model out --run",
    "chop_sources": "out summary --sizing --seed:int --samples:int",
    "chop_levels": "out --pairs:int --bins:ints --amplitude:float",
    "chop_spectrum": "chopped unchopped --sizing --estimate --figures --spectra",
    "chop_gain": "samples --bins:ints --table --figures",
    "chop_plots": "spectrum gain sizing noise_png gain_png --run",
    "curves": "runs trim_sweep output --commit",
}
KINDS = {"": {}, "int": {"type": int}, "float": {"type": float}, "ints": {"type": int, "nargs": "+"}, "list": {"nargs": "+"}}


def main(argv=None):
    parser = argparse.ArgumentParser(description="The figures, stimuli and plots of the records and curves made outside CI.")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, words in COMMANDS.items():
        command = commands.add_parser(name)
        for flag, _, kind in (word.partition(":") for word in words.split()):
            command.add_argument(flag, **KINDS[kind], **({"required": True} if flag.startswith("--") else {}))
    options = parser.parse_args(argv)
    try:
        globals()[options.command](options)
    except InputError as error:
        sys.exit(f"records: {error}")


if __name__ == "__main__":
    main()
