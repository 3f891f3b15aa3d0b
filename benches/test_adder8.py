import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import adder8  # noqa: E402


class Expected(unittest.TestCase):
    # 0xa7 + 0x6d = 167 + 109 = 276 = 0x114; the upper nibbles 1010 and 0110 differ in two bits only
    def test_one_vector_by_hand(self):
        self.assertEqual(adder8.expected(0xA7, 0x6D, 0), (0x14, 1, 0))

    def test_a_full_propagate_sets_the_group_propagate(self):
        self.assertEqual(adder8.expected(0xFF, 0x00, 1), (0x00, 1, 1))
        self.assertEqual(adder8.expected(0x7F, 0x00, 1)[2], 0)


class Netlist(unittest.TestCase):
    def test_the_block_reads(self):
        instances = adder8.read_netlist(adder8.NETLIST.read_text())
        cells = sorted({cell for cell, _, _ in instances})
        self.assertEqual(len(instances), 11)
        self.assertIn("lifta_hv__fa_even_1", cells)
        bit0 = next(connections for _, name, connections in instances if name == "bit0")
        self.assertEqual(bit0["A"], "a_0")

    def test_a_garbled_connection_fails(self):
        with self.assertRaises(adder8.BenchError):
            adder8.read_netlist("lifta_hv__inv_1 u (.A(x), Y(y));")

    def test_no_instance_fails(self):
        with self.assertRaises(adder8.BenchError):
            adder8.read_netlist("module empty; endmodule")


class Measures(unittest.TestCase):
    def output(self, count):
        lines = []
        for index in range(count):
            for net in [f"sum_{bit}" for bit in range(8)] + ["cout"]:
                lines.append(f"{net}_v{index}           =  3.299900e+00")
        return "\n".join(lines) + "\n"

    def test_every_value_is_read(self):
        found = adder8.read_measures(self.output(2), 2)
        self.assertAlmostEqual(found[1]["cout"], 3.2999)

    def test_a_missing_value_fails(self):
        text = self.output(2).replace("cout_v1", "other_v1")
        with self.assertRaises(adder8.BenchError):
            adder8.read_measures(text, 2)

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


if __name__ == "__main__":
    unittest.main()
