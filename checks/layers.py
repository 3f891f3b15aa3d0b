#!/usr/bin/env python3
"""Every drawn layer of Lifta's GDS against the GDS that Magic writes from the cell's .mag."""

import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from textfile import read_template as read_template_table  # noqa: E402


class LayerError(Exception):
    pass


def where(path, text, key=None):
    """path:LINE of `key = ...` in [layers], or of the [layers] header, or path alone."""
    found = None
    inside = False
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if stripped.startswith("["):
            inside = stripped == "[layers]"
            if inside:
                found = number
        elif inside and key and re.match(rf"{re.escape(key)}\s*=", stripped):
            return f"{path}:{number}"
    return f"{path}:{found}" if found else str(path)


def read_template(path):
    """(name, library, drawn layers by name, skipped (layer, datatype) pairs and purposes)."""
    text, template = read_template_table(path, LayerError)
    layers = template.get("layers")
    if not isinstance(layers, dict) or not layers:
        raise LayerError(f"{where(path, text)}: the template has no [layers] table")

    # pin and label shapes are not drawn layers
    purposes = set()
    for key in ("pin_purpose", "label_purpose"):
        value = layers.get(key)
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise LayerError(f"{where(path, text, key)}: [layers] needs {key} as a GDS datatype")
        purposes.add(value)

    drawn = {}
    labels = set()
    for name, value in layers.items():
        if name in ("pin_purpose", "label_purpose"):
            continue
        pair = isinstance(value, list) and len(value) == 2
        if not pair or not all(isinstance(part, int) and not isinstance(part, bool) and part >= 0 for part in value):
            raise LayerError(f"{where(path, text, name)}: {name} must be [layer, datatype], not {value!r}")
        if name.endswith("_label"):
            labels.add(tuple(value))
        elif value[1] in purposes:
            raise LayerError(f"{where(path, text, name)}: {name} takes the datatype of a pin or label purpose")
        else:
            drawn[name] = tuple(value)
    if not drawn:
        raise LayerError(f"{where(path, text)}: [layers] names no drawn layer")
    return template["name"], template["library"], drawn, (labels, purposes)


def read_layout(path, cell):
    """({(layer, datatype): region} of the cell, flattened, and the database unit in um)."""
    if not Path(path).is_file():
        raise LayerError(f"{path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayerError(f"{path} cannot be read: {error}") from None
    top = layout.cell(cell)
    if top is None:
        raise LayerError(f"{path} holds no cell {cell}")
    # copy the shapes, because a region built on the iterator empties when the layout goes
    regions = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        region = db.Region()
        region.insert(top.begin_shapes_rec(index))
        if not region.is_empty():
            regions[(info.layer, info.datatype)] = region
    return regions, layout.dbu


def compare(first, second, drawn, skipped):
    """(name, XOR area, area in first, area in second) in um2 for each layer compared.

    first and second are (regions, dbu) as read_layout gives them. Every drawn layer is compared,
    and so is any other layer of either file that is not a label or pin purpose.
    """
    labels, purposes = skipped
    unit = min(first[1], second[1])

    def scaled(regions, dbu):
        if dbu == unit:
            return regions
        magnify = db.ICplxTrans(dbu / unit)
        return {key: region.transformed(magnify) for key, region in regions.items()}

    left = scaled(*first)
    right = scaled(*second)
    names = {pair: name for name, pair in drawn.items()}
    others = sorted(
        pair for pair in left.keys() | right.keys()
        if pair not in names and pair not in labels and pair[1] not in purposes
    )
    for pair in others:
        names[pair] = f"{pair[0]}/{pair[1]}"

    rows = []
    for pair, name in names.items():
        one = left.get(pair, db.Region())
        other = right.get(pair, db.Region())
        square = unit * unit
        rows.append((name, (one ^ other).area() * square, one.area() * square, other.area() * square))
    return rows


def um2(value):
    # a sliver of a few grid steps would print as 0.0000
    return f"{value:.4f} um2" if value >= 0.0001 else f"{value:.6f} um2"


def area(value):
    return um2(value) if value > 0 else "none"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", help="short or library names (default: every cell source)")
    parser.add_argument("--template", default="templates/hv.toml")
    parser.add_argument("--sources", default="cells", help="folder of the .stick files")
    parser.add_argument("--drawn", help="Lifta's GDS folder (default build/NAME/gds)")
    parser.add_argument("--magic", help="folder of Magic's GDS (default build/NAME/magic)")
    parser.add_argument("-v", "--verbose", action="store_true", help="print every layer compared")
    args = parser.parse_args(argv)

    try:
        name, library, drawn, skipped = read_template(args.template)
    except LayerError as error:
        print(f"layers: {error}")
        print("LAYERS FAIL: the template cannot be read")
        return 1
    drawn_folder = Path(args.drawn or f"build/{name}/gds")
    magic_folder = Path(args.magic or f"build/{name}/magic")

    cells = args.cells or sorted(path.stem for path in Path(args.sources).glob("*.stick"))
    if not cells:
        print(f"layers: {args.sources} holds no .stick file")
        print("LAYERS FAIL: no cell to compare")
        return 1
    cells = [cell if cell.startswith(f"{library}__") else f"{library}__{cell}" for cell in cells]

    differing = 0
    unread = 0
    for cell in cells:
        layouts = []
        for folder in (drawn_folder, magic_folder):
            try:
                layouts.append(read_layout(folder / f"{cell}.gds", cell))
            except LayerError as error:
                print(f"{cell}: {error}")
        if len(layouts) < 2:
            unread += 1
            continue
        for layer, xor, mine, theirs in compare(*layouts, drawn, skipped):
            if xor > 0:
                differing += 1
                print(f"{cell}: {layer} differs by {um2(xor)} of XOR ({area(mine)} drawn, {area(theirs)} by Magic)")
            elif args.verbose:
                print(f"{cell}: {layer} equal ({area(mine)})")

    if differing or unread:
        print(f"LAYERS FAIL: {differing} layer differences, {unread} of {len(cells)} cells unread")
        return 1
    print(f"LAYERS PASS: {len(cells)} cells, every drawn layer equal to Magic's GDS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
