import contextlib
import io
import os
import shutil
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

sys.path.insert(0, str(Path(__file__).resolve().parent))

import carry  # noqa: E402
import carry_table  # noqa: E402


class Penalty(unittest.TestCase):
    # the review's case: the ratio of the worst delays gives 4 %, the falling carry is 22.5 % slower
    def test_falling_case_wins_in_both_orders(self):
        plain = {"cin_rise": 100.0, "cin_fall": 80.0}
        extracted = {"cin_rise": 104.0, "cin_fall": 98.0}
        for order in (list(plain), list(reversed(list(plain)))):
            ordered_plain = {case: plain[case] for case in order}
            ordered_extracted = {case: extracted[case] for case in reversed(order)}
            case, penalty, plain_ps, extracted_ps = carry.worst(ordered_plain, ordered_extracted)
            self.assertEqual(case, "cin_fall")
            self.assertAlmostEqual(penalty, 22.5)
            self.assertEqual((plain_ps, extracted_ps), (80.0, 98.0))

    def test_case_names_do_not_decide(self):
        plain = {"a": 100.0, "z": 100.0}
        self.assertEqual(carry.worst(plain, {"a": 110.0, "z": 120.0})[0], "z")
        self.assertEqual(carry.worst(plain, {"a": 120.0, "z": 110.0})[0], "a")

    def test_a_faster_extraction_gives_a_negative_penalty(self):
        self.assertAlmostEqual(carry.penalties({"x": 200.0}, {"x": 190.0})["x"], -5.0)

    def test_a_case_without_extracted_delay_fails(self):
        with self.assertRaises(carry.BenchError):
            carry.worst({"cin_rise": 100.0, "cin_fall": 80.0}, {"cin_rise": 104.0})

    def test_a_delay_that_is_not_positive_fails(self):
        with self.assertRaises(carry.BenchError):
            carry.worst({"cin_rise": 0.0}, {"cin_rise": 104.0})

    def test_no_case_fails(self):
        with self.assertRaises(carry.BenchError):
            carry.worst({}, {})


def orders(values):
    names = list(values)
    return [{name: values[name] for name in order} for order in (names, names[::-1])]


class Slowest(unittest.TestCase):
    def test_largest_extracted_delay_in_both_orders(self):
        for extracted in orders({"cin_rise_a1b0": 455.0, "cin_fall_a1b0": 378.0}):
            self.assertEqual(carry.slowest(extracted), ("cin_rise_a1b0", 455.0))
        for extracted in orders({"cin_rise_a1b0": 378.0, "cin_fall_a1b0": 455.0}):
            self.assertEqual(carry.slowest(extracted), ("cin_fall_a1b0", 455.0))

    def test_case_names_do_not_decide(self):
        self.assertEqual(carry.slowest({"a": 110.0, "z": 120.0}), ("z", 120.0))
        self.assertEqual(carry.slowest({"a": 120.0, "z": 110.0}), ("a", 120.0))

    def test_a_delay_that_is_not_positive_fails(self):
        for bad in (0.0, -455.0, float("nan")):
            with self.subTest(bad=bad), self.assertRaises(carry.BenchError):
                carry.slowest({"cin_rise_a1b0": 455.0, "cin_fall_a1b0": bad})

    def test_a_missing_delay_fails(self):
        with self.assertRaises(carry.BenchError):
            carry.slowest({"cin_rise_a1b0": 455.0, "cin_fall_a1b0": None})

    def test_no_case_fails(self):
        with self.assertRaises(carry.BenchError):
            carry.slowest({})


class DelayBound(unittest.TestCase):
    """Fault 14 of the design review: a bound on the worst-penalty case's delay follows that case
    from one edge to the other, while the slowest case's delay follows the slowest edge."""

    PLAIN = {"cin_rise_a1b0": 399.0, "cin_fall_a1b0": 330.0}
    EXTRACTED = {"cin_rise_a1b0": 455.0, "cin_fall_a1b0": 378.0}

    # worst-penalty case and its extracted delay, slowest case and its delay, alike in every order
    def judge(self, plain, extracted):
        results = set()
        for ordered_plain in orders(plain):
            for ordered_extracted in orders(extracted):
                case, _, _, extracted_ps = carry.worst(ordered_plain, ordered_extracted)
                results.add((case, extracted_ps) + carry.slowest(ordered_extracted))
        self.assertEqual(len(results), 1, results)
        return results.pop()

    def test_first_run(self):
        worst_case, worst_ps, slow_case, slow_ps = self.judge(self.PLAIN, self.EXTRACTED)
        self.assertEqual((worst_case, worst_ps), ("cin_fall_a1b0", 378.0))
        self.assertEqual((slow_case, slow_ps), ("cin_rise_a1b0", 455.0))

    def test_faster_on_both_edges_stays_within_the_bound(self):
        bound = carry.slowest(self.EXTRACTED)[1]
        old_bound = carry.worst(self.PLAIN, self.EXTRACTED)[3]
        extracted = {"cin_rise_a1b0": 450.0, "cin_fall_a1b0": 360.0}
        worst_case, worst_ps, slow_case, slow_ps = self.judge(self.PLAIN, extracted)
        self.assertEqual((worst_case, worst_ps), ("cin_rise_a1b0", 450.0))
        self.assertGreater(worst_ps, old_bound)
        self.assertEqual((slow_case, slow_ps), ("cin_rise_a1b0", 450.0))
        self.assertLessEqual(slow_ps, bound)

    # the review gives only the extracted delays of this change, so the plain delays are chosen
    # here to make the fall the worst-penalty case (14.7 % against 11.6 % on the rise)
    def test_slower_rise_goes_over_the_bound(self):
        bound = carry.slowest(self.EXTRACTED)[1]
        old_bound = carry.worst(self.PLAIN, self.EXTRACTED)[3]
        plain = {"cin_rise_a1b0": 430.0, "cin_fall_a1b0": 300.0}
        extracted = {"cin_rise_a1b0": 480.0, "cin_fall_a1b0": 344.0}
        worst_case, worst_ps, slow_case, slow_ps = self.judge(plain, extracted)
        self.assertEqual((worst_case, worst_ps), ("cin_fall_a1b0", 344.0))
        self.assertLessEqual(worst_ps, old_bound)
        self.assertEqual((slow_case, slow_ps), ("cin_rise_a1b0", 480.0))
        self.assertGreater(slow_ps, bound)


class Chain(unittest.TestCase):
    def test_cells_of_each_chain(self):
        mirror, even, odd = "fa_mirror_1", "fa_even_1", "fa_odd_1"
        self.assertEqual(carry.chain(mirror), [mirror] * 4)
        self.assertEqual(carry.chain(even), [even, odd, even, odd])
        self.assertEqual(carry.chain(odd), [odd, even, odd, even])

    # cell and port nodes of each instance
    def instances(self, text):
        found = []
        for line in text.splitlines():
            if not line.startswith("X"):
                continue
            fields = line.split()
            cell = fields[-1].removeprefix(f"{carry.LIBRARY}__")
            ports = carry.PORTS[cell]
            self.assertEqual(len(fields), len(ports) + 2, line)
            found.append((cell, dict(zip(ports, fields[1:-1]))))
        return found

    # trigger and target of each measure
    def measured(self, text):
        nodes = set()
        for line in text.splitlines():
            if line.startswith(".meas"):
                fields = line.split()
                nodes.add((fields[fields.index("TRIG") + 1], fields[fields.index("TARG") + 1]))
        return nodes

    def test_even_odd_deck(self):
        for cell in ("fa_even_1", "fa_odd_1"):
            with self.subTest(cell=cell):
                text = carry.deck(cell, "a1b0", ["plain.cdl"], "header.spice", 3.3)
                instances = self.instances(text)
                self.assertEqual([kind for kind, _ in instances], carry.chain(cell))

                carry_in = {"fa_even_1": "CIN", "fa_odd_1": "CIN_N"}
                carry_out = {"fa_even_1": "COUT_N", "fa_odd_1": "COUT"}
                for kind, pins in instances:
                    self.assertIn(carry_in[kind], pins)
                    self.assertIn(carry_out[kind], pins)
                for (kind, pins), (next_kind, next_pins) in zip(instances, instances[1:]):
                    self.assertEqual(pins[carry_out[kind]], next_pins[carry_in[next_kind]])

                nodes = {pins[carry_out[kind]] for kind, pins in instances}
                nodes |= {pins[carry_in[kind]] for kind, pins in instances}
                self.assertEqual(len(nodes), 5, "each link of the chain has a node of its own")

                third_kind, third = instances[2]
                self.assertEqual(third_kind, cell)
                expected = (f"v({third[carry_in[cell]]})", f"v({third[carry_out[cell]]})")
                self.assertEqual(self.measured(text), {expected})

    def test_mirror_deck(self):
        text = carry.deck("fa_mirror_1", "a0b1", ["plain.cdl"], "header.spice", 3.3)
        instances = self.instances(text)
        self.assertEqual([kind for kind, _ in instances], ["fa_mirror_1"] * 4)
        for (_, pins), (_, next_pins) in zip(instances, instances[1:]):
            self.assertEqual(pins["COUT"], next_pins["CIN"])
        self.assertEqual(self.measured(text), {(f"v({instances[2][1]['CIN']})", f"v({instances[2][1]['COUT']})")})


class SelfChains(unittest.TestCase):
    """fa_mirror_2 and fa_static_1 are each chained with four of themselves."""

    CELLS = ("fa_mirror_2", "fa_static_1")

    def test_cells_of_each_chain(self):
        for cell in self.CELLS:
            with self.subTest(cell=cell):
                self.assertEqual(carry.chain(cell), [cell] * 4)

    def test_deck_links_each_carry_out_to_the_next_carry_in(self):
        for cell in self.CELLS:
            with self.subTest(cell=cell):
                text = carry.deck(cell, "a1b0", ["plain.cdl"], "header.spice", 3.0)
                instances = Chain.instances(self, text)
                self.assertEqual([kind for kind, _ in instances], [cell] * 4)
                for (_, pins), (_, next_pins) in zip(instances, instances[1:]):
                    self.assertEqual(pins["COUT"], next_pins["CIN"])
                third = instances[2][1]
                self.assertEqual(Chain.measured(self, text), {(f"v({third['CIN']})", f"v({third['COUT']})")})

    # the four cases of one run, with the rise slower in one set and the fall in the other
    RISE = ({"cin_rise_a1b0": 400.0, "cin_fall_a1b0": 340.0, "cin_rise_a0b1": 395.0, "cin_fall_a0b1": 338.0},
            {"cin_rise_a1b0": 492.0, "cin_fall_a1b0": 391.0, "cin_rise_a0b1": 470.0, "cin_fall_a0b1": 380.0})
    FALL = ({"cin_rise_a1b0": 340.0, "cin_fall_a1b0": 400.0, "cin_rise_a0b1": 338.0, "cin_fall_a0b1": 395.0},
            {"cin_rise_a1b0": 391.0, "cin_fall_a1b0": 492.0, "cin_rise_a0b1": 380.0, "cin_fall_a0b1": 470.0})

    def test_worst_and_slowest_case_in_both_orders(self):
        for (plain, extracted), case in ((self.RISE, "cin_rise_a1b0"), (self.FALL, "cin_fall_a1b0")):
            for ordered_plain in orders(plain):
                for ordered_extracted in orders(extracted):
                    worst_case, penalty, plain_ps, extracted_ps = carry.worst(ordered_plain, ordered_extracted)
                    self.assertEqual((worst_case, plain_ps, extracted_ps), (case, 400.0, 492.0))
                    self.assertAlmostEqual(penalty, 23.0)
                    self.assertEqual(carry.slowest(ordered_extracted), (case, 492.0))

    # the slowest case and the worst-penalty case differ: the a0b1 rise is slower, the a1b0 fall
    # has the larger penalty
    def test_slowest_is_not_the_worst_penalty(self):
        plain = {"cin_rise_a0b1": 430.0, "cin_fall_a1b0": 300.0}
        extracted = {"cin_rise_a0b1": 480.0, "cin_fall_a1b0": 350.0}
        for ordered_plain in orders(plain):
            for ordered_extracted in orders(extracted):
                self.assertEqual(carry.worst(ordered_plain, ordered_extracted)[0], "cin_fall_a1b0")
                self.assertEqual(carry.slowest(ordered_extracted), ("cin_rise_a0b1", 480.0))

    def project(self, cell, plain=True):
        root = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, root)
        if plain:
            path = root / "build" / "hv" / "cdl" / f"{carry.LIBRARY}__{cell}.cdl"
            path.parent.mkdir(parents=True)
            path.write_text(f".SUBCKT {carry.LIBRARY}__{cell} A B CIN VGND VNB VPB VPWR SUM COUT\n.ENDS\n")
        own = root / "own.spice"
        own.write_text("")
        return root, own

    def test_needs_only_its_own_netlists(self):
        for cell in self.CELLS:
            with self.subTest(cell=cell):
                root, own = self.project(cell)
                with mock.patch.object(carry, "ROOT", root):
                    plain, extracted = carry.netlists(cell, own)
                self.assertEqual((len(plain), extracted), (1, [own]))

    def test_a_missing_netlist_fails(self):
        for cell in self.CELLS:
            with self.subTest(cell=cell, missing="cdl"):
                root, own = self.project(cell, plain=False)
                with mock.patch.object(carry, "ROOT", root), self.assertRaisesRegex(carry.BenchError, rf"{carry.LIBRARY}__{cell}\.cdl is missing$"):
                    carry.netlists(cell, own)
            with self.subTest(cell=cell, missing="extraction"):
                root, _ = self.project(cell)
                with mock.patch.object(carry, "ROOT", root), self.assertRaisesRegex(carry.BenchError, r"absent\.spice is missing$"):
                    carry.netlists(cell, root / "absent.spice")

    def test_a_garbled_netlist_fails_with_its_line(self):
        root, own = self.project("fa_static_1")
        own.write_bytes(b"* extracted\n.subckt lifta_hv__fa_static_1\n\xff\n")
        with mock.patch.object(carry, "ROOT", root):
            with self.assertRaisesRegex(carry.BenchError, rf"^{own}:3: not a text file \(byte 0xff is not UTF-8\)$"):
                carry.netlists("fa_static_1", own)

    def test_a_garbled_delay_fails(self):
        output = "d_rise = 4.1e-10 targ= 1.6e-09 trig= 1.2e-09\nd_fall = 3.9e-1O targ= 5.6e-09 trig= 5.2e-09\n"
        with self.assertRaises(carry.BenchError):
            carry.case_delays(output, "a0b1")

    def test_an_unknown_adder_is_refused(self):
        error = io.StringIO()
        with contextlib.redirect_stderr(error):
            self.assertEqual(carry.main(["carry.py", "fa_static_2"]), 2)
        self.assertIn("fa_mirror_2", error.getvalue())
        self.assertIn("fa_static_1", error.getvalue())


class Netlists(unittest.TestCase):
    # scratch root with every CDL of the chain and the named cells' extractions
    def project(self, cell, extracted):
        root = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, root)
        for name in set(carry.chain(cell)):
            path = root / "build" / "hv" / "cdl" / f"{carry.LIBRARY}__{name}.cdl"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text("")
        for name in extracted:
            path = root / "build" / "extracted" / f"{carry.LIBRARY}__{name}.spice"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text("")
        own = root / "own.spice"
        own.write_text("")
        original = carry.ROOT
        carry.ROOT = root
        self.addCleanup(setattr, carry, "ROOT", original)
        return root, own

    def test_neighbour_extraction_is_read(self):
        root, own = self.project("fa_odd_1", ["fa_even_1"])
        plain, extracted = carry.netlists("fa_odd_1", own)
        self.assertEqual(len(plain), 2)
        self.assertEqual(extracted, [own, root / "build" / "extracted" / f"{carry.LIBRARY}__fa_even_1.spice"])

    def test_missing_neighbour_extraction_fails(self):
        for cell, neighbour in (("fa_even_1", "fa_odd_1"), ("fa_odd_1", "fa_even_1")):
            with self.subTest(cell=cell):
                _, own = self.project(cell, [])
                with self.assertRaises(carry.BenchError) as raised:
                    carry.netlists(cell, own)
                self.assertIn(f"{carry.LIBRARY}__{neighbour}.spice", str(raised.exception))

    def test_missing_own_extraction_fails(self):
        root, _ = self.project("fa_odd_1", ["fa_even_1"])
        with self.assertRaises(carry.BenchError):
            carry.netlists("fa_odd_1", root / "absent.spice")

    def test_mirror_needs_no_neighbour(self):
        _, own = self.project("fa_mirror_1", [])
        plain, extracted = carry.netlists("fa_mirror_1", own)
        self.assertEqual((len(plain), extracted), (1, [own]))


class Measures(unittest.TestCase):
    OUTPUT = (
        "Measurements for Transient Analysis\n\n"
        "d_rise              =  2.957653e-10 targ=  2.975729e-09 trig=  2.679963e-09\n"
        "d_fall              =  3.386002e-10 targ=  1.110653e-08 trig=  1.076793e-08\n"
    )

    def test_reads_both(self):
        values = carry.read_measures(self.OUTPUT, ["d_rise", "d_fall"])
        self.assertAlmostEqual(values["d_rise"], 2.957653e-10)
        self.assertAlmostEqual(values["d_fall"], 3.386002e-10)

    def test_a_missing_measure_fails(self):
        text = self.OUTPUT.replace("d_fall", "d_other")
        with self.assertRaises(carry.BenchError):
            carry.read_measures(text, ["d_rise", "d_fall"])

    def test_a_failed_measure_fails(self):
        text = self.OUTPUT.replace("d_fall              =  3.386002e-10", "d_fall = failed")
        with self.assertRaises(carry.BenchError):
            carry.read_measures(text, ["d_rise", "d_fall"])

    def test_a_garbled_value_fails(self):
        text = self.OUTPUT.replace("2.957653e-10", "2.95x653e-10")
        with self.assertRaises(carry.BenchError):
            carry.read_measures(text, ["d_rise", "d_fall"])


class Waves(unittest.TestCase):
    def write(self, text):
        folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, folder)
        path = folder / "waves.txt"
        path.write_text(text)
        return path

    # c2 ramps 0 to 3.3 V from 1.0 to 1.2 ns, c3 from 1.3 to 1.5 ns: both cross 1.65 V halfway,
    # at 1.1 and 1.4 ns, so the delay is 300 ps
    def test_delay_against_hand_calculation(self):
        rows = [(0.0, 0.0, 0.0), (1.0e-9, 0.0, 0.0), (1.2e-9, 3.3, 0.0), (1.3e-9, 3.3, 0.0), (1.5e-9, 3.3, 3.3), (2e-9, 3.3, 3.3)]
        path = self.write("".join(f"{t} {a} {t} {b}\n" for t, a, b in rows))
        self.assertAlmostEqual(carry.waveform_delay(path, "rise", 3.3), 300e-12, delta=1e-15)

    def test_a_garbled_row_fails(self):
        with self.assertRaises(carry.BenchError):
            carry.read_waves(self.write("0 0 0 0\n1e-9 x 1e-9 0\n"))

    def test_a_short_row_fails(self):
        with self.assertRaises(carry.BenchError):
            carry.read_waves(self.write("0 0 0 0\n1e-9 0 1e-9\n"))

    def test_no_crossing_fails(self):
        path = self.write("0 0 0 0\n1e-9 0 1e-9 0\n")
        with self.assertRaises(carry.BenchError):
            carry.waveform_delay(path, "rise", 3.3)

    def test_binary_waves_fail_with_their_line(self):
        path = self.write("0 0 0 0\n")
        path.write_bytes(b"0 0 0 0\n1e-9 \xb0 1e-9 0\n")
        with self.assertRaisesRegex(carry.BenchError, rf"^{path}:2: not a text file \(byte 0xb0 is not UTF-8\)$"):
            carry.read_waves(path)


class BinaryNetlist(unittest.TestCase):
    """signoff hands the bench the cell's extracted netlist, which only ngspice reads."""

    def setUp(self):
        folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, folder)
        self.folder = folder
        cdl = folder / "build" / "hv" / "cdl"
        cdl.mkdir(parents=True)
        (cdl / "lifta_hv__fa_mirror_1.cdl").write_text(".SUBCKT lifta_hv__fa_mirror_1 A B CIN VGND VNB VPB VPWR SUM COUT\n.ENDS\n")
        self.netlist = folder / "extracted.spice"
        self.netlist.write_bytes(b"* extracted\n.subckt lifta_hv__fa_mirror_1\n\x89PNG\n")

    def test_the_netlist_is_refused_before_ngspice(self):
        with mock.patch.object(carry, "ROOT", self.folder):
            with self.assertRaisesRegex(carry.BenchError, rf"^{self.netlist}:3: not a text file \(byte 0x89 is not UTF-8\)$"):
                carry.netlists("fa_mirror_1", self.netlist)

    def test_the_bench_prints_one_line(self):
        environment = {
            "SIGNOFF_HEADER": str(self.folder / "header.spice"),
            "SIGNOFF_NETLIST": str(self.netlist),
            "SIGNOFF_DIR": str(self.folder / "run"),
            "SIGNOFF_VDD": "3.3",
        }
        error = io.StringIO()
        with mock.patch.object(carry, "ROOT", self.folder), mock.patch.dict(os.environ, environment):
            with contextlib.redirect_stderr(error):
                status = carry.main(["carry.py", "fa_mirror_1"])
        self.assertEqual(status, 1)
        self.assertEqual(error.getvalue(), f"carry.py: {self.netlist}:3: not a text file (byte 0x89 is not UTF-8)\n")

    # ngspice echoes the bytes of a netlist it cannot read into its log
    def test_ngspice_output_that_is_not_text_is_read(self):
        if shutil.which("ngspice") is None:
            raise AssertionError("ngspice is not on PATH")
        deck = f"* binary include\n.include {self.netlist}\nV1 a 0 1\n.end\n"
        with self.assertRaisesRegex(carry.BenchError, r"^ngspice exited with 1 in "):
            carry.simulate(self.folder / "run", deck)
        self.assertIn("\ufffd", (self.folder / "run" / "ngspice.log").read_text())


class TableLog(unittest.TestCase):
    LOG = (
        "cin_fall_a1b0_plain_ps = 330.00\n"
        "cin_fall_a1b0_extracted_ps = 378.00\n"
        "cin_rise_a1b0_plain_ps = 399.00\n"
        "cin_rise_a1b0_extracted_ps = 455.00\n"
        "worst case: cin_fall_a1b0\n"
        "plain_ps = 330.00\n"
        "extracted_ps = 378.00\n"
        "penalty_pct = 14.55\n"
        "slowest case: cin_rise_a1b0\n"
        "slowest_ps = 455.00\n"
    )

    def write(self, text):
        folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, folder)
        log = folder / "spec" / "carry_fa_odd_1" / "tt_025C_3v30" / "command.log"
        log.parent.mkdir(parents=True)
        log.write_text(text)
        return folder, log

    def test_worst_and_slowest_rows(self):
        folder, _ = self.write(self.LOG)
        table = carry_table.rows(folder)
        self.assertEqual([row[2] for row in table[-2:]], ["worst penalty (cin_fall_a1b0)", "slowest (cin_rise_a1b0)"])
        self.assertEqual(table[-1][:5], ("fa_odd_1", "tt_025C_3v30", "slowest (cin_rise_a1b0)", 399.0, 455.0))
        self.assertAlmostEqual(table[-2][5], 100 * (378 / 330 - 1))

    def test_a_garbled_line_fails_with_its_line(self):
        _, log = self.write(self.LOG.replace("cin_rise_a1b0_plain_ps = 399.00", "cin_rise_a1b0_plain_ps = 3.9.9"))
        with self.assertRaisesRegex(carry_table.TableError, r"command.log:3: "):
            carry_table.read_log(log)

    def test_missing_pieces_fail(self):
        for old, new in [
            ("cin_rise_a1b0_extracted_ps = 455.00\n", ""),
            ("slowest case: cin_rise_a1b0\n", ""),
            ("slowest case: cin_rise_a1b0", "slowest case: cin_rise_a0b1"),
            ("cin_fall_a1b0_plain_ps = 330.00", "cin_fall_a1b0_plain_ps = 0"),
        ]:
            with self.subTest(old=old), self.assertRaises(carry_table.TableError):
                carry_table.read_log(self.write(self.LOG.replace(old, new))[1])

    def test_a_binary_log_fails_with_its_line(self):
        folder, log = self.write(self.LOG)
        log.write_bytes(self.LOG.encode().replace(b"penalty_pct", b"penalty_\xe2\x80pct"))
        with self.assertRaisesRegex(carry_table.TableError, rf"^{log}:8: not a text file \(byte 0xe2 is not UTF-8\)$"):
            carry_table.read_log(log)
        error = io.StringIO()
        with mock.patch.object(carry_table, "OUTPUT", folder / "carry_cases.md"), contextlib.redirect_stderr(error):
            status = carry_table.main(["carry_table.py", "--commit", "HEAD", "--command", "test", str(folder)])
        self.assertEqual((status, error.getvalue()), (1, f"carry_table.py: {log}:8: not a text file (byte 0xe2 is not UTF-8)\n"))
        self.assertFalse((folder / "carry_cases.md").exists())

    def test_no_logs_fail(self):
        folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, folder)
        with self.assertRaises(carry_table.TableError):
            carry_table.rows(folder)


def kit_header(folder):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise AssertionError("PDK_ROOT must name the kit for the simulation test")
    header = folder / "header.spice"
    header.write_text(
        f".lib {root}/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp 25\n.param vdd=3.3\n"
    )
    return header


class SecondSimulation(unittest.TestCase):
    """The plain rising delay of fa_mirror_1 at tt, measured again from the waveform and
    simulated again as one cell driven by a ramp of the chain's own slew."""

    def test_plain_rise_delay(self):
        if shutil.which("ngspice") is None:
            raise AssertionError("ngspice is not on PATH")
        folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, folder)
        header = kit_header(folder)
        plain, _ = carry.netlists("fa_mirror_1", os.devnull)
        output = carry.simulate(folder / "chain", carry.deck("fa_mirror_1", "a1b0", plain, header, 3.3))
        measured = carry.read_measures(output, ["d_rise", "d_fall"])
        rise = measured["d_rise"]

        # the same run's waveform, read without ngspice's measure: an edge swapped or a unit off
        # by a factor would show here
        again = carry.waveform_delay(folder / "chain" / "waves.txt", "rise", 3.3)
        self.assertAlmostEqual(again / rise, 1.0, delta=0.02)
        self.assertGreater(abs(measured["d_fall"] / rise - 1.0), 0.05, "rise and fall must differ to tell them apart")

        # one cell alone, its carry in driven by a ramp as steep as the chain's, its carry out
        # loaded by the next cell's carry input
        rows = carry.read_waves(folder / "chain" / "waves.txt")
        start = carry.RISE_AT * 1e-9
        low = carry.crossing(rows, 0, 0.2 * 3.3, start)
        high = carry.crossing(rows, 0, 0.8 * 3.3, low)
        ramp = (high - low) / 0.6
        lines = [
            "* one fa_mirror_1 with a ramp on CIN",
            f".include {header}",
            *[f".include {path}" for path in plain],
            "Vpwr vpwr 0 3.3",
            "Vgnd vgnd 0 0",
            "Va a 0 3.3",
            "Vb b 0 0",
            f"Vc cin 0 PWL(0 0 1n 0 {1e-9 + ramp} 3.3)",
            "X1 a b cin vgnd vgnd vpwr vpwr s1 cout lifta_hv__fa_mirror_1",
            "X2 a b cout vgnd vgnd vpwr vpwr s2 c2 lifta_hv__fa_mirror_1",
            "X3 a b c2 vgnd vgnd vpwr vpwr s3 c3 lifta_hv__fa_mirror_1",
            ".meas tran d_rise TRIG v(cin) VAL=1.65 RISE=1 TARG v(cout) VAL=1.65 RISE=1",
            ".control",
            "set num_threads=1",
            "tran 5p 4n",
            ".endc",
            ".end",
        ]
        single = carry.simulate(folder / "single", "\n".join(lines) + "\n")
        alone = carry.read_measures(single, ["d_rise"])["d_rise"]
        print(f"chain {rise * 1e12:.1f} ps, waveform {again * 1e12:.1f} ps, alone {alone * 1e12:.1f} ps", file=sys.stderr)
        self.assertAlmostEqual(alone / rise, 1.0, delta=0.1)


if __name__ == "__main__":
    unittest.main()
