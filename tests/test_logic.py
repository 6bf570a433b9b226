import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import logic  # noqa: E402

CASES = ROOT / "tests" / "cases" / "logic"


class PlusargsTest(unittest.TestCase):
    def test_known(self):
        self.assertEqual(logic.plusargs(CASES / "known.args"), ["+leakage_a=1.9e-14", "+c_tail_f=4e-12"])

    def test_garbled(self):
        with self.assertRaisesRegex(logic.BenchError, "line 2: 'c_tail_f=4e-12' is not a \\+name=value plusarg"):
            logic.plusargs(CASES / "garbled.args")

    def test_repeated(self):
        with self.assertRaisesRegex(logic.BenchError, "line 3: leakage_a is given twice"):
            logic.plusargs(CASES / "repeated.args")

    def test_empty(self):
        with self.assertRaisesRegex(logic.BenchError, "no plusargs"):
            logic.plusargs(CASES / "empty.args")

    def test_missing(self):
        with self.assertRaisesRegex(logic.BenchError, "no such file"):
            logic.plusargs(CASES / "absent.args")


class NetlistTest(unittest.TestCase):
    def test_renamed(self):
        text = "module sequencer(CLK, RST_N);\n  input CLK;\nendmodule\n"
        self.assertEqual(logic.renamed_netlist(text), "module sequencer_netlist(CLK, RST_N);\n  input CLK;\nendmodule\n")

    def test_no_module(self):
        with self.assertRaisesRegex(logic.BenchError, "found 0"):
            logic.renamed_netlist("module other(A);\nendmodule\n")

    def test_two_modules(self):
        with self.assertRaisesRegex(logic.BenchError, "found 2"):
            logic.renamed_netlist("module sequencer(A);\nendmodule\nmodule sequencer (A);\nendmodule\n")


if __name__ == "__main__":
    unittest.main()
