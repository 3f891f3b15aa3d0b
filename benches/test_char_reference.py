import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import char_reference
from sum_block import BenchError, load_liberty

CASES = Path(__file__).resolve().parent.parent / "tests" / "cases"


def with_transitions(folder):
    """The inverter of the cell-table case with transition tables beside its delays."""
    text = (CASES / "cell_table" / "two_cells.lib").read_text()
    fall = text.index("        cell_fall (delay_3x3) {")
    group = text[fall:text.index("        }\n", fall) + len("        }\n")]
    extra = ""
    for kind, first in (("rise_transition", "0.1"), ("fall_transition", "0.2")):
        values = '"0.11, 0.12, 0.13", "0.14, 0.15, 0.16", "0.17, 0.18, 0.19"'.replace("0.1", first)
        extra += f'        {kind} (delay_3x3) {{\n          index_2 ("0.002, 0.02, 0.2") ;\n          values ({values}) ;\n        }}\n'
    text = text.replace(group, group + extra)
    path = Path(folder) / "inv.lib"
    path.write_text(text)
    return path


class CharReferenceTest(unittest.TestCase):
    def test_the_tables_of_an_arc_in_ps_and_ff(self):
        with tempfile.TemporaryDirectory() as folder:
            library, path = load_liberty(with_transitions(folder))
            found = char_reference.tables(library, path, "inv", "A", "Y")
        self.assertEqual(sorted(found), sorted(char_reference.KINDS))
        self.assertEqual(found["cell_rise"].loads, [2.0, 20.0, 200.0])
        self.assertEqual(found["cell_rise"].slews, [100.0, 300.0, 500.0])
        self.assertAlmostEqual(found["cell_fall"].values[2][1], 80.0)
        self.assertAlmostEqual(found["rise_transition"].values[0][0], 110.0)
        self.assertAlmostEqual(found["fall_transition"].values[1][2], 260.0)

    def test_a_missing_table_arc_or_liberty_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            library, path = load_liberty(CASES / "cell_table" / "two_cells.lib")
            with self.assertRaisesRegex(BenchError, "0 rise_transition tables"):
                char_reference.tables(library, path, "inv", "A", "Y")
            library, path = load_liberty(with_transitions(folder))
            with self.assertRaisesRegex(BenchError, "0 timing groups from B"):
                char_reference.tables(library, path, "inv", "B", "Y")
            with self.assertRaisesRegex(BenchError, "0 cell groups for buf"):
                char_reference.tables(library, path, "buf", "A", "X")
        with self.assertRaisesRegex(BenchError, "missing"):
            load_liberty(CASES / "char" / "absent.lib")

    def test_the_digest_is_fnv_1a(self):
        self.assertEqual(char_reference.digest(b""), "cbf29ce484222325")
        self.assertEqual(char_reference.digest(b"a"), "af63dc4c8601ec8c")

    def test_a_missing_netlist_gives_one_line_and_writes_nothing(self):
        with tempfile.TemporaryDirectory() as folder:
            out = Path(folder) / "reference.txt"
            run = subprocess.run(
                [sys.executable, str(Path(char_reference.__file__)), "--liberty", str(with_transitions(folder)),
                 "--extracted", folder, "--run", "a test", "--write", str(out)],
                capture_output=True, text=True,
            )
            self.assertEqual(run.returncode, 1)
            self.assertEqual(run.stderr.count("\n"), 1, run.stderr)
            self.assertIn("lifta_hv__fa_mirror_1.spice is missing", run.stderr)
            self.assertFalse(out.exists())


if __name__ == "__main__":
    unittest.main()
