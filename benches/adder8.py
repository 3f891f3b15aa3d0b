#!/usr/bin/env python3
"""Logic of block/adder8.v on its cells' CDL, by ngspice, against the sums computed here."""

import bisect
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import carry_split  # noqa: E402
from textfile import read_text  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "block" / "adder8.v"
CDL = ROOT / "build" / "hv" / "cdl"
MODELS = "libs.tech/combined/sky130.lib.spice"
FOLDER = ROOT / "build" / "block" / "function"
SUPPLIES = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
VDD = 3.3
PERIOD = 10.0
SLEW = 0.2

# (a, b, cin): a carry through all eight bits, both carry-in values, the skip taken and not, and
# others. The next three give the check adder a carry out of bit 2 generated in bit 0, none at all,
# and one generated in bit 1. In the last four a carry enters bit 4 and one bit of the upper nibble
# kills it, so a group propagate asserted in error would carry it out.
VECTORS = [
    (0xFF, 0x00, 1),
    (0xFF, 0x00, 0),
    (0x0F, 0xF0, 1),
    (0x80, 0x80, 0),
    (0x55, 0xAA, 0),
    (0x55, 0xAA, 1),
    (0x3C, 0x5A, 1),
    (0xA7, 0x6D, 0),
    (0x00, 0x00, 0),
    (0xFF, 0xFF, 1),
    (0x03, 0x05, 0),
    (0x04, 0x02, 1),
    (0x06, 0x03, 0),
    (0xEF, 0x00, 1),
    (0xDF, 0x00, 1),
    (0xBF, 0x00, 1),
    (0x7F, 0x00, 1),
]
OUTPUTS = [f"sum_{bit}" for bit in range(8)] + ["cout"] + [f"check_sum_{bit}" for bit in range(3)] + ["check_carry_n"]


class BenchError(Exception):
    pass


def expected(a, b, cin):
    """sum and carry out of one vector, and the upper nibble's group propagate"""
    total = a + b + cin
    propagate = int(all(((a ^ b) >> bit) & 1 for bit in range(4, 8)))
    return total & 0xFF, total >> 8, propagate


def check_expected(a, b, cin):
    """sum and inverted carry out of the check adder on bits 0 to 2"""
    total = (a & 7) + (b & 7) + cin
    return total & 7, 1 - (total >> 3)


def net_name(text):
    match = re.fullmatch(r"\s*(\w+)\s*(?:\[(\d+)\])?\s*", text)
    if not match:
        raise BenchError(f"cannot read the net '{' '.join(text.split())}'")
    name, bit = match.groups()
    return f"{name}_{bit}" if bit is not None else name


class Instance(tuple):
    """(cell, name, {port: net}), with the file and line it was read from."""

    def __new__(cls, cell, name, connections, where):
        instance = super().__new__(cls, (cell, name, connections))
        instance.where = where
        return instance


DECLARATION = re.compile(r"(module|endmodule|input|output|inout|wire)\b")
INSTANCE = re.compile(r"(\w+)\s+(\w+)\s*\((.*)\)", re.S)


def read_netlist(text, path="adder8.v"):
    """Instances of a structural module of library cells; every other statement must be a declaration."""
    # comments are blanked rather than removed, so that offsets keep their lines
    body = re.sub(r"//[^\n]*|/\*.*?\*/", lambda match: re.sub(r"[^\n]", " ", match.group()), text, flags=re.S)
    starts = [0] + [match.end() for match in re.finditer(r"\n", body)]

    def where(offset):
        return f"{path}:{bisect.bisect_right(starts, offset)}"

    instances = []
    names = set()
    offset = 0
    for statement in body.split(";"):
        at = offset + len(statement) - len(statement.lstrip())
        offset += len(statement) + 1
        words = statement.strip()
        if not words or DECLARATION.match(words):
            continue
        match = INSTANCE.fullmatch(words)
        if not match:
            raise BenchError(f"{where(at)}: cannot read '{' '.join(words.split())}'")
        cell, name, ports = match.groups()
        if not cell.startswith("lifta_"):
            raise BenchError(f"{where(at)}: instance {name} is of {cell}, not of a library cell")
        if name in names:
            raise BenchError(f"{where(at)}: a second instance {name}")
        names.add(name)
        connections = {}
        item_at = at + words.index("(") + 1
        for item in ports.split(","):
            place = where(item_at + len(item) - len(item.lstrip()))
            item_at += len(item) + 1
            port = re.fullmatch(r"\s*\.(\w+)\s*\((.*)\)\s*", item, re.S)
            if not port:
                raise BenchError(f"{place}: instance {name}: cannot read '{' '.join(item.split())}'")
            if port.group(1) in connections:
                raise BenchError(f"{place}: instance {name}: {port.group(1)} is connected twice")
            try:
                connections[port.group(1)] = net_name(port.group(2))
            except BenchError as error:
                raise BenchError(f"{place}: instance {name}: {error}") from None
        instances.append(Instance(cell, name, connections, where(at)))
    if not instances:
        raise BenchError(f"{path}: no instance of a library cell")
    return instances


def load_netlist(path):
    return read_netlist(read_text(path, BenchError), path)


def subckt_ports(text, cell, path):
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].upper() == ".SUBCKT" and words[1] == cell:
            return words[2:]
    raise BenchError(f"{path}: no .SUBCKT {cell}")


def deck(instances, ports, vectors, models):
    """The bench's deck, with `models` the lines that load the kit's models at tt"""
    lines = ["* adder8 on its cells' CDL", models.rstrip("\n"), ".temp 25", f"Vpwr vpwr 0 {VDD}"]
    for cell in sorted(ports):
        lines.append(f".include {CDL / (cell + '.cdl')}")

    # one period per vector, inputs switching at its start
    waves = {}
    for index, (a, b, cin) in enumerate(vectors):
        levels = {f"a_{bit}": (a >> bit) & 1 for bit in range(8)}
        levels.update({f"b_{bit}": (b >> bit) & 1 for bit in range(8)})
        levels["cin"] = cin
        for net, level in levels.items():
            waves.setdefault(net, []).append(level)
    for net, levels in sorted(waves.items()):
        points = [f"0 {levels[0] * VDD}"]
        for index in range(1, len(levels)):
            start = index * PERIOD
            points.append(f"{start}n {levels[index - 1] * VDD}")
            points.append(f"{start + SLEW}n {levels[index] * VDD}")
        lines.append(f"V{net} {net} 0 PWL({' '.join(points)})")

    for instance in instances:
        cell, name, connections = instance
        nets = []
        for port in ports[cell]:
            if port in SUPPLIES:
                nets.append(SUPPLIES[port])
            elif port in connections:
                nets.append(connections[port])
            else:
                place = getattr(instance, "where", "the netlist")
                raise BenchError(f"{place}: instance {name}: port {port} of {cell} is not connected")
        lines.append(f"X{name} {' '.join(nets)} {cell}")

    lines += [".options savecurrents=0", ".control", "set num_threads=1", f"tran 100p {len(vectors) * PERIOD}n"]
    for index in range(len(vectors)):
        at = (index + 1) * PERIOD - 1.0
        for net in OUTPUTS:
            lines.append(f"meas tran {net}_v{index} find v({net}) at={at}n")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


MEASURE = re.compile(r"^(\w+_v\d+)\s*=\s*([-+0-9.eE]+)\s*$")


def read_measures(text, count):
    """Output levels by vector: {index: {net: volts}}; every output of every vector must be there."""
    found = {}
    for line in text.splitlines():
        stripped = line.strip()
        if not re.match(r"^(sum_\d|cout|check_sum_\d|check_carry_n)_v\d+\b", stripped):
            continue
        match = MEASURE.match(stripped)
        if not match:
            raise BenchError(f"cannot read '{stripped}'")
        name, value = match.groups()
        net, index = name.rsplit("_v", 1)
        try:
            found.setdefault(int(index), {})[net] = float(value)
        except ValueError:
            raise BenchError(f"cannot read '{stripped}'") from None
    for index in range(count):
        missing = [net for net in OUTPUTS if net not in found.get(index, {})]
        if missing:
            raise BenchError(f"vector {index}: ngspice printed no value for {', '.join(missing)}")
    return found


def bits(levels):
    """sum and carry out read from output voltages; a level near half the supply is an error"""
    value = 0
    for bit in range(8):
        value |= logic(levels[f"sum_{bit}"], f"sum_{bit}") << bit
    return value, logic(levels["cout"], "cout")


def check_bits(levels):
    """the check adder's sum and inverted carry out, read as bits() reads the main adder"""
    value = 0
    for bit in range(3):
        value |= logic(levels[f"check_sum_{bit}"], f"check_sum_{bit}") << bit
    return value, logic(levels["check_carry_n"], "check_carry_n")


def verdict(vector, got, check):
    """What is wrong with one vector, or "ok". The main adder is held to the sum computed here, and
    the check adder to the main adder's low three bits and to its own sum."""
    total, carry, _ = expected(*vector)
    faults = []
    if got != (total, carry):
        faults.append(f"sum {got[0]:02x} cout {got[1]}, expected {total:02x} {carry}")
    if check[0] != got[0] & 7:
        faults.append(f"check sum {check[0]} differs from the low bits {got[0] & 7} of sum")
    if check != check_expected(*vector):
        low, carry_n = check_expected(*vector)
        faults.append(f"check sum {check[0]} carry_n {check[1]}, expected {low} {carry_n}")
    return "; ".join(faults) or "ok"


def logic(volts, net):
    if volts > 0.8 * VDD:
        return 1
    if volts < 0.2 * VDD:
        return 0
    raise BenchError(f"{net} sits at {volts:.3f} V, neither 0 nor 1")


def main():
    pdk_root = os.environ.get("PDK_ROOT", "")
    try:
        if not (Path(pdk_root) / "sky130A" / MODELS).exists():
            raise BenchError(f"{Path(pdk_root) / 'sky130A' / MODELS} is missing; PDK_ROOT must name the kit")
        instances = load_netlist(NETLIST)
        ports = {}
        for cell in sorted({cell for cell, _, _ in instances}):
            path = CDL / f"{cell}.cdl"
            if not path.exists():
                raise BenchError(f"{path} is missing; run make cells")
            ports[cell] = subckt_ports(read_text(path, BenchError), cell, path)

        # the tt section written out loads in half the time that ngspice's .lib takes on the
        # combined library
        try:
            models = carry_split.header("tt_025C_3v30", pdk_root)
        except carry_split.SplitError as error:
            raise BenchError(str(error)) from None
        FOLDER.mkdir(parents=True, exist_ok=True)
        (FOLDER / "deck.sp").write_text(deck(instances, ports, VECTORS, models))
        run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=FOLDER, capture_output=True, text=True, errors="replace", timeout=1800)
        output = run.stdout + run.stderr
        (FOLDER / "ngspice.log").write_text(output)
        if run.returncode != 0:
            raise BenchError(f"ngspice exited with {run.returncode} in {FOLDER}")
        measured = read_measures(output, len(VECTORS))
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"adder8.py: {error}", file=sys.stderr)
        return 1

    wrong = 0
    for index, (a, b, cin) in enumerate(VECTORS):
        total, carry, propagate = expected(a, b, cin)
        try:
            got = bits(measured[index])
            check = check_bits(measured[index])
        except BenchError as error:
            print(f"vector {index}: {error}")
            wrong += 1
            continue
        result = verdict((a, b, cin), got, check)
        wrong += result != "ok"
        print(
            f"a={a:02x} b={b:02x} cin={cin} propagate={propagate}: sum {got[0]:02x} cout {got[1]}, check {check[0]} "
            f"carry_n {check[1]}, expected {total:02x} {carry}  {'ok' if result == 'ok' else 'WRONG: ' + result}"
        )
    print(f"{len(VECTORS) - wrong} of {len(VECTORS)} vectors right")
    return 1 if wrong else 0


if __name__ == "__main__":
    sys.exit(main())
