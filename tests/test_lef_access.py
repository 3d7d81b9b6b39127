import io
import os
import sys
import unittest
from contextlib import redirect_stderr, redirect_stdout

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import lef_access  # noqa: E402

CASES = os.path.join(HERE, "cases", "lef")
SCHEMATIC = os.path.join(CASES, "block.spice")


def run(case):
    output, errors = io.StringIO(), io.StringIO()
    with redirect_stdout(output), redirect_stderr(errors):
        status = lef_access.main([os.path.join(CASES, case), SCHEMATIC, "block"])
    figures = dict(line.split(" = ") for line in output.getvalue().splitlines())
    return status, {name: int(value) for name, value in figures.items()}, errors.getvalue()


def macro(text):
    return lef_access.read_lef(text, "block")


def good():
    with open(os.path.join(CASES, "good.lef")) as lef:
        return lef.read()


# KNOWN ANSWERS
class AccessTest(unittest.TestCase):

    def test_good_abstract_has_no_fault(self):
        status, figures, _ = run("good.lef")
        self.assertEqual(status, 0)
        self.assertEqual(figures, {"missing_ports": 0, "blocked_pins": 0, "inner_pins": 0, "supply_use": 0})

    def test_planted_obstruction_blocks_every_pin(self):
        status, figures, errors = run("obstructed.lef")
        self.assertEqual(status, 0)
        self.assertEqual(figures["blocked_pins"], 4)
        self.assertIn("in: Metal4 obstruction", errors)

    def test_pin_off_the_boundary(self):
        _, figures, errors = run("inner_pin.lef")
        self.assertEqual(figures["inner_pins"], 1)
        self.assertIn("out:", errors)

    def test_missing_port(self):
        _, figures, errors = run("missing_port.lef")
        self.assertEqual(figures["missing_ports"], 1)
        self.assertIn("in:", errors)

    def test_supply_without_its_use(self):
        _, figures, _ = run("supply_use.lef")
        self.assertEqual(figures["supply_use"], 1)

    def test_obstruction_on_another_layer_or_abutting_is_no_block(self):
        text = good()
        block = macro(text)
        block.obstructions.append(("Metal3", -10.0, 0.0, 10.0, 30.0))
        block.obstructions.append(("Metal4", -7.0, 20.0, 0.0, 24.0))
        self.assertEqual(lef_access.check(block, ["avdd", "avss", "in", "out"])["blocked_pins"], [])

    def test_obstruction_one_grid_step_into_a_pin_blocks_it(self):
        block = macro(good())
        block.obstructions.append(("Metal4", -7.005, 20.0, 0.0, 24.0))
        self.assertEqual(len(lef_access.check(block, ["avdd"])["blocked_pins"]), 1)

    def test_boundary_follows_the_origin(self):
        block = macro(good())
        self.assertEqual(block.boundary(), (-10.0, 0.0, 10.0, 30.0))


# INPUTS THAT MUST FAIL
class RefusalTest(unittest.TestCase):

    def test_garbled_number(self):
        status, figures, errors = run("garbled.lef")
        self.assertEqual(status, 1)
        self.assertEqual(figures, {})
        self.assertIn("line 25", errors)

    def test_truncated_abstract(self):
        status, figures, _ = run("truncated.lef")
        self.assertEqual(status, 1)
        self.assertEqual(figures, {})

    def test_missing_file(self):
        status, figures, errors = run("no_such.lef")
        self.assertEqual(status, 1)
        self.assertEqual(figures, {})
        self.assertIn("no_such.lef", errors)

    def test_other_macro_only(self):
        with self.assertRaises(lef_access.LefError):
            lef_access.read_lef(good(), "other_block")

    def test_unknown_statement(self):
        text = good().replace("CLASS BLOCK ;", "DENSITY 12 ;")
        with self.assertRaises(lef_access.LefError):
            macro(text)

    def test_schematic_without_the_cell(self):
        with self.assertRaises(lef_access.LefError):
            lef_access.schematic_ports(".subckt other a b\n.ends\n", "block")


if __name__ == "__main__":
    unittest.main()
