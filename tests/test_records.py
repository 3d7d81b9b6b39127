import math
import os
import sys
import tempfile
import unittest

import numpy

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases", "records")
FIXTURES = os.path.join(HERE, "fixtures", "records")
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import records  # noqa: E402

SAMPLE_HEADER = " index output injected injected_open chop_level\n"


def write(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def read(folder, name):
    with open(os.path.join(folder, name)) as handle:
        return handle.read()


def facts(folder, name="facts.txt"):
    return dict(line.split(" = ", 1) for line in read(folder, name).splitlines())


# The error when the reset opens is taken as that of the sample before, enough to keep the
# two apart in the split of the noise gain.
def sample_file(folder, name, output, injected, levels):
    rows = enumerate(zip(output, injected, numpy.roll(injected, 1), levels))
    lines = [f" {index:.10e} {value:.10e} {noise:.10e} {before:.10e} {level:.10e}\n"
             for index, (value, noise, before, level) in rows]
    return write(folder, name, SAMPLE_HEADER + "".join(lines))


def tone_file(folder, gains, bins=(1, 11)):
    index = numpy.arange(257)
    parts = [0.04 * numpy.sin(2 * math.pi * bin * index / 256 + math.pi * order * order / len(bins))
             for order, bin in enumerate(bins)]
    levels = sum(parts)
    output = -2 * sum(gain * part for gain, part in zip(gains, parts))
    chop = numpy.where(index % 2 == 0, 3.3, 0.0)
    return write(folder, "tones.txt", " index output input chop_level\n" + "".join(
        f" {row} {value:.12e} {level:.12e} {high:.3f}\n"
        for row, (value, level, high) in enumerate(zip(output, levels, chop))))


def refused(test, arguments, message):
    with test.assertRaises(SystemExit) as caught:
        records.main(arguments)
    test.assertIn(message, str(caught.exception.code))


# TRIM RECORD
class Trim(unittest.TestCase):
    def setUp(self):
        # A tester entry that accepts 7.5 to 13 uA, in place of the Tcl procedure
        accepts = records.tester_accepts
        records.tester_accepts = lambda reading: 7.5 <= reading <= 13.0
        self.addCleanup(setattr, records, "tester_accepts", accepts)

    def run_trim(self, folder, run=os.path.join(CASES, "trim_run")):
        records.main(["trim", run, os.path.join(CASES, "trim_config.toml"), folder])

    def test_known_tables(self):
        # tt has its largest error first, ss its largest last, and ss's worst current lies below target.
        with tempfile.TemporaryDirectory() as folder:
            self.run_trim(folder)
            self.assertEqual(read(folder, "corners.csv").splitlines()[1:], [
                "tt,3,0,0,9.700 / 0.200,16 to 18,10.017,0.076,10.100,1.200 (sample 1)",
                "ss,3,0,0,12.000 / 0.200,3 to 5,9.990,0.079,9.900,1.500 (sample 3)", "ff,1,1,1,,,,,,"])
            self.assertEqual(read(folder, "failures.txt"), "- ff, sample 2: '6.7000 uA': itest reading '6.7000 uA' "
                             "needs a code beyond the trim range\n- ff, sample 3: no run folder or log\n")
            self.assertIn("ff,3,missing,no run folder or log", read(folder, "samples.csv"))
            found = facts(folder)
        self.assertEqual([found[name] for name in ("all", "trimmed", "refused_or_none", "failed", "values", "status",
                                                   "named")], ["9", "7", "1", "1", "7", "error", "1"])
        self.assertEqual([found[name] for name in ("lowest", "lowest_margin", "accepted_low", "highest",
                                                   "highest_margin", "accepted_high")],
                         ["8.000 uA at ff sample 1", "6.7", "7.500", "12.200 uA at ss sample 2", "6.2", "13.000"])

    def test_worst_current_in_either_order(self):
        for values, worst in (([9.5, 10.8], 10.8), ([10.8, 9.5], 10.8), ([10.2, 9.7], 9.7), ([9.7, 10.2], 9.7)):
            self.assertEqual(records.spread(values)[2], worst)
        self.assertAlmostEqual(records.spread([9.0, 11.0])[1], math.sqrt(2.0))

    def test_run_without_report(self):
        with tempfile.TemporaryDirectory() as folder:
            os.makedirs(os.path.join(folder, "run", "spec"))
            write(os.path.join(folder, "run", "spec"), "values.csv", "row,where,value,unit,netlist\n")
            refused(self, ["trim", os.path.join(folder, "run"), os.path.join(CASES, "trim_config.toml"), folder],
                    "no report at")


# MODEL RECORDS
class Model(unittest.TestCase):
    def model(self, folder, noise=("Transistors=transistors.txt", "Model=model.txt")):
        card = write(folder, "card.inc", ".model purediff_ota_fit purediff_ota_model\n+ gm = 0.0016\n+ fp2 = 3e8\n")
        records.main(["model", card, folder, "--transfer", f"Line={CASES}/transfer.txt", "--noise",
                      *(label.replace("=", f"={CASES}/") for label in noise)])

    def test_known_tables(self):
        # A bump of 1 mV at vid 0 on 101 points leaves 100/101 of itself there.
        with tempfile.TemporaryDirectory() as folder:
            self.model(folder)
            self.assertIn("Largest residual (mV),+0.99010 at vid +0.00 V", read(folder, "transfer.csv"))
            self.assertIn("Fitted gain,2.00000", read(folder, "transfer.csv"))
            self.assertEqual(read(folder, "card.csv"), "Parameter,Value\ngm,0.0016\nfp2,3e8\n")
            spectra = read(folder, "spectra.csv").splitlines()
            found = facts(folder)
        self.assertEqual(spectra[0], "Frequency (Hz),Transistors (nV/rtHz),Model (nV/rtHz),Model / transistors")
        self.assertIn("1,1e+03,900,0.90", spectra)
        self.assertIn("1e+08,6,7.2,1.20", spectra)
        self.assertEqual((found["gap"], found["gap_size"], found["fit_band_gap"]),
                         ("+20.0% at 1e+08 Hz", "20.0", "+5.0% at 1e+04 Hz"))

    def test_gap_in_either_order(self):
        # The model over the transistors, then the transistors over the model
        with tempfile.TemporaryDirectory() as folder:
            self.model(folder, ("Model=model.txt", "Transistors=transistors.txt"))
            self.assertEqual(facts(folder)["gap"], "-16.7% at 1e+08 Hz")

    def test_spectra_at_other_frequencies(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(SystemExit) as caught:
                self.model(folder, ("Transistors=transistors.txt", "Model=model_shifted.txt"))
        self.assertIn("different frequencies", str(caught.exception.code))

    def test_line_fit_bump_at_either_end(self):
        # On x = -0.5..0.5 a unit bump at an end leaves 1 - 1/101 - 0.25/(sum of x^2) of itself there.
        xs = [-0.5 + index / 100 for index in range(101)]
        spread = sum(x * x for x in xs)
        for end in (0, 100):
            with tempfile.TemporaryDirectory() as folder:
                ys = [2.0 * x for x in xs]
                ys[end] += 1.0
                fit = records.line_fit(write(folder, "t.txt", "".join(f" {x:.6e} {y:.9e}\n" for x, y in zip(xs, ys))))
            self.assertEqual(fit["at"], xs[end])
            self.assertAlmostEqual(fit["largest"], 1.0 - 1.0 / 101 - 0.25 / spread, places=6)


# CHOPPED VARIANT
class Sources(unittest.TestCase):
    def spectrum(self, level, alpha, white):
        frequencies = numpy.logspace(0, 7, 71)
        return frequencies, numpy.sqrt(white + level * (frequencies / 1e3) ** -alpha)

    def test_known_law(self):
        # The flicker left at the top of the sweep is taken as white, which costs 1e-4.
        fit = records.flicker_fit(*self.spectrum((50e-9) ** 2, 1.1, (6e-9) ** 2))
        self.assertAlmostEqual(fit["level"] / (50e-9) ** 2, 1.0, places=3)
        self.assertAlmostEqual(fit["alpha"], 1.1, places=3)
        self.assertLess(fit["fit_error"], 1e-3)

    def test_white_or_short_spectrum_refused(self):
        frequencies, density = self.spectrum((50e-9) ** 2, 1.0, (6e-9) ** 2)
        for found in ((frequencies, numpy.full(71, 6e-9)), (frequencies[:45], density[:45])):
            with self.assertRaises(records.InputError):
                records.flicker_fit(*found)

    def test_sizing_fixture(self):
        frequencies, found = records.sizing(os.path.join(FIXTURES, "sizing", "sizing_spectra.txt"))
        self.assertEqual(len(frequencies), 71)
        fit = records.flicker_fit(frequencies, found["pair"])
        self.assertAlmostEqual(math.sqrt(fit["level"]) * 1e9, 40.85, places=1)

    def test_noise_file(self):
        with tempfile.TemporaryDirectory() as folder:
            records.main(["chop_sources", os.path.join(folder, "noise.inc"), os.path.join(folder, "summary.txt"),
                          "--sizing", os.path.join(FIXTURES, "sizing"), "--seed", "1", "--samples", "7"])
            text, summary = read(folder, "noise.inc"), read(folder, "summary.txt")
        # Nine samples of 1 us on a 50 ns grid, the grid half a step off the first sample
        self.assertIn(".param t_first=4.000000e-05 t_sample=1.000000e-06 n_samples=8", text)
        self.assertIn(".param gm_pair=1.623040e-03 noise_start=4.0025000e-05", text)
        self.assertIn("Vfold_noise fold_noise 0 pwl(", text)
        self.assertIn("Vtop_noise top_noise 0 pwl(", text)
        self.assertIn("points = 180", summary)
        self.assertIn("pair_flicker_1k_nv = 40.85", summary)

    def test_garbled_sizing_refused(self):
        for sizing, message in ((os.path.join(CASES, "sizing_garbled"), "sizing_spectra.txt:30: not 8 finite numbers"),
                                (os.path.join(CASES, "sizing_without_gm"), "no gm_pair_ms"),
                                (os.path.join(CASES, "nothing_here"), "no data file")):
            with tempfile.TemporaryDirectory() as folder:
                refused(self, ["chop_sources", os.path.join(folder, "n.inc"), os.path.join(folder, "s.txt"), "--sizing",
                               sizing, "--seed", "1", "--samples", "7"], message)
                self.assertFalse(os.path.exists(os.path.join(folder, "n.inc")))

    def test_shaped_noise_levels(self):
        # 10 nV/rtHz white at a 1 us step, and 50 nV/rtHz at 1 kHz in 1/f, come back within 3 and 5%.
        for fit, band, within in (({"level": (10e-9) ** 2, "alpha": 0.0}, (1e3, 4e5), 0.03),
                                  ({"level": (50e-9) ** 2, "alpha": 1.0}, (5e3, 50e3), 0.05)):
            noise = records.shaped_noise([fit], 1e-6, 1 << 18, numpy.random.default_rng(11))
            frequencies, density, _ = records.welch(noise)
            inside = (frequencies >= band[0]) & (frequencies <= band[1])
            law = fit["level"] * (frequencies[inside] / 1e3) ** -fit["alpha"]
            self.assertAlmostEqual(numpy.mean(density[inside] / law), 1.0, delta=within)
        first, second = (records.shaped_noise([fit], 50e-9, 4096, numpy.random.default_rng(1)) for _ in range(2))
        self.assertTrue(numpy.array_equal(first, second))

    def test_tone_levels(self):
        with tempfile.TemporaryDirectory() as folder:
            records.main(["chop_levels", os.path.join(folder, "levels.inc"), "--pairs", "64", "--bins", "1", "5",
                          "--amplitude", "0.04"])
            text = read(folder, "levels.inc")
            self.assertIn("n_samples=65", text)
            self.assertIn("Vlevel level 0 pwl(", text)
            for bins in (["0"], ["32"], ["3", "3"]):
                refused(self, ["chop_levels", os.path.join(folder, "x.inc"), "--pairs", "64", "--bins", *bins,
                               "--amplitude", "0.04"], "tone bins must lie from 1 to 31")


class Streams(unittest.TestCase):
    names = ("output", "injected", "injected_open", "chop_level")

    def test_welch_known_tone(self):
        # A 10 uV tone on bin 50: the density summed over its bins gives back A^2/2.
        values = 10e-6 * numpy.sin(2 * math.pi * 50 * numpy.arange(4096) / 1024)
        frequencies, density, segments = records.welch(values)
        self.assertEqual(segments, 7)
        self.assertAlmostEqual(numpy.sum(density[46:53]) * (frequencies[1] - frequencies[0]) / (10e-6) ** 2 * 2, 1.0,
                               places=3)
        with self.assertRaises(records.InputError):
            records.welch(numpy.zeros(1000))

    def test_pair_average_and_signs(self):
        self.assertEqual(list(records.pair_average(numpy.array([1.0, 3.0, 5.0, -5.0]))), [2.0, 4.0, 0.0])
        self.assertEqual(list(records.chop_signs(numpy.array([3.3, 0.0, 3.29]))), [1.0, -1.0, 1.0])
        for levels in ([0.0, 0.0], [3.3, 2048.0], [3.3, -2.0]):
            with self.assertRaises(records.InputError):
                records.chop_signs(numpy.array(levels))

    def test_sample_files(self):
        good = SAMPLE_HEADER + " 0 1 2 3 4\n 1 1 2 3 4\n"
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(list(records.samples(write(folder, "s.txt", good), self.names)["chop_level"]), [4.0, 4.0])
            for text in (good.replace("injected_open", "opened"), good.replace(" 1 1 2 3 4", " 2 1 2 3 4"),
                         good.replace(" 1 1 2 3 4", " 1 1 2 x 4"), good.replace(" 1 1 2 3 4", " 1 1 2 3"),
                         good.replace(" 1 1 2 3 4", " 1 1 nan 3 4"), SAMPLE_HEADER + " 0 1 2 3 4\n"):
                with self.assertRaises(records.InputError):
                    records.samples(write(folder, "s.txt", text), self.names)

    def spectrum(self, folder, chopped, unchopped):
        records.main(["chop_spectrum", chopped, unchopped, "--sizing", os.path.join(FIXTURES, "sizing",
                      "sizing_spectra.txt"), "--estimate", os.path.join(FIXTURES, "estimate.log"), "--figures",
                      os.path.join(folder, "f.txt"), "--spectra", os.path.join(folder, "s.txt")])
        return {name: float(value) for name, value in facts(folder, "f.txt").items()}

    def test_noise_figures(self):
        # A stage of noise gain -5 with no error of its own: the streamed spectra are the ideal ones.
        noise = records.shaped_noise([{"level": (50e-9) ** 2, "alpha": 1.0}], 1e-6, 2049, numpy.random.default_rng(6))
        signs = numpy.where(numpy.arange(2049) % 2 == 0, 1.0, -1.0)
        with tempfile.TemporaryDirectory() as folder:
            found = self.spectrum(folder, sample_file(folder, "c.txt", -5 * signs * noise, noise, 1.65 + 1.65 * signs),
                                  sample_file(folder, "u.txt", -5 * noise, noise, numpy.full(2049, 3.3)))
        self.assertAlmostEqual(found["noise_gain"], 5, places=4)
        self.assertAlmostEqual(found["read_gain"], 5, places=4)
        self.assertAlmostEqual(found["open_gain"], 0, places=4)
        self.assertAlmostEqual(found["unchopped_1k_nv"] / found["ideal_unchopped_1k_nv"], 1, places=4)
        self.assertAlmostEqual(found["chopped_1k_nv"] / found["ideal_chopped_1k_nv"], 1, places=4)
        self.assertAlmostEqual(found["floor_nv"], 7.54465 * 2.5, places=3)
        self.assertAlmostEqual(found["estimate_1k_nv"], 7.57877 * 2.5, places=3)
        self.assertEqual(found["bin_hz"], 976.562)
        self.assertGreater(found["suppression_1k_db"], 10)

    def test_runs_must_share_the_noise_and_toggle(self):
        noise = numpy.random.default_rng(4).standard_normal(1025) * 1e-6
        chopped = numpy.where(numpy.arange(1025) % 2 == 0, 3.3, 0.0)
        with tempfile.TemporaryDirectory() as folder:
            first = sample_file(folder, "c.txt", 5 * noise, noise, chopped)
            for second, message in ((sample_file(folder, "u.txt", 5 * noise, 1.01 * noise, numpy.full(1025, 3.3)),
                                     "did not see the same noise"),
                                    (sample_file(folder, "t.txt", 5 * noise, noise, chopped), "unchopped run toggled")):
                with self.assertRaises(SystemExit) as caught:
                    self.spectrum(folder, first, second)
                self.assertIn(message, str(caught.exception.code))
            self.assertFalse(os.path.exists(os.path.join(folder, "f.txt")))


class Tones(unittest.TestCase):
    def gain(self, folder, gains, bins=("1", "11")):
        path = tone_file(folder, gains)
        records.main(["chop_gain", path, "--bins", *bins, "--table", os.path.join(folder, "gain.csv"), "--figures",
                      os.path.join(folder, "figures.txt")])
        return read(folder, "gain.csv").splitlines(), facts(folder, "figures.txt")

    def test_known_gains(self):
        # A stage of gain -2*(1 - 0.002): the pair averages pass cos(pi m/N) of it exactly.
        with tempfile.TemporaryDirectory() as folder:
            table, _ = self.gain(folder, (0.998, 0.998))
        self.assertEqual(table[1], f"3.906,{0.998 * math.cos(math.pi / 256):.5f},{math.cos(math.pi / 256):.5f},-0.200,"
                                   "0.99800")

    def test_worst_in_either_order(self):
        for gains in ((0.990, 0.999), (0.999, 0.990)):
            with tempfile.TemporaryDirectory() as folder:
                self.assertEqual(self.gain(folder, gains)[1]["worst_band_pct"], "1")

    def test_missing_tone(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(SystemExit) as caught:
                self.gain(folder, (0.998, 0.998), bins=("1", "12"))
        self.assertIn("no tone at bin 12", str(caught.exception.code))


if __name__ == "__main__":
    unittest.main()
