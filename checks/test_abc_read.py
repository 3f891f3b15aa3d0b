import contextlib
import io
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

sys.path.insert(0, str(Path(__file__).resolve().parent))

import abc_read  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "abc"
TINY = CASES / "tiny.lib"
THREE_INDEX = CASES / "three_index.lib"
LIST = CASES / "dont_use.txt"
TEMPLATE = ROOT / "templates" / "hv.toml"

# yosys-abc's output on three_index.lib with its two-output cell left out
GOOD = f"""======== ABC command line "read_lib -X tiny_ha -w {THREE_INDEX}"
Parsing finished successfully.  Parsing time =     0.00 sec
Scl_LibertyReadGenlib() skipped cell "tiny_ha" due to dont_use attribute.
Library "three_index" from "{THREE_INDEX}" has 3 cells (1 skipped: 0 seq; 0 tri-state; 0 no func; 1 dont_use; 0 with 2 outputs; 0 with 3+ outputs).  Time =     0.00 sec
Memory =    0.02 MB. Time =     0.00 sec
Warnings: genlib library reader cannot detect the AND2, NAND2, OR2, and NOR2 gate.
Some parts of the supergate-based technology mapper may not work correctly.
"""


def scratch(test):
    folder = Path(tempfile.mkdtemp())
    test.addCleanup(shutil.rmtree, folder)
    return folder


def run(test, *argv):
    output = io.StringIO()
    arguments = ["--template", str(TEMPLATE), "--logs", str(scratch(test)), *argv]
    with contextlib.redirect_stdout(output):
        status = abc_read.main(arguments)
    return status, output.getvalue().splitlines()


class Reading(unittest.TestCase):
    def test_a_tiny_library_reads(self):
        line, read = abc_read.check(str(TINY), [], scratch(self))
        self.assertTrue(read, line)
        self.assertEqual(line, f"{TINY}: read, 3 cells, 0 of the dont-use list left out")

    def test_a_three_index_table_fails_without_the_list(self):
        logs = scratch(self)
        line, read = abc_read.check(str(THREE_INDEX), [], logs)
        self.assertFalse(read)
        self.assertTrue(line.startswith(f"{THREE_INDEX}: not read, ABC prints '"), line)
        log = (logs / "three_index.log").read_text()
        self.assertIn("Template cannot be found in the template library", log)
        self.assertIn("has failed", log)

    def test_a_three_index_table_reads_with_the_list(self):
        status, lines = run(self, "--dont-use", str(LIST), str(THREE_INDEX))
        self.assertEqual(status, 0, lines)
        self.assertEqual(lines, [
            f"{THREE_INDEX}: read, 3 cells, 1 of the dont-use list left out",
            "ABC READ PASS: 1 Liberty files read by yosys-abc without tiny_ha",
        ])

    def test_one_unread_library_fails_the_run(self):
        status, lines = run(self, "--dont-use", str(LIST), str(THREE_INDEX), str(TINY))
        self.assertEqual(status, 1)
        self.assertTrue(lines[1].startswith(f"{TINY}: not read, the dont-use list names tiny_ha, which ABC does not find"), lines)
        self.assertEqual(lines[-1], "ABC READ FAIL: 1 of 2 Liberty files not read")


class Output(unittest.TestCase):
    def test_a_good_read(self):
        self.assertEqual(abc_read.judge(GOOD, 0, THREE_INDEX, ["tiny_ha"]), (3, []))

    def test_one_cell_is_enough(self):
        text = GOOD.replace("has 3 cells (", "has 1 cells (")
        self.assertEqual(abc_read.judge(text, 0, THREE_INDEX, ["tiny_ha"]), (1, []))

    def test_no_cell_fails(self):
        text = GOOD.replace("has 3 cells (", "has 0 cells (")
        self.assertEqual(abc_read.judge(text, 0, THREE_INDEX, ["tiny_ha"])[1], ["ABC takes no cell from it"])

    def test_a_failed_read_fails(self):
        for line in (
            'Reading SCL library from file "three_index.lib" has failed.',
            "Template cannot be found in the template library",
            "Table cannot be found",
            "Library with only 2 cell classes cannot be used.",
            'Liberty parser cannot read "time_unit".  Assuming   time_unit : "1ns".',
        ):
            _, problems = abc_read.judge(GOOD + line + "\n", 0, THREE_INDEX, ["tiny_ha"])
            self.assertEqual(problems, [f"ABC prints '{line}'"])

    def test_garbled_output_fails(self):
        for old, new, problem in (
            ("Parsing finished successfully.", "Parsing finished.", "ABC prints 'Parsing finished.  Parsing time =     0.00 sec'"),
            ("has 3 cells", "has three cells", "ABC prints no count of the library's cells"),
            ("has 3 cells", "has 3.5 cells", "ABC prints no count of the library's cells"),
            (f'from "{THREE_INDEX}"', 'from "other.lib"', "ABC names the file other.lib"),
            ('skipped cell "tiny_ha"', 'skipped cell "tiny_fa"', "the dont-use list names tiny_ha, which ABC does not find in the library"),
        ):
            _, problems = abc_read.judge(GOOD.replace(old, new), 0, THREE_INDEX, ["tiny_ha"])
            self.assertIn(problem, problems)
        self.assertEqual(abc_read.judge("", 0, THREE_INDEX, [])[1], [
            "ABC does not say that the parsing finished",
            "ABC prints no count of the library's cells",
        ])
        _, problems = abc_read.judge(GOOD + "\ufffd\ufffdbx\n", 0, THREE_INDEX, ["tiny_ha"])
        self.assertEqual(problems, ["ABC prints '\ufffd\ufffdbx'"])

    def test_an_exit_status_fails(self):
        self.assertEqual(abc_read.judge(GOOD, 1, THREE_INDEX, ["tiny_ha"])[1], ["yosys-abc exits with 1"])
        self.assertEqual(abc_read.judge(GOOD, -6, THREE_INDEX, ["tiny_ha"])[1], ["yosys-abc is stopped by signal 6"])


class Inputs(unittest.TestCase):
    def test_a_missing_liberty_fails(self):
        status, lines = run(self, "--dont-use", str(LIST), str(CASES / "absent.lib"))
        self.assertEqual(status, 1)
        self.assertEqual(lines, [f"{CASES / 'absent.lib'}: missing; make lib writes it", "ABC READ FAIL: 1 of 1 Liberty files not read"])

    def test_a_missing_list_fails(self):
        status, lines = run(self, "--dont-use", str(CASES / "absent.txt"), str(TINY))
        self.assertEqual(status, 1)
        self.assertTrue(lines[0].startswith(f"abc_read: {CASES / 'absent.txt'}: "), lines)
        self.assertEqual(lines[-1], "ABC READ FAIL: the template, the corners or the dont-use list cannot be read")

    def test_a_garbled_list_names_its_line(self):
        folder = scratch(self)
        for text, message in (
            (b"tiny_ha\n\ntiny_fa tiny_ha\n", ":3: 'tiny_fa tiny_ha' is not one cell name"),
            (b"tiny_ha\n-X tiny_fa\n", ":2: '-X tiny_fa' is not one cell name"),
            (b"tiny_ha\ntiny_ha\n", ":2: tiny_ha is listed twice"),
            (b"\n\n", ": the list names no cell"),
            (b"tiny_ha\n\x89PNG\x00\n", ":2: not a text file (byte 0x89 is not UTF-8)"),
        ):
            path = folder / "list.txt"
            path.write_bytes(text)
            status, lines = run(self, "--dont-use", str(path), str(TINY))
            self.assertEqual(status, 1)
            self.assertEqual(lines[0], f"abc_read: {path}{message}")

    def test_a_binary_liberty_is_not_read(self):
        path = scratch(self) / "binary.lib"
        path.write_bytes(b"\x89PNG\r\n\x1a\n\x00\x00\x00\rIHDR\xff\xfe\n")
        line, read = abc_read.check(str(path), ["tiny_ha"], scratch(self))
        self.assertFalse(read)
        self.assertTrue(line.startswith(f"{path}: not read, "), line)

    def test_a_binary_template_names_its_line(self):
        path = scratch(self) / "hv.toml"
        path.write_bytes(b'name = "hv"\nlibrary = "\xfflifta_hv"\n')
        status, lines = run(self, "--template", str(path), str(TINY))
        self.assertEqual(status, 1)
        self.assertEqual(lines[0], f"abc_read: {path}:2: not a text file (byte 0xff is not UTF-8)")

    def test_the_corners_come_from_the_limits_file(self):
        folder = scratch(self)
        limits = folder / "hv.limits.toml"
        limits.write_text('kit = "sky130"\n\n[[corner]]\nname = "tt_025C_3v30"\n\n[[corner]]\nname = "ss_100C_3v00"\n')
        status, lines = run(self, "--dont-use", str(LIST), "--limits", str(limits), "--build", str(folder))
        self.assertEqual(status, 1)
        self.assertEqual(lines[:2], [
            f"{folder}/hv/lib/tt_025C_3v30/lifta_hv__tt_025C_3v30.lib: missing; make lib writes it",
            f"{folder}/hv/lib/ss_100C_3v00/lifta_hv__ss_100C_3v00.lib: missing; make lib writes it",
        ])
        limits.write_text('kit = "sky130"\n')
        status, lines = run(self, "--dont-use", str(LIST), "--limits", str(limits))
        self.assertEqual((status, lines[0]), (1, f"abc_read: {limits}: no [[corner]]"))

    def test_a_path_that_abc_cannot_take_fails(self):
        folder = scratch(self)
        path = folder / "two words.lib"
        shutil.copy(TINY, path)
        line, read = abc_read.check(str(path), [], folder)
        self.assertEqual((line, read), (f"{path}: ABC's command line cannot take this path", False))

    def test_no_yosys_abc_fails(self):
        with mock.patch.dict("os.environ", {"PATH": str(scratch(self))}):
            line, read = abc_read.check(str(TINY), [], scratch(self))
        self.assertEqual((line, read), (f"{TINY}: yosys-abc cannot be started (No such file or directory)", False))

    def test_a_time_out_fails(self):
        expired = subprocess.TimeoutExpired("yosys-abc", abc_read.TIMEOUT)
        with mock.patch("subprocess.run", side_effect=expired):
            line, read = abc_read.check(str(TINY), [], scratch(self))
        self.assertEqual((line, read), (f"{TINY}: yosys-abc does not finish reading {TINY} in {abc_read.TIMEOUT} s", False))


if __name__ == "__main__":
    unittest.main()
