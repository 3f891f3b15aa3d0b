import contextlib
import io
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))

import layers  # noqa: E402

TEMPLATE = """name = "tv"
library = "lifta_tv"

[layers]
diff = [65, 20]
li1 = [67, 20]
hvntm = [125, 20]
prBoundary = [235, 4]
pin_purpose = 16
label_purpose = 5
substrate_label = [64, 59]
"""

CELL = "lifta_tv__inv_1"

# boxes in um by (layer, datatype)
INVERTER = {
    (65, 20): [(0.13, 0.535, 0.83, 1.33), (0.13, 2.0, 0.83, 3.655)],
    (67, 20): [(0.2, 0.4, 0.37, 3.7)],
    (125, 20): [(-0.19, 0.35, 1.15, 1.515)],
    (235, 4): [(0.0, 0.0, 0.96, 4.07)],
    (67, 16): [(0.2, 1.5, 0.37, 1.8)],
}


def scratch(test):
    folder = Path(tempfile.mkdtemp())
    test.addCleanup(shutil.rmtree, folder)
    return folder


def write_gds(path, shapes, cell=CELL, dbu=0.001, texts=()):
    layout = db.Layout()
    layout.dbu = dbu
    top = layout.create_cell(cell)
    for (layer, datatype), boxes in shapes.items():
        index = layout.layer(layer, datatype)
        for box in boxes:
            top.shapes(index).insert(db.DBox(*box))
    for (layer, datatype), text, x, y in texts:
        top.shapes(layout.layer(layer, datatype)).insert(db.DText(text, x, y))
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))


def moved(shapes, pair, dx=0.0, dy=0.0):
    result = dict(shapes)
    result[pair] = [(x0 + dx, y0 + dy, x1 + dx, y1 + dy) for x0, y0, x1, y1 in shapes[pair]]
    return result


def without(shapes, pair):
    return {key: boxes for key, boxes in shapes.items() if key != pair}


class Project:
    """A template and the two GDS folders of one cell, in a scratch folder."""

    def __init__(self, test, drawn=INVERTER, magic=INVERTER, template=TEMPLATE):
        self.root = scratch(test)
        self.template = self.root / "tv.toml"
        self.template.write_text(template)
        self.drawn = self.root / "gds"
        self.magic = self.root / "magic"
        if drawn is not None:
            write_gds(self.drawn / f"{CELL}.gds", drawn)
        if magic is not None:
            write_gds(self.magic / f"{CELL}.gds", magic)

    def run(self, *cells):
        output = io.StringIO()
        argv = ["--template", str(self.template), "--drawn", str(self.drawn), "--magic", str(self.magic), *(cells or ["inv_1"])]
        with contextlib.redirect_stdout(output):
            status = layers.main(argv)
        return status, output.getvalue().splitlines()


class Compare(unittest.TestCase):
    def test_identical_layouts_pass(self):
        status, lines = Project(self).run()
        self.assertEqual(status, 0, lines)
        self.assertEqual(lines, ["LAYERS PASS: 1 cells, every drawn layer equal to Magic's GDS"])

    def test_library_and_short_names_are_the_same_cell(self):
        self.assertEqual(Project(self).run(CELL)[0], 0)

    def test_one_grid_step_fails_on_that_layer_alone(self):
        # the band is 1.34 um by 1.165 um, and a 5 nm shift leaves a 5 nm strip on each side
        for dx, dy, xor in [(0.005, 0.0, 2 * 0.005 * 1.165), (0.0, -0.005, 2 * 0.005 * 1.34)]:
            project = Project(self, magic=moved(INVERTER, (125, 20), dx, dy))
            status, lines = project.run()
            self.assertEqual(status, 1)
            self.assertEqual(len(lines), 2, lines)
            self.assertTrue(lines[0].startswith(f"{CELL}: hvntm differs by "), lines)
            self.assertTrue(lines[0].endswith(" um2 of XOR (1.5611 um2 drawn, 1.5611 um2 by Magic)"), lines)
            self.assertEqual(lines[1], "LAYERS FAIL: 1 layer differences, 0 of 1 cells unread")

            first = layers.read_layout(project.drawn / f"{CELL}.gds", CELL)
            second = layers.read_layout(project.magic / f"{CELL}.gds", CELL)
            _, drawn, skipped = self.template()
            rows = {row[0]: row[1] for row in layers.compare(first, second, drawn, skipped)}
            self.assertAlmostEqual(rows.pop("hvntm"), xor)
            self.assertEqual(set(rows.values()), {0.0})

    def test_unequal_areas_read_alike_in_both_orders(self):
        grown = dict(INVERTER)
        grown[(125, 20)] = [(-0.19, 0.35, 1.15, 1.7)]
        first = layers.read_layout(*self.pair(INVERTER))
        second = layers.read_layout(*self.pair(grown))
        _, drawn, skipped = self.template()
        forward = [row for row in layers.compare(first, second, drawn, skipped) if row[1] > 0]
        backward = [row for row in layers.compare(second, first, drawn, skipped) if row[1] > 0]
        self.assertEqual(len(forward), 1)
        self.assertEqual(forward[0][0], "hvntm")
        self.assertEqual(backward[0][0], "hvntm")
        self.assertAlmostEqual(forward[0][1], 1.34 * 0.185)
        self.assertAlmostEqual(backward[0][1], forward[0][1])
        self.assertEqual((backward[0][2], backward[0][3]), (forward[0][3], forward[0][2]))

        for drawn_shapes, magic_shapes in [(INVERTER, grown), (grown, INVERTER)]:
            status, lines = Project(self, drawn=drawn_shapes, magic=magic_shapes).run()
            self.assertEqual(status, 1)
            self.assertTrue(lines[0].startswith(f"{CELL}: hvntm differs by 0.2479 um2 of XOR"), lines)

    def test_a_layer_in_one_file_only_fails_in_both_orders(self):
        for drawn_shapes, magic_shapes, sides in [
            (INVERTER, without(INVERTER, (125, 20)), "1.5611 um2 drawn, none by Magic"),
            (without(INVERTER, (125, 20)), INVERTER, "none drawn, 1.5611 um2 by Magic"),
        ]:
            status, lines = Project(self, drawn=drawn_shapes, magic=magic_shapes).run()
            self.assertEqual(status, 1)
            self.assertEqual(lines[0], f"{CELL}: hvntm differs by 1.5611 um2 of XOR ({sides})")

    def test_a_layer_outside_the_template_is_compared(self):
        extra = dict(INVERTER)
        extra[(81, 4)] = [(0.0, 0.0, 0.5, 0.5)]
        status, lines = Project(self, magic=extra).run()
        self.assertEqual(status, 1)
        self.assertEqual(lines[0], f"{CELL}: 81/4 differs by 0.2500 um2 of XOR (none drawn, 0.2500 um2 by Magic)")

    def test_pins_and_labels_are_not_compared(self):
        pins = moved(INVERTER, (67, 16), dy=0.1)
        pins[(65, 16)] = [(0.13, 0.535, 0.83, 1.33)]
        project = Project(self, magic=None)
        write_gds(project.magic / f"{CELL}.gds", pins, texts=[((64, 59), "VNB", 0.5, 0.5), ((67, 5), "A", 0.3, 1.6)])
        self.assertEqual(project.run()[0], 0)

    def test_finer_database_unit_of_equal_shapes_passes(self):
        project = Project(self, magic=None)
        write_gds(project.magic / f"{CELL}.gds", INVERTER, dbu=0.0005)
        self.assertEqual(project.run()[0], 0)

    def pair(self, shapes):
        folder = scratch(self)
        write_gds(folder / f"{CELL}.gds", shapes)
        return folder / f"{CELL}.gds", CELL

    def template(self):
        path = scratch(self) / "tv.toml"
        path.write_text(TEMPLATE)
        name, _, drawn, skipped = layers.read_template(path)
        return name, drawn, skipped


class Failures(unittest.TestCase):
    def test_a_missing_gds_fails(self):
        for drawn, magic, missing in [(INVERTER, None, ["magic"]), (None, INVERTER, ["gds"]), (None, None, ["gds", "magic"])]:
            project = Project(self, drawn=drawn, magic=magic)
            status, lines = project.run()
            self.assertEqual(status, 1)
            self.assertEqual(lines[:-1], [f"{CELL}: {project.root / folder / CELL}.gds is missing" for folder in missing])
            self.assertEqual(lines[-1], "LAYERS FAIL: 0 layer differences, 1 of 1 cells unread")

    def test_a_sliver_prints_its_area(self):
        sliver = dict(INVERTER)
        sliver[(67, 20)] = INVERTER[(67, 20)] + [(0.37, 3.695, 0.375, 3.7)]
        status, lines = Project(self, magic=sliver).run()
        self.assertEqual(status, 1)
        self.assertTrue(lines[0].startswith(f"{CELL}: li1 differs by 0.000025 um2 of XOR ("), lines)

    def test_a_garbled_gds_fails(self):
        project = Project(self)
        (project.magic / f"{CELL}.gds").write_bytes(b"\x00\x06\x00\x02\x02\x58garbled")
        status, lines = project.run()
        self.assertEqual(status, 1)
        self.assertTrue(lines[0].startswith(f"{CELL}: {project.magic / CELL}.gds cannot be read"), lines)

    def test_a_gds_without_the_cell_fails(self):
        project = Project(self, magic=None)
        write_gds(project.magic / f"{CELL}.gds", INVERTER, cell="lifta_tv__buf_2")
        status, lines = project.run()
        self.assertEqual(status, 1)
        self.assertEqual(lines[0], f"{CELL}: {project.magic / CELL}.gds holds no cell {CELL}")

    def test_a_missing_template_fails(self):
        project = Project(self)
        project.template.unlink()
        status, lines = project.run()
        self.assertEqual(status, 1)
        self.assertTrue(lines[0].startswith(f"layers: {project.template}: "), lines)
        self.assertEqual(lines[-1], "LAYERS FAIL: the template cannot be read")

    def test_a_garbled_template_names_its_line(self):
        for text, message in [
            (TEMPLATE.replace("li1 = [67, 20]", "li1 [67, 20]"), "(at line 6"),
            (TEMPLATE.replace("li1 = [67, 20]", "li1 = [67, 20, 1]"), ":6: li1 must be [layer, datatype]"),
            (TEMPLATE.replace("li1 = [67, 20]", 'li1 = "67/20"'), ":6: li1 must be [layer, datatype]"),
            (TEMPLATE.replace("li1 = [67, 20]", "li1 = [67, 16]"), ":6: li1 takes the datatype of a pin or label purpose"),
            (TEMPLATE.replace("pin_purpose = 16\n", ""), ":4: [layers] needs pin_purpose"),
            (TEMPLATE.replace("[layers]", "[shapes]"), ": the template has no [layers] table"),
            (TEMPLATE.replace('library = "lifta_tv"\n', ""), ": the template has no library"),
        ]:
            status, lines = Project(self, template=text).run()
            self.assertEqual(status, 1, text)
            self.assertIn(message, lines[0])
            self.assertEqual(lines[-1], "LAYERS FAIL: the template cannot be read")

    def test_a_binary_template_names_its_line(self):
        project = Project(self)
        project.template.write_bytes(TEMPLATE.encode().replace(b"hvntm", b"hvntm\xb2"))
        status, lines = project.run()
        self.assertEqual(status, 1)
        self.assertEqual(lines, [
            f"layers: {project.template}:7: not a text file (byte 0xb2 is not UTF-8)",
            "LAYERS FAIL: the template cannot be read",
        ])

    def test_no_cell_source_fails(self):
        project = Project(self)
        output = io.StringIO()
        argv = ["--template", str(project.template), "--sources", str(project.root / "cells")]
        with contextlib.redirect_stdout(output):
            self.assertEqual(layers.main(argv), 1)
        self.assertEqual(output.getvalue().splitlines()[-1], "LAYERS FAIL: no cell to compare")


if __name__ == "__main__":
    unittest.main()
