import math
import subprocess
import sys
import unittest
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import measure  # noqa: E402

CASES = ROOT / "tests" / "cases" / "measure"
STEP = 0.05e-9
VDD = 1.8


def logic(time, pulses):
    """A logic waveform with 0.1 ns edges, high over each (rise, fall)."""
    wave = numpy.zeros_like(time)
    for rise, fall in pulses:
        wave += numpy.clip((time - rise) / 0.1e-9 + 0.5, 0, 1) - numpy.clip((time - fall) / 0.1e-9 + 0.5, 0, 1)
    return VDD * wave


def wake_waves(taus, start=50e-9, spacing=500e-9):
    """EN pulses of 25 ns; after each rise the tail current settles as 10 uA (1 - 0.5 exp(-t/tau))."""
    time = numpy.arange(0, start + spacing * len(taus), STEP)
    tail = numpy.zeros_like(time)
    pulses = []
    for index, tau in enumerate(taus):
        rise = start + index * spacing
        pulses.append((rise, rise + 25e-9))
        on = (time >= rise) & (time <= rise + 26e-9)
        tail[on] = 10e-6 * (1 - 0.5 * numpy.exp(-(time[on] - rise) / tau))
    return {"time": time, "str": logic(time, [(10e-9, 30e-9)]), "en": logic(time, pulses), "i_tail": tail}


def startup_waves(tau_test, tau_replica):
    """EN_BIAS rises at 100 ns; each current then rises as 10 uA (1 - exp(-t/tau))."""
    time = numpy.arange(0, 3e-6, 1e-9)
    after = numpy.clip(time - 100e-9, 0, None)
    return {"time": time, "en_bias": logic(time, [(100e-9, 10e-6)]),
            "i_test": 10e-6 * (1 - numpy.exp(-after / tau_test)), "i_replica": 10e-6 * (1 - numpy.exp(-after / tau_replica))}


class StartupTest(unittest.TestCase):
    def test_known_settling_either_branch(self):
        # 1 - exp(-t/tau) stays within 1% from tau ln 100
        for taus in ((100e-9, 50e-9), (50e-9, 100e-9)):
            figures = measure.startup(startup_waves(*taus))
            self.assertAlmostEqual(figures["settle_us"], 0.1 * math.log(100), delta=0.002)

    def test_dead_reference_fails(self):
        waves = startup_waves(100e-9, 100e-9)
        waves["i_test"] = numpy.zeros_like(waves["time"])
        with self.assertRaisesRegex(measure.WaveformError, "did not start"):
            measure.startup(waves)


class ReadTest(unittest.TestCase):
    def refused(self, case, words):
        with self.assertRaises(measure.WaveformError) as caught:
            measure.read(CASES / case)
        self.assertIn(words, str(caught.exception))

    def test_garbled_value(self):
        self.refused("garbled_value.txt", "line 4: unreadable value")

    def test_short_row(self):
        self.refused("short_row.txt", "line 3: 2 values for 3 vectors")

    def test_not_finite(self):
        self.refused("not_finite.txt", "not finite")

    def test_repeated_name(self):
        self.refused("repeated_name.txt", "distinct vectors")

    def test_missing_file(self):
        self.refused("no_such_file.txt", "no such waveform file")

    def test_command_fails_cleanly(self):
        done = subprocess.run([sys.executable, str(ROOT / "tools" / "measure.py"), "wake", str(CASES / "garbled_value.txt")],
                              capture_output=True, text=True)
        self.assertEqual(done.returncode, 2)
        self.assertEqual(done.stdout, "")
        self.assertIn("unreadable value", done.stderr)

    def test_missing_vector(self):
        waves = wake_waves([2e-9])
        del waves["i_tail"]
        with self.assertRaises(KeyError):
            measure.wake(waves)


def settling(tau, length=25e-9 - measure.END_MARGIN):
    """Exact time for 0.5 exp(-t/tau) to come within 2% of the current at the pulse's end, in ns."""
    left = 0.5 * math.exp(-length / tau)
    return -tau * math.log((0.02 * (1 - left) + left) / 0.5) * 1e9


class WakeTest(unittest.TestCase):
    def test_known_settling(self):
        # 0.5 exp(-t/tau) falls to 2% at tau ln 25
        figures = measure.wake(wake_waves([2e-9]))
        self.assertAlmostEqual(figures["settle_ns"], settling(2e-9), delta=0.01)
        self.assertAlmostEqual(figures["settle_ns"], 2 * math.log(25), delta=0.02)

    def test_worst_in_either_order(self):
        for taus in ([1e-9, 3e-9], [3e-9, 1e-9]):
            self.assertAlmostEqual(measure.wake(wake_waves(taus))["settle_ns"], settling(3e-9), delta=0.01)

    def test_pulse_before_store_not_judged(self):
        waves = wake_waves([9e-9, 1e-9], start=5e-9)
        self.assertEqual(list(measure.wake(waves)), ["settle_en1_ns", "settle_ns"])
        self.assertAlmostEqual(measure.wake(waves)["settle_ns"], settling(1e-9), delta=0.01)

    def test_settled_pulse(self):
        waves = wake_waves([2e-9])
        on = waves["i_tail"] > 0
        waves["i_tail"][on] = 10e-6
        self.assertEqual(measure.wake(waves)["settle_ns"], 0.0)


def held_waves(tail_currents, mrep=10e-6, str_fall=1000e-9, store_again=None):
    """STR high until str_fall; one EN of 25 ns a period of 500 ns from 100 ns after it; the tail reads each given current."""
    count = len(tail_currents)
    time = numpy.arange(0, str_fall + 500e-9 * (count + 1), 0.5e-9)
    strobes = [(200e-9, str_fall)] + ([(store_again, store_again + 1000e-9)] if store_again else [])
    pulses = [(str_fall + 100e-9 + 500e-9 * index, str_fall + 125e-9 + 500e-9 * index) for index in range(count)]
    tail = numpy.zeros_like(time)
    for (rise, fall), current in zip(pulses, tail_currents):
        tail[(time >= rise) & (time <= fall + 1e-9)] = current
    return {"time": time, "str": logic(time, strobes), "en": logic(time, pulses), "i_tail": tail,
            "i_mrep": numpy.full_like(time, mrep)}


class StoreTest(unittest.TestCase):
    def test_gate_order_and_drains(self):
        waves = held_waves([10e-6])
        time = waves["time"]
        waves["switch_gate"] = logic(time, [(1000.5e-9, 5000e-9)])
        waves["mrep_gate"] = VDD - logic(time, [(1003.5e-9, 5000e-9)])
        waves["mrep_drain"] = numpy.full_like(time, 0.61)
        waves["tail_drain"] = numpy.full_like(time, 0.58)
        figures = measure.store(waves)
        self.assertAlmostEqual(figures["gate_order_ns"], 3.0, places=3)
        self.assertAlmostEqual(figures["mrep_drain_v"], 0.61)
        self.assertAlmostEqual(figures["tail_drain_v"], 0.58)

    def test_error_either_sign(self):
        for tail in (10.15e-6, 9.85e-6):
            figures = measure.store(held_waves([tail, 12e-6]))
            self.assertAlmostEqual(figures["error_pct"], 1.5, places=6)

    def test_reference_is_mrep(self):
        # a factor of 2 in either current shows as 100% or 50%
        self.assertAlmostEqual(measure.store(held_waves([20e-6]))["error_pct"], 100, places=6)
        self.assertAlmostEqual(measure.store(held_waves([5e-6]))["error_pct"], 50, places=6)


def store_window_waves(step, window_currents=(10e-6, 10e-6), closing=230e-9):
    """STR high from 200 to 1000 ns; the switches close at closing, where VHOLD steps by step; ENs at 300 and 800 ns read
    window_currents, and the EN after STR falls reads 10 uA against MREP's 10 uA."""
    waves = held_waves([10e-6])
    time = waves["time"]
    waves["switch_gate"] = VDD - logic(time, [(closing, 1000.5e-9)])
    waves["mrep_gate"] = VDD - logic(time, [(203e-9, 1003.5e-9)])
    waves["vhold"] = 1.0 + step * numpy.clip((time - closing) / 2e-9, 0, 1)
    inside = [(300e-9, 325e-9), (800e-9, 825e-9)]
    waves["en"] = numpy.maximum(waves["en"], logic(time, inside))
    for (rise, fall), current in zip(inside, window_currents):
        waves["i_tail"][(time >= rise) & (time <= fall + 1e-9)] = current
    return waves


class StoreWindowTest(unittest.TestCase):
    def test_close_step_either_sign(self):
        for step in (2.5e-3, -2.5e-3):
            self.assertAlmostEqual(measure.store(store_window_waves(step))["close_step_mv"], step * 1e3, places=6)

    def test_close_step_after_late_closing(self):
        figures = measure.store(store_window_waves(-1e-3, closing=260e-9))
        self.assertAlmostEqual(figures["close_step_mv"], -1.0, places=6)

    def test_switches_never_closed(self):
        waves = store_window_waves(1e-3)
        waves["switch_gate"] = VDD - logic(waves["time"], [(1200e-9, 1400e-9)])
        with self.assertRaisesRegex(measure.WaveformError, "never close before STR falls"):
            measure.store(waves)

    def test_window_worst_either_order(self):
        for currents in ((10.1e-6, 9.7e-6), (9.7e-6, 10.1e-6)):
            figures = measure.store(store_window_waves(0, currents))
            self.assertAlmostEqual(figures["window_error_pct"], 3.0, places=6)
            self.assertAlmostEqual(figures["error_pct"], 0.0, places=6)

    def test_window_against_mrep(self):
        self.assertAlmostEqual(measure.store(store_window_waves(0, (20e-6, 10e-6)))["window_error_pct"], 100, places=6)

    def test_no_window_figure_without_en_in_store(self):
        self.assertNotIn("window_error_pct", measure.store(held_waves([10e-6])))


class FilesTest(unittest.TestCase):
    def write(self, folder, name, waves):
        names = ["time"] + [key for key in waves if key != "time"]
        rows = numpy.column_stack([waves[key] for key in names])
        path = Path(folder) / name
        path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
        return path

    def test_worst_file_either_order(self):
        import tempfile
        with tempfile.TemporaryDirectory() as folder:
            low = self.write(folder, "from_0v.txt", held_waves([10.1e-6]))
            high = self.write(folder, "from_vdd.txt", held_waves([9.7e-6]))
            for paths in ([low, high], [high, low]):
                figures = measure.figures_of("store", paths)
                self.assertAlmostEqual(figures["error_pct"], 3.0, places=5)
                self.assertAlmostEqual(figures["error_pct_from_0v"], 1.0, places=5)

    def test_same_file_twice(self):
        with self.assertRaises(measure.WaveformError):
            measure.figures_of("store", [CASES / "garbled_value.txt"] * 2)


class DroopTest(unittest.TestCase):
    def test_vrep_through_hold(self):
        waves = held_waves([10e-6, 10e-6, 10e-6])
        waves["vrep"] = numpy.where(waves["time"] > 1010e-9, 0.004, 1.05)
        self.assertAlmostEqual(measure.droop(waves)["vrep_hold_max_mv"], 4.0)

    def test_rising_and_falling(self):
        for sign in (1, -1):
            currents = list(10e-6 * (1 + sign * numpy.linspace(0, 0.029, 20)))
            figures = measure.droop(held_waves(currents))
            self.assertAlmostEqual(figures["droop_pct"], 2.9, places=6)
            self.assertAlmostEqual(figures["droop_signed_pct"], sign * 2.9, places=6)

    def test_largest_deviation_not_last(self):
        currents = [10e-6, 10.3e-6, 10.1e-6]
        self.assertAlmostEqual(measure.droop(held_waves(currents))["droop_pct"], 3.0, places=6)

    def test_stops_at_next_store(self):
        # pulses after the next STR rise belong to the next cycle
        waves = held_waves([10e-6, 10e-6, 10.5e-6, 10.5e-6], store_again=1000e-9 + 500e-9 * 2 + 50e-9)
        self.assertEqual(measure.droop(waves)["hold_pulses"], 2)
        self.assertEqual(measure.droop(waves)["droop_pct"], 0.0)


def step_waves(first_error, second_error):
    time = numpy.arange(0, 600e-9, 0.05e-9)
    supply = 1.8 + 0.1 * (numpy.clip((time - 200e-9) / 1e-9, 0, 1) - numpy.clip((time - 400e-9) / 1e-9, 0, 1))
    tail = numpy.full_like(time, 10e-6)
    tail[(time > 201e-9) & (time < 400e-9)] *= 1 + first_error / 100
    tail[time > 401e-9] *= (1 + first_error / 100) * (1 + second_error / 100)
    return {"time": time, "vdd": supply, "i_tail": tail}


class StepTest(unittest.TestCase):
    def test_worst_edge_either_order(self):
        for errors in ((0.4, -0.9), (-0.9, 0.4)):
            figures = measure.step(step_waves(*errors))
            self.assertAlmostEqual(figures["error_pct"], 0.9, places=6)
            self.assertAlmostEqual(min(figures["error_edge1_pct"], figures["error_edge2_pct"]), 0.4, places=6)

    def test_flat_supply_fails(self):
        waves = step_waves(0, 0)
        waves["vdd"][:] = 1.8
        with self.assertRaises(measure.WaveformError):
            measure.step(waves)


class CycleTest(unittest.TestCase):
    def test_idd_and_tail(self):
        waves = held_waves([10.2e-6] * 132, store_again=64e-6)
        waves["i_vdd"] = numpy.full_like(waves["time"], -5e-6)
        waves["i_vdd"][waves["time"] > 1000e-9 + 32e-6] = -7e-6
        figures = measure.cycle(waves)
        self.assertAlmostEqual(figures["idd_avg_ua"], 6.0, delta=0.01)
        self.assertAlmostEqual(figures["tail_error_pct"], 2.0, places=6)

    def test_tail_low_and_high(self):
        # the worst EN counts whichever way the current moved
        for tail, worst in ((9.8e-6, 2.0), (10.05e-6, 0.5)):
            waves = held_waves([10.1e-6] * 60 + [tail] + [10.1e-6] * 71, store_again=64e-6)
            waves["i_vdd"] = numpy.full_like(waves["time"], -5e-6)
            self.assertAlmostEqual(measure.cycle(waves)["tail_error_pct"], max(worst, 1.0), places=6)

    def test_one_store_fails(self):
        waves = held_waves([10e-6] * 132)
        waves["i_vdd"] = numpy.full_like(waves["time"], -5e-6)
        with self.assertRaisesRegex(measure.WaveformError, "stored 1 times"):
            measure.cycle(waves)

    def test_late_store_fails(self):
        waves = held_waves([10e-6] * 136, store_again=66e-6)
        waves["i_vdd"] = numpy.full_like(waves["time"], -5e-6)
        with self.assertRaisesRegex(measure.WaveformError, "two stores 64 us apart"):
            measure.cycle(waves)


if __name__ == "__main__":
    unittest.main()
