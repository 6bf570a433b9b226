import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import supply_plot  # noqa: E402


def printed(width=25, total=9.5, **changes):
    """The lines that a supply run prints, every block at 1 uA split 0.5, 0.3 and 0.2."""
    values = {"en_width_ns": width, "total_ua": total}
    for block in supply_plot.BLOCKS:
        values[f"{block}_ua"] = 1.0
        values |= {f"{block}_awake_ua": 0.5, f"{block}_en_ua": 0.3, f"{block}_rest_ua": 0.2}
    for phase in supply_plot.PHASES:
        values[f"total_{phase}_ua"] = 1.0
    values |= changes
    return "".join(f"{name} = {value}\n" for name, value in values.items())


class FiguresTest(unittest.TestCase):
    def test_read(self):
        found = supply_plot.figures("supply bench\n" + printed(total=7.25), "run")
        self.assertEqual(found["total_ua"], 7.25)
        self.assertEqual(found["gating_en_ua"], 0.3)

    def test_missing(self):
        text = "".join(line + "\n" for line in printed().splitlines() if not line.startswith("buffer_ua"))
        with self.assertRaisesRegex(supply_plot.SupplyError, "no buffer_ua"):
            supply_plot.figures(text, "run")

    def test_garbled(self):
        with self.assertRaisesRegex(supply_plot.SupplyError, "gating_ua reads '1.0x'"):
            supply_plot.figures(printed(gating_ua="1.0x"), "run")

    def test_twice(self):
        with self.assertRaisesRegex(supply_plot.SupplyError, "total_ua is printed twice"):
            supply_plot.figures(printed() + "total_ua = 9.6\n", "run")


class RunTest(unittest.TestCase):
    def write(self, folder, width, corner, text):
        target = Path(folder) / f"{width}.{corner}" / "spec" / "supply" / corner
        target.mkdir(parents=True)
        (target / "command.log").write_text(text)

    def test_width_must_match(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, 50, "tt", printed(width=25))
            with self.assertRaisesRegex(supply_plot.SupplyError, "EN of 25 ns, not 50 ns"):
                supply_plot.run(folder, 50, "tt")

    def test_missing_run(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(supply_plot.SupplyError, "0 supply runs"):
                supply_plot.run(folder, 25, "tt")

    def test_table_keeps_corner_order(self):
        by_corner = {"tt": supply_plot.figures(printed(total=9.5), "a"), "ff_hot": supply_plot.figures(printed(total=12.5), "b")}
        rows = supply_plot.table(by_corner).splitlines()
        total = rows.index("   * - total")
        self.assertEqual(rows[total + 1:total + 3], ["     - 9.50 (1.00, 1.00, 1.00)", "     - 12.50 (1.00, 1.00, 1.00)"])


if __name__ == "__main__":
    unittest.main()
