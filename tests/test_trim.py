import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "trim"
ORDERS = ("ascending", "descending")


def trim(case):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "trim.py"), str(CASES / case)], capture_output=True, text=True)


class TrimTest(unittest.TestCase):
    def assertChosen(self, case, start):
        for order in ORDERS:
            with self.subTest(order=order):
                done = trim(f"{case}_{order}.csv")
                self.assertEqual(done.returncode, 0, done.stderr)
                self.assertTrue(done.stdout.startswith(start), done.stdout)

    def assertRefused(self, case, words):
        for order in ORDERS:
            with self.subTest(order=order):
                done = trim(f"{case}_{order}.csv")
                self.assertEqual(done.returncode, 2)
                self.assertEqual(done.stdout, "")
                self.assertIn(words, done.stderr)
                self.assertIn("no code chosen", done.stderr)

    def test_known_code(self):
        # code 7 reads 9.725 uA (-2.75%) and code 8 reads 10.231 uA (+2.31%)
        self.assertChosen("known", "trim code 8 (1000): 10.23 uA, +2.31%")

    def test_nearest_code_within_tolerance(self):
        # the same sheet scaled so that code 0 reads 10.45 uA (+4.5%)
        self.assertChosen("edge_of_range", "trim code 0 (0000): 10.45 uA, +4.50%")

    def test_nearest_code_too_far(self):
        # scaled so that code 0 reads 11.06 uA (+10.6%)
        self.assertRefused("far_from_target", "the nearest code 0 reads 11.06 uA, +10.60% from 10 uA")

    def test_missing_code(self):
        self.assertRefused("missing_code", "no reading for code 11")

    def test_duplicate_code(self):
        self.assertRefused("duplicate_code", "code 4 is read twice")

    def test_garbled_reading(self):
        self.assertRefused("garbled_reading", "unreadable reading '6,8.9O'")

    def test_sheet_in_amps(self):
        self.assertRefused("in_amps", "code 0 reads 6.82e-06 uA, outside the 2 to 50 uA")

    def test_sheet_in_nanoamps(self):
        self.assertRefused("in_nanoamps", "code 0 reads 6820 uA, outside the 2 to 50 uA")

    def test_reading_falls(self):
        # code 9 reads 10.102 uA, below code 8
        self.assertRefused("not_rising", "code 9 reads 10.102 uA, not above code 8 at 10.231 uA")

    def test_stuck_bit(self):
        # bit 0 never switches, so each odd code reads as the even one below it
        self.assertRefused("stuck_bit", "code 1 reads 6.82 uA, not above code 0 at 6.82 uA")

    def test_missing_file(self):
        done = trim("no_such_file.csv")
        self.assertEqual(done.returncode, 2)
        self.assertIn("No such file", done.stderr)
        self.assertIn("no code chosen", done.stderr)


if __name__ == "__main__":
    unittest.main()
