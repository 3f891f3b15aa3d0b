import os
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import carry  # noqa: E402
import carry_split  # noqa: E402
import carry_table  # noqa: E402

NETLIST = """* t, extracted by Magic
.subckt t A B Y VGND VNB VPB VPWR
X0 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.105 pd=1.03 as=0.21375 ps=2.07 w=0.75 l=0.5
X1 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 AD=0.21 pd=1.78 as=0.4275 ps=3.57 w=1.5 l=0.5
Cw0 A Y 1.5e-16
Cw1 Y VGND 0.25f
.ends t
"""


def scratch(test):
    folder = Path(tempfile.mkdtemp())
    test.addCleanup(shutil.rmtree, folder)
    return folder


def body(text):
    return [line for line in text.splitlines() if not line.startswith("*")]


class Variants(unittest.TestCase):
    def test_junctions_alone_drops_every_capacitor(self):
        text = carry_split.variant(NETLIST, "t.spice", "junctions")
        self.assertEqual(body(text), [line for line in body(NETLIST) if not line.startswith("Cw")])
        self.assertIn("written by benches/carry_split.py", text.splitlines()[0])

    def test_wiring_alone_zeroes_every_junction(self):
        lines = body(carry_split.variant(NETLIST, "t.spice", "wiring"))
        self.assertEqual(lines[1], "X0 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0 pd=0 as=0 ps=0 w=0.75 l=0.5")
        self.assertEqual(lines[2], "X1 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 AD=0 pd=0 as=0 ps=0 w=1.5 l=0.5")
        self.assertEqual(lines[3:], ["Cw0 A Y 1.5e-16", "Cw1 Y VGND 0.25f", ".ends t"])

    def test_a_garbled_capacitor_names_its_line(self):
        for bad in ("Cw1 Y VGND 2.5x-16", "Cw1 Y VGND", "Cw1 Y VGND -2.5e-16", "Cw1 Y VGND 2.5e-16 extra"):
            text = NETLIST.replace("Cw1 Y VGND 0.25f", bad)
            for kind in ("junctions", "wiring"):
                with self.subTest(bad=bad, kind=kind):
                    with self.assertRaisesRegex(carry_split.SplitError, r"^t\.spice:6: cannot read the capacitor"):
                        carry_split.variant(text, "t.spice", kind)

    def test_a_garbled_device_names_its_line(self):
        good = "ad=0.105 pd=1.03 as=0.21375 ps=2.07"
        for bad in ("ad=0.105 pd=1.03 as=0.21375", "ad=0.1x5 pd=1.03 as=0.21375 ps=2.07", "ad= pd=1.03 as=0.21375 ps=2.07",
                    "ad = 0.105 pd=1.03 as=0.21375 ps=2.07", "ad=0.105 ad=0.105 pd=1.03 as=0.21375 ps=2.07"):
            text = NETLIST.replace(good, bad)
            for kind in ("junctions", "wiring"):
                with self.subTest(bad=bad, kind=kind):
                    with self.assertRaisesRegex(carry_split.SplitError, r"^t\.spice:3: cannot read the device"):
                        carry_split.variant(text, "t.spice", kind)

    def test_an_unknown_line_fails(self):
        for bad in ("R0 A Y 10", "+ ps=2.07", ".param x=1"):
            with self.subTest(bad=bad), self.assertRaisesRegex(carry_split.SplitError, r"^t\.spice:6: "):
                carry_split.variant(NETLIST.replace("Cw1 Y VGND 0.25f", bad), "t.spice", "wiring")


class CarryWiring(unittest.TestCase):
    MIRROR = """* mirror
.subckt lifta_hv__fa_mirror_1 A B CIN VGND VNB VPB VPWR SUM COUT
X0 con CIN x2 VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.105 pd=1.03 as=0.21375 ps=2.07 w=0.75 l=0.5
Cw0 A con 1e-16
Cw1 con COUT 2e-16
Cw2 COUT VGND 50a
Cw3 CIN VNB 0.3f
Cw4 CIN con 4e-17
Cw5 A B 9e-16
.ends
"""
    EVEN = """.subckt lifta_hv__fa_even_1 A B CIN VGND VNB VPB VPWR SUM COUT_N
Cw0 COUT_N VGND 1.2e-16
Cw1 COUT_N CIN 3e-17
Cw2 CIN VNB 5e-16
.ends
"""
    ODD = """.subckt lifta_hv__fa_odd_1 A B CIN_N VGND VNB VPB VPWR SUM COUT
Cw0 CIN_N VPB 2e-16
Cw1 CIN_N COUT 6e-17
Cw2 COUT VPWR 1e-16
.ends
"""
    STICKS = {
        "fa_mirror_1": '[carry]\ninput = "CIN"\nnode = "con"\noutput = "COUT"\nnext = "fa_mirror_1"\n',
        "fa_even_1": '[carry]\ninput = "CIN"\nnode = "COUT_N"\noutput = "COUT_N"\nnext = "fa_odd_1"\n',
        "fa_odd_1": '[carry]\ninput = "CIN_N"\nnode = "COUT"\noutput = "COUT"\nnext = "fa_even_1"\n',
    }

    def project(self, sticks=None, netlists=None):
        root = scratch(self)
        (root / "cells").mkdir()
        (root / "extracted").mkdir()
        for cell, text in (sticks or self.STICKS).items():
            (root / "cells" / f"{cell}.stick").write_text(text)
        defaults = {"fa_mirror_1": self.MIRROR, "fa_even_1": self.EVEN, "fa_odd_1": self.ODD}
        for cell, text in (netlists or defaults).items():
            (root / "extracted" / f"lifta_hv__{cell}.spice").write_text(text)
        return root / "cells", root / "extracted"

    # con 100 + 200 + 40 aF, COUT 200 + 50 aF, the next cell's CIN 300 + 40 aF: 930 aF
    def test_mirror_against_hand_calculation(self):
        cells, extracted = self.project()
        self.assertAlmostEqual(carry_split.carry_wiring("fa_mirror_1", cells, extracted), 0.93, places=9)

    # fa_even_1's node is its output, so COUT_N (120 + 30 aF) is counted once, with fa_odd_1's
    # CIN_N (200 + 60 aF): 410 aF. fa_odd_1: COUT 60 + 100 aF, fa_even_1's CIN 30 + 500 aF: 690 aF
    def test_even_and_odd_against_hand_calculation(self):
        cells, extracted = self.project()
        self.assertAlmostEqual(carry_split.carry_wiring("fa_even_1", cells, extracted), 0.41, places=9)
        self.assertAlmostEqual(carry_split.carry_wiring("fa_odd_1", cells, extracted), 0.69, places=9)

    def test_a_missing_carry_net_fails(self):
        cells, extracted = self.project(netlists={"fa_mirror_1": self.MIRROR.replace("COUT", "X")})
        with self.assertRaisesRegex(carry_split.SplitError, r"lifta_hv__fa_mirror_1\.spice: no capacitor touches the carry net COUT"):
            carry_split.carry_wiring("fa_mirror_1", cells, extracted)

    def test_a_missing_netlist_fails(self):
        cells, extracted = self.project(netlists={"fa_even_1": self.EVEN})
        with self.assertRaisesRegex(carry_split.SplitError, r"lifta_hv__fa_odd_1\.spice is missing"):
            carry_split.carry_wiring("fa_even_1", cells, extracted)

    def test_a_garbled_netlist_fails(self):
        cells, extracted = self.project(netlists={"fa_mirror_1": self.MIRROR.replace("50a", "5O0a")})
        with self.assertRaisesRegex(carry_split.SplitError, r"lifta_hv__fa_mirror_1\.spice:6: "):
            carry_split.carry_wiring("fa_mirror_1", cells, extracted)

    def test_a_bad_carry_table_fails(self):
        mirror = self.STICKS["fa_mirror_1"]
        for stick, message in [
            ('name = "fa_mirror_1"\n', "has no \\[carry\\] table"),
            (mirror.replace('node = "con"\n', ""), "has no node"),
            (mirror.replace('"COUT"', '"SUM"'), "while the bench chains"),
            (mirror.replace('next = "fa_mirror_1"', 'next = "fa_odd_1"'), "while the bench chains"),
            (mirror.replace('node = "con"', 'node = con'), "fa_mirror_1.stick: .*line 3"),
        ]:
            with self.subTest(message=message):
                cells, extracted = self.project(sticks={"fa_mirror_1": stick})
                with self.assertRaisesRegex(carry_split.SplitError, message):
                    carry_split.carry_wiring("fa_mirror_1", cells, extracted)

    def test_a_missing_stick_fails(self):
        cells, extracted = self.project(sticks={"fa_even_1": self.STICKS["fa_even_1"]})
        with self.assertRaisesRegex(carry_split.SplitError, r"fa_odd_1\.stick is missing"):
            carry_split.carry_wiring("fa_even_1", cells, extracted)

    def test_binary_inputs_fail_with_their_line(self):
        cells, extracted = self.project()
        netlist = Path(extracted) / "lifta_hv__fa_mirror_1.spice"
        netlist.write_bytes(self.MIRROR.encode().replace(b".ends", b"\xc0.ends"))
        with self.assertRaisesRegex(carry_split.SplitError, rf"^{netlist}:10: not a text file \(byte 0xc0 is not UTF-8\)$"):
            carry_split.carry_wiring("fa_mirror_1", cells, extracted)
        stick = Path(cells) / "fa_mirror_1.stick"
        stick.write_bytes(b'name = "fa_mirror_1\xff"\n')
        with self.assertRaisesRegex(carry_split.SplitError, rf"^{stick}:1: not a text file \(byte 0xff is not UTF-8\)$"):
            carry_split.carry_wiring("fa_mirror_1", cells, extracted)


class Figures(unittest.TestCase):
    # both 27.3 %, junctions 6.5 %, 5.2 fF of carry wiring: 20.8 / 5.2 = 4 %/fF, and
    # (15 - 6.5) / 4 = 2.125 fF
    def test_slope_and_budget_against_hand_calculation(self):
        per_ff = carry_split.slope(27.3, 6.5, 5.2)
        self.assertAlmostEqual(per_ff, 4.0)
        self.assertAlmostEqual(carry_split.budget(6.5, per_ff), 2.125)

    def test_junctions_over_the_limit_give_a_negative_budget(self):
        self.assertAlmostEqual(carry_split.budget(17.0, 4.0), -0.5)

    def test_no_wiring_or_no_slope_fails(self):
        for wiring_ff in (0.0, -1.0, float("nan")):
            with self.subTest(wiring_ff=wiring_ff), self.assertRaises(carry_split.SplitError):
                carry_split.slope(27.3, 6.5, wiring_ff)
        for per_ff in (0.0, -0.1):
            with self.subTest(per_ff=per_ff), self.assertRaises(carry_split.SplitError):
                carry_split.budget(6.5, per_ff)

    def test_worst_case_of_each_kind_in_both_orders(self):
        plain = {"cin_rise_a1b0": 400.0, "cin_fall_a1b0": 500.0}
        kinds = {
            "junctions": {"cin_rise_a1b0": 420.0, "cin_fall_a1b0": 530.0},
            "wiring": {"cin_rise_a1b0": 480.0, "cin_fall_a1b0": 590.0},
            "both": {"cin_rise_a1b0": 504.0, "cin_fall_a1b0": 620.0},
        }
        expected = {
            "plain": ("cin_fall_a1b0", 500.0),
            "junctions": ("cin_fall_a1b0", 6.0),
            "wiring": ("cin_rise_a1b0", 20.0),
            "both": ("cin_rise_a1b0", 26.0),
        }
        for reverse in (False, True):
            def ordered(values):
                names = sorted(values, reverse=reverse)
                return {name: values[name] for name in names}

            delays = {"plain": ordered(plain), **{kind: ordered(values) for kind, values in kinds.items()}}
            figures = carry_split.split(delays)
            for kind, (case, value) in expected.items():
                with self.subTest(reverse=reverse, kind=kind):
                    self.assertEqual(figures[kind][0], case)
                    self.assertAlmostEqual(figures[kind][1], value)

    def test_a_missing_case_fails(self):
        plain = {"cin_rise_a1b0": 400.0, "cin_fall_a1b0": 500.0}
        delays = {"plain": plain, "junctions": plain, "wiring": plain, "both": {"cin_rise_a1b0": 504.0}}
        with self.assertRaises(carry.BenchError):
            carry_split.split(delays)


class HeaderText(unittest.TestCase):
    LIBRARY = """* kit
.lib tt
.param MC_MM_SWITCH=0
* a comment
.include continuous/parameters_fet_tt.spice
.endl tt
.lib ss
.param MC_MM_SWITCH=0
.include "corners/ss.spice"
.endl ss
"""

    def kit(self, text):
        root = scratch(self)
        combined = root / "sky130A" / "libs.tech" / "combined"
        combined.mkdir(parents=True)
        (combined / "sky130.lib.spice").write_text(text)
        return root, combined

    def test_corner_section_with_absolute_includes(self):
        root, combined = self.kit(self.LIBRARY)
        lines = carry_split.header("ss_100C_3v00", root).splitlines()
        self.assertEqual(lines[1:], [
            ".param MC_MM_SWITCH=0",
            f".include {combined}/corners/ss.spice",
            ".option seed=1",
            ".temp 100",
            ".param vdd=3.0",
        ])
        self.assertTrue(lines[0].startswith("* ss_100C_3v00, written by benches/carry_split.py"))
        self.assertEqual(carry_split.header("tt_025C_3v30", root).splitlines()[-3:], [".option seed=1", ".temp 25", ".param vdd=3.3"])

    def test_missing_or_unread_section_fails(self):
        for text, message in [
            (self.LIBRARY.replace(".lib ss", ".lib ff"), "no complete section ss"),
            (self.LIBRARY.replace(".endl ss\n", ""), "no complete section ss"),
            (self.LIBRARY.replace('.include "corners/ss.spice"', ".lib other.spice ss"), r"sky130\.lib\.spice:9: cannot read"),
        ]:
            with self.subTest(message=message):
                root, _ = self.kit(text)
                with self.assertRaisesRegex(carry_split.SplitError, message):
                    carry_split.header("ss_100C_3v00", root)

    def test_missing_library_fails(self):
        with self.assertRaisesRegex(carry_split.SplitError, "sky130.lib.spice is missing"):
            carry_split.header("tt_025C_3v30", scratch(self))


class Runs(unittest.TestCase):
    def test_a_failed_run_fails(self):
        if shutil.which("ngspice") is None:
            self.fail("ngspice is not on PATH")
        folder = scratch(self)
        (folder / ".spiceinit").write_text(carry_split.startup())
        deck = "* no such cell\nX1 a b nokit_cell\n.control\nset num_threads=1\ntran 1p 1n\n.endc\n.end\n"
        runs = [carry_split.Run("fa_mirror_1", "tt_025C_3v30", "plain", side, folder / side, deck, folder) for side in carry.SIDES]
        with self.assertRaises(carry.BenchError):
            carry_split.simulate(runs)


class HeaderAgainstBench(unittest.TestCase):
    """The plain delays of fa_mirror_1 at ss_100C_3v00 with this script's header, against the carry
    bench's plain delays from signoff's run with signoff's own header."""

    CORNER = "ss_100C_3v00"

    def test_plain_delays_match_the_bench(self):
        log = carry.ROOT / "build" / "signoff" / "hv-gds" / "spec" / "carry_fa_mirror_1" / self.CORNER / "command.log"
        if not log.exists():
            self.fail(f"{log} is missing, so the header cannot be compared: run `signoff run signoff/hv.toml --only spec` first")
        if shutil.which("ngspice") is None:
            self.fail("ngspice is not on PATH")
        if not os.environ.get("PDK_ROOT"):
            self.fail("PDK_ROOT must name the kit for the header comparison")
        bench, _ = carry_table.read_log(log)

        runs = carry_split.prepare("fa_mirror_1", self.CORNER, scratch(self), os.environ["PDK_ROOT"], kinds=("plain",))
        plain = carry_split.simulate(runs)[("fa_mirror_1", self.CORNER)]["plain"]
        self.assertEqual(set(plain), set(bench))
        for case, delay in plain.items():
            with self.subTest(case=case):
                self.assertAlmostEqual(delay, bench[case]["plain"], delta=0.5)


if __name__ == "__main__":
    unittest.main()
