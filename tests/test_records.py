import math
import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import records_figures as figures  # noqa: E402

TRIMMED_LOG = """itest_reading_ua = 9.5444
trim_code = 19
iref_3v3_ua = 10.0687
iref_2v7_ua = 10.0677
iref_3v6_ua = 10.0690
error_pct = 0.690
"""

REFUSED_LOG = """trim: trim procedure refused '13.3012 uA': itest reading '13.3012 uA' needs a code beyond the trim range
"""

FAILED_LOG = """itest_reading_ua = 9.5444
trim: no value of core_2v7 in the simulator output
"""


class TrimSamples(unittest.TestCase):
    def test_trimmed(self):
        sample = figures.trim_sample(TRIMMED_LOG)
        self.assertEqual(sample["status"], "trimmed")
        self.assertEqual(sample["figures"]["trim_code"], 19)
        self.assertAlmostEqual(sample["figures"]["iref_3v3_ua"], 10.0687)

    def test_refused(self):
        sample = figures.trim_sample(REFUSED_LOG)
        self.assertEqual(sample["status"], "refused")
        self.assertIn("13.3012 uA", sample["message"])

    def test_failed_without_figures(self):
        sample = figures.trim_sample(FAILED_LOG)
        self.assertEqual(sample["status"], "failed")
        self.assertIn("core_2v7", sample["message"])

    def test_empty_log_fails(self):
        self.assertEqual(figures.trim_sample("")["status"], "failed")

    def test_split_figure_is_not_read(self):
        text = TRIMMED_LOG.replace("iref_2v7_ua = 10.0677", "iref_2Note: gmin stepping v7_ua = 10.0677")
        self.assertEqual(figures.trim_sample(text)["status"], "failed")

    def test_missing_folder(self):
        with tempfile.TemporaryDirectory() as folder:
            samples = figures.trim_samples(folder, "tt", 2)
        self.assertEqual([sample["status"] for sample in samples], ["missing", "missing"])


class Spread(unittest.TestCase):
    def test_known_mean_and_sigma(self):
        result = figures.spread([9.0, 11.0], 10.0)
        self.assertAlmostEqual(result["mean"], 10.0)
        self.assertAlmostEqual(result["sigma"], math.sqrt(2.0))

    def test_worst_in_both_orders(self):
        self.assertEqual(figures.spread([9.5, 10.8], 10.0)["worst"], 10.8)
        self.assertEqual(figures.spread([10.8, 9.5], 10.0)["worst"], 10.8)
        self.assertEqual(figures.spread([10.2, 9.7], 10.0)["worst"], 9.7)
        self.assertEqual(figures.spread([9.7, 10.2], 10.0)["worst"], 9.7)

    def test_too_few_values(self):
        with self.assertRaises(figures.RecordError):
            figures.spread([10.0], 10.0)


class LineFit(unittest.TestCase):
    def test_exact_line(self):
        xs = [-0.5, -0.25, 0.0, 0.25, 0.5]
        result = figures.line_fit(xs, [2.0 * x + 0.1 for x in xs])
        self.assertAlmostEqual(result["slope"], 2.0)
        self.assertAlmostEqual(result["offset"], 0.1)
        self.assertAlmostEqual(result["largest"], 0.0)

    def test_bump_in_both_signs(self):
        xs = [-2.0, -1.0, 0.0, 1.0, 2.0]
        for bump in (1.0, -1.0):
            ys = [2.0 * x for x in xs]
            ys[2] += bump
            result = figures.line_fit(xs, ys)
            self.assertAlmostEqual(result["slope"], 2.0)
            self.assertAlmostEqual(result["largest"], 0.8 * bump)
            self.assertEqual(result["largest_at"], 0.0)

    def test_bump_at_either_end(self):
        # On x = -5..5 a unit bump at an end leaves 1 - 1/11 - 25/110 of itself there.
        xs = [float(x) for x in range(-5, 6)]
        for end in (0, 10):
            ys = [2.0 * x for x in xs]
            ys[end] += 1.0
            result = figures.line_fit(xs, ys)
            self.assertEqual(result["largest_at"], xs[end])
            self.assertAlmostEqual(result["largest"], 1.0 - 1.0 / 11.0 - 25.0 / 110.0)

    def test_bad_inputs(self):
        with self.assertRaises(figures.RecordError):
            figures.line_fit([0.0, 1.0, 2.0], [0.0, 1.0])
        with self.assertRaises(figures.RecordError):
            figures.line_fit([0.0, 1.0], [0.0, 1.0])
        with self.assertRaises(figures.RecordError):
            figures.line_fit([1.0, 1.0, 1.0], [0.0, 1.0, 2.0])


class Wrdata(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.remove, handle.name)
        return handle.name

    def test_two_columns(self):
        path = self.write(" 1.000000e+00  2.000000e-08\n 1.000000e+01  7.000000e-09\n")
        self.assertEqual(figures.read_wrdata(path), [[1.0, 2e-08], [10.0, 7e-09]])

    def test_garbled_line(self):
        path = self.write(" 1.000000e+00  2.000000e-08\n 1.0e+01  garbled\n")
        with self.assertRaises(figures.RecordError):
            figures.read_wrdata(path)

    def test_wrong_column_count(self):
        path = self.write(" 1.000000e+00  2.000000e-08  3.0\n")
        with self.assertRaises(figures.RecordError):
            figures.read_wrdata(path)

    def test_not_finite(self):
        path = self.write(" 1.000000e+00  nan\n")
        with self.assertRaises(figures.RecordError):
            figures.read_wrdata(path)

    def test_missing_or_empty(self):
        with self.assertRaises(figures.RecordError):
            figures.read_wrdata("/nonexistent/noise_spectrum.txt")
        with self.assertRaises(figures.RecordError):
            figures.read_wrdata(self.write("\n"))


class Spot(unittest.TestCase):
    frequencies = [1.0, 10.0, 100.0]
    values = [1.0, 1.0 / math.sqrt(10.0), 0.1]

    def test_on_a_point_and_between(self):
        self.assertAlmostEqual(figures.spot(self.frequencies, self.values, 10.0), 1.0 / math.sqrt(10.0))
        self.assertAlmostEqual(figures.spot(self.frequencies, self.values, 40.0), 1.0 / math.sqrt(40.0))
        self.assertAlmostEqual(figures.spot(self.frequencies, self.values, 2.0), 1.0 / math.sqrt(2.0))

    def test_outside_the_sweep(self):
        with self.assertRaises(figures.RecordError):
            figures.spot(self.frequencies, self.values, 1000.0)
        with self.assertRaises(figures.RecordError):
            figures.spot(self.frequencies, self.values, 0.5)

    def test_falling_frequencies(self):
        with self.assertRaises(figures.RecordError):
            figures.spot(list(reversed(self.frequencies)), self.values, 10.0)


class AcceptedRange(unittest.TestCase):
    def test_known_edges(self):
        low, high = figures.accepted_range(lambda reading: 7.5 <= reading <= 13.0)
        self.assertAlmostEqual(low, 7.5, delta=1e-3)
        self.assertAlmostEqual(high, 13.0, delta=1e-3)

    def test_refuses_target(self):
        with self.assertRaises(figures.RecordError):
            figures.accepted_range(lambda reading: reading > 11.0)

    def test_accepts_everything(self):
        with self.assertRaises(figures.RecordError):
            figures.accepted_range(lambda reading: True)


class Transfer(unittest.TestCase):
    def write(self, points):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write("".join(f" {x:.6e}  {y:.9e}\n" for x, y in points))
        handle.close()
        self.addCleanup(os.remove, handle.name)
        return handle.name

    def test_known_gain(self):
        xs = [-0.5 + index / 100 for index in range(101)]
        result = figures.transfer_fit(self.write([(x, -2.0 * x + 0.01) for x in xs]))
        self.assertAlmostEqual(result["slope"], -2.0)
        self.assertAlmostEqual(result["offset"], 0.01)

    def test_wrong_count_or_span(self):
        xs = [-0.5 + index / 100 for index in range(101)]
        with self.assertRaises(figures.RecordError):
            figures.transfer_fit(self.write([(x, 2.0 * x) for x in xs[:-1]]))
        with self.assertRaises(figures.RecordError):
            figures.transfer_fit(self.write([(2.0 * x, 2.0 * x) for x in xs]))


class Gaps(unittest.TestCase):
    reference = [[1.0, 10.0], [10.0, 10.0], [100.0, 10.0]]

    def test_widest_in_both_signs_and_orders(self):
        for spectrum, widest, at in (([[1.0, 9.0], [10.0, 12.0], [100.0, 10.0]], 0.2, 10.0),
                                     ([[1.0, 12.0], [10.0, 9.0], [100.0, 10.0]], 0.2, 1.0),
                                     ([[1.0, 10.5], [10.0, 7.0], [100.0, 10.0]], -0.3, 10.0),
                                     ([[1.0, 7.0], [10.0, 10.5], [100.0, 10.0]], -0.3, 1.0)):
            gap, frequency = figures.widest_gap(spectrum, self.reference)
            self.assertAlmostEqual(gap, widest)
            self.assertEqual(frequency, at)

    def test_band(self):
        gap, frequency = figures.widest_gap([[1.0, 5.0], [10.0, 11.0], [100.0, 10.0]], self.reference, 5.0, 200.0)
        self.assertAlmostEqual(gap, 0.1)
        self.assertEqual(frequency, 10.0)
        with self.assertRaises(figures.RecordError):
            figures.widest_gap(self.reference, self.reference, 1e3, 1e4)

    def test_other_frequencies(self):
        with self.assertRaises(figures.RecordError):
            figures.widest_gap([[1.0, 10.0], [20.0, 10.0], [100.0, 10.0]], self.reference)
        with self.assertRaises(figures.RecordError):
            figures.widest_gap(self.reference[:2], self.reference)


class SpotValues(unittest.TestCase):
    def test_in_nanovolts(self):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write("".join(f" {10.0 ** power:.6e}  {1e-6 / 10.0 ** (power / 2):.6e}\n" for power in range(9)))
        handle.close()
        self.addCleanup(os.remove, handle.name)
        spots = figures.spot_values(handle.name)
        self.assertEqual(len(spots), len(figures.SPOT_FREQUENCIES))
        self.assertAlmostEqual(spots[0], 1000.0)
        self.assertAlmostEqual(spots[2], 100.0)
        self.assertAlmostEqual(spots[8], 0.1)


class FigureFile(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.remove, handle.name)
        return handle.name

    def test_named_figures(self):
        path = self.write("noise gain\nchopped_1k_nv = 3.82\nvn_100k_nv = -7.5e-1\nchopped_1k_nv 9\n")
        found = figures.read_figure_file(path, ["chopped_1k_nv", "vn_100k_nv"])
        self.assertEqual(found["chopped_1k_nv"], 3.82)
        self.assertEqual(found["vn_100k_nv"], -0.75)

    def test_missing_name(self):
        path = self.write("chopped_1k_nv = 3.82\nvn_100k_nv = 7.5x\n")
        with self.assertRaisesRegex(figures.RecordError, "no vn_100k_nv"):
            figures.read_figure_file(path, ["chopped_1k_nv", "vn_100k_nv"])

    def test_missing_file(self):
        with self.assertRaisesRegex(figures.RecordError, "no such file"):
            figures.read_figure_file(os.path.join(tempfile.gettempdir(), "nothing_here.txt"), ["a"])


if __name__ == "__main__":
    unittest.main()
