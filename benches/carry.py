#!/usr/bin/env python3
"""Carry-in to carry-out penalty of an adder after extraction, as a signoff command bench."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from textfile import read_text

LIBRARY = "lifta_hv"
ROOT = Path(__file__).resolve().parent.parent

# cell: (carry input, carry output, inverting from carry in to carry out)
ADDERS = {
    "fa_mirror_1": ("CIN", "COUT", False),
    "fa_even_1": ("CIN", "COUT_N", True),
    "fa_odd_1": ("CIN_N", "COUT", True),
    "fa_mirror_2": ("CIN", "COUT", False),
    "fa_static_1": ("CIN", "COUT", False),
}
PORTS = {
    "fa_mirror_1": ["A", "B", "CIN", "VGND", "VNB", "VPB", "VPWR", "SUM", "COUT"],
    "fa_even_1": ["A", "B", "CIN", "VGND", "VNB", "VPB", "VPWR", "SUM", "COUT_N"],
    "fa_odd_1": ["A", "B", "CIN_N", "VGND", "VNB", "VPB", "VPWR", "SUM", "COUT"],
    "fa_mirror_2": ["A", "B", "CIN", "VGND", "VNB", "VPB", "VPWR", "SUM", "COUT"],
    "fa_static_1": ["A", "B", "CIN", "VGND", "VNB", "VPB", "VPWR", "SUM", "COUT"],
}
# an inverting adder's neighbour in the chain: even and odd cells alternate
PARTNERS = {"fa_even_1": "fa_odd_1", "fa_odd_1": "fa_even_1"}
SIDES = {"a1b0": (1, 0), "a0b1": (0, 1)}
WORKERS = 2
EDGES = ("rise", "fall")

# source timing in ns: the first carry edge rises, the second falls
RISE_AT = 1.0
FALL_AT = 5.0
SLEW = 0.2
STOP = 9.0


class BenchError(Exception):
    pass


def penalties(plain, extracted):
    """Per-case penalty in percent, 100 (extracted / plain - 1), for every case of `plain`."""
    result = {}
    for case, plain_ps in plain.items():
        if case not in extracted:
            raise BenchError(f"case {case} has no extracted delay")
        if plain_ps <= 0 or extracted[case] <= 0:
            raise BenchError(f"case {case}: a delay that is not positive ({plain_ps}, {extracted[case]})")
        result[case] = 100.0 * (extracted[case] / plain_ps - 1.0)
    if not result:
        raise BenchError("no case was measured")
    return result


def worst(plain, extracted):
    """The case with the largest penalty: (name, penalty, plain, extracted)."""
    table = penalties(plain, extracted)
    case = max(sorted(table), key=lambda name: table[name])
    return case, table[case], plain[case], extracted[case]


def slowest(extracted):
    """The case with the largest extracted delay: (name, delay). The delay bound is set on this
    figure, because the worst-penalty case can move between edges from one change to the next."""
    if not extracted:
        raise BenchError("no case was measured")
    for case, value in extracted.items():
        if value is None:
            raise BenchError(f"case {case} has no extracted delay")
        if not value > 0:
            raise BenchError(f"case {case}: a delay that is not positive ({value})")
    case = max(sorted(extracted), key=lambda name: extracted[name])
    return case, extracted[case]


MEASURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)(?:\s+targ|\s*$)")


def read_measures(text, names):
    """Values of the named .meas results in ngspice's output; a missing or failed one is an error."""
    found = {}
    for line in text.splitlines():
        lowered = line.strip().lower()
        for name in names:
            if lowered.startswith(name + " ") or lowered.startswith(name + "="):
                if "failed" in lowered:
                    raise BenchError(f"measure {name} failed: {line.strip()}")
                match = MEASURE.match(line.strip().lower())
                if not match:
                    raise BenchError(f"cannot read measure {name}: {line.strip()}")
                try:
                    found[name] = float(match.group(2))
                except ValueError:
                    raise BenchError(f"cannot read measure {name}: {line.strip()}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"ngspice printed no value for {', '.join(missing)}")
    return found


def chain(cell):
    """The four cells of the chain, first to last, the cell under test third."""
    partner = PARTNERS.get(cell)
    if partner:
        return [cell, partner, cell, partner]
    return [cell] * 4


def instance(name, cell, pins):
    ports = " ".join(pins[port] for port in PORTS[cell])
    return f"X{name} {ports} {LIBRARY}__{cell}"


def deck(cell, side, netlists, header, vdd):
    a, b = SIDES[side]
    lines = [f"* carry chain of {cell}, side state {side}", f".include {header}"]
    lines += [f".include {path}" for path in netlists]
    lines += [
        "Vpwr vpwr 0 {vdd}",
        "Vgnd vgnd 0 0",
        f"Va a 0 {a * vdd}",
        f"Vb b 0 {b * vdd}",
        f"Vc c0 0 PWL(0 0 {RISE_AT}n 0 {RISE_AT + SLEW}n {vdd} {FALL_AT}n {vdd} {FALL_AT + SLEW}n 0)",
    ]
    supplies = {"VGND": "vgnd", "VNB": "vgnd", "VPB": "vpwr", "VPWR": "vpwr", "A": "a", "B": "b"}
    for bit, kind in enumerate(chain(cell), start=1):
        port_in, port_out, _ = ADDERS[kind]
        pins = dict(supplies, **{port_in: f"c{bit - 1}", port_out: f"c{bit}", "SUM": f"s{bit}"})
        lines.append(instance(f"{bit}", kind, pins))
    half = vdd / 2
    for edge, start in (("rise", RISE_AT), ("fall", FALL_AT)):
        lines.append(
            f".meas tran d_{edge} TRIG v(c2) VAL={half} TD={start}n CROSS=1 "
            f"TARG v(c3) VAL={half} TD={start}n CROSS=1"
        )
    lines += [
        ".options savecurrents=0",
        ".control",
        "set num_threads=1",
        f"tran 5p {STOP}n",
        "wrdata waves.txt v(c2) v(c3)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(folder, text, env=None):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    try:
        run = subprocess.run(
            ["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, errors="replace", timeout=1200, env=env
        )
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice did not finish in {folder}") from None
    output = run.stdout + run.stderr
    (folder / "ngspice.log").write_text(output)
    if run.returncode != 0:
        raise BenchError(f"ngspice exited with {run.returncode} in {folder}")
    for line in output.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and "no error" not in line.lower():
            raise BenchError(f"ngspice reported an error in {folder}: {line.strip()}")
    return output


def netlists(cell, extracted_cell):
    """Plain: every cell's CDL. Extracted: the bench's own netlist for the cell under test, and
    build/extracted for its neighbour."""
    needed = sorted(set(chain(cell)))
    plain = [ROOT / "build" / "hv" / "cdl" / f"{LIBRARY}__{name}.cdl" for name in needed]
    extracted = [Path(extracted_cell)] + [
        ROOT / "build" / "extracted" / f"{LIBRARY}__{name}.spice" for name in needed if name != cell
    ]
    # a netlist that is not text is refused here, where the message can name it, and not in ngspice
    for path in plain + extracted:
        if not path.exists():
            raise BenchError(f"{path} is missing")
        read_text(path, BenchError)
    return plain, extracted


def measure(cell, folder, header, netlist, vdd):
    plain_files, extracted_files = netlists(cell, netlist)
    runs = [
        (kind, side, folder / f"{kind}_{side}", deck(cell, side, files, header, vdd))
        for kind, files in (("plain", plain_files), ("extracted", extracted_files))
        for side in SIDES
    ]
    # one ngspice thread a run, at most WORKERS runs at once
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        outputs = list(pool.map(lambda run: simulate(run[2], run[3]), runs))
    delays = {"plain": {}, "extracted": {}}
    for (kind, side, _, _), output in zip(runs, outputs):
        delays[kind].update(case_delays(output, side))
    return delays["plain"], delays["extracted"]


def case_delays(output, side):
    """The delays of one run in ps, by case name (cin_rise_a1b0)."""
    values = read_measures(output, ["d_rise", "d_fall"])
    return {f"cin_{edge}_{side}": values[f"d_{edge}"] * 1e12 for edge in EDGES}


def read_waves(path):
    """Time and the two carry voltages from wrdata's columns (time, v(c2), time, v(c3))."""
    rows = []
    for number, line in enumerate(read_text(path, BenchError).splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{path}:{number}: not a row of numbers") from None
        if len(values) != 4:
            raise BenchError(f"{path}:{number}: {len(values)} columns, expected 4")
        rows.append((values[0], values[1], values[3]))
    if len(rows) < 2:
        raise BenchError(f"{path}: no waveform")
    return rows


def crossing(rows, column, level, after):
    """First time after `after` at which the column crosses `level`, by linear interpolation."""
    for (t0, *v0), (t1, *v1) in zip(rows, rows[1:]):
        if t1 <= after:
            continue
        a, b = v0[column] - level, v1[column] - level
        if a == 0 and t0 > after:
            return t0
        if a * b < 0:
            return t0 + (t1 - t0) * a / (a - b)
    raise BenchError(f"no crossing of {level} V after {after} s")


def waveform_delay(path, edge, vdd):
    """The third cell's delay for one edge, measured again from the written waveform."""
    rows = read_waves(path)
    start = (RISE_AT if edge == "rise" else FALL_AT) * 1e-9
    trigger = crossing(rows, 0, vdd / 2, start)
    return crossing(rows, 1, vdd / 2, trigger) - trigger


def main(argv):
    if len(argv) != 2 or argv[1] not in ADDERS:
        print(f"usage: carry.py {{{','.join(sorted(ADDERS))}}}", file=sys.stderr)
        return 2
    cell = argv[1]
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"carry.py: signoff's environment is incomplete ({error})", file=sys.stderr)
        return 1
    try:
        plain, extracted = measure(cell, folder, header, netlist, vdd)
        case, penalty, plain_ps, extracted_ps = worst(plain, extracted)
        slow_case, slow_ps = slowest(extracted)
    except BenchError as error:
        print(f"carry.py: {error}", file=sys.stderr)
        return 1
    for name in sorted(plain):
        print(f"{name}_plain_ps = {plain[name]:.2f}")
        print(f"{name}_extracted_ps = {extracted[name]:.2f}")
    print(f"worst case: {case}")
    print(f"plain_ps = {plain_ps:.2f}")
    print(f"extracted_ps = {extracted_ps:.2f}")
    print(f"penalty_pct = {penalty:.2f}")
    print(f"slowest case: {slow_case}")
    print(f"slowest_ps = {slow_ps:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
