import contextlib
import io
import os
import subprocess
import sys
import tempfile
import time
import unittest
from pathlib import Path
from unittest import mock

sys.path.insert(0, str(Path(__file__).resolve().parent))

import pins  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FIXTURES = ROOT / "tests" / "fixtures" / "pins"
CASES = ROOT / "tests" / "cases" / "pins"
CLEAN = "[INFO DRT-0199]   Number of violations = 0.\npins: ports A Y\npins: reached A Y\n"


class Verdict(unittest.TestCase):
    def test_a_clean_run_passes(self):
        self.assertIsNone(pins.judge("lifta_hv__inv_1", ["A", "Y"], 0, CLEAN, ""))

    # OpenROAD's log of mux2_1 as built before access points were kept
    def test_no_access_point_names_the_pin(self):
        log = (FIXTURES / "mux2_1_no_access_point.log").read_text()
        reason = pins.judge("lifta_hv__mux2_1", ["A0", "A1", "S", "X"], 1, log, None)
        self.assertEqual(reason, "lifta_hv__mux2_1: OpenROAD finds no access point for A0 (DRT-0073)")

    def test_no_access_point_as_a_warning_fails_too(self):
        log = "[WARNING DRT-0073] No access point for cell/A1 (lifta_hv__mux2_1).\n" + CLEAN
        reason = pins.judge("lifta_hv__mux2_1", ["A", "Y"], 0, log, "")
        self.assertEqual(reason, "lifta_hv__mux2_1: OpenROAD finds no access point for A1 (DRT-0073)")

    # the DRC report of fa_odd_1 after one iteration of detailed routing
    def test_one_violation_fails_and_names_its_net(self):
        report = (FIXTURES / "fa_odd_1_one_iteration.drc.rpt").read_text()
        self.assertEqual(pins.drc_nets(report), (1, ["CIN_N"]))
        reason = pins.judge("lifta_hv__fa_odd_1", ["A", "Y"], 0, CLEAN, report)
        self.assertEqual(reason, "lifta_hv__fa_odd_1: detailed routing leaves 1 violation, on nets CIN_N")
        self.assertIn("leaves 2 violations", pins.judge("x", ["A", "Y"], 0, CLEAN, report + report))

    def test_a_garbled_drc_report_fails(self):
        reason = pins.judge("x", ["A", "Y"], 0, CLEAN, "bbox = (1, 2) - (3, 4)\n")
        self.assertEqual(reason, "x: the DRC report holds no violation that can be read, but is not empty")

    def test_a_missing_drc_report_fails(self):
        self.assertIn("wrote no DRC report", pins.judge("lifta_hv__inv_1", ["A", "Y"], 0, CLEAN, None))

    def test_a_cell_without_signal_pins_needs_no_report(self):
        self.assertIsNone(pins.judge("lifta_hv__tap_1", [], 0, "pins: ports\npins: reached\n", None))

    def test_a_port_left_unrouted_fails(self):
        log = CLEAN.replace("reached A Y", "reached Y")
        self.assertEqual(pins.judge("lifta_hv__inv_1", ["A", "Y"], 0, log, ""), "lifta_hv__inv_1: OpenROAD leaves A unrouted")

    def test_pins_that_differ_from_the_sticks_fail(self):
        for ports in (["A"], ["A", "Y", "Z"]):
            reason = pins.judge("lifta_hv__inv_1", ports, 0, CLEAN, "")
            self.assertTrue(reason.startswith("lifta_hv__inv_1: the LEF's signal pins (A Y) are not the stick's"), reason)

    def test_a_log_without_its_result_lines_fails(self):
        for log in ("", CLEAN + "pins: reached A Y\n", CLEAN.replace("pins: reached", "pins reached"), "pins: reached A Y\npins: ports A Y\n"):
            self.assertIn("does not end its run with one", pins.judge("lifta_hv__inv_1", ["A", "Y"], 0, log, ""))

    def test_a_failed_run_fails_with_its_last_error(self):
        log = "[ERROR PPL-0019] Design without pins.\nError: pins.tcl, 77 PPL-0019\n" + CLEAN
        self.assertEqual(pins.judge("x", ["A"], 1, log, ""), "x: OpenROAD stops with [ERROR PPL-0019] Design without pins.")
        self.assertEqual(pins.judge("x", ["A"], 139, CLEAN, ""), "x: OpenROAD exits with 139 and prints no error")


class Inputs(unittest.TestCase):
    def test_the_templates_tracks(self):
        template = pins.load_toml(ROOT / "templates" / "hv.toml")
        self.assertEqual(
            pins.template_tracks(template, "templates/hv.toml"),
            "li1 x 0.480 0.240 met1 x 0.370 0.185 met1 y 0.370 0.185",
        )

    def test_a_template_without_met1_x_fails(self):
        path = CASES / "no_met1_x.toml"
        with self.assertRaisesRegex(pins.PinsError, "needs met1_x"):
            pins.template_tracks(pins.load_toml(path), path)

    def test_a_garbled_template_names_file_and_line(self):
        with self.assertRaisesRegex(pins.PinsError, r"garbled_template\.toml: .*line 6"):
            pins.load_toml(CASES / "garbled_template.toml")

    def test_a_missing_file_fails(self):
        with self.assertRaisesRegex(pins.PinsError, "nokit.toml"):
            pins.load_toml(CASES / "nokit.toml")

    def test_a_binary_template_names_file_and_line(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "hv.toml"
            path.write_bytes(b'name = "hv"\nlibrary = "lifta_\xe4hv"\n')
            with self.assertRaisesRegex(pins.PinsError, rf"^{path}:2: not a text file \(byte 0xe4 is not UTF-8\)$"):
                pins.load_toml(path)

    def test_a_binary_drc_report_names_file_and_line(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "drc.rpt"
            self.assertIsNone(pins.read_report(path))
            path.write_bytes(b"violation type: Short\n\x00\xa0\n")
            with self.assertRaisesRegex(pins.PinsError, rf"^{path}:2: not a text file \(byte 0xa0 is not UTF-8\)$"):
                pins.read_report(path)

    def test_ports_must_be_names(self):
        self.assertEqual(pins.signal_ports({"inputs": ["A0", "S"], "outputs": ["X"]}, "x.stick"), ["A0", "S", "X"])
        with self.assertRaisesRegex(pins.PinsError, "x.stick: inputs"):
            pins.signal_ports({"inputs": "A"}, "x.stick")


class Order(unittest.TestCase):
    """Cells run two at a time, and their lines come out in cell order whichever run ends first."""

    def project(self, folder):
        root = Path(folder)
        (root / "templates").mkdir()
        (root / "templates" / "hv.toml").write_text(
            'library = "lifta_hv"\n[site]\nname = "lifta_hv"\n[tracks]\n'
            "li1_x = { pitch = 0.48, offset = 0.24 }\nmet1_x = { pitch = 0.37, offset = 0.185 }\n"
            "met1_y = { pitch = 0.37, offset = 0.185 }\n"
        )
        (root / "cells").mkdir()
        for name, ports in (("a_1", '["A"]'), ("b_1", '["B"]'), ("c_1", "[]")):
            (root / "cells" / f"{name}.stick").write_text(f'name = "{name}"\ninputs = {ports}\n')
        lef = root / "build" / "hv" / "lef"
        lef.mkdir(parents=True)
        for name in ("lifta_hv.site", "lifta_hv__a_1", "lifta_hv__c_1"):
            (lef / f"{name}.lef").write_text("")
        kit = root / "kit"
        for relative in (pins.TECH_LEF, pins.KIT_TRACKS):
            (kit / relative).parent.mkdir(parents=True, exist_ok=True)
            (kit / relative).write_text("")
        return root, kit

    # the first cell's run ends last
    def test_lines_in_cell_order(self):
        def run_cell(cell, ports, environment, out):
            time.sleep(0.3 if cell.endswith("a_1") else 0.0)
            return None

        with tempfile.TemporaryDirectory() as folder:
            root, kit = self.project(folder)
            output, error = io.StringIO(), io.StringIO()
            with mock.patch.object(pins, "ROOT", root), mock.patch.object(pins, "run_cell", run_cell), \
                    mock.patch.dict(os.environ, {"PDK_ROOT": str(kit), "FLOW_HOME": str(kit)}), \
                    contextlib.redirect_stdout(output), contextlib.redirect_stderr(error):
                status = pins.main(["hv"])
        self.assertEqual(status, 1)
        self.assertEqual([line.split()[0:2] for line in output.getvalue().splitlines()],
                         [["lifta_hv__a_1", "reaches"], ["lifta_hv__b_1", "fails"], ["lifta_hv__c_1", "has"]])
        self.assertRegex(error.getvalue(), r"^pins: lifta_hv__b_1: .*lifta_hv__b_1\.lef does not exist")


class Arguments(unittest.TestCase):
    def test_unknown_arguments_print_the_usage(self):
        for arguments in (["hv", "inv_1"], ["hv", "inv_1", "bogus"], ["--cell", "inv_1"], ["-h"]):
            error = io.StringIO()
            with contextlib.redirect_stderr(error):
                status = pins.main(arguments)
            self.assertEqual((status, error.getvalue()), (2, pins.USAGE + "\n"), arguments)

    def test_the_script_stops_before_any_run(self):
        run = subprocess.run(
            [sys.executable, str(ROOT / "block" / "pins.py"), "hv", "inv_1", "bogus"], capture_output=True, text=True, timeout=60
        )
        self.assertEqual((run.returncode, run.stdout, run.stderr), (2, "", pins.USAGE + "\n"))

    def test_an_unknown_template_names_its_file(self):
        with self.assertRaisesRegex(pins.PinsError, r"templates/nokit\.toml: No such file or directory$"):
            pins.main(["nokit"])


if __name__ == "__main__":
    unittest.main()
