import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import trim  # noqa: E402


class ReadingsTest(unittest.TestCase):
    def test_sign_and_scale(self):
        # ITEST flows into the tester's source, which ngspice reads as a positive current
        log = "reading code0 9.87e-06\nreading code1 1.0375e-05\n"
        found = trim.readings(log, ["code0", "code1"])
        self.assertAlmostEqual(found["code0"], 9.87)
        self.assertAlmostEqual(found["code1"], 10.375)

    def test_garbled(self):
        with self.assertRaisesRegex(trim.BenchError, "code1 read '1.0e-05x'"):
            trim.readings("reading code0 9.8e-06\nreading code1 1.0e-05x\n", ["code0", "code1"])

    def test_missing(self):
        with self.assertRaisesRegex(trim.BenchError, "no reading for code1"):
            trim.readings("reading code0 9.8e-06\n", ["code0", "code1"])

    def test_twice(self):
        with self.assertRaisesRegex(trim.BenchError, "code0 was read twice"):
            trim.readings("reading code0 9.8e-06\nreading code0 9.9e-06\n", ["code0"])

    def test_dead_reference(self):
        with self.assertRaisesRegex(trim.BenchError, "did not start"):
            trim.readings("reading code0 -1.0e-12\n", ["code0"])


class DriftTest(unittest.TestCase):
    def test_known_span_either_order(self):
        for currents in ([9.8, 10.0, 10.3], [10.3, 10.0, 9.8]):
            self.assertAlmostEqual(trim.drift_pct(currents, 10.0), 5.0)

    def test_against_27c_value(self):
        self.assertAlmostEqual(trim.drift_pct([9.0, 10.0], 5.0), 20.0)


if __name__ == "__main__":
    unittest.main()
