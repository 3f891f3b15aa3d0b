#!/usr/bin/env python3
"""Carry penalty of each adder split into junctions and wiring, and its cost per fF of carry wiring."""

import argparse
import math
import os
import re
import shlex
import subprocess
import sys
import tomllib
from collections import namedtuple
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import carry  # noqa: E402
from textfile import read_text  # noqa: E402

ROOT = carry.ROOT
CELLS = ROOT / "cells"
EXTRACTED = ROOT / "build" / "extracted"
OUTPUT = ROOT / "build" / "carry_split"
GENERATOR = "benches/carry_split.py"

# process, vdd and temperature of the corners in signoff/hv.limits.toml
CORNERS = {"tt_025C_3v30": ("tt", 3.3, 25), "ss_100C_3v00": ("ss", 3.0, 100)}

# the specification's bound on every adder's carry penalty (max = 15 in its carry_penalty rows,
# which signoff/hv.limits.toml locks)
LIMIT = 15.0

KINDS = ("plain", "junctions", "wiring", "both")
JUNCTIONS = ("ad", "as", "pd", "ps")
CARRY_KEYS = ("input", "node", "output", "next")
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?$", re.IGNORECASE)
SCALES = {
    None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
    "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18,
}

Run = namedtuple("Run", "cell corner kind side folder deck init")


class SplitError(Exception):
    pass


def spice_number(word):
    match = NUMBER.match(word)
    if not match:
        return None
    value = float(match.group(1)) * SCALES[match.group(2) and match.group(2).lower()]
    return value if math.isfinite(value) else None


# extracted netlists

def capacitor(words, at):
    farads = spice_number(words[3]) if len(words) >= 4 else None
    if farads is None or farads < 0 or any("=" not in word for word in words[4:]):
        raise SplitError(f"{at}: cannot read the capacitor '{' '.join(words)}'")
    return words[1], words[2], farads


def zeroed(words, at):
    """The device line with its junction areas and perimeters set to 0."""
    def garbled(reason):
        return SplitError(f"{at}: cannot read the device '{' '.join(words)}', {reason}")

    first = next((index for index, word in enumerate(words) if "=" in word), len(words))
    if first < 3:
        raise garbled("which needs its nodes and model before the parameters")
    values = {}
    parameters = []
    for word in words[first:]:
        key, _, value = word.partition("=")
        if not key or not value or "=" in value or key.lower() in values:
            raise garbled(f"at '{word}'")
        values[key.lower()] = value
        parameters.append(f"{key}=0" if key.lower() in JUNCTIONS else word)
    for key in JUNCTIONS:
        if key not in values:
            raise garbled(f"which has no {key}")
        if spice_number(values[key]) is None:
            raise garbled(f"at {key}={values[key]}")
    return " ".join(words[:first] + parameters)


def walk(text, path):
    """Each line of a Magic netlist as (kind, line, value): a capacitor's nets and farads, a
    device's line with its junctions zeroed, or None for comments and the subcircuit's frame."""
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        at = f"{path}:{number}"
        if not words or words[0].startswith("*") or words[0].lower() in (".subckt", ".ends"):
            yield "other", line, None
        elif words[0][0] in "Cc":
            yield "capacitor", line, capacitor(words, at)
        elif words[0][0] in "Xx":
            yield "device", line, zeroed(words, at)
        else:
            raise SplitError(f"{at}: '{line.strip()}' is neither a device nor a capacitor")


def variant(text, path, kind):
    """The netlist with every capacitor removed (junctions) or every junction zeroed (wiring)."""
    change = {"junctions": "every capacitor removed", "wiring": "every ad, as, pd and ps set to 0"}[kind]
    lines = [f"* {Path(path).name} with {change}, written by {GENERATOR}"]
    for what, line, value in walk(text, path):
        if what == "capacitor" and kind == "junctions":
            continue
        lines.append(value if what == "device" and kind == "wiring" else line)
    return "\n".join(lines) + "\n"


def wiring(text, path):
    """Each net's capacitance to every other net in F, from the netlist's capacitors."""
    total = {}
    for what, _, value in walk(text, path):
        if what != "capacitor":
            continue
        a, b, farads = value
        total[a] = total.get(a, 0.0) + farads
        if b != a:
            total[b] = total.get(b, 0.0) + farads
    return total


def read(path):
    if not Path(path).exists():
        raise SplitError(f"{path} is missing")
    return read_text(path, SplitError)


# carry nets

def carry_path(cell, cells=CELLS):
    """The stick's [carry] table, checked against the ports by which the bench chains the cell."""
    path = Path(cells) / f"{cell}.stick"
    try:
        table = tomllib.loads(read(path)).get("carry")
    except tomllib.TOMLDecodeError as error:
        raise SplitError(f"{path}: {error}") from None
    if not isinstance(table, dict):
        raise SplitError(f"{path}: {cell} has no [carry] table")
    for key in CARRY_KEYS:
        if not isinstance(table.get(key), str):
            raise SplitError(f"{path}: the [carry] table has no {key}")
    if cell in carry.ADDERS:
        port_in, port_out, _ = carry.ADDERS[cell]
        if (table["input"], table["output"]) != (port_in, port_out):
            raise SplitError(
                f"{path}: [carry] names {table['input']} and {table['output']}, "
                f"while the bench chains {cell} from {port_in} to {port_out}"
            )
    return table


def carry_wiring(cell, cells=CELLS, extracted=EXTRACTED):
    """The carry wiring in fF: the capacitance of the cell's carry node and output and of the next
    cell's carry input to every other net, by Magic's extraction."""
    own = carry_path(cell, cells)
    following = carry.chain(cell)[3]
    if own["next"] != following:
        raise SplitError(f"{Path(cells) / f'{cell}.stick'}: next is {own['next']}, while the bench chains {cell} with {following}")
    nets = [(cell, own["node"])]
    if own["output"] != own["node"]:
        nets.append((cell, own["output"]))
    nets.append((following, carry_path(following, cells)["input"]))

    sums = {}
    total = 0.0
    for owner, net in nets:
        path = Path(extracted) / f"{carry.LIBRARY}__{owner}.spice"
        if owner not in sums:
            sums[owner] = wiring(read(path), path)
        if net not in sums[owner]:
            raise SplitError(f"{path}: no capacitor touches the carry net {net}")
        total += sums[owner][net]
    return total * 1e15


# figures

def split(delays):
    """The slowest plain case as (case, ps), and each other kind's worst penalty as (case, %)."""
    plain = delays["plain"]
    result = {"plain": carry.slowest(plain)}
    for kind in KINDS[1:]:
        case, penalty, _, _ = carry.worst(plain, delays[kind])
        result[kind] = (case, penalty)
    return result


def slope(both, junctions, wiring_ff):
    if not wiring_ff > 0:
        raise SplitError(f"a carry wiring of {wiring_ff} fF gives no slope")
    return (both - junctions) / wiring_ff


def budget(junctions, per_ff):
    if not per_ff > 0:
        raise SplitError(f"a slope of {per_ff:.3f} %/fF gives no budget, because the wiring does not slow the carry")
    return (LIMIT - junctions) / per_ff


# simulation

def header(corner, pdk_root):
    """Models, temperature and vdd for a corner, written as signoff writes a bench's header: the
    kit's combined library section for the process, with its includes made absolute."""
    process, vdd, temp = CORNERS[corner]
    combined = Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    library = combined / "sky130.lib.spice"
    lines = [f"* {corner}, written by {GENERATOR} from section {process} of {library}"]
    inside = closed = False
    for number, line in enumerate(read(library).splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        directive = words[0].lower()
        if not inside:
            inside = directive == ".lib" and words[1:] == [process]
            continue
        if directive == ".endl":
            closed = True
            break
        if directive == ".param":
            lines.append(" ".join(words))
        elif directive == ".include" and len(words) == 2:
            included = words[1].strip('"')
            lines.append(f".include {combined / included}")
        else:
            raise SplitError(f"{library}:{number}: cannot read '{line.strip()}' in section {process}")
    if not closed:
        raise SplitError(f"{library}: no complete section {process}")
    lines += [".option seed=1", f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def startup():
    """ngspice's start-up file as signoff writes it for the sky130 kit. Signoff points the bench's
    ngspice at it through SPICE_USERINIT_DIR, and the delays depend on its ngbehavior=hsa."""
    return "\n".join([
        f"* written by {GENERATOR} as signoff writes its own",
        "set num_threads=1",
        "set ng_nomodcheck",
        "set norefvalue",
        "set numdgt=10",
        "set ngbehavior=hsa",
    ]) + "\n"


def prepare(cell, corner, folder, pdk_root, kinds=KINDS):
    """The runs of one cell and corner, with the header and the changed netlists written to folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    models = folder / "header.spice"
    models.write_text(header(corner, pdk_root))
    (folder / ".spiceinit").write_text(startup())

    plain, extracted = carry.netlists(cell, EXTRACTED / f"{carry.LIBRARY}__{cell}.spice")
    files = {"plain": plain, "both": extracted}
    for kind in ("junctions", "wiring"):
        if kind in kinds:
            (folder / kind).mkdir(exist_ok=True)
            files[kind] = []
            for path in extracted:
                changed = folder / kind / path.name
                changed.write_text(variant(read(path), path, kind))
                files[kind].append(changed)

    vdd = CORNERS[corner][1]
    return [
        Run(cell, corner, kind, side, folder / kind / side, carry.deck(cell, side, files[kind], models, vdd), folder)
        for kind in kinds
        for side in carry.SIDES
    ]


def simulate(runs):
    """Delays in ps by (cell, corner), kind and case."""
    def one(run):
        return carry.simulate(run.folder, run.deck, dict(os.environ, SPICE_USERINIT_DIR=str(run.init)))

    # one ngspice thread a run (the deck sets it), at most carry.WORKERS runs at once, and the
    # runs not yet started are dropped once one has failed
    with ThreadPoolExecutor(max_workers=carry.WORKERS) as pool:
        futures = [pool.submit(one, run) for run in runs]
        done, _ = wait(futures, return_when=FIRST_EXCEPTION)
        failed = [future.exception() for future in futures if future in done and future.exception()]
        if failed:
            pool.shutdown(cancel_futures=True)
            raise failed[0]
        outputs = [future.result() for future in futures]

    delays = {}
    for run, output in zip(runs, outputs):
        kinds = delays.setdefault((run.cell, run.corner), {})
        kinds.setdefault(run.kind, {}).update(carry.case_delays(output, run.side))
    return delays


# output

def rows(cells, corners, delays, wirings):
    table = []
    for cell in cells:
        for corner in corners:
            figures = split(delays[(cell, corner)])
            per_ff = slope(figures["both"][1], figures["junctions"][1], wirings[cell])
            table.append((cell, corner, figures, wirings[cell], per_ff, budget(figures["junctions"][1], per_ff)))
    return table


def markdown(table):
    lines = [
        "| cell | corner | plain, slowest (ps) | junctions (%) | wiring (%) | both (%) | carry wiring (fF) | slope (%/fF) | budget (fF) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for cell, corner, figures, wiring_ff, per_ff, allowed in table:
        case, plain_ps = figures["plain"]
        fields = [cell, corner, f"{plain_ps:.1f} ({case})"]
        fields += [f"{figures[kind][1]:.2f} ({figures[kind][0]})" for kind in KINDS[1:]]
        fields += [f"{wiring_ff:.3f}", f"{per_ff:.2f}", f"{allowed:.2f}"]
        lines.append("| " + " | ".join(fields) + " |")
    return "\n".join(lines) + "\n"


def document(table, commit, command):
    return "\n".join([
        f"<!-- generated by {GENERATOR} on commit {commit} with `{command}`; do not edit -->",
        "# Carry penalty by kind",
        "",
        "The carry bench's chain of four adders is simulated at each corner on four netlists. Plain is",
        "the CDL, both is Magic's extraction, junctions is the extraction with every capacitor removed,",
        "and wiring is the extraction with every ad, as, pd and ps set to 0. Every cell of the chain",
        "gets the same netlist. The penalty of a case is 100 (delay / plain delay - 1), and each column",
        "gives the worst of the four cases with its name. The plain penalty is zero by definition, so",
        "its column gives the slowest plain delay instead.",
        "",
        "The carry wiring is the capacitance by Magic's extraction of the cell's carry node and carry",
        "output, and of the next cell's carry input, to every other net. The slope is (both -",
        "junctions) / carry wiring. On a straight line from the junctions penalty with that slope, the",
        f"penalty reaches the specification's limit of {LIMIT:g} % at the budget, ({LIMIT:g} - junctions) /",
        "slope. A negative budget means that the junctions alone are over the limit.",
        "",
        markdown(table),
    ])


def commit_of(ignored):
    """The short commit of HEAD, marked when tracked files other than `ignored` have changed."""
    found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if found.returncode != 0:
        raise SplitError(f"git rev-parse failed: {found.stderr.strip()}")
    changed = subprocess.run(
        ["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True, text=True
    )
    if changed.returncode != 0:
        raise SplitError(f"git status failed: {changed.stderr.strip()}")
    others = [line[3:] for line in changed.stdout.splitlines() if ignored is None or (ROOT / line[3:]).resolve() != ignored]
    return found.stdout.strip() + (" with uncommitted changes" if others else "")


def main(argv):
    parser = argparse.ArgumentParser(prog="carry_split.py", description="the carry penalty split by kind, and the carry-wiring budgets")
    parser.add_argument("cells", nargs="*", metavar="CELL", help=f"adders, of {', '.join(sorted(carry.ADDERS))} (default all)")
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS), help="a corner (default both)")
    parser.add_argument("--write", metavar="FILE", help="also write the table as a generated markdown file")
    options = parser.parse_args(argv[1:])
    cells = options.cells or sorted(carry.ADDERS)
    corners = options.corner or list(CORNERS)
    unknown = [cell for cell in cells if cell not in carry.ADDERS]
    if unknown:
        parser.error(f"not an adder of the carry bench: {', '.join(unknown)}")
    target = Path(options.write).resolve() if options.write else None

    try:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise SplitError("PDK_ROOT is not set, so the kit's models cannot be found")
        commit = commit_of(target)
        wirings = {cell: carry_wiring(cell) for cell in cells}
        runs = []
        for cell in cells:
            for corner in corners:
                runs += prepare(cell, corner, OUTPUT / cell / corner, pdk_root)
        table = rows(cells, corners, simulate(runs), wirings)
    except (SplitError, carry.BenchError) as error:
        print(f"carry_split.py: {error}", file=sys.stderr)
        return 1

    print(markdown(table), end="")
    if target:
        command = shlex.join(["python3", GENERATOR, *argv[1:]])
        staged = target.with_name(target.name + ".tmp")
        staged.write_text(document(table, commit, command))
        os.replace(staged, target)
        print(f"wrote {options.write}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
