import sys
import unittest
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import supply  # noqa: E402

SEQUENCER = """\
.subckt sequencer VDD VSS CLK RST_N EN TEST EN_BIAS STR BUF_EN READY
X_1_ count_0 VSS VSS VDD VDD _15_ sky130_fd_sc_hd__clkinv_1
X_2_ EN store_enable VSS VSS VDD VDD BUF_EN sky130_fd_sc_hd__or2_1
X_3_ store_enable awake VSS VSS VDD VDD EN_BIAS sky130_fd_sc_hd__or2_1
X_4_ CLK _01_ armed_late VSS VSS VDD VDD STR sky130_fd_sc_hd__dfrtp_1
.ends sequencer
"""


class SplitTest(unittest.TestCase):
    def test_core_blocks_on_their_own_supplies(self):
        core = supply.split_core(supply.subcircuit((ROOT / "ip" / "pomba_core.spice").read_text(), "pomba_core"))
        self.assertTrue(core[0].startswith(".subckt pomba_core_split VDD_REFERENCE VDD_BIAS_MIRROR VDD_HOLD VDD_BUFFER VDD_GATING VSS "))
        buffer = next(line for line in core if line.split() and line.split()[-1] == "buffer")
        self.assertEqual(buffer.split()[1], "VDD_BUFFER")
        self.assertFalse(any(" VDD " in f" {line} " for line in core))

    def test_drivers_moved_and_the_rest_kept(self):
        lines = supply.split_sequencer(SEQUENCER.splitlines())
        self.assertIn("X_1_ count_0 VSS VSS VDD VDD _15_ sky130_fd_sc_hd__clkinv_1", lines)
        self.assertIn("X_4_ CLK _01_ armed_late VSS VSS VDD_DRIVERS VDD_DRIVERS STR sky130_fd_sc_hd__dfrtp_1", lines)
        self.assertIn("X_2_ EN store_enable VSS VSS VDD_DRIVERS VDD_DRIVERS BUF_EN sky130_fd_sc_hd__or2_1", lines)

    def test_missing_driver_fails(self):
        text = SEQUENCER.replace("X_3_ store_enable awake VSS VSS VDD VDD EN_BIAS sky130_fd_sc_hd__or2_1\n", "")
        with self.assertRaisesRegex(supply.BenchError, "0 cells of the sequencer drive EN_BIAS"):
            supply.split_sequencer(text.splitlines())

    def test_two_drivers_fail(self):
        text = SEQUENCER.replace(".ends", "X_5_ a b VSS VSS VDD VDD STR sky130_fd_sc_hd__or2_1\n.ends")
        with self.assertRaisesRegex(supply.BenchError, "2 cells of the sequencer drive STR"):
            supply.split_sequencer(text.splitlines())

    def test_missing_subcircuit_fails(self):
        with self.assertRaisesRegex(supply.BenchError, "no subcircuit sequencer"):
            supply.subcircuit("* empty\n", "sequencer")


class TimingTest(unittest.TestCase):
    def test_testbench_pulse_and_widest(self):
        self.assertEqual(supply.en_timing(25), (350, 24))
        self.assertEqual(supply.en_timing(230), (270, 229))

    def test_outside_the_window_fails(self):
        with self.assertRaisesRegex(supply.BenchError, "does not fit"):
            supply.en_timing(240)


def cycle_waves(cycle=64e-6):
    """Stores ending at 1 us and a cycle later, EN_BIAS high for 2 us before each, EN 25 ns each 500 ns.
    The reference draws 20 uA while awake, the buffer 50 uA while EN is high, the gating 1 uA always."""
    time = numpy.arange(0, 1e-6 + cycle + 0.5e-6, 1e-9)
    high = lambda mask: numpy.where(mask, 1.8, 0.0)
    awake = ((time > 0) & (time < 1e-6)) | ((time > cycle - 1e-6) & (time < cycle + 1e-6))
    store = ((time > 0.5e-6) & (time < 1e-6)) | ((time > cycle + 0.5e-6) & (time < cycle + 1e-6))
    en = (time % 500e-9 > 100e-9) & (time % 500e-9 < 125e-9)
    waves = {"time": time, "str": high(store), "en_bias": high(awake), "en": high(en)}
    for name in supply.SUPPLIES:
        waves[f"i_{name}"] = numpy.zeros_like(time)
    waves["i_reference"] = -20e-6 * awake
    waves["i_buffer"] = -50e-6 * en
    waves["i_gating"] = -1e-6 * numpy.ones_like(time)
    return waves


class SharesTest(unittest.TestCase):
    def test_known_averages(self):
        found = supply.shares(cycle_waves())
        # the reference is awake for 2 us of the cycle after the first store
        self.assertAlmostEqual(found["reference_ua"], 20 * 2 / 64, delta=0.01)
        self.assertAlmostEqual(found["reference_awake_ua"], 20 * 2 / 64, delta=0.01)
        self.assertAlmostEqual(found["gating_ua"], 1.0, delta=0.002)
        self.assertAlmostEqual(found["buffer_ua"], 50 * 0.05, delta=0.05)
        self.assertAlmostEqual(found["total_ua"], found["total_awake_ua"] + found["total_en_ua"] + found["total_rest_ua"], delta=1e-6)

    def test_one_store_fails(self):
        waves = cycle_waves()
        waves["str"] = numpy.where(waves["time"] < 2e-6, waves["str"], 0.0)
        with self.assertRaisesRegex(supply.measure.WaveformError, "stored 1 times"):
            supply.shares(waves)


if __name__ == "__main__":
    unittest.main()
