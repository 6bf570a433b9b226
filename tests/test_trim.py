import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "trim"


def trim(case):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "trim.py"), str(CASES / case)], capture_output=True, text=True)


class TrimTest(unittest.TestCase):
    # code 7 reads 9.725 uA (-2.75%) and code 8 reads 10.231 uA (+2.31%)

    def test_known_code_ascending(self):
        done = trim("ascending.csv")
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertTrue(done.stdout.startswith("trim code 8 (1000): 10.23 uA"), done.stdout)

    def test_known_code_descending(self):
        done = trim("descending.csv")
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertTrue(done.stdout.startswith("trim code 8 (1000)"), done.stdout)

    def assertRefused(self, case, words):
        done = trim(case)
        self.assertEqual(done.returncode, 2)
        self.assertEqual(done.stdout, "")
        self.assertIn(words, done.stderr)
        self.assertIn("no code chosen", done.stderr)

    def test_missing_code(self):
        self.assertRefused("missing_code.csv", "no reading for code 11")

    def test_duplicate_code(self):
        self.assertRefused("duplicate_code.csv", "code 4 is read twice")

    def test_garbled_reading(self):
        self.assertRefused("garbled_reading.csv", "line 8: unreadable reading '6,8.9O'")

    def test_missing_file(self):
        self.assertRefused("no_such_file.csv", "No such file")


if __name__ == "__main__":
    unittest.main()
