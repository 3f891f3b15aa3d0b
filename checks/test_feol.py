import contextlib
import io
import os
import shutil
import stat
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))

import feol  # noqa: E402

CASES = Path(__file__).resolve().parent.parent / "tests" / "cases" / "feol"

TEMPLATE = """name = "tv"
library = "lifta_tv"

[layers]
nwell = [64, 20]
diff = [65, 20]
prBoundary = [235, 4]
"""

HEIGHT = 2.8
WELL = 1.4
NWELL, DIFF, POLY, NSDM, PSDM, HVI, BOUNDARY = (64, 20), (65, 20), (66, 20), (93, 44), (94, 20), (75, 20), (235, 4)


def bands(width):
    return {HVI: [(0.0, 0.0, width, HEIGHT)], NWELL: [(0.0, WELL, width, HEIGHT)], BOUNDARY: [(0.0, 0.0, width, HEIGHT)]}


def grown(box, by=0.125):
    return (box[0] - by, box[1] - by, box[2] + by, box[3] + by)


def cell_shapes(spacing, gate=False):
    """A 1.44 um cell in hvi whose n diffusion ends spacing below the n-well, with a gate across both rows if asked."""
    shapes = bands(1.44)
    if gate:
        ndiff = (0.22, WELL - spacing - 0.55, 1.22, WELL - spacing)
        pdiff = (0.22, WELL + 0.33, 1.22, WELL + 0.88)
        shapes[DIFF] = [ndiff, pdiff]
        shapes[POLY] = [(0.47, ndiff[1] - 0.13, 0.97, pdiff[3] + 0.13)]
        shapes[PSDM] = [grown(pdiff)]
    else:
        ndiff = (0.51, WELL - spacing - 0.42, 0.93, WELL - spacing)
        shapes[DIFF] = [ndiff]
    shapes[NSDM] = [grown(ndiff)]
    return shapes


def draw(layout, name, shapes):
    cell = layout.create_cell(name)
    for (layer, datatype), boxes in shapes.items():
        for box in boxes:
            cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
    return cell


def write_gds(path, shapes, cell):
    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout, cell, shapes)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))


def write_block(path, name, cell, shapes):
    """tap | cell | tap under a top cell of the block's name, as a router places them."""
    layout = db.Layout()
    layout.dbu = 0.001
    tap = draw(layout, "lifta_tv__tap_1", bands(0.48))
    inner = draw(layout, cell, shapes)
    top = layout.create_cell(name)
    for placed, left in ((tap, 0.0), (inner, 0.48), (tap, 1.92)):
        top.insert(db.DCellInstArray(placed.cell_index(), db.DTrans(db.DVector(left, 0.0))))
    layout.write(str(path))


def deck():
    root = os.environ.get("PDK_ROOT")
    return Path(root) / feol.DECK if root else None


FAKE = """#!{python}
import sys
from pathlib import Path
arguments = dict(argument.split("=", 1) for argument in sys.argv if "=" in argument)
report = Path(arguments["report"])
top = Path(arguments["input"]).stem
{body}
"""

CLEAN_REPORT = """report.write_text(f'''<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <top-cell>{top}</top-cell>
 <categories>
  <category><name>hvdifftap.18</name></category>
 </categories>
 <items>
 </items>
</report-database>
''')"""


class Project:
    """A template, cell sources, their GDS and a block in a scratch folder."""

    def __init__(self, cleanup, cells=None, tap=True, block=None):
        self.root = Path(tempfile.mkdtemp())
        cleanup(shutil.rmtree, self.root)
        self.template = self.root / "tv.toml"
        self.template.write_text(TEMPLATE)
        self.sources = self.root / "cells"
        self.sources.mkdir()
        self.gds = self.root / "gds"
        self.gds.mkdir()
        self.block = self.root / "blk.gds"
        self.out = self.root / "feol"
        self.deck = self.root / "sky130A.lydrc"
        self.deck.write_text("FEOL    = false # front-end-of-line checks\nif FEOL\nend\n")
        if tap:
            write_gds(self.gds / "lifta_tv__tap_1.gds", bands(0.48), "lifta_tv__tap_1")
        for name, shapes in (cells or {}).items():
            (self.sources / f"{name}.stick").write_text(f'name = "{name}"\n')
            write_gds(self.gds / f"lifta_tv__{name}.gds", shapes, f"lifta_tv__{name}")
        if block:
            write_block(self.block, "blk", *block)

    def fake(self, body):
        path = self.root / "klayout"
        path.write_text(FAKE.format(python=sys.executable, body=body))
        path.chmod(path.stat().st_mode | stat.S_IXUSR)
        return str(path)

    def run(self, *arguments, deck=None):
        output = io.StringIO()
        argv = [
            "--template", str(self.template), "--sources", str(self.sources), "--gds", str(self.gds),
            "--block", str(self.block), "--out", str(self.out), "--deck", str(deck or self.deck), *arguments,
        ]
        with contextlib.redirect_stdout(output):
            status = feol.main(argv)
        return status, output.getvalue().splitlines()


class KitDeck(unittest.TestCase):
    """One run of the kit's deck on three small cells and a block, shared by every test here."""

    @classmethod
    def setUpClass(cls):
        # a missing kit fails every test here rather than skipping them
        kit = deck()
        if kit is None or not kit.is_file():
            raise RuntimeError(f"the kit's KLayout deck {feol.DECK} is not under $PDK_ROOT")
        cls.project = Project(
            cls.addClassCleanup,
            cells={"clean_1": cell_shapes(0.6, gate=True), "spaced_1": cell_shapes(0.43), "close_1": cell_shapes(0.425)},
            block=("lifta_tv__close_1", cell_shapes(0.425)),
        )
        cls.status, cls.lines = cls.project.run("-j", "4", deck=kit)

    def test_the_run_fails_on_the_close_diffusion_alone(self):
        self.assertEqual(self.status, 1, self.lines)
        self.assertEqual(self.lines, [
            "lifta_tv__close_1: hvdifftap.18, 1 marker",
            "lifta_tv__close_1: hvdifftap.24, 1 marker",
            "blk: hvdifftap.18, 1 marker",
            "blk: hvdifftap.24, 1 marker",
            "FEOL FAIL: 4 markers in 2 of 4 layouts, 0 not judged",
        ])

    def test_the_clean_and_spaced_cells_have_empty_reports(self):
        for name in ("clean_1", "spaced_1"):
            top = f"lifta_tv__{name}_between_taps"
            report = self.project.out / f"lifta_tv__{name}" / "report.lyrdb"
            self.assertEqual(feol.read_report(report, top), {}, name)

    def test_the_cell_is_judged_between_two_taps(self):
        row = self.project.out / "lifta_tv__spaced_1" / "lifta_tv__spaced_1_between_taps.gds"
        layout = db.Layout()
        layout.read(str(row))
        top = layout.cell("lifta_tv__spaced_1_between_taps")
        placed = sorted((layout.cell(inst.cell_index).name, inst.dcplx_trans.disp.x) for inst in top.each_inst())
        self.assertEqual(placed, [("lifta_tv__spaced_1", 0.48), ("lifta_tv__tap_1", 0.0), ("lifta_tv__tap_1", 1.92)])

    def test_the_deck_copy_has_its_front_end_rules_on(self):
        copy = self.project.out / "sky130A_feol.lydrc"
        lines = [line for line in copy.read_text().splitlines() if line.startswith("FEOL")]
        self.assertEqual(lines, ["FEOL    = true # front-end-of-line checks"])


class Fake(unittest.TestCase):
    """A stand-in for klayout that costs no deck run."""

    def project(self, **extra):
        return Project(self.addCleanup, cells={"spaced_1": cell_shapes(0.43)}, **extra)

    def run_fake(self, project, body, *arguments):
        with mock.patch.object(feol, "KLAYOUT", project.fake(body)):
            return project.run(*(arguments or ["spaced_1"]))

    def test_a_clean_report_passes(self):
        project = self.project(block=("lifta_tv__spaced_1", cell_shapes(0.43)))
        with mock.patch.object(feol, "KLAYOUT", project.fake(CLEAN_REPORT)):
            status, lines = project.run()
        self.assertEqual((status, lines), (0, ["FEOL PASS: 1 cell and blk, no marker"]))
        status, lines = self.run_fake(project, CLEAN_REPORT, "spaced_1", "lifta_tv__spaced_1")
        self.assertEqual((status, lines), (0, ["FEOL PASS: 1 cell, no marker"]))
        status, lines = self.run_fake(project, CLEAN_REPORT, "blk")
        self.assertEqual((status, lines), (0, ["FEOL PASS: blk, no marker"]))

    def test_a_missing_report_fails(self):
        project = self.project()
        status, lines = self.run_fake(project, "pass")
        report = project.out / "lifta_tv__spaced_1" / "report.lyrdb"
        self.assertEqual(status, 1)
        self.assertEqual(lines, [f"lifta_tv__spaced_1: {report} is missing", "FEOL FAIL: 0 markers in 0 of 1 layouts, 1 not judged"])

    def test_a_stale_report_is_not_read(self):
        project = self.project()
        self.run_fake(project, CLEAN_REPORT)
        status, lines = self.run_fake(project, "pass")
        self.assertEqual(status, 1)
        self.assertTrue(lines[0].endswith("report.lyrdb is missing"), lines)

    def test_a_garbled_report_fails(self):
        project = self.project()
        status, lines = self.run_fake(project, "report.write_text('<report-database>\\n <top-cell>')")
        report = project.out / "lifta_tv__spaced_1" / "report.lyrdb"
        self.assertEqual(status, 1)
        self.assertEqual(lines[0], f"lifta_tv__spaced_1: {report}:2: not well-formed XML (no element found)")
        self.assertEqual(lines[-1], "FEOL FAIL: 0 markers in 0 of 1 layouts, 1 not judged")

    def test_a_failed_klayout_fails(self):
        project = self.project()
        status, lines = self.run_fake(project, CLEAN_REPORT + "\nsys.exit(3)")
        log = project.out / "lifta_tv__spaced_1" / "klayout.log"
        self.assertEqual(status, 1)
        self.assertEqual(lines[0], f"lifta_tv__spaced_1: {project.root / 'klayout'} exited with status 3, see {log}")

    def test_a_missing_klayout_fails(self):
        project = self.project()
        with mock.patch.object(feol, "KLAYOUT", str(project.root / "nowhere")):
            status, lines = project.run("spaced_1")
        self.assertEqual(status, 1)
        self.assertTrue(lines[0].startswith(f"lifta_tv__spaced_1: {project.root / 'nowhere'} cannot be started"), lines)


class Inputs(unittest.TestCase):
    """Failures found before any deck run."""

    def test_a_missing_gds_fails(self):
        project = Project(self.addCleanup, cells={"spaced_1": cell_shapes(0.43)})
        status, lines = project.run("gone_1")
        self.assertEqual(status, 1)
        self.assertEqual(lines, [
            f"lifta_tv__gone_1: {project.gds / 'lifta_tv__gone_1.gds'} is missing",
            "FEOL FAIL: 0 markers in 0 of 1 layouts, 1 not judged",
        ])

    def test_a_missing_tap_fails(self):
        project = Project(self.addCleanup, cells={"spaced_1": cell_shapes(0.43)}, tap=False)
        status, lines = project.run("spaced_1")
        self.assertEqual(status, 1)
        self.assertEqual(lines[0], f"lifta_tv__spaced_1: {project.gds / 'lifta_tv__tap_1.gds'} is missing")

    def test_a_garbled_gds_fails(self):
        project = Project(self.addCleanup, cells={"spaced_1": cell_shapes(0.43)})
        for content in (b"\x00\x06\x00\x02\x02\x58garbled", bytes(range(256)), b""):
            (project.gds / "lifta_tv__spaced_1.gds").write_bytes(content)
            status, lines = project.run("spaced_1")
            self.assertEqual(status, 1)
            self.assertTrue(lines[0].startswith(f"lifta_tv__spaced_1: {project.gds / 'lifta_tv__spaced_1.gds'} cannot be read: "), lines)

    def test_a_gds_without_its_top_cell_fails(self):
        project = Project(self.addCleanup, cells={"spaced_1": cell_shapes(0.43)})
        gds = project.gds / "lifta_tv__spaced_1.gds"
        write_gds(gds, cell_shapes(0.43), "lifta_tv__other_1")
        self.assertEqual(project.run("spaced_1")[1][0], f"lifta_tv__spaced_1: {gds} holds no cell lifta_tv__spaced_1")
        write_block(gds, "row", "lifta_tv__spaced_1", cell_shapes(0.43))
        self.assertEqual(project.run("spaced_1")[1][0], f"lifta_tv__spaced_1: {gds} holds lifta_tv__spaced_1, but not as a top cell")

    def test_a_cell_without_a_boundary_fails(self):
        project = Project(self.addCleanup, cells={"spaced_1": cell_shapes(0.43)})
        gds = project.gds / "lifta_tv__spaced_1.gds"
        shapes = {key: boxes for key, boxes in cell_shapes(0.43).items() if key != BOUNDARY}
        write_gds(gds, shapes, "lifta_tv__spaced_1")
        self.assertEqual(project.run("spaced_1")[1][0], f"lifta_tv__spaced_1: {gds} holds no prBoundary (235/4) in lifta_tv__spaced_1")

    def test_a_block_without_its_top_cell_fails(self):
        project = Project(self.addCleanup, cells={"spaced_1": cell_shapes(0.43)})
        status, lines = project.run("blk")
        self.assertEqual((status, lines[0]), (1, f"blk: {project.block} is missing"))

        write_block(project.block, "other", "lifta_tv__spaced_1", cell_shapes(0.43))
        self.assertEqual(project.run("blk")[1][0], f"blk: {project.block} holds no cell blk")

        layout = db.Layout()
        layout.read(str(project.block))
        layout.create_cell("blk")
        layout.write(str(project.block))
        self.assertEqual(project.run("blk")[1][0], f"blk: {project.block} has the top cells blk, other, where blk alone is needed")

    def test_a_run_folder_that_cannot_be_made_fails(self):
        project = Project(self.addCleanup, cells={"spaced_1": cell_shapes(0.43)})
        project.out.mkdir()
        (project.out / "lifta_tv__spaced_1").write_text("a file where the folder should be")
        status, lines = project.run("spaced_1")
        self.assertEqual(status, 1)
        self.assertEqual(lines[0], f"lifta_tv__spaced_1: {project.out / 'lifta_tv__spaced_1'} cannot be made: File exists")

    def test_no_cell_source_fails(self):
        project = Project(self.addCleanup)
        status, lines = project.run()
        self.assertEqual((status, lines[-1]), (1, "FEOL FAIL: no cell to judge"))
        self.assertEqual(lines[0], f"feol: {project.sources} holds no .stick file")

    def test_a_garbled_template_fails(self):
        for text, message in [
            (TEMPLATE.replace("diff = [65, 20]", "diff [65, 20]"), "(at line 6"),
            (TEMPLATE.replace("prBoundary = [235, 4]", "prBoundary = [235]"), "tv.toml:7: [layers] needs prBoundary"),
            (TEMPLATE.replace("prBoundary = [235, 4]\n", ""), "tv.toml: [layers] needs prBoundary"),
            (TEMPLATE.replace('library = "lifta_tv"\n', ""), "tv.toml: the template has no library"),
        ]:
            project = Project(self.addCleanup)
            project.template.write_text(text)
            status, lines = project.run()
            self.assertEqual(status, 1, text)
            self.assertIn(message, lines[0])
            self.assertEqual(lines[-1], "FEOL FAIL: the template cannot be read")

    def test_a_binary_template_fails_with_one_line(self):
        project = Project(self.addCleanup)
        project.template.write_bytes(TEMPLATE.encode() + b"\x89PNG\n")
        status, lines = project.run()
        self.assertEqual(status, 1)
        self.assertIn("tv.toml:8: not a text file (byte 0x89 is not UTF-8)", lines[0])
        self.assertEqual(lines[-1], "FEOL FAIL: the template cannot be read")

    def test_unknown_arguments_fail_with_a_usage_line(self):
        for argv in (["--colour"], ["-j", "0"], ["-j", "two"]):
            errors = io.StringIO()
            with contextlib.redirect_stderr(errors), self.assertRaises(SystemExit) as stop:
                feol.main(argv)
            self.assertNotEqual(stop.exception.code, 0)
            self.assertTrue(errors.getvalue().startswith("usage: "), errors.getvalue())


class Deck(unittest.TestCase):
    def folder(self):
        path = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, path)
        return path

    def test_the_switch_is_set_and_the_rest_kept(self):
        folder = self.folder()
        deck = folder / "kit.lydrc"
        deck.write_text("FEOL    = false # front-end-of-line checks\nBEOL = true\nif FEOL\nend\nx = FEOL == true\n")
        copy = feol.switch_on(deck, folder / "out")
        self.assertEqual(copy, folder / "out" / "kit_feol.lydrc")
        self.assertEqual(copy.read_text(), "FEOL    = true # front-end-of-line checks\nBEOL = true\nif FEOL\nend\nx = FEOL == true\n")
        self.assertEqual(deck.read_text().splitlines()[0], "FEOL    = false # front-end-of-line checks")

    def test_a_deck_without_one_switch_fails(self):
        folder = self.folder()
        for text, message in [
            ("BEOL = true\nif FEOL\nend\n", "the FEOL assignment is found 0 times, where one is needed"),
            ("FEOL = false\nBEOL = true\nFEOL = false\n", "the FEOL assignment is found 2 times (lines 1, 3), where one is needed"),
        ]:
            deck = folder / "kit.lydrc"
            deck.write_text(text)
            with self.assertRaises(feol.FeolError) as error:
                feol.switch_on(deck, folder / "out")
            self.assertEqual(str(error.exception), f"{deck}: {message}")

    def test_a_missing_deck_fails_the_run(self):
        project = Project(self.addCleanup, cells={"spaced_1": cell_shapes(0.43)})
        status, lines = project.run(deck=project.root / "gone.lydrc")
        self.assertEqual(status, 1)
        self.assertEqual(lines, [f"feol: {project.root / 'gone.lydrc'} is missing", "FEOL FAIL: the deck cannot be copied with its front-end rules on"])

    def test_an_unwritable_copy_fails_the_run(self):
        project = Project(self.addCleanup, cells={"spaced_1": cell_shapes(0.43)})
        project.out.write_text("a file where the folder should be")
        status, lines = project.run()
        self.assertEqual(status, 1)
        self.assertTrue(lines[0].startswith(f"feol: {project.out / 'sky130A_feol.lydrc'}: the FEOL line cannot be set"), lines)
        self.assertEqual(lines[-1], "FEOL FAIL: the deck cannot be copied with its front-end rules on")


class Report(unittest.TestCase):
    TOP = "lifta_tv__close_1_between_taps"

    def test_two_rules_count_alike_in_both_orders(self):
        for name in ("two_rules", "two_rules_swapped"):
            counts = feol.read_report(CASES / f"{name}.lyrdb", self.TOP)
            self.assertEqual(counts, {"hvdifftap.18": 3, "hvdifftap.24": 1, "pwbm": 1}, name)

    def test_two_rules_print_alike_in_both_orders(self):
        printed = []
        for name in ("two_rules", "two_rules_swapped"):
            job = feol.Job("lifta_tv__close_1", Path("unused"))
            job.counts = feol.read_report(CASES / f"{name}.lyrdb", self.TOP)
            printed.append([f"{rule}, {feol.markers(count)}" for rule, count in sorted(job.counts.items())])
        self.assertEqual(printed[0], ["hvdifftap.18, 3 markers", "hvdifftap.24, 1 marker", "pwbm, 1 marker"])
        self.assertEqual(printed[1], printed[0])

    def test_an_empty_item_list_counts_nothing(self):
        self.assertEqual(feol.read_report(CASES / "clean.lyrdb", self.TOP), {})

    def test_nested_categories_are_named_by_their_path(self):
        with self.assertRaises(feol.FeolError) as error:
            feol.read_report(CASES / "nested.lyrdb", self.TOP)
        self.assertEqual(str(error.exception), f"{CASES / 'nested.lyrdb'}:47: the item's category 'hvdifftap.18' is not defined in the report")

    def test_category_paths(self):
        self.assertEqual(feol.category_path("'hvdifftap.18'"), ("hvdifftap.18",))
        self.assertEqual(feol.category_path("pwbm"), ("pwbm",))
        self.assertEqual(feol.category_path("hv.'hvdifftap.18'"), ("hv", "hvdifftap.18"))
        self.assertEqual(feol.category_path("'tap and diff'"), ("tap and diff",))
        self.assertEqual(feol.category_path("'it\\'s'"), ("it's",))
        for text in ("'hvdifftap.18", "'a'b", "a..b", "", "a."):
            self.assertIsNone(feol.category_path(text), text)

    def test_bad_reports_fail_with_file_and_line(self):
        for name, message in [
            ("garbled", ":41: not well-formed XML (unclosed token)"),
            ("undefined_category", ":41: the item's category 'hvdifftap.24' is not defined in the report"),
            ("no_items", ": the report has no items element"),
            ("item_without_category", ":39: an item has no category"),
            ("unclosed_quote", ":29: the item's category 'hvdifftap.18 cannot be parsed"),
            ("missing", " is missing"),
        ]:
            path = CASES / f"{name}.lyrdb"
            with self.assertRaises(feol.FeolError) as error:
                feol.read_report(path, self.TOP)
            self.assertEqual(str(error.exception), f"{path}{message}", name)

    def test_a_report_of_another_cell_fails(self):
        path = CASES / "two_rules.lyrdb"
        with self.assertRaises(feol.FeolError) as error:
            feol.read_report(path, "lifta_tv__spaced_1_between_taps")
        self.assertEqual(str(error.exception), f"{path}:6: the report is of cell {self.TOP}, not lifta_tv__spaced_1_between_taps")

    def test_another_root_fails(self):
        folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, folder)
        path = folder / "report.lyrdb"
        path.write_text('<?xml version="1.0"?>\n<layout/>\n')
        with self.assertRaises(feol.FeolError) as error:
            feol.read_report(path, self.TOP)
        self.assertEqual(str(error.exception), f"{path}:2: the report begins with layout, not report-database")


if __name__ == "__main__":
    unittest.main()
