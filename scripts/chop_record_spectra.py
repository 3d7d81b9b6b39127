import argparse
import math
import os
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import records_figures as figures  # noqa: E402

STAGE_GAIN = 2.0
SEGMENT = 1024
SPOT_HZ = 1e3
BAND_HZ = 45e3


class SpectrumError(Exception):
    pass


# SAMPLE FILES
# wrdata with vector names: the sample index, then the named columns, one line a sample.
def read_samples(path, names):
    if not os.path.isfile(path):
        raise SpectrumError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or lines[0] != ["index"] + list(names):
        raise SpectrumError(f"{path}: the first line is not 'index {' '.join(names)}'")
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(names) + 1:
            raise SpectrumError(f"{path}:{number}: {len(fields)} columns, expected {len(names) + 1}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SpectrumError(f"{path}:{number}: unreadable line") from None
        if not all(math.isfinite(value) for value in values):
            raise SpectrumError(f"{path}:{number}: not a finite number")
        if values[0] != len(rows):
            raise SpectrumError(f"{path}:{number}: sample {values[0]:g} where {len(rows)} was due")
        rows.append(values[1:])
    if len(rows) < 2:
        raise SpectrumError(f"{path}: fewer than two samples")
    table = numpy.array(rows)
    return {name: table[:, index] for index, name in enumerate(names)}


def read_printed(path, names):
    try:
        return figures.read_figure_file(path, names)
    except figures.RecordError as error:
        raise SpectrumError(str(error)) from None


# PAIR AVERAGE AND SPECTRUM
def pair_average(samples):
    samples = numpy.asarray(samples, float)
    return (samples[1:] + samples[:-1]) / 2


# Welch's estimate: Hann window, segments overlapping by half, the mean of each segment
# removed, one-sided density in units squared per Hz. The DC bin is left out.
def welch(values, interval, segment=SEGMENT):
    values = numpy.asarray(values, float)
    if segment < 8 or len(values) < segment:
        raise SpectrumError(f"{len(values)} values are fewer than one segment of {segment}")
    window = numpy.hanning(segment + 1)[:segment]
    starts = range(0, len(values) - segment + 1, segment // 2)
    power = numpy.zeros(segment // 2 + 1)
    for start in starts:
        piece = values[start:start + segment]
        power += numpy.abs(numpy.fft.rfft((piece - piece.mean()) * window)) ** 2
    density = 2 * interval * power / (len(starts) * numpy.sum(window ** 2))
    density[-1] /= 2
    return numpy.fft.rfftfreq(segment, interval)[1:], density[1:], len(starts)


def nearest(frequencies, values, frequency):
    index = int(numpy.argmin(numpy.abs(numpy.log(frequencies / frequency))))
    return frequencies[index], values[index]


def band_rms(frequencies, density, low, high):
    inside = (frequencies >= low) & (frequencies <= high)
    if not inside.any():
        raise SpectrumError(f"no bin from {low:g} to {high:g} Hz")
    return math.sqrt(float(numpy.sum(density[inside])) * (frequencies[1] - frequencies[0]))


# NOISE GAIN
# The transfer from the injected noise to the samples below a band edge, from the cross
# spectrum of the whole record, with the samples first multiplied by the chop sign so that
# the chopped run is demodulated. Below 20 kHz the error when the reset opens and the error
# at the read are nearly the same, so this is the stage's noise gain for slow errors.
def noise_gain(output, injected, signs, interval, edge=20e3):
    output, injected, signs = (numpy.asarray(values, float) for values in (output, injected, signs))
    demodulated = output * signs
    measured = numpy.fft.rfft(demodulated - demodulated.mean())
    applied = numpy.fft.rfft(injected - injected.mean())
    band = (numpy.fft.rfftfreq(len(output), interval) > 0) & (numpy.fft.rfftfreq(len(output), interval) <= edge)
    power = float(numpy.sum(numpy.abs(applied[band]) ** 2))
    if not band.any() or power == 0.0:
        raise SpectrumError(f"no injected noise up to {edge:g} Hz")
    gain = float(numpy.real(numpy.sum(measured[band] * numpy.conj(applied[band])))) / power
    residual = numpy.sqrt(numpy.sum(numpy.abs(measured[band] - gain * applied[band]) ** 2)
                          / numpy.sum(numpy.abs(measured[band]) ** 2))
    return gain, float(residual)


# Least squares of the demodulated samples on the error at the read and at the opening of
# the reset, with an offset. It splits the noise gain into the loop's own part and the part
# that the reset holds.
def reset_split(output, injected, opened, signs):
    output, injected, opened, signs = (numpy.asarray(values, float) for values in (output, injected, opened, signs))
    matrix = numpy.column_stack([injected, opened, numpy.ones(len(output))])
    solution, _, rank, _ = numpy.linalg.lstsq(matrix, output * signs, rcond=None)
    if rank < 3:
        raise SpectrumError("the injected noise does not vary")
    residual = output * signs - matrix @ solution
    return float(solution[0]), float(solution[1]), float(numpy.std(residual) / numpy.std(output))


def chop_signs(levels):
    levels = numpy.asarray(levels, float)
    high = levels.max()
    if high <= 0:
        raise SpectrumError("chop is never high")
    if levels.min() < -0.5 or high > 4.0:
        raise SpectrumError(f"a chop level of {levels.min():g} or {high:g} V is no logic level")
    return numpy.where(levels > high / 2, 1.0, -1.0)


# SIZING SPECTRUM
# Total input-referred density of the sizing bench, its white level at the top of the sweep
# and its flicker part at a frequency, all at the pair's input.
def sizing_spectrum(path):
    try:
        rows = figures.read_wrdata(path, vectors=4)
    except figures.RecordError as error:
        raise SpectrumError(str(error)) from None
    return numpy.array([row[0] for row in rows]), numpy.array([row[1] for row in rows])


def at(frequencies, density, frequency):
    try:
        return figures.spot(list(frequencies), list(density), frequency)
    except figures.RecordError as error:
        raise SpectrumError(str(error)) from None


# NOISE COMMAND
# The ideal spectra run the injected noise itself through the noise gain, the chop signs and
# the pair average, with the same estimate, so that they share the record's realization.
def noise(options):
    names = ("output", "injected", "injected_open", "chop_level")
    runs = {"chopped": read_samples(options.chopped, names), "unchopped": read_samples(options.unchopped, names)}
    if len(runs["chopped"]["output"]) != len(runs["unchopped"]["output"]):
        raise SpectrumError("the two runs hold different numbers of samples")
    if not numpy.array_equal(runs["chopped"]["injected"], runs["unchopped"]["injected"]):
        raise SpectrumError("the two runs did not see the same noise")
    signs = {name: chop_signs(run["chop_level"]) for name, run in runs.items()}
    if numpy.any(signs["unchopped"] != 1) or numpy.any(signs["chopped"][1:] == signs["chopped"][:-1]):
        raise SpectrumError("the unchopped run toggled, or the chopped run missed a toggle")

    gains = {name: noise_gain(run["output"], run["injected"], signs[name], options.sample) for name, run in runs.items()}
    splits = {name: reset_split(run["output"], run["injected"], run["injected_open"], signs[name])
              for name, run in runs.items()}
    gain, sign = abs(gains["unchopped"][0]), math.copysign(1.0, gains["unchopped"][0])
    spectra, ideal = {}, {}
    for name, run in runs.items():
        frequencies, spectra[name], segments = welch(pair_average(run["output"]) / STAGE_GAIN, options.sample)
        ideal[name] = welch(pair_average(gain * signs[name] * run["injected"]) / STAGE_GAIN, options.sample)[1]

    # References at the pair's input, taken to the stage's input by the noise gain over 2
    sizing_frequencies, sizing_density = sizing_spectrum(options.sizing)
    estimate = read_printed(options.estimate, ("chopped_1k_nv", "vn_100k_nv"))
    refer = gain / STAGE_GAIN
    spot_hz, unchopped_spot = nearest(frequencies, spectra["unchopped"], SPOT_HZ)
    chopped_spot = nearest(frequencies, spectra["chopped"], SPOT_HZ)[1]
    ideal_spots = {name: nearest(frequencies, density, SPOT_HZ)[1] for name, density in ideal.items()}
    white = sizing_density[-1]
    flicker_spot = math.sqrt(at(sizing_frequencies, sizing_density, spot_hz) ** 2 - white ** 2)
    floor = estimate["vn_100k_nv"] * 1e-9 * refer

    printed = {
        "samples": len(runs["chopped"]["output"]), "pairs": len(runs["chopped"]["output"]) - 1,
        "segment": SEGMENT, "segments": segments, "bin_hz": frequencies[0], "spot_hz": spot_hz,
        "noise_gain_unchopped": gains["unchopped"][0], "noise_gain_chopped": gains["chopped"][0],
        "residual_unchopped_pct": gains["unchopped"][1] * 100, "residual_chopped_pct": gains["chopped"][1] * 100,
        "read_gain": splits["unchopped"][0] * sign, "open_gain": splits["unchopped"][1] * sign,
        "split_residual_pct": splits["unchopped"][2] * 100,
        "unchopped_1k_nv": math.sqrt(unchopped_spot) * 1e9, "chopped_1k_nv": math.sqrt(chopped_spot) * 1e9,
        "ideal_unchopped_1k_nv": math.sqrt(ideal_spots["unchopped"]) * 1e9,
        "ideal_chopped_1k_nv": math.sqrt(ideal_spots["chopped"]) * 1e9,
        "sized_flicker_1k_nv": flicker_spot * refer * 1e9, "floor_nv": floor * 1e9,
        "estimate_1k_nv": estimate["chopped_1k_nv"] * refer, "floor_pair_nv": estimate["vn_100k_nv"],
        "estimate_pair_1k_nv": estimate["chopped_1k_nv"],
        "chopped_with_floor_1k_nv": math.sqrt(chopped_spot + floor ** 2) * 1e9,
        "chopped_band_uv": band_rms(frequencies, spectra["chopped"], frequencies[0], BAND_HZ) * 1e6,
        "unchopped_band_uv": band_rms(frequencies, spectra["unchopped"], frequencies[0], BAND_HZ) * 1e6,
        "floor_band_uv": floor * math.sqrt(BAND_HZ - frequencies[0] + frequencies[1] - frequencies[0]) * 1e6,
    }
    printed["noise_gain"] = gain
    printed["excess_1k_pct"] = (printed["chopped_with_floor_1k_nv"] / printed["floor_nv"] - 1) * 100
    printed["estimate_excess_pct"] = (estimate["chopped_1k_nv"] / estimate["vn_100k_nv"] - 1) * 100
    printed["suppression_1k_db"] = 10 * math.log10(unchopped_spot / chopped_spot)
    write_lines(options.figures, [f"{name} = {value:.6g}" for name, value in printed.items()])
    write_lines(options.spectra, [f"{frequency:.6e} {chopped:.6e} {unchopped:.6e}" for frequency, chopped, unchopped
                                  in zip(frequencies, numpy.sqrt(spectra["chopped"]), numpy.sqrt(spectra["unchopped"]))])


# TONES COMMAND
# The samples repeat after the given number of pair averages, so each tone sits on a bin of
# a rectangular DFT over the last period. Gains are against the ideal gain of 2.
def tone_gains(output, inputs, bins):
    output, inputs = numpy.asarray(output, float), numpy.asarray(inputs, float)
    pairs = len(output) - 1
    averaged = numpy.fft.rfft(pair_average(output))
    stage = numpy.fft.rfft(output[1:])
    applied = numpy.fft.rfft(inputs[1:])
    rows = []
    for bin in bins:
        if not 1 <= bin < pairs // 2:
            raise SpectrumError(f"bin {bin} is outside 1 to {pairs // 2 - 1}")
        if abs(applied[bin]) < 1e-3 * numpy.max(numpy.abs(applied[1:])):
            raise SpectrumError(f"no tone at bin {bin}")
        rows.append({"bin": bin, "pair_gain": abs(averaged[bin]) / (STAGE_GAIN * abs(applied[bin])),
                     "stage_gain": abs(stage[bin]) / (STAGE_GAIN * abs(applied[bin])),
                     "cosine": abs(math.cos(math.pi * bin / pairs))})
    return rows


def tones(options):
    samples = read_samples(options.samples, ("output", "input", "chop_level"))
    signs = chop_signs(samples["chop_level"])
    if numpy.any(signs[1:] == signs[:-1]):
        raise SpectrumError("chop missed a toggle")
    pairs = len(samples["output"]) - 1
    rows = tone_gains(samples["output"], samples["input"], options.bins)
    lines = ["frequency_khz,pair_gain,cosine,difference_pct,stage_gain"]
    for row in rows:
        frequency = row["bin"] / (pairs * options.sample)
        lines.append(f"{frequency / 1e3:.3f},{row['pair_gain']:.5f},{row['cosine']:.5f},"
                     f"{(row['pair_gain'] / row['cosine'] - 1) * 100:+.3f},{row['stage_gain']:.5f}")
    write_lines(options.table, lines)
    inside = [row for row in rows if row["bin"] / (pairs * options.sample) <= BAND_HZ]
    if not inside:
        raise SpectrumError("no tone inside the band")
    printed = {"pairs": pairs, "tones": len(rows),
               "worst_band_pct": max(abs(row["pair_gain"] / row["cosine"] - 1) for row in inside) * 100,
               "stage_gain_low": rows[0]["stage_gain"],
               "droop_band_pct": (1 - min(row["pair_gain"] / rows[0]["pair_gain"] for row in inside)) * 100}
    write_lines(options.figures, [f"{name} = {value:.6g}" for name, value in printed.items()])


def write_lines(path, lines):
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Spectra and tone gains of the chopped variant's streamed records.")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("noise")
    command.add_argument("chopped", help="stream_samples.txt of the chopped run")
    command.add_argument("unchopped", help="stream_samples.txt of the unchopped run")
    command.add_argument("--sizing", required=True, help="sizing_spectra.txt of the sizing bench")
    command.add_argument("--estimate", required=True, help="run.log of the chop_noise bench")
    command.add_argument("--figures", required=True, help="text file of name = value lines to write")
    command.add_argument("--spectra", required=True, help="spectra to write, in V/rtHz at the stage's input")
    command = commands.add_parser("tones")
    command.add_argument("samples", help="tone_samples.txt of the tone run")
    command.add_argument("--bins", type=int, nargs="+", required=True)
    command.add_argument("--table", required=True, help="CSV table to write")
    command.add_argument("--figures", required=True, help="text file of name = value lines to write")
    for command in commands.choices.values():
        command.add_argument("--sample", type=float, default=1e-6, help="sample interval (s)")
    options = parser.parse_args(argv)
    try:
        (noise if options.command == "noise" else tones)(options)
    except SpectrumError as error:
        print(f"chop_record_spectra: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
