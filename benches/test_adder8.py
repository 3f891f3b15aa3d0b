import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import adder8  # noqa: E402
from main_case import MainCase  # noqa: E402


class Expected(unittest.TestCase):
    # 0xa7 + 0x6d = 167 + 109 = 276 = 0x114; the upper nibbles 1010 and 0110 differ in two bits only
    def test_one_vector_by_hand(self):
        self.assertEqual(adder8.expected(0xA7, 0x6D, 0), (0x14, 1, 0))

    def test_a_full_propagate_sets_the_group_propagate(self):
        self.assertEqual(adder8.expected(0xFF, 0x00, 1), (0x00, 1, 1))
        self.assertEqual(adder8.expected(0x7F, 0x00, 1)[2], 0)


class Vectors(unittest.TestCase):
    def test_a_carry_runs_through_all_eight_bits(self):
        self.assertIn(True, [a ^ b == 0xFF and cin == 1 for a, b, cin in adder8.VECTORS])

    def test_the_skip_is_taken_and_not(self):
        taken = {adder8.expected(*vector)[2] for vector in adder8.VECTORS}
        self.assertEqual(taken, {0, 1})

    # a carry into bit 4 that one upper bit kills
    def test_each_upper_bit_alone_clears_the_group_propagate(self):
        for bit in range(4, 8):
            killed = [
                (a, b, cin)
                for a, b, cin in adder8.VECTORS
                if ((a & 0xF) + (b & 0xF) + cin) >> 4 and (a ^ b) & 0xF0 == 0xF0 & ~(1 << bit) and not (a & b) >> bit & 1
            ]
            self.assertTrue(killed, f"bit {bit}")


class GroupPropagate(unittest.TestCase):
    def test_the_skip_select_is_built_of_half_adders_and_minority_gates(self):
        instances = adder8.read_netlist(adder8.NETLIST.read_text())
        by_name = {name: (cell.removeprefix("lifta_hv__"), pins) for cell, name, pins in instances}
        tie = [pins for cell, pins in by_name.values() if cell == "tie_1"]
        self.assertEqual(len(tie), 1)
        high, low = tie[0]["HI"], tie[0]["LO"]
        sums = {}
        for cell, pins in by_name.values():
            if cell == "ha_1":
                self.assertEqual(pins["A"].removeprefix("a_"), pins["B"].removeprefix("b_"))
                sums[pins["SUM"]] = int(pins["A"].removeprefix("a_"))
        self.assertEqual(sorted(sums.values()), [4, 5, 6, 7])
        gates = {pins["Y"]: pins for cell, pins in by_name.values() if cell == "min3_1"}
        select = by_name["skip"][1]["S"]
        top = gates[select]
        self.assertEqual(top["C"], high)
        leaves = []
        for side in (top["A"], top["B"]):
            self.assertEqual(gates[side]["C"], low)
            leaves += [sums[gates[side]["A"]], sums[gates[side]["B"]]]
        self.assertEqual(sorted(leaves), [4, 5, 6, 7])

    def test_inv_4_drives_the_carry_out(self):
        instances = adder8.read_netlist(adder8.NETLIST.read_text())
        drivers = {pins.get("Y", pins.get("X")): cell.removeprefix("lifta_hv__") for cell, _, pins in instances}
        self.assertEqual(drivers["cout"], "inv_4")
        self.assertEqual(drivers["check_carry_n"], "buf_2")


class Check(unittest.TestCase):
    # 3 + 5 = 8 leaves 0 in the low bits with a carry, and 4 + 2 + 1 = 7 none
    def test_check_adder_by_hand(self):
        self.assertEqual(adder8.check_expected(0x03, 0x05, 0), (0, 0))
        self.assertEqual(adder8.check_expected(0x04, 0x02, 1), (7, 1))
        self.assertEqual(adder8.check_expected(0xFF, 0x00, 1), (0, 0))

    def test_the_vectors_give_the_check_carry_both_values(self):
        carries = {adder8.check_expected(*vector)[1] for vector in adder8.VECTORS}
        self.assertEqual(carries, {0, 1})

    def test_the_check_adder_is_in_the_block(self):
        instances = adder8.read_netlist(adder8.NETLIST.read_text())
        chain = [(cell, connections) for cell, name, connections in instances if name.startswith("check")]
        cells = [cell.removeprefix("lifta_hv__") for cell, _ in chain]
        self.assertEqual(cells, ["fa_mirror_1", "fa_static_1", "fa_mirror_2", "inv_1", "buf_2"])
        self.assertEqual(chain[0][1]["CIN"], "cin")
        for (_, pins), (_, next_pins) in zip(chain[:2], chain[1:3]):
            self.assertEqual(pins["COUT"], next_pins["CIN"])
        self.assertEqual(chain[3][1], {"A": chain[2][1]["COUT"], "Y": "check_c3n"})
        self.assertEqual(chain[4][1], {"A": "check_c3n", "X": "check_carry_n"})

    def test_a_right_vector(self):
        self.assertEqual(adder8.verdict((0x06, 0x03, 0), (0x09, 0), (1, 0)), "ok")

    # sum is right and the check adder wrong, and the other way round
    def test_the_check_sum_is_held_to_the_low_bits_of_sum(self):
        self.assertEqual(
            adder8.verdict((0x06, 0x03, 0), (0x09, 0), (3, 0)),
            "check sum 3 differs from the low bits 1 of sum; check sum 3 carry_n 0, expected 1 0",
        )
        self.assertEqual(
            adder8.verdict((0x06, 0x03, 0), (0x0B, 0), (1, 0)),
            "sum 0b cout 0, expected 09 0; check sum 1 differs from the low bits 3 of sum",
        )

    def test_a_wrong_check_carry_fails(self):
        self.assertEqual(adder8.verdict((0x04, 0x02, 1), (0x07, 0), (7, 0)), "check sum 7 carry_n 0, expected 7 1")


class Netlist(unittest.TestCase):
    def test_the_block_reads(self):
        instances = adder8.read_netlist(adder8.NETLIST.read_text())
        cells = sorted({cell for cell, _, _ in instances})
        self.assertEqual(len(instances), 23)
        self.assertIn("lifta_hv__fa_even_1", cells)
        bit0 = next(connections for _, name, connections in instances if name == "bit0")
        self.assertEqual(bit0["A"], "a_0")

    def test_a_garbled_connection_fails(self):
        with self.assertRaises(adder8.BenchError):
            adder8.read_netlist("lifta_hv__inv_1 u (.A(x), Y(y));")

    def test_no_instance_fails(self):
        with self.assertRaises(adder8.BenchError):
            adder8.read_netlist("module empty; endmodule")

    def fails(self, old, new, message):
        text = adder8.NETLIST.read_text()
        self.assertIn(old, text)
        with self.assertRaises(adder8.BenchError) as caught:
            adder8.read_netlist(text.replace(old, new, 1), "adder8.v")
        self.assertEqual(str(caught.exception), message)

    # bit 5 is on line 23, and drive on line 43
    def test_errors_name_the_file_and_line(self):
        self.fails(".CIN(c5),", "CIN(c5),", "adder8.v:23: instance bit5: cannot read 'CIN(c5)'")
        self.fails(".SUM(sum[5])", ".SUM(sum[5)", "adder8.v:23: instance bit5: cannot read the net 'sum[5'")
        self.fails(".SUM(sum[5])", ".CIN(sum[5])", "adder8.v:23: instance bit5: CIN is connected twice")
        self.fails("lifta_hv__inv_4 drive", "lfta_hv__inv_4 drive", "adder8.v:43: instance drive is of lfta_hv__inv_4, not of a library cell")
        self.fails("lifta_hv__inv_4 drive", "lifta_hv__inv_4 skip", "adder8.v:43: a second instance skip")
        self.fails(".Y(cout));", ".Y(cout))", "adder8.v:43: cannot read 'lifta_hv__inv_4 drive (.A(carry_n), .Y(cout)) wire check_c1, check_c2, check_c3, check_c3n'")
        self.fails("    wire carry_n;", "    assign carry_n = cout;", "adder8.v:31: cannot read 'assign carry_n = cout'")

    def test_a_port_on_a_line_of_its_own(self):
        text = adder8.NETLIST.read_text().replace(".S(group_propagate),", "\n        .S(group_propagate),\n        ")
        instances = adder8.read_netlist(text, "adder8.v")
        skip = next(instance for instance in instances if instance[1] == "skip")
        self.assertEqual((skip.where, skip[2]["S"]), ("adder8.v:42", "group_propagate"))
        broken = text.replace(".S(group_propagate)", ".S(group_propagate.)")
        with self.assertRaisesRegex(adder8.BenchError, r"^adder8\.v:43: instance skip: cannot read the net 'group_propagate\.'$"):
            adder8.read_netlist(broken, "adder8.v")

    # the comment adds one line, so bit 6 moves from line 24 to 25
    def test_a_block_comment_keeps_the_lines(self):
        text = adder8.NETLIST.read_text().replace("    // c1, c3", "    /* a\n   b */ // c1, c3")
        with self.assertRaisesRegex(adder8.BenchError, r"^adder8\.v:25: instance bit6"):
            adder8.read_netlist(text.replace(".CIN_N(c6n)", ".CIN_N(c6n("), "adder8.v")

    def test_an_unconnected_port_names_the_instance_line(self):
        instances = adder8.read_netlist(adder8.NETLIST.read_text().replace(", .Y(cout)", ""), "adder8.v")
        ports = {cell: sorted(connections) for cell, _, connections in instances}
        ports["lifta_hv__inv_4"] = ["A", "Y", "VGND", "VNB", "VPB", "VPWR"]
        with self.assertRaisesRegex(adder8.BenchError, r"^adder8\.v:43: instance drive: port Y of lifta_hv__inv_4 is not connected$"):
            adder8.deck(instances, ports, adder8.VECTORS[:1], "models.lib")


class Measures(unittest.TestCase):
    def output(self, count):
        lines = []
        for index in range(count):
            for net in adder8.OUTPUTS:
                lines.append(f"{net}_v{index}           =  3.299900e+00")
        return "\n".join(lines) + "\n"

    def test_every_value_is_read(self):
        found = adder8.read_measures(self.output(2), 2)
        self.assertAlmostEqual(found[1]["cout"], 3.2999)

    def test_a_missing_value_fails(self):
        text = self.output(2).replace("cout_v1", "other_v1")
        with self.assertRaises(adder8.BenchError):
            adder8.read_measures(text, 2)

    def test_a_missing_check_value_fails(self):
        text = self.output(2).replace("check_carry_n_v0", "other_v0")
        with self.assertRaisesRegex(adder8.BenchError, r"^vector 0: ngspice printed no value for check_carry_n$"):
            adder8.read_measures(text, 2)

    def test_a_garbled_check_value_fails(self):
        text = self.output(1).replace("check_sum_1_v0           =  3.299900e+00", "check_sum_1_v0 = 3.2.9e+00")
        with self.assertRaisesRegex(adder8.BenchError, r"^cannot read 'check_sum_1_v0 = 3.2.9e\+00'$"):
            adder8.read_measures(text, 1)

    def test_a_check_level_between_the_rails_fails(self):
        levels = {net: 0.0 for net in adder8.OUTPUTS}
        levels["check_sum_2"] = 1.7
        with self.assertRaisesRegex(adder8.BenchError, "check_sum_2 sits at 1.700 V"):
            adder8.check_bits(levels)

    def test_a_garbled_value_fails(self):
        text = self.output(1).replace("3.299900e+00", "3.29x900e+00", 1)
        with self.assertRaises(adder8.BenchError):
            adder8.read_measures(text, 1)

    def test_a_level_between_the_rails_fails(self):
        levels = {f"sum_{bit}": 0.0 for bit in range(8)}
        levels["cout"] = 1.6
        with self.assertRaises(adder8.BenchError):
            adder8.bits(levels)
        levels["cout"] = 3.3
        levels["sum_2"] = 3.3
        self.assertEqual(adder8.bits(levels), (0x04, 1))


class BinaryInputs(MainCase):
    bench = adder8

    def test_a_binary_netlist_gives_one_line(self):
        netlist = self.folder / "adder8.v"
        netlist.write_bytes(b"// adder\nmodule adder8;\n\xfe\xff\n")
        status, lines = self.run_main(NETLIST=netlist)
        self.assertEqual((status, lines), (1, [f"adder8.py: {netlist}:3: not a text file (byte 0xfe is not UTF-8)"]))

    def test_a_binary_cdl_gives_one_line(self):
        cdl = self.folder / "cdl"
        cdl.mkdir()
        for cell in sorted({cell for cell, _, _ in adder8.load_netlist(adder8.NETLIST)}):
            (cdl / f"{cell}.cdl").write_text(f".SUBCKT {cell} A Y\n.ENDS\n")
        (cdl / "lifta_hv__buf_2.cdl").write_bytes(b"* buf\n\x00\x9c\n")
        status, lines = self.run_main(CDL=cdl)
        self.assertEqual((status, lines), (1, [f"adder8.py: {cdl}/lifta_hv__buf_2.cdl:2: not a text file (byte 0x9c is not UTF-8)"]))

    # the stand-in models file has no section tt
    def test_models_without_the_tt_section_give_one_line(self):
        cdl = self.folder / "cdl"
        cdl.mkdir()
        for cell in sorted({cell for cell, _, _ in adder8.load_netlist(adder8.NETLIST)}):
            (cdl / f"{cell}.cdl").write_text(f".SUBCKT {cell} A Y\n.ENDS\n")
        status, lines = self.run_main(CDL=cdl)
        models = self.folder / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
        self.assertEqual((status, lines), (1, [f"adder8.py: {models}: no complete section tt"]))

    def test_a_missing_models_file_gives_one_line(self):
        (self.folder / "sky130A" / adder8.MODELS).unlink()
        status, lines = self.run_main()
        self.assertEqual(status, 1)
        self.assertEqual(len(lines), 1)
        self.assertRegex(lines[0], r"^adder8\.py: .*sky130\.lib\.spice is missing; PDK_ROOT must name the kit$")

    def test_a_folder_as_netlist_gives_one_line(self):
        status, lines = self.run_main(NETLIST=self.folder)
        self.assertEqual((status, lines), (1, [f"adder8.py: {self.folder}: Is a directory"]))


if __name__ == "__main__":
    unittest.main()
