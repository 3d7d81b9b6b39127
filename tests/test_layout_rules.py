import os
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "benches", "layout_rules.py")
sys.path.insert(0, os.path.dirname(SCRIPT))

import layout_rules  # noqa: E402


class Drawing:
    """A one-cell layout drawn in um, on the kit's layer numbers."""

    def __init__(self, name="cell"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DBox(left, bottom, right, top))

    def tie(self, left, bottom, right, top):
        self.box(layout_rules.ACTIV, left, bottom, right, top)
        self.box(layout_rules.PSD, left - 0.1, bottom - 0.1, right + 0.1, top + 0.1)

    def nplus(self, left, bottom, right, top):
        self.box(layout_rules.ACTIV, left, bottom, right, top)

    def metal(self, layer, left, bottom, right, top):
        self.box(layout_rules.METALS[layer], left, bottom, right, top)

    def latchup(self):
        return layout_rules.latchup(self.layout, self.cell)

    def rules(self):
        return [rule for rule, box in layout_rules.metal_spacing(self.layout, self.cell)]

    def write(self, path):
        self.layout.write(path)


# LU.B
class LatchupTest(unittest.TestCase):

    def test_edge_at_the_limit_passes(self):
        drawing = Drawing()
        drawing.tie(0, 0, 1, 1)
        drawing.nplus(5, 0, 21, 1)
        violations, farthest = drawing.latchup()
        self.assertEqual(violations, 0)
        self.assertAlmostEqual(farthest, 20.0, delta=0.006)

    def test_edge_past_the_limit_fails(self):
        drawing = Drawing()
        drawing.tie(0, 0, 1, 1)
        drawing.nplus(5, 0, 21.02, 1)
        violations, farthest = drawing.latchup()
        self.assertEqual(violations, 1)
        self.assertAlmostEqual(farthest, 20.02, delta=0.006)

    def test_diagonal_corner_inside_and_outside(self):
        # Corner at (11.98, 15.98) from the tie's corner at the origin: 19.97 um
        inside = Drawing()
        inside.tie(-1, -1, 0, 0)
        inside.nplus(10, 14, 11.98, 15.98)
        self.assertEqual(inside.latchup()[0], 0)
        self.assertAlmostEqual(inside.latchup()[1], 19.972, delta=0.006)

        # Corner at (12.02, 16.02): 20.03 um
        outside = Drawing()
        outside.tie(-1, -1, 0, 0)
        outside.nplus(10, 14, 12.02, 16.02)
        self.assertEqual(outside.latchup()[0], 1)
        self.assertAlmostEqual(outside.latchup()[1], 20.028, delta=0.006)

    def test_farthest_of_two_areas_in_both_orders(self):
        for near_first in (True, False):
            drawing = Drawing()
            drawing.tie(0, 0, 1, 1)
            areas = [(-13, 0, -11, 1), (14, 0, 18, 1)]  # 13 um left, 17 um right
            for area in (areas if near_first else areas[::-1]):
                drawing.nplus(*area)
            violations, farthest = drawing.latchup()
            self.assertEqual(violations, 0)
            self.assertAlmostEqual(farthest, 17.0, delta=0.006)

    def test_nearest_of_two_ties_in_both_orders(self):
        for left_first in (True, False):
            drawing = Drawing()
            ties = [(0, 0, 1, 1), (40, 0, 41, 1)]
            for tie in (ties if left_first else ties[::-1]):
                drawing.tie(*tie)
            drawing.nplus(26, 0, 30, 1)  # the right tie is nearer
            violations, farthest = drawing.latchup()
            self.assertEqual(violations, 0)
            self.assertAlmostEqual(farthest, 14.0, delta=0.006)

    def test_one_count_for_each_far_area(self):
        drawing = Drawing()
        drawing.tie(0, 0, 1, 1)
        drawing.nplus(30, 0, 31, 1)
        drawing.nplus(-31, 0, -30, 1)
        drawing.nplus(5, 0, 6, 1)
        violations, farthest = drawing.latchup()
        self.assertEqual(violations, 2)
        self.assertAlmostEqual(farthest, 31.0, delta=0.006)

    def test_nplus_in_nwell_is_no_device(self):
        drawing = Drawing()
        drawing.tie(0, 0, 1, 1)
        drawing.nplus(40, 0, 41, 1)
        drawing.box(layout_rules.NWELL, 39, -1, 42, 2)
        self.assertEqual(drawing.latchup(), (0, 0.0))

    def test_tie_in_nwell_is_no_tie(self):
        drawing = Drawing()
        drawing.tie(0, 0, 1, 1)
        drawing.box(layout_rules.NWELL, -1, -1, 2, 2)
        drawing.nplus(5, 0, 6, 1)
        self.assertEqual(drawing.latchup(), (1, None))

    def test_pplus_needs_no_tie(self):
        drawing = Drawing()
        drawing.tie(0, 0, 1, 1)
        drawing.tie(40, 0, 41, 1)
        drawing.box(layout_rules.NWELL, 39, -1, 42, 2)
        self.assertEqual(drawing.latchup(), (0, 0.0))


# WIDE-METAL SPACING
class SpacingTest(unittest.TestCase):

    def pair(self, layer, width, run, gap, wide_first=True):
        """A wide line and a 0.2 um line beside it, overlapping over run um."""
        drawing = Drawing()
        wide = (0, 0, run, width)
        narrow = (0, width + gap, run, width + gap + 0.2)
        for box in ((wide, narrow) if wide_first else (narrow, wide)):
            drawing.metal(layer, *box)
        return drawing.rules()

    def test_metal1_e(self):
        self.assertEqual(self.pair("Metal1", 0.31, 5, 0.21), ["M1.e"])
        self.assertEqual(self.pair("Metal1", 0.31, 5, 0.22), [])
        self.assertEqual(self.pair("Metal1", 0.30, 5, 0.21), [])
        self.assertEqual(self.pair("Metal1", 0.31, 1.0, 0.21), [])
        self.assertEqual(self.pair("Metal1", 0.31, 1.01, 0.21), ["M1.e"])

    def test_metal1_f(self):
        self.assertEqual(self.pair("Metal1", 10.01, 10.01, 0.59), ["M1.f"])
        self.assertEqual(self.pair("Metal1", 10.01, 10.01, 0.6), [])
        self.assertEqual(self.pair("Metal1", 10.0, 10.01, 0.59), [])
        self.assertEqual(self.pair("Metal1", 10.01, 10.0, 0.59), [])

    def test_metal2_to_metal5_e(self):
        for layer in ("Metal2", "Metal3", "Metal4", "Metal5"):
            rule = "M" + layer[-1] + ".e"
            self.assertEqual(self.pair(layer, 0.40, 5, 0.23), [rule])
            self.assertEqual(self.pair(layer, 0.40, 5, 0.24), [])
            self.assertEqual(self.pair(layer, 0.39, 5, 0.23), [])
            self.assertEqual(self.pair(layer, 0.40, 1.0, 0.23), [])
            self.assertEqual(self.pair(layer, 0.40, 1.01, 0.23), [rule])

    def test_metal2_to_metal5_f(self):
        for layer in ("Metal2", "Metal5"):
            rule = "M" + layer[-1] + ".f"
            self.assertEqual(self.pair(layer, 10.01, 10.01, 0.59), [rule])
            self.assertEqual(self.pair(layer, 10.01, 10.01, 0.6), [])
            self.assertEqual(self.pair(layer, 10.0, 12, 0.59), [])
            self.assertEqual(self.pair(layer, 12, 10.0, 0.59), [])

    def test_topmetal2(self):
        self.assertEqual(self.pair("TopMetal2", 5.01, 50.01, 4.99), ["TM2.bR"])
        self.assertEqual(self.pair("TopMetal2", 5.01, 50.01, 5.0), [])
        self.assertEqual(self.pair("TopMetal2", 5.0, 50.01, 4.99), [])
        self.assertEqual(self.pair("TopMetal2", 5.01, 50.0, 4.99), [])

    def test_either_line_first(self):
        self.assertEqual(self.pair("Metal1", 0.31, 5, 0.21, wide_first=False), ["M1.e"])
        self.assertEqual(self.pair("Metal3", 0.40, 5, 0.23, wide_first=False), ["M3.e"])

    def test_two_wide_lines_count_once(self):
        drawing = Drawing()
        drawing.metal("Metal1", 0, 0, 5, 0.5)
        drawing.metal("Metal1", 0, 0.71, 5, 1.21)
        self.assertEqual(drawing.rules(), ["M1.e"])

    def test_lone_wide_shape_is_clean(self):
        drawing = Drawing()
        drawing.metal("Metal1", 0, 0, 20, 20)
        drawing.metal("Metal1", 20, 0, 20.2, 30)  # narrow tab on the wide plate
        drawing.metal("TopMetal2", 0, 0, 60, 6)
        self.assertEqual(drawing.rules(), [])


# COMMAND LINE
class CommandTest(unittest.TestCase):

    def run_script(self, *arguments):
        return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True)

    def test_figures_of_two_cells(self):
        with tempfile.TemporaryDirectory() as folder:
            clean = Drawing("first")
            clean.tie(0, 0, 1, 1)
            clean.nplus(5, 0, 9, 1)
            clean.write(os.path.join(folder, "first.gds"))
            dirty = Drawing("second")
            dirty.tie(0, 0, 1, 1)
            dirty.nplus(25, 0, 26, 1)
            dirty.metal("Metal2", 0, 0, 5, 0.4)
            dirty.metal("Metal2", 0, 0.6, 5, 0.8)
            dirty.write(os.path.join(folder, "second.gds"))
            result = self.run_script("--gds", os.path.join(folder, "{cell}.gds"), "first", "second")
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = dict(line.split(" = ") for line in result.stdout.splitlines())
        self.assertEqual(list(figures), [
            "first_lub_violations", "first_lub_farthest_um", "first_metal_spacing_violations",
            "second_lub_violations", "second_lub_farthest_um", "second_metal_spacing_violations",
        ])
        self.assertEqual(figures["first_lub_violations"], "0")
        self.assertAlmostEqual(float(figures["first_lub_farthest_um"]), 8.0, delta=0.006)
        self.assertEqual(figures["first_metal_spacing_violations"], "0")
        self.assertEqual(figures["second_lub_violations"], "1")
        self.assertAlmostEqual(float(figures["second_lub_farthest_um"]), 25.0, delta=0.006)
        self.assertEqual(figures["second_metal_spacing_violations"], "1")

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            good = Drawing("first")
            good.tie(0, 0, 1, 1)
            good.write(os.path.join(folder, "first.gds"))
            result = self.run_script("--gds", os.path.join(folder, "{cell}.gds"), "first", "second")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertIn("second.gds", result.stderr)

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "first.gds"), "wb") as handle:
                handle.write(b"\x00\x06\x00\x02\x02\x58 not a stream at all")
            result = self.run_script("--gds", os.path.join(folder, "{cell}.gds"), "first")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_wrong_cell_name_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            other = Drawing("other")
            other.tie(0, 0, 1, 1)
            other.write(os.path.join(folder, "first.gds"))
            result = self.run_script("--gds", os.path.join(folder, "{cell}.gds"), "first")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_empty_cell_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            empty = Drawing("first")
            empty.metal("Metal1", 0, 0, 1, 1)
            empty.write(os.path.join(folder, "first.gds"))
            result = self.run_script("--gds", os.path.join(folder, "{cell}.gds"), "first")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()
