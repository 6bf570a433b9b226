import contextlib
import io
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import coupling  # noqa: E402

CASES = ROOT / "tests" / "cases" / "coupling"


def run(name, *extra):
    """Read one case: exit code, figures by name, message."""
    output = io.StringIO()
    message = io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(message):
        code = coupling.main([str(CASES / name), *extra])
    figures = {}
    for line in output.getvalue().splitlines():
        name, number = line.split(" = ")
        figures[name] = float(number)
    return code, figures, message.getvalue()


class KnownAnswer(unittest.TestCase):
    def test_both_orders_add_and_other_cells_are_ignored(self):
        code, figures, message = run("known.spice")
        self.assertEqual(code, 0, message)
        self.assertAlmostEqual(figures["vhold_coupling_sample_ff"], 0.07)
        self.assertAlmostEqual(figures["vhold_coupling_vrep_ff"], 0.07)
        self.assertEqual(figures["vhold_coupling_loop_bar_ff"], 0)
        self.assertAlmostEqual(figures["vhold_coupling_total_ff"], 0.14)

    def test_supplies_are_not_moving_nets(self):
        code, figures, message = run("known.spice")
        self.assertNotIn("vhold_coupling_vss_ff", figures)

    def test_nets_can_be_named(self):
        code, figures, message = run("known.spice", "--nets", "VSS", "VREP")
        self.assertEqual(code, 0, message)
        self.assertAlmostEqual(figures["vhold_coupling_vss_ff"], 185)
        self.assertAlmostEqual(figures["vhold_coupling_total_ff"], 185.07)


class Refusals(unittest.TestCase):
    def refused(self, name, words, *extra):
        code, figures, message = run(name, *extra)
        self.assertEqual(code, 1)
        self.assertEqual(figures, {}, "a refused netlist must print no figure")
        self.assertIn(words, message)

    def test_schematic_has_no_coupling_to_read(self):
        self.refused("schematic.spice", "not an extracted netlist")

    def test_garbled_value(self):
        self.refused("garbled.spice", "not a capacitance")

    def test_missing_cell(self):
        self.refused("known.spice", "no subcircuit buffer", "--cell", "buffer")

    def test_unterminated_cell(self):
        self.refused("unterminated.spice", "no .ends")

    def test_missing_file(self):
        self.refused("absent.spice", "No such file")


if __name__ == "__main__":
    unittest.main()
