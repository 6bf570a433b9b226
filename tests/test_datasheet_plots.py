import shutil
import sys
import tempfile
import unittest
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "tests"))
import datasheet_plots  # noqa: E402
import measure  # noqa: E402
from test_measure import VDD, logic, wake_waves  # noqa: E402

TRIM_CASES = ROOT / "tests" / "cases" / "trim"


def hold_waves(levels, store_fall=1e-6, spacing=500e-9):
    """STR falls at 1 us; EN pulses of 25 ns follow every 500 ns, and the tail current is levels[k] through the k-th."""
    time = numpy.arange(0, store_fall + spacing * (len(levels) + 1), 1e-9)
    rises = [store_fall + 100e-9 + index * spacing for index in range(len(levels))]
    tail = numpy.zeros_like(time)
    for rise, level in zip(rises, levels):
        tail[(time >= rise) & (time <= rise + 26e-9)] = level
    return {"time": time, "str": logic(time, [(0.2e-6, store_fall)]), "en": logic(time, [(rise, rise + 25e-9) for rise in rises]),
            "i_tail": tail}


def run_tree(folder, case, runs=("tt_temp_27.0_vdd_1.8",)):
    """A trim run at tt whose readings are a trim test case."""
    for run in runs:
        target = Path(folder) / "trim.tt" / "spec" / "trim" / run
        target.mkdir(parents=True)
        shutil.copy(TRIM_CASES / case, target / "readings.csv")


class HeldTraceTest(unittest.TestCase):
    def test_falling_current(self):
        trace = datasheet_plots.held_trace(hold_waves([10e-6, 9.99e-6, 9.95e-6, 9.9e-6]))
        numpy.testing.assert_allclose(trace["change_pct"], [0, -0.1, -0.5, -1.0], atol=1e-9)
        # each reading is 0.5 ns before the end of a 25 ns pulse that starts 100 ns after STR's fall
        self.assertAlmostEqual(trace["time_us"][0], 0.1245, delta=0.001)
        self.assertAlmostEqual(trace["time_us"][-1] - trace["time_us"][0], 1.5, delta=0.001)

    def test_rising_current(self):
        trace = datasheet_plots.held_trace(hold_waves([9.9e-6, 9.95e-6, 10e-6]))
        self.assertAlmostEqual(trace["change_pct"][-1], 100 * (10 / 9.9 - 1), delta=1e-6)

    def test_one_pulse_fails(self):
        with self.assertRaisesRegex(measure.WaveformError, "1 EN pulses in hold"):
            datasheet_plots.held_trace(hold_waves([10e-6]))


class WakeTraceTest(unittest.TestCase):
    def test_slowest_pulse_either_order(self):
        # the final value is read 24.5 ns after the rise, and the slower pulse enters 2% of it at 12.67 ns
        residue = 0.5 * numpy.exp(-24.5 / 4)
        settle = -4 * numpy.log((0.02 * (1 - residue) + residue) / 0.5)
        for taus in ((2e-9, 4e-9), (4e-9, 2e-9)):
            with self.subTest(taus=taus):
                trace = datasheet_plots.wake_trace(wake_waves(taus))
                self.assertAlmostEqual(trace["settle_ns"], settle, delta=0.05)
                self.assertAlmostEqual(trace["final_ua"], 10 * (1 - residue), delta=0.01)
                self.assertAlmostEqual(trace["time_ns"][0], -5, delta=0.1)

    def test_no_pulse_after_store_fails(self):
        waves = wake_waves([2e-9])
        waves["str"] = logic(waves["time"], [(10e-9, 200e-9)])
        with self.assertRaisesRegex(measure.WaveformError, "no whole EN pulse"):
            datasheet_plots.wake_trace(waves)


class StepTraceTest(unittest.TestCase):
    def test_step_up_and_back(self):
        time = numpy.arange(0, 600e-9, 0.5e-9)
        supply = VDD + 0.1 * (numpy.clip((time - 100e-9) / 1e-9, 0, 1) - numpy.clip((time - 300e-9) / 1e-9, 0, 1))
        tail = 10e-6 * (1 + 0.01 * ((time > 100e-9) & (time < 300e-9)))
        trace = datasheet_plots.step_trace({"time": time, "vdd": supply, "i_tail": tail})
        numpy.testing.assert_allclose(trace["edges_ns"], [0, 200], atol=0.1)
        self.assertAlmostEqual(float(numpy.max(trace["change_pct"])), 1.0, delta=1e-9)
        self.assertAlmostEqual(float(numpy.min(trace["change_pct"])), 0.0, delta=1e-9)

    def test_flat_supply_fails(self):
        time = numpy.arange(0, 100e-9, 1e-9)
        with self.assertRaisesRegex(measure.WaveformError, "never switches"):
            datasheet_plots.step_trace({"time": time, "vdd": numpy.full_like(time, VDD), "i_tail": numpy.full_like(time, 1e-5)})


class RunFileTest(unittest.TestCase):
    def test_known_readings(self):
        with tempfile.TemporaryDirectory() as folder:
            run_tree(folder, "known_ascending.csv")
            codes, currents, chosen = datasheet_plots.trim_curve(datasheet_plots.run_file(folder, "trim", "tt", "readings.csv"))
        self.assertEqual(chosen, 8)
        self.assertEqual(codes, list(range(16)))
        self.assertAlmostEqual(currents[8], 10.231)

    def test_garbled_readings_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            run_tree(folder, "garbled_reading_ascending.csv")
            with self.assertRaisesRegex(datasheet_plots.trim.ReadingError, "unreadable reading"):
                datasheet_plots.trim_curve(datasheet_plots.run_file(folder, "trim", "tt", "readings.csv"))

    def test_missing_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(datasheet_plots.PlotError, "no readings.csv"):
                datasheet_plots.run_file(folder, "trim", "tt", "readings.csv")

    def test_two_runs_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            run_tree(folder, "known_ascending.csv", ("first", "second"))
            with self.assertRaisesRegex(datasheet_plots.PlotError, "2 runs wrote readings.csv"):
                datasheet_plots.run_file(folder, "trim", "tt", "readings.csv")

    def test_incomplete_runs_write_nothing(self):
        with tempfile.TemporaryDirectory() as folder, tempfile.TemporaryDirectory() as out:
            for corner in datasheet_plots.TRIM_CORNERS:
                target = Path(folder) / f"trim.{corner}" / "spec" / "trim" / "run"
                target.mkdir(parents=True)
                shutil.copy(TRIM_CASES / "known_descending.csv", target / "readings.csv")
            self.assertEqual(datasheet_plots.main([folder, out]), 2)
            self.assertEqual(list(Path(out).iterdir()), [])


if __name__ == "__main__":
    unittest.main()
