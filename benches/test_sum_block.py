import re
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import adder8  # noqa: E402
import sum_block  # noqa: E402
from main_case import MainCase  # noqa: E402

CASES = Path(__file__).resolve().parent.parent / "tests" / "cases" / "sum_block"
SMALL = CASES / "small.lib"

# block figures that small.lib meets at a slew of 300 ps and a load of 5 fF, where its tables give
# 520 ps (cell_rise) and 260 ps (cell_fall), both 4 % over the block
FIGURES = {("rise", 0): (500.0, 300.0), ("fall", 0): (250.0, 300.0)}
LOAD_FF = 5.0


class Liberty(unittest.TestCase):
    def test_the_negative_arc_is_read_in_ps_and_ff(self):
        tables = sum_block.sum_tables(SMALL)
        rise = tables["rise"]
        self.assertEqual(rise.slews, [100.0, 300.0, 500.0])
        self.assertEqual(rise.loads, [1.0, 5.0, 10.0])
        self.assertAlmostEqual(rise.values[2][2], 700.0)
        self.assertAlmostEqual(tables["fall"].values[0][1], 220.0)

    def test_a_grid_point(self):
        tables = sum_block.sum_tables(SMALL)
        self.assertAlmostEqual(sum_block.bilinear(tables["rise"], 300.0, 5.0), 520.0)
        self.assertAlmostEqual(sum_block.bilinear(tables["fall"], 500.0, 10.0), 350.0)
        self.assertAlmostEqual(sum_block.bilinear(tables["rise"], 100.0, 1.0), 400.0)

    # 200 ps and 3 fF lie halfway in both: (400 + 460 + 440 + 520) / 4 = 455 ps. 350 ps and 7.5 fF
    # lie a quarter and half way: 0.375 * 520 + 0.125 * 600 + 0.375 * 580 + 0.125 * 700 = 575 ps.
    def test_points_between_by_hand(self):
        rise = sum_block.sum_tables(SMALL)["rise"]
        self.assertAlmostEqual(sum_block.bilinear(rise, 200.0, 3.0), 455.0)
        self.assertAlmostEqual(sum_block.bilinear(rise, 350.0, 7.5), 575.0)

    def test_a_point_just_outside_the_table_fails(self):
        rise = sum_block.sum_tables(SMALL)["rise"]
        for slew, load in ((99.9, 5.0), (500.1, 5.0), (300.0, 0.99), (300.0, 10.01)):
            with self.assertRaises(sum_block.BenchError) as caught:
                sum_block.bilinear(rise, slew, load)
            self.assertIn("small.lib:53:", str(caught.exception))

    def test_the_figures_pass(self):
        results = sum_block.compare(sum_block.sum_tables(SMALL), FIGURES, LOAD_FF)
        self.assertEqual([problem for _, problem in results], [None, None])
        self.assertIn("ratio 1.040", results[0][0])

    def test_swapped_rise_and_fall_are_caught(self):
        results = sum_block.compare(sum_block.sum_tables(CASES / "swapped.lib"), FIGURES, LOAD_FF)
        self.assertIn("faster than the block by 48.0 %", results[0][1])
        self.assertIn("slower than the block by 108.0 %", results[1][1])

    def test_a_factor_of_two_is_caught_both_ways(self):
        results = sum_block.compare(sum_block.sum_tables(CASES / "doubled.lib"), FIGURES, LOAD_FF)
        self.assertTrue(all(problem and "slower" in problem for _, problem in results))
        doubled = {case: (delay * 2, slew) for case, (delay, slew) in FIGURES.items()}
        results = sum_block.compare(sum_block.sum_tables(SMALL), doubled, LOAD_FF)
        self.assertTrue(all(problem and "faster" in problem for _, problem in results))


class Bars(unittest.TestCase):
    def test_faster_liberty(self):
        self.assertIsNone(sum_block.judge(95.1, 100.0)[1])
        self.assertIn("faster", sum_block.judge(94.9, 100.0)[1])

    def test_slower_liberty(self):
        self.assertIsNone(sum_block.judge(129.9, 100.0)[1])
        self.assertIn("slower", sum_block.judge(130.1, 100.0)[1])

    def test_the_ratio_is_liberty_over_block(self):
        self.assertAlmostEqual(sum_block.judge(110.0, 100.0)[0], 1.1)


class Slowest(unittest.TestCase):
    def test_the_longer_delay_in_both_orders(self):
        for first, second in (((300.0, 1.0), (450.0, 2.0)), ((450.0, 2.0), (300.0, 1.0))):
            figures = {("rise", 0): first, ("rise", 1): second, ("fall", 0): (200.0, 3.0)}
            state, delay, slew = sum_block.slowest(figures, "rise")
            self.assertEqual(delay, 450.0)
            self.assertEqual(slew, 2.0)
            self.assertEqual(state, 1 if second[0] == 450.0 else 0)
            reordered = dict(reversed(list(figures.items())))
            self.assertEqual(sum_block.slowest(reordered, "rise"), (state, delay, slew))

    def test_no_case_of_an_edge_fails(self):
        with self.assertRaises(sum_block.BenchError):
            sum_block.slowest({("rise", 0): (300.0, 1.0)}, "fall")


class BadLiberty(unittest.TestCase):
    def changed(self, old, new):
        """small.lib with one piece of text replaced, in a folder of its own."""
        text = SMALL.read_text()
        self.assertIn(old, text)
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        path = Path(folder.name) / "changed.lib"
        path.write_text(text.replace(old, new, 1))
        return path

    def fails(self, path, *expected):
        with self.assertRaises(sum_block.BenchError) as caught:
            sum_block.sum_tables(path)
        for text in expected:
            self.assertIn(text, str(caught.exception))

    def test_a_missing_file(self):
        self.fails(CASES / "nothing.lib", "nothing.lib is missing")

    def test_a_garbled_number(self):
        self.fails(CASES / "garbled.lib", "garbled.lib:59:19:", "'0.29O'")

    def test_a_missing_cell(self):
        self.fails(self.changed("cell (lifta_hv__fa_odd_1)", "cell (lifta_hv__fa_even_1)"), "changed.lib:3:", "no cell lifta_hv__fa_odd_1")

    def test_a_missing_pin(self):
        self.fails(self.changed("pin (SUM)", "pin (S)"), "changed.lib:21:", "0 pin groups for SUM")

    def test_a_missing_arc(self):
        old = 'related_pin : "CIN_N" ;\n        timing_sense : negative_unate'
        path = self.changed(old, old.replace("CIN_N", "B"))
        self.fails(path, "changed.lib:27:", "no negative or non-unate timing group from CIN_N")

    def test_a_missing_table(self):
        text = SMALL.read_text()
        start = text.index("cell_fall", text.index("negative_unate"))
        path = self.changed(text[start:], text[start:].replace("cell_fall", "fall_transition", 1))
        self.fails(path, "changed.lib:50:", "0 cell_fall tables")

    def test_a_second_arc(self):
        self.fails(self.changed("timing_sense : positive_unate", "timing_sense : non_unate"), "changed.lib:50:", "a second")

    def test_a_conditional_arc(self):
        self.fails(self.changed("timing_sense : negative_unate ;", 'timing_sense : negative_unate ;\n        when : "A&B" ;'),
                   "changed.lib:53:", "only when A&B")

    def test_a_short_row(self):
        self.fails(self.changed('"0.270, 0.300, 0.350"', '"0.270, 0.300"'), "changed.lib:59:", "3 rows of [3, 3, 2]")

    def test_other_thresholds(self):
        self.fails(self.changed("slew_upper_threshold_pct_fall : 80.0", "slew_upper_threshold_pct_fall : 90.0"), "changed.lib:10:")

    def test_a_template_of_other_variables(self):
        self.fails(self.changed("variable_1 : input_net_transition", "variable_1 : total_output_net_capacitance"), "changed.lib:15:")

    def test_no_time_unit(self):
        self.fails(self.changed('time_unit : "1ns" ;', ""), "no time_unit")

    def test_an_unclosed_group(self):
        text = SMALL.read_text()
        self.fails(self.changed(text, text.rstrip().rstrip("}")), "changed.lib:3:", "not closed")

    def test_an_unterminated_string(self):
        self.fails(self.changed('"A ^ B ^ !CIN_N" ;', '"A ^ B ^ !CIN_N ;'), "changed.lib:29:18:", "unterminated")

    # with its closing quote left out, the row's string ran on over the continuation into the next
    # row, and the error named line 56
    def test_a_string_left_open_before_a_continuation(self):
        self.fails(self.changed('"0.400, 0.440, 0.500", \\', '"0.400, 0.440, 0.500, \\'), "changed.lib:54:19:", "unterminated")

    def test_a_string_left_open_on_a_plain_line(self):
        self.fails(self.changed('time_unit : "1ns" ;', 'time_unit : "1ns ;'), "changed.lib:5:15:", "unterminated")

    # a Latin-1 micro sign, as an editor of another encoding would write it
    def test_a_binary_file(self):
        path = self.changed('time_unit : "1ns" ;', 'time_unit : "1ns" ;')
        path.write_bytes(path.read_bytes().replace(b'"1ns"', b'"1\xb5s"'))
        self.fails(path, "changed.lib:5: not a text file (byte 0xb5 is not UTF-8)")

    def test_a_nul_byte(self):
        path = self.changed('time_unit : "1ns" ;', 'time_unit : "1ns\0" ;')
        self.fails(path, "changed.lib:5: not a text file (a NUL byte)")

    def test_a_folder(self):
        self.fails(CASES, f"{CASES}: Is a directory")

    def test_a_missing_semicolon(self):
        self.fails(self.changed("direction : output ;", "direction : output"), "changed.lib:28:7:", "does not end with")


class Netlists(unittest.TestCase):
    def setUp(self):
        self.block = sum_block.read_spice((CASES / "block.spice").read_text(), "block.spice")
        self.cell = sum_block.read_spice((CASES / "cell.spice").read_text(), "cell.spice")

    # 1.5 fF + 0.2 fF + 0.0013 pF on the net, less 1 fF + 0.2 fF inside the cell
    def test_the_wire_load(self):
        self.assertEqual(self.block.ports, ["VGND", "VPWR", "sum[2]"])
        load, net, inside = sum_block.wire_load(self.block, self.cell, "block.spice", "cell.spice")
        self.assertAlmostEqual(net, 3.0)
        self.assertAlmostEqual(inside, 1.2)
        self.assertAlmostEqual(load, 1.8)

    def test_a_net_no_heavier_than_the_cell_fails(self):
        self.cell.capacitance["SUM"] = 3.0
        with self.assertRaises(sum_block.BenchError):
            sum_block.wire_load(self.block, self.cell, "block.spice", "cell.spice")

    def test_a_garbled_capacitor_fails(self):
        text = (CASES / "block.spice").read_text().replace("1.5f", "1.5x")
        with self.assertRaises(sum_block.BenchError) as caught:
            sum_block.read_spice(text, "block.spice")
        self.assertIn("block.spice:5:", str(caught.exception))

    def test_an_unknown_element_fails(self):
        with self.assertRaises(sum_block.BenchError) as caught:
            sum_block.read_spice(".subckt a x\nR1 x y 10\n.ends\n", "r.spice")
        self.assertIn("r.spice:2:", str(caught.exception))

    def test_no_subcircuit_fails(self):
        with self.assertRaises(sum_block.BenchError):
            sum_block.read_spice("C1 a b 1f\n", "flat.spice")

    def carry_instances(self):
        return [
            ("lifta_hv__fa_even_1", "bit1", {"CIN": "c1", "COUT_N": "c2n"}),
            ("lifta_hv__fa_odd_1", "bit2", {"CIN_N": "c2n", "SUM": "sum_2"}),
        ]

    def test_the_carry_node(self):
        self.assertEqual(sum_block.carry_node(self.carry_instances(), self.block, "block.spice"), "bit2/CIN_N")

    def test_a_split_carry_net_fails(self):
        self.block.nodes.add("bit1/COUT_N")
        with self.assertRaises(sum_block.BenchError) as caught:
            sum_block.carry_node(self.carry_instances(), self.block, "block.spice")
        self.assertIn("split", str(caught.exception))

    def test_a_missing_carry_net_fails(self):
        self.block.nodes.discard("bit2/CIN_N")
        with self.assertRaises(sum_block.BenchError):
            sum_block.carry_node(self.carry_instances(), self.block, "block.spice")

    def test_bit_2_of_the_block(self):
        instances = adder8.read_netlist(adder8.NETLIST.read_text())
        sum_block.check_instance(instances, "adder8.v")
        with self.assertRaises(sum_block.BenchError):
            sum_block.check_instance(self.carry_instances()[:1], "adder8.v")

    def test_the_probe_port(self):
        text = sum_block.with_port((CASES / "block.spice").read_text(), "bit2/CIN_N", "block.spice")
        self.assertIn(".subckt adder8 bit2/CIN_N VGND VPWR sum[2]", text)
        with self.assertRaises(sum_block.BenchError):
            sum_block.port_net("d[0]", "bit2/CIN_N")

    # the check adder's outputs are left open, as sum and cout are
    def test_the_check_adder_ports(self):
        self.assertEqual(sum_block.port_net("check_sum[2]", "bit2/CIN_N"), "check_sum_2")
        self.assertEqual(sum_block.port_net("check_carry_n", "bit2/CIN_N"), "check_carry_n")
        for port in ("check_sum", "check_carry", "check_sum[x]", "p_hi"):
            with self.subTest(port=port), self.assertRaisesRegex(sum_block.BenchError, rf"the port {re.escape(port)} of adder8 is unknown"):
                sum_block.port_net(port, "bit2/CIN_N")


class Measures(unittest.TestCase):
    def output(self):
        lines = []
        for edge, state in sum_block.cases():
            lines.append(f"delay_{edge}_{state}       =  3.500000e-10 targ=  1.3e-09 trig=  1.0e-09")
            lines.append(f"slew_{edge}_{state}        =  3.000000e-10 targ=  1.2e-09 trig=  0.9e-09")
        return "\n".join(lines) + "\n"

    def test_every_case_is_read_in_ps(self):
        figures = sum_block.block_figures(self.output())
        self.assertEqual(len(figures), 6)
        self.assertAlmostEqual(figures[("fall", 1)][0], 350.0)
        self.assertAlmostEqual(figures[("fall", 1)][1], 300.0)

    def test_a_failed_measure_fails(self):
        text = self.output().replace("slew_rise_1        =  3.000000e-10 targ=  1.2e-09 trig=  0.9e-09", "slew_rise_1 = failed")
        with self.assertRaises(sum_block.BenchError):
            sum_block.block_figures(text)

    def test_a_negative_delay_fails(self):
        with self.assertRaises(sum_block.BenchError):
            sum_block.block_figures(self.output().replace("3.500000e-10", "-3.500000e-10", 1))


class States(unittest.TestCase):
    def test_sum_moves_with_c2n_only_where_bit_2_propagates(self):
        text = sum_block.deck(Path("adder8.spice"), Path("models.lib"), ["bit2/CIN_N", "VGND", "VPWR", "sum[2]"], "bit2/CIN_N")
        # a[2] = b[2]: c2n falls as sum[2] rises; a[2] = 1, b[2] = 0: c2n rises with it
        self.assertRegex(text, r"delay_rise_0 TRIG v\(c2n\) VAL=1.6500 TD=1.0n FALL=1 TARG v\(sum_2\) VAL=1.6500 TD=1.0n RISE=1")
        self.assertRegex(text, r"delay_rise_2 TRIG v\(c2n\) VAL=1.6500 TD=22.0n RISE=1 TARG v\(sum_2\) VAL=1.6500 TD=22.0n RISE=1")
        # cin takes one edge for each case, alternating
        cin = next(line for line in text.splitlines() if line.startswith("Vcin"))
        levels = [float(word) for word in re.findall(r"n (\S+)", cin.split("PWL(", 1)[1].rstrip(")"))[1::2]]
        self.assertEqual(levels, [3.3, 0.0, 3.3, 0.0, 3.3, 0.0])

    # the group propagate is made inside the block, so no source drives it
    def test_the_deck_drives_only_a_b_and_cin(self):
        text = sum_block.deck(Path("adder8.spice"), Path("models.lib"), ["bit2/CIN_N", "VGND", "VPWR", "sum[2]"], "bit2/CIN_N")
        sources = sorted(line.split()[1] for line in text.splitlines() if line.startswith("V"))
        self.assertEqual(sources, sorted(["cin", "vpwr"] + [f"{name}_{bit}" for name in "ab" for bit in range(8)]))


class Held(unittest.TestCase):
    def test_a_table_held_at_the_carry_load_reads_as_the_plain_one(self):
        plain = sum_block.sum_tables(SMALL)
        held = sum_block.sum_tables(CASES / "held.lib")
        for edge in ("rise", "fall"):
            self.assertEqual(held[edge].values, plain[edge].values)
            self.assertEqual(held[edge].slews, plain[edge].slews)
            self.assertEqual(held[edge].loads, plain[edge].loads)
            self.assertAlmostEqual(held[edge].held, 22.0)
            self.assertIsNone(plain[edge].held)

    def test_a_held_load_of_two_values_fails(self):
        text = (CASES / "held.lib").read_text().replace('index_1 ("0.022")', 'index_1 ("0.022, 0.03")')
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "two.lib"
            path.write_text(text)
            with self.assertRaises(sum_block.BenchError):
                sum_block.sum_tables(path)


class CarryLoads(unittest.TestCase):
    """A carry net c2n from u1's COUT_N to u2's CIN_N: 10 fF in the block, of which 1 fF is inside
    u1 and 2 fF inside u2 by their own extractions, and u2's CIN_N is 4 fF in the Liberty, so the
    load is 10 - 1 - 2 + 4 = 11 fF."""

    def setup(self, limit):
        instances = [("lifta_hv__fa_even_1", "u1", {"COUT_N": "c2n"}), ("lifta_hv__fa_odd_1", "u2", {"CIN_N": "c2n"})]
        block = sum_block.Netlist("adder8", [], {"u2/CIN_N"}, {"u2/CIN_N": 10.0})
        extractions = {
            "lifta_hv__fa_even_1": sum_block.Netlist("lifta_hv__fa_even_1", [], set(), {"COUT_N": 1.0}),
            "lifta_hv__fa_odd_1": sum_block.Netlist("lifta_hv__fa_odd_1", [], set(), {"CIN_N": 2.0}),
        }
        pins = {("lifta_hv__fa_even_1", "COUT_N"): {"max_capacitance": limit}, ("lifta_hv__fa_odd_1", "CIN_N"): {"capacitance": 4.0}}
        return instances, block, pins, extractions

    def test_the_load_by_hand(self):
        instances, block, pins, extractions = self.setup(11.0)
        found = sum_block.carry_loads(instances, block, "block.spice", pins, extractions, {"lifta_hv__fa_even_1": "COUT_N"})
        self.assertEqual(len(found), 1)
        net, driver, limit, load = found[0]
        self.assertEqual((net, driver, limit), ("c2n", "u1 COUT_N", 11.0))
        self.assertAlmostEqual(load, 11.0)

    def test_a_missing_pin_or_extraction_fails(self):
        instances, block, pins, extractions = self.setup(11.0)
        del pins[("lifta_hv__fa_odd_1", "CIN_N")]
        with self.assertRaises(sum_block.BenchError):
            sum_block.carry_loads(instances, block, "block.spice", pins, extractions, {"lifta_hv__fa_even_1": "COUT_N"})
        instances, block, pins, extractions = self.setup(11.0)
        del extractions["lifta_hv__fa_odd_1"]
        with self.assertRaises(sum_block.BenchError):
            sum_block.carry_loads(instances, block, "block.spice", pins, extractions, {"lifta_hv__fa_even_1": "COUT_N"})
        instances, block, pins, extractions = self.setup(11.0)
        with self.assertRaises(sum_block.BenchError):
            sum_block.carry_loads(instances, block, "block.spice", pins, extractions, {})

    def test_the_bar_at_the_limit_and_just_past_it(self):
        self.assertFalse(sum_block.over(11.0, 11.0))
        self.assertTrue(sum_block.over(11.001, 11.0))
        self.assertFalse(sum_block.over(10.0, 11.0))



def binary(folder, name, line=1):
    """A file whose given line holds bytes that are not UTF-8."""
    path = Path(folder) / name
    path.write_bytes(b"* text\n" * (line - 1) + b"\x89PNG\r\n\x1a\n")
    return path


class BinaryInputs(MainCase):
    bench = sum_block

    def test_a_binary_block_extraction_gives_one_line(self):
        block = binary(self.folder, "adder8.spice", line=3)
        cell = self.folder / "cell.spice"
        cell.write_text((CASES / "cell.spice").read_text())
        status, lines = self.run_main(EXTRACTED=block, CELL_EXTRACTED=cell)
        self.assertEqual(status, 1)
        self.assertEqual(lines, [f"sum_block.py: {block}:3: not a text file (byte 0x89 is not UTF-8)"])

    def test_a_binary_cell_extraction_gives_one_line(self):
        block = self.folder / "adder8.spice"
        block.write_text((CASES / "block.spice").read_text())
        cell = binary(self.folder, "cell.spice")
        status, lines = self.run_main(EXTRACTED=block, CELL_EXTRACTED=cell)
        self.assertEqual(status, 1)
        self.assertEqual(lines, [f"sum_block.py: {cell}:1: not a text file (byte 0x89 is not UTF-8)"])

    def test_a_binary_stick(self):
        stick = binary(self.folder, "fa_odd_1.stick", line=2)
        with self.assertRaisesRegex(sum_block.BenchError, rf"^{re.escape(str(stick))}:2: not a text file"):
            sum_block.bare_carries(self.folder)


if __name__ == "__main__":
    unittest.main()
