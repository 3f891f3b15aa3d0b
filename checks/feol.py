#!/usr/bin/env python3
"""The front-end rules of the kit's full KLayout deck on every cell between two taps and on the routed block."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from xml.parsers import expat

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import textfile  # noqa: E402

KLAYOUT = "klayout"
DECK = "sky130A/libs.tech/klayout/drc/sky130A.lydrc"
TAP = "tap_1"

# the deck's switch, never its uses (if FEOL) or a comparison
SWITCH = re.compile(r"^([ \t]*FEOL[ \t]*=)(?!=)[ \t]*([A-Za-z_]\w*)", re.MULTILINE)


class FeolError(Exception):
    pass


def line_of(text, match):
    return text.count("\n", 0, match.start()) + 1


def switch_on(deck, folder):
    """Path of a copy of the deck in folder, with FEOL set to true."""
    deck = Path(deck)
    if not deck.is_file():
        raise FeolError(f"{deck} is missing")
    try:
        text = deck.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise FeolError(f"{deck} cannot be read: {error}") from None

    found = list(SWITCH.finditer(text))
    if len(found) != 1:
        lines = ", ".join(str(line_of(text, match)) for match in found)
        where = f" (lines {lines})" if found else ""
        raise FeolError(f"{deck}: the FEOL assignment is found {len(found)} times{where}, where one is needed")

    copy = Path(folder) / f"{deck.stem}_feol{deck.suffix}"
    try:
        copy.parent.mkdir(parents=True, exist_ok=True)
        copy.write_text(SWITCH.sub(r"\1 true", text))
        written = copy.read_text()
    except OSError as error:
        raise FeolError(f"{copy}: the FEOL line cannot be set: {error.strerror}") from None
    settings = [match.group(2) for match in SWITCH.finditer(written)]
    if settings != ["true"]:
        raise FeolError(f"{copy}: the FEOL line cannot be set")
    return copy


def read_template(path):
    """(name, library, prBoundary (layer, datatype)) of a row template."""
    text, template = textfile.read_template(path, FeolError)
    layers = template.get("layers")
    boundary = layers.get("prBoundary") if isinstance(layers, dict) else None
    pair = isinstance(boundary, list) and len(boundary) == 2
    if not pair or not all(isinstance(part, int) and not isinstance(part, bool) and part >= 0 for part in boundary):
        match = re.search(r"^[ \t]*prBoundary[ \t]*=", text, re.MULTILINE)
        where = f"{path}:{line_of(text, match)}" if match else str(path)
        raise FeolError(f"{where}: [layers] needs prBoundary as [layer, datatype]")
    return template["name"], template["library"], tuple(boundary)


def read_layout(path, cell):
    """The layout of a GDS that holds cell as a top cell."""
    path = Path(path)
    if not path.is_file():
        raise FeolError(f"{path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise FeolError(f"{path} cannot be read: {error}") from None
    found = layout.cell(cell)
    if found is None:
        raise FeolError(f"{path} holds no cell {cell}")
    if found.parent_cells() > 0:
        raise FeolError(f"{path} holds {cell}, but not as a top cell")
    return layout


def boundary_box(layout, cell, boundary, path):
    index = layout.find_layer(*boundary)
    box = layout.cell(cell).dbbox(index) if index is not None else db.DBox()
    if box.empty():
        raise FeolError(f"{path} holds no prBoundary ({boundary[0]}/{boundary[1]}) in {cell}")
    return box


def write_row(cell_gds, cell, tap_gds, tap, boundary, path):
    """Writes tap | cell | tap, abutted on their prBoundary, as the top cell CELL_between_taps."""
    row = db.Layout()
    sources = {}
    for gds, name in ((tap_gds, tap), (cell_gds, cell)):
        if name in sources:
            continue
        layout = read_layout(gds, name)
        if not sources:
            row.dbu = layout.dbu
        target = row.create_cell(name)
        target.copy_tree(layout.cell(name))
        sources[name] = (target, boundary_box(layout, name, boundary, gds))

    top = row.create_cell(f"{cell}_between_taps")
    left = 0.0
    for name in (tap, cell, tap):
        target, box = sources[name]
        shift = db.DTrans(db.DVector(left - box.left, -box.bottom))
        top.insert(db.DCellInstArray(target.cell_index(), shift))
        left += box.width()
    try:
        row.write(str(path))
    except RuntimeError as error:
        raise FeolError(f"{path} cannot be written: {error}") from None
    return top.name


def read_block(path, cell):
    layout = read_layout(path, cell)
    names = sorted(top.name for top in layout.top_cells())
    if names != [cell]:
        raise FeolError(f"{path} has the top cells {', '.join(names)}, where {cell} alone is needed")


class Element:
    def __init__(self, tag, line):
        self.tag = tag
        self.line = line
        self.children = []
        self.text = ""

    def child(self, tag):
        return next((element for element in self.children if element.tag == tag), None)


def parse_xml(path):
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise FeolError(f"{path}: {error.strerror}") from None

    parser = expat.ParserCreate()
    stack = []
    found = []

    def start(tag, _attributes):
        element = Element(tag, parser.CurrentLineNumber)
        (stack[-1].children if stack else found).append(element)
        stack.append(element)

    def end(_tag):
        stack.pop()

    def text(data):
        if stack:
            stack[-1].text += data

    parser.StartElementHandler = start
    parser.EndElementHandler = end
    parser.CharacterDataHandler = text
    try:
        parser.Parse(data, True)
    except expat.ExpatError as error:
        raise FeolError(f"{path}:{error.lineno}: not well-formed XML ({expat.ErrorString(error.code)})") from None
    return found[0]


def category_path(text):
    """The names of a category path such as 'hvdifftap.18' or group.'rule.1', or None if malformed."""
    names = []
    position = 0
    while True:
        if position < len(text) and text[position] in "'\"":
            quote = text[position]
            position += 1
            name = ""
            while position < len(text) and text[position] != quote:
                if text[position] == "\\" and position + 1 < len(text):
                    position += 1
                name += text[position]
                position += 1
            if position == len(text):
                return None
            position += 1
        else:
            stop = text.find(".", position)
            stop = len(text) if stop < 0 else stop
            name = text[position:stop]
            position = stop
        if not name:
            return None
        names.append(name)
        if position == len(text):
            return tuple(names)
        if text[position] != ".":
            return None
        position += 1


def defined_categories(path, element, parent=()):
    paths = set()
    for category in element.children:
        if category.tag != "category":
            continue
        name = category.child("name")
        if name is None or not name.text.strip():
            raise FeolError(f"{path}:{category.line}: a category has no name")
        here = parent + (name.text.strip(),)
        paths.add(here)
        inner = category.child("categories")
        if inner is not None:
            paths |= defined_categories(path, inner, here)
    return paths


def read_report(path, top):
    """{rule: marker count} of a KLayout report database whose top cell is top."""
    path = Path(path)
    if not path.is_file():
        raise FeolError(f"{path} is missing")
    root = parse_xml(path)
    if root.tag != "report-database":
        raise FeolError(f"{path}:{root.line}: the report begins with {root.tag}, not report-database")
    needed = {tag: root.child(tag) for tag in ("top-cell", "categories", "items")}
    for tag, element in needed.items():
        if element is None:
            raise FeolError(f"{path}: the report has no {tag} element")
    if needed["top-cell"].text.strip() != top:
        raise FeolError(f"{path}:{needed['top-cell'].line}: the report is of cell {needed['top-cell'].text.strip()}, not {top}")

    defined = defined_categories(path, needed["categories"])
    counts = {}
    for item in needed["items"].children:
        if item.tag != "item":
            raise FeolError(f"{path}:{item.line}: {item.tag} where an item is expected")
        category = item.child("category")
        if category is None or not category.text.strip():
            raise FeolError(f"{path}:{item.line}: an item has no category")
        names = category_path(category.text.strip())
        if names is None:
            raise FeolError(f"{path}:{category.line}: the item's category {category.text.strip()} cannot be parsed")
        if names not in defined:
            raise FeolError(f"{path}:{category.line}: the item's category {category.text.strip()} is not defined in the report")
        rule = ".".join(names)
        counts[rule] = counts.get(rule, 0) + 1
    return counts


class Job:
    def __init__(self, name, folder):
        self.name = name
        self.folder = folder
        self.top = None
        self.input = None
        self.error = None
        self.counts = {}

    @property
    def report(self):
        return self.folder / "report.lyrdb"

    @property
    def log(self):
        return self.folder / "klayout.log"


def run_deck(job, deck):
    command = [KLAYOUT, "-b", "-r", str(deck.resolve()), "-rd", f"input={job.input.resolve()}", "-rd", f"report={job.report.resolve()}"]
    try:
        with open(job.log, "w") as log:
            status = subprocess.run(command, stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT).returncode
    except OSError as error:
        job.error = f"{KLAYOUT} cannot be started: {error.strerror}"
        return
    if status != 0:
        job.error = f"{KLAYOUT} exited with status {status}, see {job.log}"
        return
    try:
        job.counts = read_report(job.report, job.top)
    except FeolError as error:
        job.error = str(error)


def markers(count):
    return f"{count} marker" if count == 1 else f"{count} markers"


def judged(cells, block):
    names = [f"{len(cells)} cell" if len(cells) == 1 else f"{len(cells)} cells"] if cells else []
    return " and ".join(names + ([block] if block else []))


def positive(text):
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError(f"{text} is not a positive count")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", help="short or library names, or the block's name (default: every cell source and the block)")
    parser.add_argument("-j", "--jobs", type=positive, default=2, help="KLayout processes at once (default 2)")
    parser.add_argument("--template", default="templates/hv.toml")
    parser.add_argument("--sources", default="cells", help="folder of the .stick files")
    parser.add_argument("--gds", help="folder of the cells' GDS (default build/NAME/gds)")
    parser.add_argument("--block", default="build/block/adder8.gds", help="GDS of the routed block, whose top cell is its file name")
    parser.add_argument("--out", default="build/feol", help="folder of the deck copy and the runs")
    parser.add_argument("--deck", help="the kit's KLayout deck (default $PDK_ROOT/" + DECK + ")")
    args = parser.parse_args(argv)

    try:
        name, library, boundary = read_template(args.template)
    except FeolError as error:
        print(f"feol: {error}")
        print("FEOL FAIL: the template cannot be read")
        return 1
    gds = Path(args.gds or f"build/{name}/gds")
    block = Path(args.block)
    out = Path(args.out)

    if args.deck:
        deck = Path(args.deck)
    elif os.environ.get("PDK_ROOT"):
        deck = Path(os.environ["PDK_ROOT"]) / DECK
    else:
        print("feol: PDK_ROOT is not set, and no --deck is given")
        print("FEOL FAIL: no deck")
        return 1
    try:
        copy = switch_on(deck, out)
    except FeolError as error:
        print(f"feol: {error}")
        print("FEOL FAIL: the deck cannot be copied with its front-end rules on")
        return 1

    names = args.cells
    if not names:
        names = sorted(path.stem for path in Path(args.sources).glob("*.stick"))
        if not names:
            print(f"feol: {args.sources} holds no .stick file")
            print("FEOL FAIL: no cell to judge")
            return 1
        names.append(block.stem)
    cells = []
    for cell in names:
        if cell != block.stem and not cell.startswith(f"{library}__"):
            cell = f"{library}__{cell}"
        if cell not in cells:
            cells.append(cell)

    # rows and block first, then the deck runs in parallel
    tap = f"{library}__{TAP}"
    jobs = []
    for cell in cells:
        job = Job(cell, out / cell)
        jobs.append(job)
        # an earlier run's report must never be read as this one's
        shutil.rmtree(job.folder, ignore_errors=True)
        try:
            job.folder.mkdir(parents=True, exist_ok=True)
            if cell == block.stem:
                read_block(block, cell)
                job.top = cell
                job.input = block
            else:
                job.input = job.folder / f"{cell}_between_taps.gds"
                job.top = write_row(gds / f"{cell}.gds", cell, gds / f"{tap}.gds", tap, boundary, job.input)
        except FeolError as error:
            job.error = str(error)
        except OSError as error:
            job.error = f"{job.folder} cannot be made: {error.strerror}"

    # the block's run is the longest and starts first
    runnable = sorted((job for job in jobs if job.error is None), key=lambda job: job.name != block.stem)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        list(pool.map(lambda job: run_deck(job, copy), runnable))

    total = 0
    flagged = 0
    unjudged = 0
    for job in jobs:
        if job.error:
            unjudged += 1
            print(f"{job.name}: {job.error}")
            continue
        for rule, count in sorted(job.counts.items()):
            print(f"{job.name}: {rule}, {markers(count)}")
        if job.counts:
            flagged += 1
            total += sum(job.counts.values())

    if total or unjudged:
        print(f"FEOL FAIL: {markers(total)} in {flagged} of {len(jobs)} layouts, {unjudged} not judged")
        return 1
    row_cells = [job for job in jobs if job.name != block.stem]
    print(f"FEOL PASS: {judged(row_cells, block.stem if len(row_cells) < len(jobs) else None)}, no marker")
    return 0


if __name__ == "__main__":
    sys.exit(main())
