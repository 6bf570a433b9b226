import contextlib
import io
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import netlist_spice  # noqa: E402

CASES = ROOT / "tests" / "cases" / "netlist_spice"


def run(name):
    """Convert one case into a scratch folder: exit code, message, written text or None."""
    with tempfile.TemporaryDirectory() as scratch:
        output = Path(scratch) / "out.spice"
        message = io.StringIO()
        with contextlib.redirect_stderr(message):
            code = netlist_spice.main([str(CASES / name), "-o", str(output)])
        text = output.read_text() if output.exists() else None
        leftovers = [path.name for path in Path(scratch).iterdir() if path != output]
    return code, message.getvalue(), text, leftovers


class KnownAnswer(unittest.TestCase):
    def test_pins_follow_the_kit_order(self):
        code, message, text, leftovers = run("known.v")
        self.assertEqual(code, 0, message)
        header, body = text.split("\n", 1)
        self.assertTrue(header.endswith(": 4 cells, 38 transistors"), header)
        self.assertEqual(body, (CASES / "known.spice").read_text())
        self.assertEqual(leftovers, [])

    def test_port_order_can_be_given(self):
        with tempfile.TemporaryDirectory() as scratch:
            output = Path(scratch) / "out.spice"
            code = netlist_spice.main([str(CASES / "known.v"), "-o", str(output),
                                       "--ports", "D Q CLK RST_N FLAGS[0] FLAGS[1]"])
            self.assertEqual(code, 0)
            self.assertIn(".subckt pulse VDD VSS D Q CLK RST_N FLAGS_0 FLAGS_1\n", output.read_text())


class Refusals(unittest.TestCase):
    def refused(self, name, words):
        code, message, text, leftovers = run(name)
        self.assertEqual(code, 1)
        self.assertIsNone(text, "a failed conversion must write nothing")
        self.assertEqual(leftovers, [])
        for word in words:
            self.assertIn(word, message)

    def test_cell_unknown_to_the_kit(self):
        self.refused("unknown_cell.v", ["unknown_cell.v:25", "sky130_fd_sc_hd__inv_7", "not in the kit"])

    def test_garbled_line(self):
        self.refused("garbled.v", ["garbled.v:17", "cannot read"])

    def test_pin_missing_from_an_instance(self):
        self.refused("missing_pin.v", ["RESET_B", "missing from instance _1_"])

    def test_port_order_with_a_wrong_name(self):
        with tempfile.TemporaryDirectory() as scratch:
            output = Path(scratch) / "out.spice"
            with contextlib.redirect_stderr(io.StringIO()):
                code = netlist_spice.main([str(CASES / "known.v"), "-o", str(output),
                                           "--ports", "D Q CLK RESET FLAGS[0] FLAGS[1]"])
            self.assertEqual(code, 1)
            self.assertFalse(output.exists())


if __name__ == "__main__":
    unittest.main()
