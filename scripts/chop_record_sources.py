import argparse
import math
import os
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import records_figures as figures  # noqa: E402

GROUPS = ("pair", "sinks", "tops")
SOURCES = {"fold": ("pair", "sinks"), "top": ("tops",)}
FIT_LOW_HZ = 10.0
FIT_HIGH_HZ = 1e4


class SourceError(Exception):
    pass


# SIZING SPECTRA
# wrdata of the sizing bench: frequency, then the total and each group, input referred.
def read_sizing(folder):
    path = os.path.join(folder, "sizing_spectra.txt")
    try:
        rows = figures.read_wrdata(path, vectors=1 + len(GROUPS))
    except figures.RecordError as error:
        raise SourceError(str(error)) from None
    frequencies = numpy.array([row[0] for row in rows])
    spectra = {name: numpy.array([row[2 * index + 1] for row in rows])
               for index, name in enumerate(("total",) + GROUPS)}
    if numpy.any(numpy.diff(frequencies) <= 0):
        raise SourceError(f"{path}: the frequencies do not rise")
    log = os.path.join(folder, "run.log")
    if not os.path.isfile(log):
        raise SourceError(f"{log}: no such file")
    with open(log) as handle:
        printed = figures.read_figures(handle.read())
    if "gm_pair_ms" not in printed or printed["gm_pair_ms"] <= 0:
        raise SourceError(f"{log}: no positive gm_pair_ms")
    return frequencies, spectra, printed["gm_pair_ms"] * 1e-3


# FLICKER FIT
# The flicker part is the density squared less its value at the top of the sweep, where every
# group is white. It is fitted as K*(1 kHz/f)^alpha by least squares on log-log axes.
def flicker_fit(frequencies, density, low=FIT_LOW_HZ, high=FIT_HIGH_HZ):
    frequencies, density = numpy.asarray(frequencies, float), numpy.asarray(density, float)
    if len(frequencies) != len(density) or len(frequencies) < 3:
        raise SourceError("a fit needs a spectrum of at least three points")
    if frequencies[-1] < 10 * high:
        raise SourceError(f"the sweep ends at {frequencies[-1]:g} Hz, too close to the fit's {high:g} Hz")
    white = density[-1] ** 2
    band = (frequencies >= low) & (frequencies <= high)
    excess = density[band] ** 2 - white
    if band.sum() < 3:
        raise SourceError(f"fewer than three points from {low:g} to {high:g} Hz")
    if numpy.any(excess <= 0):
        raise SourceError("the spectrum falls to its white level inside the fit band")
    slope, intercept = numpy.polyfit(numpy.log(frequencies[band] / 1e3), numpy.log(excess), 1)
    level, alpha = math.exp(intercept), -slope
    fitted = level * (frequencies[band] / 1e3) ** -alpha
    error = float(numpy.max(numpy.abs(fitted / excess - 1)))
    return {"level": level, "alpha": alpha, "white": white, "fit_error": error}


# SHAPED NOISE
# Gaussian white noise of unit variance has a one-sided density of 2*step, so each bin is
# scaled by sqrt(S(f)/(2*step)). The mean is zero and the sequence is periodic in its length.
def shaped_noise(density, step, count, generator):
    spectrum = numpy.fft.rfft(generator.standard_normal(count))
    frequencies = numpy.fft.rfftfreq(count, step)
    gains = numpy.zeros(len(frequencies))
    gains[1:] = numpy.sqrt(density(frequencies[1:]) / (2 * step))
    return numpy.fft.irfft(spectrum * gains, count)


def flicker_density(fits):
    return lambda frequency: sum(fit["level"] * (frequency / 1e3) ** -fit["alpha"] for fit in fits)


# PWL SOURCES
def pwl(name, node, times, values):
    lines = [f"{name} {node} 0 pwl("]
    pairs = [f"{time:.7e} {value:.6e}" for time, value in zip(times, values)]
    lines += ["+ " + "  ".join(pairs[index:index + 4]) for index in range(0, len(pairs), 4)]
    return "\n".join(lines + ["+ )"])


def timing_params(first, sample, count):
    return f".param t_first={first:.6e} t_sample={sample:.6e} n_samples={count}"


def write(path, text):
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    scratch = f"{path}.new"
    with open(scratch, "w") as handle:
        handle.write(text)
    os.replace(scratch, path)


# NOISE COMMAND
# Each source is the input-referred flicker of its groups in volts. The deck turns it into a
# current gm*v/2 between the two nodes, which equals v at the pair's input.
def noise(options):
    frequencies, spectra, gm = read_sizing(options.sizing)
    fits = {name: flicker_fit(frequencies, spectra[name]) for name in GROUPS}
    total = flicker_fit(frequencies, spectra["total"])
    generator = numpy.random.default_rng(options.seed)
    count = int(round((options.samples + 2) * options.sample / options.step))
    # Half a step off the sample grid, so that no noise point falls on a clock edge. Two
    # breakpoints a rounding error apart stopped the transient with a timestep of 1e-20 s.
    times = options.first + options.step * (numpy.arange(count) + 0.5)
    waves = {source: shaped_noise(flicker_density([fits[group] for group in groups]), options.step, count, generator)
             for source, groups in SOURCES.items()}

    header = [f"* Generated by scripts/chop_record_sources.py noise from {options.sizing}/sizing_spectra.txt",
              f"* with seed {options.seed}. Do not edit: rerun the script.",
              timing_params(options.first, options.sample, options.samples + 1),
              f".param gm_pair={gm:.6e} noise_start={times[0]:.7e} noise_stop={times[-1]:.7e}"]
    sources = [pwl(f"V{source}_noise", f"{source}_noise", numpy.concatenate(([0.0], times)),
                   numpy.concatenate(([0.0], wave))) for source, wave in waves.items()]
    write(options.out, "\n".join(header + sources) + "\n")

    summary = [f"seed = {options.seed}", f"gm_pair_ms = {gm * 1e3:.6g}", f"step_ns = {options.step * 1e9:.6g}",
               f"points = {count}", f"samples = {options.samples + 1}",
               f"total_flicker_1k_nv = {math.sqrt(total['level']) * 1e9:.6g}",
               f"total_alpha = {total['alpha']:.6g}", f"total_white_nv = {math.sqrt(total['white']) * 1e9:.6g}"]
    for name, fit in fits.items():
        summary += [f"{name}_flicker_1k_nv = {math.sqrt(fit['level']) * 1e9:.6g}", f"{name}_alpha = {fit['alpha']:.6g}",
                    f"{name}_fit_error_pct = {fit['fit_error'] * 100:.3g}"]
    for source, wave in waves.items():
        summary.append(f"{source}_rms_uv = {float(numpy.std(wave)) * 1e6:.6g}")
    groups_1k = sum(fit["level"] for fit in fits.values())
    summary.append(f"group_share_pct = {groups_1k / total['level'] * 100:.4g}")
    write(options.summary, "\n".join(summary) + "\n")


# TONES COMMAND
# A level a sample, held from one reset to the next and changed in the middle of the reset,
# where the deck's gate holds the input at vicm. The tones sit on bins of the pair averages,
# so the sequence repeats after that many samples.
def tone_levels(bins, pairs, amplitude):
    if not bins or min(bins) < 1 or max(bins) >= pairs // 2:
        raise SourceError(f"tone bins must lie from 1 to {pairs // 2 - 1}")
    if len(set(bins)) != len(bins):
        raise SourceError("a tone bin is given twice")
    index = numpy.arange(pairs + 1)
    phases = [math.pi * order * order / len(bins) for order in range(len(bins))]
    return sum(amplitude * numpy.sin(2 * math.pi * bin * index / pairs + phase) for bin, phase in zip(bins, phases))


def tones(options):
    levels = tone_levels(options.bins, options.pairs, options.amplitude)
    change = options.first + options.sample * numpy.arange(len(levels)) + options.change
    times, values = [0.0], [levels[0]]
    for time, previous, level in zip(change[1:], levels[:-1], levels[1:]):
        times += [time, time + 5e-9]
        values += [previous, level]
    header = [f"* Generated by scripts/chop_record_sources.py tones, bins {' '.join(map(str, options.bins))}"
              f" of {options.pairs} pair averages. Do not edit: rerun the script.",
              timing_params(options.first, options.sample, len(levels))]
    write(options.out, "\n".join(header + [pwl("Vlevel", "level", times, values)]) + "\n")
    summary = [f"pairs = {options.pairs}", f"samples = {len(levels)}", f"amplitude_mv = {options.amplitude * 1e3:.6g}",
               f"peak_mv = {float(numpy.max(numpy.abs(levels))) * 1e3:.6g}"]
    summary += [f"bin_{bin} = {bin / (options.pairs * options.sample):.6g}" for bin in options.bins]
    write(options.summary, "\n".join(summary) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Writes the stimuli of the chopped variant's streamed records.")
    commands = parser.add_subparsers(dest="command", required=True)
    for name in ("noise", "tones"):
        command = commands.add_parser(name)
        command.add_argument("out", help="include file for the deck")
        command.add_argument("summary", help="text file of name = value lines")
        command.add_argument("--first", type=float, default=40e-6, help="start of the first sample (s)")
        command.add_argument("--sample", type=float, default=1e-6, help="sample interval (s)")
    commands.choices["noise"].add_argument("--sizing", required=True, help="run folder of the sizing bench")
    commands.choices["noise"].add_argument("--seed", type=int, required=True)
    commands.choices["noise"].add_argument("--samples", type=int, required=True, help="pair averages to stream")
    commands.choices["noise"].add_argument("--step", type=float, default=50e-9, help="noise time step (s)")
    commands.choices["tones"].add_argument("--pairs", type=int, required=True, help="pair averages in one period")
    commands.choices["tones"].add_argument("--bins", type=int, nargs="+", required=True)
    commands.choices["tones"].add_argument("--amplitude", type=float, required=True, help="each tone's amplitude (V)")
    commands.choices["tones"].add_argument("--change", type=float, default=60e-9, help="level change in the reset (s)")
    options = parser.parse_args(argv)
    try:
        (noise if options.command == "noise" else tones)(options)
    except SourceError as error:
        print(f"chop_record_sources: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
