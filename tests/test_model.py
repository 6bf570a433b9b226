import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "tools"))
import measure  # noqa: E402
import model  # noqa: E402

# a plain set of parameters, with no leakage, injection or wake offset; the line reaches 0.99 V as the 2 ns share ends,
# and the load tail follows its gate at once
PLAIN = {
    "c_hold_pf": 4.0, "leak_current_fa": 0.0, "leak_awake_current_fa": 0.0, "injection_charge_fc": 0.0, "store_voltage_v": 1.0, "mirror_current_ua": 10.0,
    "gm_id_per_v": 4.0, "line_voltage_v": 0.99, "tail_current_ua": 10.0, "follower_offset_mv": -10.0, "wake_offset_uv": 0.0,
    "precharge_v": 0.99, "precharge_ns": 2.0, "excursion_mv": 0.0, "excursion_ns": 2.0, "recovery_ns": 2.0, "line_time_constant_ns": 1.0,
    "tail_lag_ns": 0.001, "tail_charge_pf": 0.0,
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
            values = {name: value for name, value in PLAIN.items() if name != "line_time_constant_ns"}
            with self.assertRaisesRegex(model.BenchError, "line_time_constant_ns is missing"):
                model.run_model(folder, values)

    def test_excursion_before_the_share_ends_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(model.BenchError, "comes before the share ends"):
                model.run_model(folder, PLAIN | {"excursion_ns": 1.0})

    def test_recovery_before_the_excursion_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(model.BenchError, "comes before the excursion"):
                model.run_model(folder, PLAIN | {"excursion_ns": 3.0, "recovery_ns": 2.5})


class WakeTest(ModelRun):
    # the current is within 2% once the gate is within ln(0.98)/4 = -5.05 mV of the 0.99 V target
    BAND_V = -math.log(0.98) / 4.0

    def test_line_settling_from_its_excursion(self):
        # 50 mV below at 2 ns, settling with 1 ns: 2 + ln(50 / 5.05) ns
        waves = self.run_model(precharge_v=0.94, excursion_mv=-50.0)
        self.assertAlmostEqual(measure.wake(waves)["settle_ns"], 2.0 + math.log(0.05 / self.BAND_V), delta=0.15)

    def test_excursion_after_the_share(self):
        # the line moves on from the precharge level to 60 mV below at 3 ns, waits there until 4 ns, then settles with 2 ns
        waves = self.run_model(precharge_v=1.05, excursion_mv=-60.0, excursion_ns=3.0, recovery_ns=4.0, line_time_constant_ns=2.0)
        self.assertAlmostEqual(measure.wake(waves)["settle_ns"], 4.0 + 2.0 * math.log(0.06 / self.BAND_V), delta=0.15)

    def test_tail_lag(self):
        # the line ramps to 0.99 V in 2 ns, which a 1 ns lag leaves 0.99 (1 - e^-2) / 2 V behind, to settle with 1 ns from there
        behind = 0.99 * (1 - math.exp(-2.0)) / 2
        waves = self.run_model(tail_lag_ns=1.0)
        self.assertAlmostEqual(measure.wake(waves)["settle_ns"], 2.0 + math.log(behind / self.BAND_V), delta=0.15)

    def test_channel_charge_through_the_source(self):
        # 1 pF over 1 ns adds 100 uA per volt of lag to 10 uA, so the current runs high until the lag is under 0.02/96 V
        behind = 0.99 * (1 - math.exp(-2.0)) / 2
        waves = self.run_model(tail_lag_ns=1.0, tail_charge_pf=1.0)
        self.assertAlmostEqual(measure.wake(waves)["settle_ns"], 2.0 + math.log(behind * 96 / 0.02), delta=0.15)
        # the charge has flowed by the end of each pulse in hold, which reads as without it
        ends = [end for rise, end in measure.pulses(waves["time"], waves["en"]) if rise > 3e-6]
        plain = self.run_model()
        for end in ends:
            self.assertAlmostEqual(measure.sample(waves["time"], waves["i_tail"], end), measure.sample(plain["time"], plain["i_tail"], end),
                                   delta=1e-12)


def edge_waves(precharge_v=1.15, excursion_v=-0.06, wait=1e-9, time_constant=1.5e-9, lag=1.2e-9, charge=0.2e-12, gm_id=4.0, final=1.1,
               current=10e-6):
    """An EN edge at 20 ns: the share ends at 24 ns at precharge_v, the line reaches its excursion at 25 ns, waits there and then
    settles, and the tail's current follows the model's own equations."""
    time = numpy.arange(0, 50e-9, model.FIT_STEP)
    en = numpy.interp(time, [0, 19.95e-9, 20.05e-9, 44.95e-9, 45.05e-9, 50e-9], [0, 0, 1.8, 1.8, 0, 0])
    share = numpy.interp(time, [0, 20.45e-9, 20.55e-9, 23.95e-9, 24.05e-9, 50e-9], [0, 0, 1.8, 1.8, 0, 0])
    line = numpy.interp(time, [0, 20e-9, 24e-9, 25e-9], [0, 0, precharge_v, final + excursion_v])
    line[time > 25e-9] = final + excursion_v
    settling = time > 25e-9 + wait
    line[settling] = final + excursion_v * numpy.exp(-(time[settling] - 25e-9 - wait) / time_constant)
    line[time > 45e-9] = 0.0
    gate = model.lagged(line, lag, model.FIT_STEP)
    i_tail = current * numpy.exp(gm_id * (gate - final)) + charge * (line - gate) / lag
    return {"time": time, "en": en, "share": share, "line": line, "i_tail": i_tail}


class LineSettlingTest(unittest.TestCase):
    def test_known_edge(self):
        found = model.line_settling(edge_waves())
        self.assertAlmostEqual(found["precharge_v"], 1.15, delta=1e-3)
        self.assertAlmostEqual(found["precharge_ns"], 4.0, delta=0.02)
        self.assertAlmostEqual(found["excursion_mv"], -60.0, delta=0.1)
        self.assertAlmostEqual(found["excursion_ns"], 5.0, delta=0.02)
        self.assertAlmostEqual(found["recovery_ns"], 6.0, delta=0.02)
        self.assertAlmostEqual(found["line_time_constant_ns"], 1.5, delta=0.01)

    def test_excursion_above_settling_at_once(self):
        found = model.line_settling(edge_waves(excursion_v=0.08, wait=0.0, time_constant=0.8e-9))
        self.assertAlmostEqual(found["excursion_mv"], 80.0, delta=0.1)
        self.assertAlmostEqual(found["recovery_ns"], 5.0, delta=0.02)
        self.assertAlmostEqual(found["line_time_constant_ns"], 0.8, delta=0.01)

    def test_last_swing_after_a_larger_one(self):
        # the share leaves the line 150 mV above, and it swings to 60 mV below before it settles
        found = model.line_settling(edge_waves(precharge_v=1.25))
        self.assertAlmostEqual(found["precharge_v"], 1.25, delta=1e-3)
        self.assertAlmostEqual(found["excursion_mv"], -60.0, delta=0.1)
        self.assertAlmostEqual(found["excursion_ns"], 5.0, delta=0.02)
        self.assertAlmostEqual(found["line_time_constant_ns"], 1.5, delta=0.01)

    def test_last_pulse_fitted(self):
        # a whole pulse 50 ns earlier that settles twice as slowly is left out
        waves, early = edge_waves(), edge_waves(time_constant=3e-9)
        kept = early["time"] < 48e-9
        joined = {name: numpy.concatenate([early[name][kept], waves[name]]) for name in waves}
        joined["time"] = numpy.concatenate([early["time"][kept] - 50e-9, waves["time"]])
        self.assertEqual(len(measure.pulses(joined["time"], joined["en"])), 2)
        self.assertAlmostEqual(model.line_settling(joined)["line_time_constant_ns"], 1.5, delta=0.01)

    def test_no_share_fails(self):
        waves = edge_waves()
        waves["share"] = numpy.zeros_like(waves["time"])
        with self.assertRaisesRegex(measure.WaveformError, "never switches"):
            model.line_settling(waves)

    def test_line_still_moving_fails(self):
        with self.assertRaisesRegex(model.BenchError, "still settles"):
            model.line_settling(edge_waves(time_constant=6e-9))


class TailResponseTest(unittest.TestCase):
    def test_known_lag_and_charge(self):
        found = model.tail_response(edge_waves(), 4.0, model.line_settling(edge_waves()))
        self.assertAlmostEqual(found["tail_lag_ns"], 1.2, delta=0.01)
        self.assertAlmostEqual(found["tail_charge_pf"], 0.2, delta=0.002)

    def test_lag_beyond_the_range_fails(self):
        # a 1.2 ns lag searched only up to 0.5 ns
        waves = edge_waves()
        with mock.patch.object(model, "TAIL_LAGS_NS", numpy.arange(0.05, 0.5001, 0.05)):
            with self.assertRaisesRegex(model.BenchError, "end of the range"):
                model.tail_response(waves, 4.0, model.line_settling(waves))

    def test_charge_of_either_sign(self):
        waves = edge_waves(lag=0.5e-9, charge=-0.1e-12)
        found = model.tail_response(waves, 4.0, model.line_settling(waves))
        self.assertAlmostEqual(found["tail_lag_ns"], 0.5, delta=0.01)
        self.assertAlmostEqual(found["tail_charge_pf"], -0.1, delta=0.002)


class ParametersTest(unittest.TestCase):
    STORE = {"store_voltage_v": 1.1, "injection_uv": 25.0, "mirror_current_ua": 10.0}
    LEAK = {"c_hold_pf": 4.0, "leak_current_fa": 20.0, "leak_awake_current_fa": 30.0}
    WAKE = {"line_on_v": 1.09, "follower_offset_mv": -10.0, "wake_current_ppm": 1000.0}
    EDGE = {"gm_id_per_v": 4.0, "tail_current_ua": 10.0}
    SETTLING = {"precharge_v": 0.9, "precharge_ns": 2.0, "excursion_mv": -40.0, "excursion_ns": 3.0, "recovery_ns": 4.0, "line_time_constant_ns": 1.5}
    RESPONSE = {"tail_lag_ns": 1.2, "tail_charge_pf": 0.2}

    def values(self, wake=None):
        return model.parameters(self.STORE, self.LEAK, wake or self.WAKE, self.EDGE, self.SETTLING, self.RESPONSE)

    def test_injection_as_charge(self):
        # 25 uV on 4 pF is 0.1 fC
        self.assertAlmostEqual(self.values()["injection_charge_fc"], 0.1)

    def test_wake_offset_either_sign(self):
        # 1000 ppm of current at gm/ID 4 is ln(1.001)/4 of gate voltage
        for ppm in (1000.0, -1000.0):
            values = self.values(self.WAKE | {"wake_current_ppm": ppm})
            self.assertAlmostEqual(values["wake_offset_uv"], 1e6 * math.log1p(ppm * 1e-6) / 4.0, places=6)
        self.assertAlmostEqual(self.values()["wake_offset_uv"], 249.875, places=2)

    def test_every_model_parameter(self):
        self.assertEqual(set(self.values()), set(PLAIN))


class ErrorTest(unittest.TestCase):
    def test_droop_either_order(self):
        self.assertAlmostEqual(model.droop_error_pp(0.09, 0.25), 0.16)
        self.assertAlmostEqual(model.droop_error_pp(0.25, 0.09), 0.16)

    def test_wake_either_order(self):
        self.assertAlmostEqual(model.wake_error_ns(9.5, 11.0), 1.5)
        self.assertAlmostEqual(model.wake_error_ns(11.0, 9.5), 1.5)


if __name__ == "__main__":
    unittest.main()
