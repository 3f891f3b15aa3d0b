import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import cell_table
from sum_block import BenchError

CASES = Path(__file__).resolve().parent.parent / "tests" / "cases" / "cell_table"


class CellTableTest(unittest.TestCase):
    def test_the_middle_entry_of_each_table_by_hand(self):
        cells, arcs = cell_table.figures(CASES / "two_cells.lib")
        self.assertEqual(cells[0][0], "inv")
        self.assertAlmostEqual(cells[0][1], 5.8608)
        self.assertAlmostEqual(cells[0][2], 0.006)
        self.assertEqual(cells[0][3][0][0], "A")
        self.assertAlmostEqual(cells[0][3][0][1], 4.64)
        # row 1 and column 1 of 3: 0.3 ns and the table's own 0.02 pF, rise 0.5 ns and fall 0.05 ns
        name, related, output, slew, load, rise, fall = arcs[0]
        self.assertEqual((name, related, output), ("inv", "A", "Y"))
        self.assertAlmostEqual(slew, 300)
        self.assertAlmostEqual(load, 20)
        self.assertAlmostEqual(rise, 500)
        self.assertAlmostEqual(fall, 50)

    def test_a_cell_without_logic_pins_has_no_leakage_row(self):
        cells, _ = cell_table.figures(CASES / "two_cells.lib")
        self.assertEqual(cells[1], ("tap", 3.9072, None, []))
        text = cell_table.markdown(cells, [], "two_cells.lib", "a test")
        self.assertIn("| tap | 3.91 | - | - |", text)

    def test_a_tie_cell_has_its_leakage_and_no_arc(self):
        cells, arcs = cell_table.figures(CASES / "tie.lib")
        self.assertEqual(cells, [("tie", 9.768, 0.002, []), ("tap", 3.9072, None, [])])
        self.assertEqual(arcs, [])
        text = cell_table.markdown(cells, arcs, "tie.lib", "a test")
        self.assertIn("| tie | 9.77 | 0.002 | - |", text)
        self.assertIn("| tap | 3.91 | - | - |", text)
        with tempfile.TemporaryDirectory() as folder:
            unread = Path(folder) / "tie.lib"
            unread.write_text((CASES / "tie.lib").read_text().replace("    cell_leakage_power : 0.002 ;\n", ""))
            with self.assertRaisesRegex(BenchError, r"tie\.lib:6: cell tie has no cell_leakage_power"):
                cell_table.figures(unread)

    def test_a_missing_or_garbled_liberty_fails(self):
        with self.assertRaisesRegex(BenchError, "missing"):
            cell_table.figures(CASES / "absent.lib")
        text = (CASES / "two_cells.lib").read_text()
        with tempfile.TemporaryDirectory() as folder:
            garbled = Path(folder) / "garbled.lib"
            garbled.write_text(text.replace("capacitance : 0.00464", "capacitance : 0.0o464"))
            with self.assertRaisesRegex(BenchError, r"garbled.lib:\d+"):
                cell_table.figures(garbled)
            unread = Path(folder) / "unread.lib"
            unread.write_text(text.replace("    cell_leakage_power : 0.006 ;\n", ""))
            with self.assertRaisesRegex(BenchError, "no cell_leakage_power"):
                cell_table.figures(unread)


    def test_a_binary_liberty_gives_one_line(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "binary.lib"
            path.write_bytes((CASES / "two_cells.lib").read_bytes().replace(b"cell (inv)", b"cell (\xe9inv)"))
            run = subprocess.run(
                [sys.executable, str(Path(cell_table.__file__)), "--liberty", str(path)], capture_output=True, text=True
            )
        self.assertEqual(run.returncode, 1)
        self.assertEqual(run.stdout, "")
        self.assertEqual(run.stderr, f"cell_table.py: {path}:12: not a text file (byte 0xe9 is not UTF-8)\n")

    def test_a_folder_gives_one_line(self):
        run = subprocess.run([sys.executable, str(Path(cell_table.__file__)), "--liberty", str(CASES)], capture_output=True, text=True)
        self.assertEqual((run.returncode, run.stderr), (1, f"cell_table.py: {CASES}: Is a directory\n"))


if __name__ == "__main__":
    unittest.main()
