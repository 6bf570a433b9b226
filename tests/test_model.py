import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "tools"))
import measure  # noqa: E402
import model  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"

# a plain set of parameters, with no leakage, injection or wake offset
PLAIN = {
    "c_hold_pf": 4.0, "leak_current_fa": 0.0, "leak_awake_current_fa": 0.0, "injection_charge_fc": 0.0, "store_voltage_v": 1.0, "mirror_current_ua": 10.0,
    "gm_id_per_v": 4.0, "line_voltage_v": 0.99, "tail_current_ua": 10.0, "follower_offset_mv": -10.0, "wake_offset_uv": 0.0,
    "precharge_v": 0.8, "precharge_ns": 2.0, "slew_rate_v_per_us": 100.0, "bandwidth_mhz": 100.0,
}

# EN_BIAS in the model's testbench is low from 2950.25 ns to 64200.25 ns, between the first pulse end after the store
# and the last before the next
ASLEEP = 61250e-9


def held(waves, at):
    return measure.sample(waves["time"], waves["vhold"], at)


class ModelRun(unittest.TestCase):
    def run_model(self, **changes):
        with tempfile.TemporaryDirectory() as folder:
            return measure.read(model.run_model(folder, PLAIN | changes))

    def run_raw(self, arguments):
        """Return code and output of the model's testbench with these plusargs."""
        with tempfile.TemporaryDirectory() as folder:
            binary = Path(folder) / "model.vvp"
            subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "model" / "pomba_model.sv"),
                            str(ROOT / "bench" / "model_droop.sv")], check=True)
            done = subprocess.run(["vvp", "-n", str(binary), f"+waveform={folder}/waves", *arguments], cwd=folder,
                                  capture_output=True, text=True)
            return done.returncode, done.stdout + done.stderr


class DroopEquationTest(ModelRun):
    def test_known_leakage_and_capacitance(self):
        # 1 nA on 4 pF raises the held node 0.25 mV/us while the reference sleeps, 61.25 us between the two pulse
        # ends; gm/ID 4 turns the rise into current
        waves = self.run_model(leak_current_fa=1e6)
        self.assertAlmostEqual((held(waves, 60e-6) - held(waves, 10e-6)) * 1e3, 12.5, delta=0.01)
        rise = 1e-9 * ASLEEP / 4e-12
        expected = 100 * math.expm1(4.0 * rise)
        self.assertAlmostEqual(measure.droop(waves)["droop_pct"], expected, delta=0.005 * expected)

    def test_leakage_of_either_sign(self):
        waves = self.run_model(leak_current_fa=-1e6)
        self.assertAlmostEqual((held(waves, 60e-6) - held(waves, 10e-6)) * 1e3, -12.5, delta=0.01)
        self.assertLess(measure.droop(waves)["droop_signed_pct"], 0)

    def test_leakage_with_the_reference_awake(self):
        # EN_BIAS is high for 125.5 ns after the first pulse end and 1124.5 ns before the last, 1250 ns of 1 nA on 4 pF
        waves = self.run_model(leak_awake_current_fa=1e6)
        self.assertAlmostEqual(held(waves, 60e-6) - held(waves, 10e-6), 0.0, delta=1e-9)
        expected = 100 * math.expm1(4.0 * 1e-9 * 1250e-9 / 4e-12)
        self.assertAlmostEqual(measure.droop(waves)["droop_pct"], expected, delta=0.005 * expected)

    def test_injection_step(self):
        # 4 fC on 4 pF as the switches open
        waves = self.run_model(injection_charge_fc=4.0)
        self.assertAlmostEqual((held(waves, 2701e-9) - held(waves, 2699.5e-9)) * 1e3, 1.0, delta=0.01)

        # the first EN then reads exp(4 x 1 mV) - 1 above the replica 1 ns before STR falls, less the few uV that the
        # store still settles in that nanosecond
        self.assertAlmostEqual(measure.store(waves)["error_pct"], 100 * math.expm1(4.0 * 1e-3), delta=0.005)

    def test_first_en_has_the_buffer_on(self):
        # only ENs that wake the buffer carry the wake offset, so later pulses read exp(4 x 250 uV) - 1 above the first
        figures = measure.droop(self.run_model(wake_offset_uv=250.0))
        self.assertAlmostEqual(figures["droop_signed_pct"], 100 * math.expm1(4.0 * 250e-6), delta=0.002)

    def test_no_droop_without_leakage_or_offset(self):
        self.assertLess(measure.droop(self.run_model())["droop_pct"], 1e-4)


class ModelParameterTest(ModelRun):
    def test_missing_parameter_fails(self):
        arguments = [f"+{name}={value}" for name, value in PLAIN.items() if name != "c_hold_pf"]
        code, output = self.run_raw(arguments)
        self.assertNotEqual(code, 0)
        self.assertIn("+c_hold_pf is missing", output)

    def test_garbled_parameter_fails(self):
        arguments = [f"+{name}={value}" for name, value in PLAIN.items() if name != "gm_id_per_v"] + ["+gm_id_per_v=4.0x"]
        code, output = self.run_raw(arguments)
        self.assertNotEqual(code, 0)
        self.assertIn("+gm_id_per_v=4.0x is not a number", output)

    def test_missing_parameter_stops_the_bench(self):
        with tempfile.TemporaryDirectory() as folder:
            values = {name: value for name, value in PLAIN.items() if name != "bandwidth_mhz"}
            with self.assertRaisesRegex(model.BenchError, "bandwidth_mhz is missing"):
                model.run_model(folder, values)


class FiguresTest(unittest.TestCase):
    NAMES = ["line_on_v", "follower_offset_mv", "wake_current_ppm"]

    def test_known(self):
        found = model.figures((CASES / "known.log").read_text(), self.NAMES)
        self.assertEqual(found, {"line_on_v": 1.09106, "follower_offset_mv": -9.686, "wake_current_ppm": 593.2})

    def test_garbled(self):
        with self.assertRaisesRegex(model.BenchError, "follower_offset_mv read '-9.6x6'"):
            model.figures((CASES / "garbled.log").read_text(), self.NAMES)

    def test_not_finite(self):
        with self.assertRaisesRegex(model.BenchError, "follower_offset_mv read 'nan'"):
            model.figures((CASES / "not_finite.log").read_text(), self.NAMES)

    def test_twice(self):
        with self.assertRaisesRegex(model.BenchError, "follower_offset_mv was printed twice"):
            model.figures((CASES / "twice.log").read_text(), self.NAMES)

    def test_missing(self):
        with self.assertRaisesRegex(model.BenchError, "no value for follower_offset_mv"):
            model.figures((CASES / "missing.log").read_text(), self.NAMES)


class ParametersTest(unittest.TestCase):
    STORE = {"store_voltage_v": 1.1, "injection_uv": 25.0, "mirror_current_ua": 10.0}
    LEAK = {"c_hold_pf": 4.0, "leak_current_fa": 20.0, "leak_awake_current_fa": 30.0}
    WAKE = {"line_on_v": 1.09, "follower_offset_mv": -10.0, "wake_current_ppm": 1000.0, "precharge_v": 0.9, "precharge_ns": 2.0}
    FOLLOWER = {"gm_id_per_v": 4.0, "tail_current_ua": 10.0, "slew_rate_v_per_us": 100.0, "bandwidth_mhz": 200.0}

    def test_injection_as_charge(self):
        # 25 uV on 4 pF is 0.1 fC
        values = model.parameters(self.STORE, self.LEAK, self.WAKE, self.FOLLOWER)
        self.assertAlmostEqual(values["injection_charge_fc"], 0.1)

    def test_wake_offset_either_sign(self):
        # 1000 ppm of current at gm/ID 4 is ln(1.001)/4 of gate voltage
        for ppm in (1000.0, -1000.0):
            values = model.parameters(self.STORE, self.LEAK, self.WAKE | {"wake_current_ppm": ppm}, self.FOLLOWER)
            self.assertAlmostEqual(values["wake_offset_uv"], 1e6 * math.log1p(ppm * 1e-6) / 4.0, places=6)
        self.assertAlmostEqual(model.parameters(self.STORE, self.LEAK, self.WAKE, self.FOLLOWER)["wake_offset_uv"], 249.875, places=2)

    def test_every_model_parameter(self):
        values = model.parameters(self.STORE, self.LEAK, self.WAKE, self.FOLLOWER)
        self.assertEqual(set(values), set(PLAIN))


class DroopErrorTest(unittest.TestCase):
    def test_either_order(self):
        self.assertAlmostEqual(model.droop_error_pp(0.09, 0.25), 0.16)
        self.assertAlmostEqual(model.droop_error_pp(0.25, 0.09), 0.16)


if __name__ == "__main__":
    unittest.main()
