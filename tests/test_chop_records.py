import math
import os
import sys
import tempfile
import unittest

import numpy

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases", "chop_records")
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import chop_record_sources as sources  # noqa: E402
import chop_record_spectra as spectra  # noqa: E402

SAMPLE_HEADER = " index output injected injected_open chop_level\n"


def write(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


# The error at the reset's opening is taken as that of the sample before, which is enough to
# keep the two apart in the split of the noise gain.
def sample_file(folder, name, output, injected, levels):
    opened = numpy.roll(injected, 1)
    lines = [SAMPLE_HEADER] + [f" {index:.10e} {value:.10e} {noise:.10e} {before:.10e} {level:.10e}\n"
                               for index, (value, noise, before, level)
                               in enumerate(zip(output, injected, opened, levels))]
    return write(folder, name, "".join(lines))


# FLICKER FIT AND SIZING
class FlickerFit(unittest.TestCase):
    def spectrum(self, level, alpha, white):
        frequencies = numpy.logspace(0, 7, 71)
        return frequencies, numpy.sqrt(white + level * (frequencies / 1e3) ** -alpha)

    def test_known_law(self):
        fit = sources.flicker_fit(*self.spectrum((50e-9) ** 2, 1.1, (6e-9) ** 2))
        # The flicker left at the top of the sweep is taken as white, which costs 1e-4.
        self.assertAlmostEqual(fit["level"] / (50e-9) ** 2, 1.0, places=3)
        self.assertAlmostEqual(fit["alpha"], 1.1, places=3)
        self.assertLess(fit["fit_error"], 1e-3)

    def test_white_spectrum_refused(self):
        frequencies = numpy.logspace(0, 7, 71)
        with self.assertRaises(sources.SourceError):
            sources.flicker_fit(frequencies, numpy.full(71, 6e-9))

    def test_short_sweep_refused(self):
        frequencies, density = self.spectrum((50e-9) ** 2, 1.0, (6e-9) ** 2)
        with self.assertRaises(sources.SourceError):
            sources.flicker_fit(frequencies[:45], density[:45])

    def test_sizing_case(self):
        frequencies, found, gm = sources.read_sizing(os.path.join(CASES, "sizing"))
        self.assertEqual(len(frequencies), 71)
        self.assertAlmostEqual(gm, 1.62304e-3)
        fit = sources.flicker_fit(frequencies, found["pair"])
        self.assertAlmostEqual(math.sqrt(fit["level"]) * 1e9, 40.85, places=1)

    def test_sizing_refusals(self):
        for folder in ("sizing_garbled", "sizing_without_gm", "nothing_here"):
            with self.assertRaises(sources.SourceError):
                sources.read_sizing(os.path.join(CASES, folder))


# SHAPED NOISE
class ShapedNoise(unittest.TestCase):
    def test_white_level(self):
        # 10 nV/rtHz white at a 1 us step: the estimate must give it back within 3%.
        generator = numpy.random.default_rng(11)
        noise = sources.shaped_noise(lambda frequency: (10e-9) ** 2 + 0 * frequency, 1e-6, 1 << 18, generator)
        frequencies, density, _ = spectra.welch(noise, 1e-6)
        self.assertAlmostEqual(math.sqrt(numpy.mean(density)) / 10e-9, 1.0, delta=0.03)
        self.assertAlmostEqual(float(numpy.std(noise)), 10e-9 * math.sqrt(0.5e6), delta=0.03 * 10e-9 * 707)

    def test_flicker_level(self):
        generator = numpy.random.default_rng(12)
        law = sources.flicker_density([{"level": (50e-9) ** 2, "alpha": 1.0}])
        noise = sources.shaped_noise(law, 1e-6, 1 << 18, generator)
        frequencies, density, _ = spectra.welch(noise, 1e-6)
        band = (frequencies >= 5e3) & (frequencies <= 50e3)
        ratio = numpy.mean(density[band] / law(frequencies[band]))
        self.assertAlmostEqual(ratio, 1.0, delta=0.05)

    def test_same_seed_same_noise(self):
        law = sources.flicker_density([{"level": 1e-15, "alpha": 1.0}])
        first = sources.shaped_noise(law, 50e-9, 4096, numpy.random.default_rng(1))
        second = sources.shaped_noise(law, 50e-9, 4096, numpy.random.default_rng(1))
        self.assertTrue(numpy.array_equal(first, second))

    def test_noise_file(self):
        with tempfile.TemporaryDirectory() as folder:
            include, summary = os.path.join(folder, "noise.inc"), os.path.join(folder, "summary.txt")
            status = sources.main(["noise", include, summary, "--sizing", os.path.join(CASES, "sizing"),
                                   "--seed", "1", "--samples", "7"])
            self.assertEqual(status, 0)
            with open(include) as handle:
                text = handle.read()
            with open(summary) as handle:
                printed = handle.read()
        # Nine samples of 1 us on a 50 ns grid, the grid half a step off the first sample.
        self.assertIn(".param t_first=4.000000e-05 t_sample=1.000000e-06 n_samples=8", text)
        self.assertIn("noise_start=4.0025000e-05", text)
        self.assertIn("Vfold_noise fold_noise 0 pwl(", text)
        self.assertIn("Vtop_noise top_noise 0 pwl(", text)
        self.assertIn("points = 180", printed)
        self.assertIn("group_share_pct = ", printed)

    def test_noise_file_without_sizing(self):
        with tempfile.TemporaryDirectory() as folder:
            status = sources.main(["noise", os.path.join(folder, "n.inc"), os.path.join(folder, "s.txt"),
                                   "--sizing", os.path.join(CASES, "nothing_here"), "--seed", "1", "--samples", "7"])
            self.assertEqual(status, 1)
            self.assertFalse(os.path.exists(os.path.join(folder, "n.inc")))


# TONES
class Tones(unittest.TestCase):
    def test_levels_on_bins(self):
        levels = sources.tone_levels([1, 5], 64, 0.04)
        self.assertEqual(len(levels), 65)
        self.assertAlmostEqual(levels[0], levels[-1], places=12)
        amplitudes = numpy.abs(numpy.fft.rfft(levels[1:])) * 2 / 64
        self.assertAlmostEqual(amplitudes[1], 0.04, places=9)
        self.assertAlmostEqual(amplitudes[5], 0.04, places=9)
        self.assertAlmostEqual(amplitudes[3], 0.0, places=9)

    def test_bad_bins(self):
        for bins in ([0], [32], [3, 3]):
            with self.assertRaises(sources.SourceError):
                sources.tone_levels(bins, 64, 0.04)

    def test_known_gains(self):
        # A stage of gain -2*(1 - 0.002): the pair averages pass cos(pi m/N) of it exactly.
        levels = sources.tone_levels([1, 12], 256, 0.04)
        rows = spectra.tone_gains(-2 * 0.998 * levels, levels, [1, 12])
        self.assertAlmostEqual(rows[0]["pair_gain"], 0.998 * math.cos(math.pi / 256), places=9)
        self.assertAlmostEqual(rows[1]["pair_gain"], 0.998 * math.cos(math.pi * 12 / 256), places=9)
        self.assertAlmostEqual(rows[1]["stage_gain"], 0.998, places=9)

    def test_missing_tone(self):
        levels = sources.tone_levels([1], 256, 0.04)
        with self.assertRaises(spectra.SpectrumError):
            spectra.tone_gains(-2 * levels, levels, [1, 12])

    def test_worst_in_both_orders(self):
        for gains in ((0.990, 0.999), (0.999, 0.990)):
            with tempfile.TemporaryDirectory() as folder:
                levels = sources.tone_levels([1, 11], 256, 0.04)
                parts = [sources.tone_levels([bin], 256, 0.04) for bin in (1, 11)]
                output = -2 * (gains[0] * parts[0] + gains[1] * parts[1])
                chop = numpy.where(numpy.arange(257) % 2 == 0, 3.3, 0.0)
                path = write(folder, "tones.txt", "".join(
                    [" index output input chop_level\n"] +
                    [f" {index} {value:.12e} {level:.12e} {high:.3f}\n"
                     for index, (value, level, high) in enumerate(zip(output, levels, chop))]))
                table, found = os.path.join(folder, "gain.csv"), os.path.join(folder, "figures.txt")
                status = spectra.main(["tones", path, "--bins", "1", "11", "--table", table, "--figures", found])
                self.assertEqual(status, 0)
                with open(found) as handle:
                    self.assertIn("worst_band_pct = 1\n", handle.read())


# SPECTRUM
class Spectrum(unittest.TestCase):
    def test_known_tone(self):
        # A 10 uV tone on bin 50: the density summed over its bins gives back A^2/2.
        values = 10e-6 * numpy.sin(2 * math.pi * 50 * numpy.arange(4096) / 1024)
        frequencies, density, segments = spectra.welch(values, 1e-6)
        self.assertEqual(segments, 7)
        power = numpy.sum(density[46:53]) * (frequencies[1] - frequencies[0])
        self.assertAlmostEqual(power / (10e-6) ** 2 * 2, 1.0, places=3)
        self.assertAlmostEqual(frequencies[int(numpy.argmax(density))], 50 / 1024e-6, places=6)

    def test_too_short(self):
        with self.assertRaises(spectra.SpectrumError):
            spectra.welch(numpy.zeros(1000), 1e-6)

    def test_pair_average(self):
        self.assertEqual(list(spectra.pair_average([1.0, 3.0, 5.0, -5.0])), [2.0, 4.0, 0.0])

    def test_noise_gain_signed_and_demodulated(self):
        generator = numpy.random.default_rng(3)
        noise = generator.standard_normal(4096)
        signs = numpy.where(numpy.arange(4096) % 2 == 0, 1.0, -1.0)
        for gain in (-5.0, 3.0):
            found, residual = spectra.noise_gain(gain * signs * noise + 1e-3 * signs + 2e-3, noise, signs, 1e-6)
            self.assertAlmostEqual(found, gain, places=9)
            self.assertLess(residual, 1e-9)

    def test_flat_noise_refused(self):
        with self.assertRaises(spectra.SpectrumError):
            spectra.noise_gain(numpy.ones(64), numpy.zeros(64), numpy.ones(64), 1e-6)


class SampleFiles(unittest.TestCase):
    names = ("output", "injected", "injected_open", "chop_level")

    def test_read(self):
        with tempfile.TemporaryDirectory() as folder:
            path = sample_file(folder, "s.txt", [1.0, 2.0], [0.1, 0.2], [3.3, 0.0])
            found = spectra.read_samples(path, self.names)
        self.assertEqual(list(found["output"]), [1.0, 2.0])
        self.assertEqual(list(found["chop_level"]), [3.3, 0.0])

    def test_refusals(self):
        good = SAMPLE_HEADER + " 0 1 2 3 4\n 1 1 2 3 4\n"
        for text in (good.replace("injected_open", "opened"), good.replace(" 1 1 2 3 4", " 2 1 2 3 4"),
                     good.replace(" 1 1 2 3 4", " 1 1 2 x 4"), good.replace(" 1 1 2 3 4", " 1 1 2 3"),
                     good.replace(" 1 1 2 3 4", " 1 1 nan 3 4"), SAMPLE_HEADER + " 0 1 2 3 4\n"):
            with tempfile.TemporaryDirectory() as folder:
                with self.assertRaises(spectra.SpectrumError):
                    spectra.read_samples(write(folder, "s.txt", text), self.names)
        with self.assertRaises(spectra.SpectrumError):
            spectra.read_samples(os.path.join(CASES, "nothing_here.txt"), self.names)

    def test_chop_levels(self):
        self.assertEqual(list(spectra.chop_signs([3.3, 0.0, 3.29])), [1.0, -1.0, 1.0])
        for levels in ([0.0, 0.0], [3.3, 2048.0], [3.3, -2.0]):
            with self.assertRaises(spectra.SpectrumError):
                spectra.chop_signs(levels)

    def test_noise_figures(self):
        # A stage of noise gain -5 with no error of its own: the streamed spectra are the ideal ones.
        generator = numpy.random.default_rng(6)
        noise = sources.shaped_noise(lambda frequency: (50e-9) ** 2 * 1e3 / frequency, 1e-6, 2049, generator)
        signs = numpy.where(numpy.arange(2049) % 2 == 0, 1.0, -1.0)
        with tempfile.TemporaryDirectory() as folder:
            chopped = sample_file(folder, "c.txt", -5 * signs * noise, noise, 1.65 + 1.65 * signs)
            unchopped = sample_file(folder, "u.txt", -5 * noise, noise, numpy.full(2049, 3.3))
            found = os.path.join(folder, "f.txt")
            status = spectra.main(["noise", chopped, unchopped, "--sizing",
                                   os.path.join(CASES, "sizing", "sizing_spectra.txt"), "--estimate",
                                   os.path.join(CASES, "estimate.log"), "--figures", found,
                                   "--spectra", os.path.join(folder, "s.txt")])
            self.assertEqual(status, 0)
            with open(found) as handle:
                printed = spectra.figures.read_figures(handle.read())
        self.assertAlmostEqual(printed["noise_gain_unchopped"], -5, places=4)
        self.assertAlmostEqual(printed["noise_gain_chopped"], -5, places=4)
        self.assertAlmostEqual(printed["unchopped_1k_nv"] / printed["ideal_unchopped_1k_nv"], 1, places=4)
        self.assertAlmostEqual(printed["chopped_1k_nv"] / printed["ideal_chopped_1k_nv"], 1, places=4)
        self.assertAlmostEqual(printed["floor_nv"], 7.54465 * 2.5, places=3)
        self.assertAlmostEqual(printed["estimate_1k_nv"], 7.57877 * 2.5, places=3)
        self.assertEqual(printed["bin_hz"], 976.562)
        self.assertGreater(printed["suppression_1k_db"], 10)

    def test_runs_must_share_the_noise(self):
        generator = numpy.random.default_rng(4)
        noise = generator.standard_normal(1025) * 1e-6
        chopped = numpy.where(numpy.arange(1025) % 2 == 0, 3.3, 0.0)
        with tempfile.TemporaryDirectory() as folder:
            first = sample_file(folder, "c.txt", 5 * noise, noise, chopped)
            second = sample_file(folder, "u.txt", 5 * noise, 1.01 * noise, numpy.full(1025, 3.3))
            toggled = sample_file(folder, "t.txt", 5 * noise, noise, chopped)
            arguments = ["--sizing", os.path.join(CASES, "sizing", "sizing_spectra.txt"),
                         "--estimate", os.path.join(CASES, "estimate.log"),
                         "--figures", os.path.join(folder, "f.txt"), "--spectra", os.path.join(folder, "s.txt")]
            self.assertEqual(spectra.main(["noise", first, second] + arguments), 1)
            self.assertEqual(spectra.main(["noise", first, toggled] + arguments), 1)
            self.assertFalse(os.path.exists(os.path.join(folder, "f.txt")))


if __name__ == "__main__":
    unittest.main()
