#!/usr/bin/env python3
"""The timing tables of a few adder arcs from a Liberty file, with a digest of each cell's netlist, as
the reference that examples/char_reference.rs holds lifta char to."""

import argparse
import sys
from pathlib import Path

from sum_block import BenchError, load_liberty, read_table, single, units

ROOT = Path(__file__).resolve().parent.parent
LIBERTY = ROOT / "build" / "hv" / "lib" / "tt_025C_3v30" / "lifta_hv__tt_025C_3v30.lib"
EXTRACTED = ROOT / "build" / "extracted"
ARCS = [("fa_mirror_1", "CIN", "COUT"), ("fa_even_1", "CIN", "COUT_N"), ("fa_odd_1", "CIN_N", "COUT")]
KINDS = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]


def digest(data):
    """FNV-1a over the bytes, 64 bits."""
    value = 0xCBF29CE484222325
    for byte in data:
        value = ((value ^ byte) * 0x100000001B3) & 0xFFFFFFFFFFFFFFFF
    return f"{value:016x}"


def tables(library, path, cell, input, output):
    time_ps, cap_ff = units(library, path)
    templates = {group.args[0]: group for group in library.groups if group.kind == "lu_table_template" and group.args}
    cells = [group for group in library.groups if group.kind == "cell" and group.args == [cell]]
    if len(cells) != 1:
        raise BenchError(f"{path}: {len(cells)} cell groups for {cell}, not one")
    pins = [group for group in cells[0].groups if group.kind == "pin" and group.args == [output]]
    if len(pins) != 1:
        raise BenchError(f"{path}:{cells[0].line}: {len(pins)} pin groups for {output}, not one")
    timings = [group for group in pins[0].groups if group.kind == "timing" and (single(group, "related_pin", path) or [[None]])[0][0] == input]
    if len(timings) != 1:
        raise BenchError(f"{path}:{pins[0].line}: {len(timings)} timing groups from {input}, not one")
    found = {}
    for kind in KINDS:
        groups = [group for group in timings[0].groups if group.kind == kind]
        if len(groups) != 1:
            raise BenchError(f"{path}:{timings[0].line}: {len(groups)} {kind} tables, not one")
        found[kind] = read_table(groups[0], templates, path, time_ps, cap_ff)
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--liberty", default=str(LIBERTY))
    parser.add_argument("--extracted", default=str(EXTRACTED))
    parser.add_argument("--run", required=True, help="the command and commit that wrote the Liberty, for the header")
    parser.add_argument("--write", required=True)
    arguments = parser.parse_args()
    try:
        library, path = load_liberty(arguments.liberty)
        lines = [
            f"# written by benches/char_reference.py from the tt_025C_3v30 Liberty of {arguments.run}",
            "# netlist CELL FNV-1a-64 of build/extracted/CELL.spice",
            "# loads CELL INPUT OUTPUT, the table's 7 loads in fF; slews the same for its 7 input slews in ps",
            "# KIND CELL INPUT OUTPUT, then 49 entries in ps, row by row of input slew",
            "# written again after make lib with: python3 benches/char_reference.py --run RUN --write tests/cases/char/reference_tt.txt",
        ]
        for short, input, output in ARCS:
            cell = f"lifta_hv__{short}"
            netlist = Path(arguments.extracted) / f"{cell}.spice"
            if not netlist.exists():
                raise BenchError(f"{netlist} is missing; signoff extract writes it")
            lines.append(f"netlist {cell} {digest(netlist.read_bytes())}")
            found = tables(library, path, cell, input, output)
            first = found[KINDS[0]]
            lines.append(f"slews {cell} {input} {output} " + " ".join(f"{value:.6g}" for value in first.slews))
            lines.append(f"loads {cell} {input} {output} " + " ".join(f"{value:.6g}" for value in first.loads))
            for kind in KINDS:
                values = [value for row in found[kind].values for value in row]
                lines.append(f"{kind} {cell} {input} {output} " + " ".join(f"{value:.6g}" for value in values))
        Path(arguments.write).write_text("\n".join(lines) + "\n")
    except BenchError as error:
        print(f"char_reference: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
