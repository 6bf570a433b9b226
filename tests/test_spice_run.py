import os
import stat
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import spice_run  # noqa: E402

CASES = ROOT / "tests" / "cases" / "spice_run"

# stands in for ngspice: prints the deck that it is given as its log, and fails when the deck says so
FAKE_NGSPICE = """\
#!/bin/sh
cat "$2"
if grep -q '^exit 1' "$2"; then exit 1; fi
"""


class FiguresTest(unittest.TestCase):
    NAMES = ["line_on_v", "follower_offset_mv", "wake_current_ppm"]

    def test_known(self):
        found = spice_run.figures((CASES / "known.log").read_text(), self.NAMES)
        self.assertEqual(found, {"line_on_v": 1.09106, "follower_offset_mv": -9.686, "wake_current_ppm": 593.2})

    def test_garbled(self):
        with self.assertRaisesRegex(spice_run.BenchError, "follower_offset_mv read '-9.6x6'"):
            spice_run.figures((CASES / "garbled.log").read_text(), self.NAMES)

    def test_not_finite(self):
        with self.assertRaisesRegex(spice_run.BenchError, "follower_offset_mv read 'nan'"):
            spice_run.figures((CASES / "not_finite.log").read_text(), self.NAMES)

    def test_twice(self):
        with self.assertRaisesRegex(spice_run.BenchError, "follower_offset_mv was printed twice"):
            spice_run.figures((CASES / "twice.log").read_text(), self.NAMES)

    def test_missing(self):
        with self.assertRaisesRegex(spice_run.BenchError, "no value for follower_offset_mv"):
            spice_run.figures((CASES / "missing.log").read_text(), self.NAMES)


class ErrorScanTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        tools = Path(self.folder.name) / "tools"
        tools.mkdir()
        fake = tools / "ngspice"
        fake.write_text(FAKE_NGSPICE)
        fake.chmod(fake.stat().st_mode | stat.S_IXUSR)
        self.run_folder = Path(self.folder.name) / "run"
        self.run_folder.mkdir()
        environment = {"PATH": f"{tools}{os.pathsep}{os.environ['PATH']}", "SIGNOFF_DIR": str(self.run_folder)}
        patcher = mock.patch.dict(os.environ, environment)
        patcher.start()
        self.addCleanup(patcher.stop)

    def test_clean_log_passes(self):
        log = spice_run.run("clean", "Circuit: clean\nline_on_v = 1.09106\n")
        self.assertEqual(spice_run.figures(log, ["line_on_v"]), {"line_on_v": 1.09106})
        self.assertTrue((self.run_folder / "clean.sp").exists())
        self.assertIn("line_on_v", (self.run_folder / "clean.log").read_text())

    def test_error_line_fails(self):
        with self.assertRaisesRegex(spice_run.BenchError, "ngspice failed in broken"):
            spice_run.run("broken", "Circuit: broken\nError: no such vector i_mrep\nline_on_v = 1.09106\n")
        self.assertIn("no such vector", (self.run_folder / "broken.log").read_text())

    def test_step_too_small_fails(self):
        with self.assertRaisesRegex(spice_run.BenchError, "ngspice failed in stuck"):
            spice_run.run("stuck", "Circuit: stuck\ndoAnalyses: TRAN:  Timestep too small; time = 1e-06\n")

    def test_exit_code_fails(self):
        with self.assertRaisesRegex(spice_run.BenchError, "ngspice failed in stopped"):
            spice_run.run("stopped", "Circuit: stopped\nexit 1\n")

    def test_error_inside_a_word_passes(self):
        log = spice_run.run("measured", "Circuit: measured\nfollower_error_mv = 0.5\n")
        self.assertIn("follower_error_mv", log)


if __name__ == "__main__":
    unittest.main()
