#!/usr/bin/env python3
"""SUM delay of bit 2 in the routed adder8, by ngspice on Magic's extraction, against fa_odd_1's
CIN_N to SUM tables in the typical Liberty."""

import bisect
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import adder8  # noqa: E402
from carry import BenchError, read_measures, simulate  # noqa: E402
from textfile import read_text  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = "lifta_hv"
CORNER = "tt_025C_3v30"
LIBERTY = ROOT / "build" / "hv" / "lib" / CORNER / f"{LIBRARY}__{CORNER}.lib"
EXTRACTED = ROOT / "build" / "block" / "extracted" / "adder8.spice"
CELL_EXTRACTED = ROOT / "build" / "extracted" / f"{LIBRARY}__fa_odd_1.spice"
FOLDER = ROOT / "build" / "block" / "sum"
MODELS = "libs.tech/combined/sky130.lib.spice"
VDD = 3.3
TEMP = 25

# bit 2 as block/adder8.v places it
INSTANCE = "bit2"
CELL = f"{LIBRARY}__fa_odd_1"
CARRY_PIN = "CIN_N"
SUM_PIN = "SUM"
CARRY_NET = "c2n"
SUM_NET = "sum_2"
SUM_PORT = "sum[2]"

# The Liberty may be slower than the block by up to 30 %, because its tables hold the slowest side
# state with the carry output loaded to its max_capacitance, which covers the heaviest carry net.
# It may be faster by 5 % at most, the tolerance of signoff's arcs check, because a SUM table that
# is too fast is what loading the carry output guards against.
FAST_BAR = 0.05
SLOW_BAR = 0.30

# Stimulus in ns. Bits 0 and 1 propagate, so c2n follows cin inverted. Side state 0 is a[2] = b[2] = 0
# and state 1 is a[2] = b[2] = 1, where sum[2] follows cin and bit 2's carry node stands still; in
# state 2, a[2] = 1 and b[2] = 0, bit 2 propagates too, so its carry node moves with c2n and sum[2]
# follows c2n. a[2] rises at 7 ns, and b[2] rises at 7 ns and falls at 16 ns, between the pairs of
# carry edges.
EDGES_AT = {("rise", 0): 1.0, ("fall", 0): 4.0, ("rise", 1): 10.0, ("fall", 1): 13.0, ("fall", 2): 19.0, ("rise", 2): 22.0}
STATE_AT = 7.0
PROPAGATE_AT = 16.0
SOURCE_SLEW = 0.2
STOP = 25.0
PROPAGATE = {"a_0": 1, "b_0": 0, "a_1": 1, "b_1": 0}
STATES = {0: "a[2]=b[2]=0", 1: "a[2]=b[2]=1", 2: "a[2]=1 b[2]=0"}


def follows_carry(state):
    """Whether sum[2] moves with c2n in the side state (else against it)."""
    return state == 2


# Liberty

@dataclass
class Group:
    kind: str
    args: list
    line: int
    attributes: dict
    groups: list


@dataclass
class Table:
    kind: str
    slews: list
    loads: list
    values: list
    path: str
    line: int
    held: float = None  # fF on the other output, for a table held at one such load


class Word(str):
    """A name or value of a Liberty file, with where it starts."""

    def __new__(cls, text, line, column):
        word = super().__new__(cls, text)
        word.line, word.column = line, column
        return word


# A string ends on its own line. A line continuation inside one is refused, because with a closing
# quote left out it would pair the quotes of the lines below and name a later line.
TOKEN = re.compile(r'\s+|/\*.*?\*/|\\\r?\n|"(?:[^"\\\r\n]|\\[^\r\n])*"|[(){}:;,]|[^\s(){}:;,"]+', re.S)


def tokens(text, path):
    """Words, strings and punctuation of a Liberty file, each with its line and column."""
    starts = [0] + [match.end() for match in re.finditer(r"\n", text)]
    result = []
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        line = bisect.bisect_right(starts, position)
        column = position - starts[line - 1] + 1
        if not match:
            raise BenchError(f"{path}:{line}:{column}: an unterminated string, which must close on its own line")
        token = match.group()
        if token.startswith("/*") and not token.endswith("*/"):
            raise BenchError(f"{path}:{line}:{column}: an unterminated comment")
        if not (token.isspace() or token.startswith("/*") or token in ("\\\n", "\\\r\n")):
            result.append((token, line, column))
        position = match.end()
    return result


def parse_liberty(text, path):
    """The library group of a Liberty file. Attributes are kept by name as lists of
    (values, line), so that a repeated one can be refused where it matters."""
    items = tokens(text, path)
    position = 0

    def peek():
        return items[position] if position < len(items) else ("", None, None)

    def take(expected=None):
        nonlocal position
        if position >= len(items):
            raise BenchError(f"{path}: the file ends inside a statement")
        token, line, column = items[position]
        if expected is not None and token != expected:
            raise BenchError(f"{path}:{line}:{column}: '{expected}' expected, '{token}' found")
        position += 1
        return token, line, column

    def word():
        token, line, column = take()
        if token in "(){}:;,":
            raise BenchError(f"{path}:{line}:{column}: a name or value expected, '{token}' found")
        return Word(token[1:-1] if token.startswith('"') else token, line, column)

    def group(kind, args, line):
        current = Group(kind, args, line, {}, [])
        while True:
            token, at, column = peek()
            if token == "}":
                take()
                return current
            if at is None:
                raise BenchError(f"{path}:{line}: the group {kind} opened here is not closed")
            name = word()
            token, _, _ = peek()
            if token == ":":
                take()
                values = [word()]
                while peek()[0] not in "(){}:;,":
                    values.append(word())
                if peek()[0] != ";":
                    raise BenchError(f"{path}:{at}:{column}: the attribute {name} does not end with ';'")
                take()
                current.attributes.setdefault(name, []).append((values, at))
            elif token == "(":
                take()
                inner = []
                while peek()[0] != ")":
                    inner.append(word())
                    if peek()[0] == ",":
                        take()
                take(")")
                if peek()[0] == "{":
                    take()
                    current.groups.append(group(name, inner, at))
                else:
                    if peek()[0] == ";":
                        take()
                    current.attributes.setdefault(name, []).append((inner, at))
            else:
                raise BenchError(f"{path}:{at}:{column}: ':' or '(' expected after '{name}'")

    token, line, column = take()
    if token != "library":
        raise BenchError(f"{path}:{line}:{column}: a Liberty file starts with 'library', not '{token}'")
    take("(")
    args = []
    while peek()[0] != ")":
        args.append(word())
    take(")")
    take("{")
    library = group("library", args, line)
    if position < len(items):
        token, line, column = items[position]
        raise BenchError(f"{path}:{line}:{column}: '{token}' after the end of the library")
    return library


def single(group, name, path):
    """The one value list of an attribute, or None; a repeated attribute is refused."""
    found = group.attributes.get(name, [])
    if len(found) > 1:
        raise BenchError(f"{path}:{found[1][1]}: {name} is given twice in {group.kind} of line {group.line}")
    return found[0] if found else None


def numbers(words, path):
    """The numbers of one or more quoted lists, naming the place of the first that cannot be read."""
    result = []
    for word in words:
        for item in word.replace(",", " ").split():
            try:
                result.append(float(item))
            except ValueError:
                raise BenchError(f"{path}:{word.line}:{word.column}: cannot read the number '{item}' in \"{word}\"") from None
    return result


def units(library, path):
    """ps per time unit and fF per capacitance unit."""
    found = single(library, "time_unit", path)
    if found is None:
        raise BenchError(f"{path}:{library.line}: the library has no time_unit")
    match = re.fullmatch(r"(\d+(?:\.\d+)?)(ns|ps)", found[0][0])
    if not match:
        raise BenchError(f"{path}:{found[1]}: cannot read the time_unit '{found[0][0]}'")
    time_ps = float(match.group(1)) * (1000.0 if match.group(2) == "ns" else 1.0)

    found = single(library, "capacitive_load_unit", path)
    if found is None:
        raise BenchError(f"{path}:{library.line}: the library has no capacitive_load_unit")
    values, line = found
    if len(values) != 2 or values[1].lower() not in ("pf", "ff"):
        raise BenchError(f"{path}:{line}: cannot read the capacitive_load_unit ({', '.join(values)})")
    try:
        cap_ff = float(values[0]) * (1000.0 if values[1].lower() == "pf" else 1.0)
    except ValueError:
        raise BenchError(f"{path}:{line}: cannot read the capacitive_load_unit ({', '.join(values)})") from None
    return time_ps, cap_ff


# the bench measures slews from 20 to 80 % and delays at 50 %
THRESHOLDS = {
    "slew_lower_threshold_pct_rise": 20.0,
    "slew_lower_threshold_pct_fall": 20.0,
    "slew_upper_threshold_pct_rise": 80.0,
    "slew_upper_threshold_pct_fall": 80.0,
    "input_threshold_pct_rise": 50.0,
    "input_threshold_pct_fall": 50.0,
    "output_threshold_pct_rise": 50.0,
    "output_threshold_pct_fall": 50.0,
    "slew_derate_from_library": 1.0,
}


def check_thresholds(library, path):
    for name, expected in THRESHOLDS.items():
        found = single(library, name, path)
        if found is None:
            continue
        values, line = found
        if numbers(values, path) != [expected]:
            raise BenchError(f"{path}:{line}: {name} is {' '.join(values)}, but the bench measures at {expected:g}")


PLAIN = ["input_net_transition", "total_output_net_capacitance"]
HELD = ["related_out_total_output_net_capacitance"] + PLAIN


def read_table(group, templates, path, time_ps, cap_ff):
    """A table of input slew by load, or one whose first index is another output's load held at
    one value (the carry output's, for the SUM arcs of fa_even_1 and fa_odd_1)."""
    if len(group.args) != 1 or group.args[0] not in templates:
        raise BenchError(f"{path}:{group.line}: {group.kind} names no lu_table_template of the library")
    template = templates[group.args[0]]
    variables = []
    for name in ("variable_1", "variable_2", "variable_3"):
        found = single(template, name, path)
        if found:
            variables.append(found[0][0])
    if variables not in (PLAIN, HELD):
        raise BenchError(
            f"{path}:{template.line}: the template {group.args[0]} indexes {variables}, "
            "not input_net_transition by total_output_net_capacitance, with or without another output's load first"
        )

    indexes = []
    for name in ("index_1", "index_2", "index_3")[:len(variables)]:
        found = single(group, name, path) or single(template, name, path)
        if found is None:
            raise BenchError(f"{path}:{group.line}: {group.kind} has no {name}")
        values, line = found
        index = numbers(values, path)
        least = 1 if name == "index_1" and variables == HELD else 2
        if len(index) < least or any(b <= a for a, b in zip(index, index[1:])):
            raise BenchError(f"{path}:{line}: {name} must hold {least} or more rising values")
        indexes.append(index)
    held = None
    if variables == HELD:
        if len(indexes[0]) != 1:
            raise BenchError(f"{path}:{group.line}: {group.kind} holds the other output's load at {len(indexes[0])} values, and one is read")
        held = indexes[0][0] * cap_ff
        indexes = indexes[1:]

    found = single(group, "values", path)
    if found is None:
        raise BenchError(f"{path}:{group.line}: {group.kind} has no values")
    rows, line = found
    values = [numbers([row], path) for row in rows]
    if len(values) != len(indexes[0]) or any(len(row) != len(indexes[1]) for row in values):
        raise BenchError(
            f"{path}:{line}: {group.kind} holds {len(values)} rows of {[len(row) for row in values]} values "
            f"for an index of {len(indexes[0])} by {len(indexes[1])}"
        )
    return Table(
        group.kind,
        [value * time_ps for value in indexes[0]],
        [value * cap_ff for value in indexes[1]],
        [[value * time_ps for value in row] for row in values],
        str(path),
        group.line,
        held,
    )


def load_liberty(path):
    """(the library group, its path), or a BenchError where the file is missing."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path} is missing; lifta char writes it")
    return parse_liberty(read_text(path, BenchError), path), path


def one_number(group, name, path):
    """The attribute's one number, None where the group does not give it."""
    found = single(group, name, path)
    if found is None:
        return None
    result = numbers(found[0], path)
    if len(result) != 1:
        raise BenchError(f"{path}:{found[1]}: {name} holds {len(result)} numbers, not one")
    return result[0]


def pin_figures(path):
    """{(cell, pin): {attribute: fF}} for the capacitance and max_capacitance of every pin."""
    library, path = load_liberty(path)
    _, cap_ff = units(library, path)
    found = {}
    for cell in (group for group in library.groups if group.kind == "cell" and group.args):
        for pin in (group for group in cell.groups if group.kind == "pin" and group.args):
            figures = {}
            for name in ("capacitance", "max_capacitance"):
                value = one_number(pin, name, path)
                if value is not None:
                    figures[name] = value * cap_ff
            found[(cell.args[0], pin.args[0])] = figures
    return found


def sum_tables(path):
    """cell_rise and cell_fall of fa_odd_1's CIN_N to SUM arc, in ps by ps and fF."""
    library, path = load_liberty(path)
    time_ps, cap_ff = units(library, path)
    check_thresholds(library, path)
    templates = {group.args[0]: group for group in library.groups if group.kind == "lu_table_template" and group.args}

    cells = [group for group in library.groups if group.kind == "cell" and group.args == [CELL]]
    if not cells:
        raise BenchError(f"{path}:{library.line}: the library holds no cell {CELL}")
    if len(cells) > 1:
        raise BenchError(f"{path}:{cells[1].line}: a second cell {CELL}")
    pins = [group for group in cells[0].groups if group.kind == "pin" and SUM_PIN in group.args]
    if len(pins) != 1:
        raise BenchError(f"{path}:{cells[0].line}: {CELL} has {len(pins)} pin groups for {SUM_PIN}, not one")
    # with a[2] = b[2] the arc is negative, so a positive_unate group of a split arc does not apply
    timings = []
    for group in pins[0].groups:
        if group.kind != "timing":
            continue
        related = single(group, "related_pin", path)
        sense = single(group, "timing_sense", path)
        if related and CARRY_PIN in " ".join(related[0]).split() and not (sense and sense[0] == ["positive_unate"]):
            timings.append(group)
    arc = f"{CARRY_PIN} to {SUM_PIN} of {CELL}"
    if not timings:
        raise BenchError(f"{path}:{pins[0].line}: no negative or non-unate timing group from {arc}")
    if len(timings) > 1:
        raise BenchError(f"{path}:{timings[1].line}: a second negative or non-unate timing group from {arc}")
    condition = single(timings[0], "when", path)
    if condition:
        raise BenchError(
            f"{path}:{condition[1]}: the timing group from {arc} holds only when {condition[0][0]}, "
            "but the bench takes the slower of both side states"
        )

    tables = {}
    for edge in ("rise", "fall"):
        kind = f"cell_{edge}"
        found = [group for group in timings[0].groups if group.kind == kind]
        if len(found) != 1:
            raise BenchError(f"{path}:{timings[0].line}: the timing group from {arc} has {len(found)} {kind} tables, not one")
        tables[edge] = read_table(found[0], templates, path, time_ps, cap_ff)
    return tables


def segment(index, value, what, unit, table):
    if not index[0] <= value <= index[-1]:
        raise BenchError(
            f"{table.path}:{table.line}: the {what} of {value:.4g} {unit} lies outside the {table.kind} "
            f"table's {index[0]:.4g} to {index[-1]:.4g} {unit}, and the bench does not extrapolate"
        )
    return min(bisect.bisect_right(index, value) - 1, len(index) - 2)


def bilinear(table, slew_ps, load_ff):
    """The table's delay in ps at a slew and a load inside its grid."""
    i = segment(table.slews, slew_ps, "slew", "ps", table)
    j = segment(table.loads, load_ff, "load", "fF", table)
    x = (slew_ps - table.slews[i]) / (table.slews[i + 1] - table.slews[i])
    y = (load_ff - table.loads[j]) / (table.loads[j + 1] - table.loads[j])
    v = table.values
    return ((1 - x) * (1 - y) * v[i][j] + x * (1 - y) * v[i + 1][j]
            + (1 - x) * y * v[i][j + 1] + x * y * v[i + 1][j + 1])


# extracted netlists

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?", re.I)


def farads(text):
    match = VALUE.fullmatch(text)
    if not match:
        return None
    scale = SCALES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


@dataclass
class Netlist:
    name: str
    ports: list
    nodes: set
    capacitance: dict


def read_spice(text, path):
    """A flat extracted subcircuit: its name, ports, nodes and the capacitance in fF on each node."""
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.split(" $", 1)[0].rstrip()
        if line.startswith("+"):
            if not lines:
                raise BenchError(f"{path}:{number}: a continuation with no line before it")
            lines[-1][1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append([number, line])

    netlist = None
    nodes = set()
    capacitance = {}
    for number, line in lines:
        words = line.split()
        first = words[0].lower()
        if first == ".subckt":
            if netlist is not None:
                raise BenchError(f"{path}:{number}: a second subcircuit")
            if len(words) < 2:
                raise BenchError(f"{path}:{number}: a .subckt with no name")
            netlist = Netlist(words[1], words[2:], nodes, capacitance)
        elif first in (".ends", ".end"):
            continue
        elif first.startswith("c"):
            value = farads(words[3]) if len(words) == 4 else None
            if value is None:
                raise BenchError(f"{path}:{number}: cannot read the capacitor '{line.strip()}'")
            for node in words[1:3]:
                nodes.add(node)
                capacitance[node] = capacitance.get(node, 0.0) + value * 1e15
        elif first.startswith("x"):
            positional = [word for word in words[1:] if "=" not in word]
            if len(positional) < 2:
                raise BenchError(f"{path}:{number}: cannot read the instance '{line.strip()}'")
            nodes.update(positional[:-1])
        else:
            raise BenchError(f"{path}:{number}: cannot read '{line.strip()}'")
    if netlist is None:
        raise BenchError(f"{path}: no .subckt")
    return netlist


def carry_node(instances, netlist, path, wanted=CARRY_NET):
    """The extracted node of a net (c2n unless named), named by one of the pins on it."""
    candidates = sorted(f"{name}/{port}" for _, name, connections in instances
                        for port, net in connections.items() if net == wanted)
    present = [node for node in candidates if node in netlist.nodes]
    if not present:
        raise BenchError(f"{path}: no node of {wanted} ({', '.join(candidates) or 'no pin on it'})")
    if len(present) > 1:
        raise BenchError(f"{path}: {wanted} is split into {', '.join(present)}")
    return present[0]


def bare_carries(folder):
    """{cell: its carry output} for each stick whose carry output is the bare carry node."""
    found = {}
    for stick in sorted(Path(folder).glob("*.stick")):
        try:
            data = tomllib.loads(read_text(stick, BenchError))
        except tomllib.TOMLDecodeError as error:
            raise BenchError(f"{stick}: {error}") from None
        carry = data.get("carry")
        if carry and carry.get("output") == carry.get("node"):
            found[f"{LIBRARY}__{data['name']}"] = carry["output"]
    return found


def carry_loads(instances, block, block_path, pins, extractions, carries):
    """(net, driver, its max_capacitance in fF, the load in fF) of each net that a bare carry output
    drives: the net's capacitance in the block, less each pin's own in its cell's extraction (the
    driver's is in the Liberty's tables, and each receiver's in its pin capacitance), plus the
    Liberty capacitance of each input on the net."""
    found = []
    for cell, name, connections in instances:
        pin = carries.get(cell)
        if pin is None or pin not in connections:
            continue
        net = connections[pin]
        node = carry_node(instances, block, block_path, net)
        limit = pins.get((cell, pin), {}).get("max_capacitance")
        if limit is None:
            raise BenchError(f"the Liberty gives {cell} {pin} no max_capacitance")
        inside, inputs = 0.0, 0.0
        for other, other_name, other_connections in instances:
            for port, other_net in other_connections.items():
                if other_net != net:
                    continue
                extraction = extractions.get(other)
                if extraction is None or port not in extraction.capacitance:
                    raise BenchError(f"no extraction of {other} with a capacitance on {port}")
                inside += extraction.capacitance[port]
                if (other_name, port) != (name, pin):
                    figures = pins.get((other, port))
                    if figures is None or "capacitance" not in figures:
                        raise BenchError(f"the Liberty gives {other} no input capacitance on {port}")
                    inputs += figures["capacitance"]
        wire = block.capacitance[node] - inside
        found.append((net, f"{name} {pin}", limit, wire + inputs))
    if not found:
        raise BenchError(f"{block_path}: no net is driven by a bare carry output")
    return found


def over(load, limit):
    """Whether a carry net's load passes its driver's max_capacitance."""
    return load > limit


def check_instance(instances, path):
    for cell, name, connections in instances:
        if name == INSTANCE:
            if cell != CELL or connections.get(CARRY_PIN) != CARRY_NET or connections.get(SUM_PIN) != SUM_NET:
                raise BenchError(
                    f"{path}: {INSTANCE} is not a {CELL} with {CARRY_PIN} on {CARRY_NET} and {SUM_PIN} on {SUM_PORT}"
                )
            return
    raise BenchError(f"{path}: no instance {INSTANCE}")


def wire_load(block, cell, block_path, cell_path):
    """sum[2]'s capacitance outside the cell in fF: the net's in the block, less SUM's in the
    cell's own extraction, which the Liberty's tables already hold."""
    if SUM_PORT not in block.ports or SUM_PORT not in block.capacitance:
        raise BenchError(f"{block_path}: no port {SUM_PORT} with capacitance")
    if SUM_PIN not in cell.ports or SUM_PIN not in cell.capacitance:
        raise BenchError(f"{cell_path}: no port {SUM_PIN} with capacitance")
    net, inside = block.capacitance[SUM_PORT], cell.capacitance[SUM_PIN]
    if not net > inside:
        raise BenchError(f"{block_path}: {SUM_PORT} holds {net:.3f} fF, no more than the {inside:.3f} fF inside the cell")
    return net - inside, net, inside


# simulation

def port_net(port, carry):
    if port == carry:
        return CARRY_NET
    if port == "VPWR":
        return "vpwr"
    if port == "VGND":
        return "0"
    match = re.fullmatch(r"(a|b|sum|check_sum)\[(\d)\]", port)
    if match:
        return f"{match.group(1)}_{match.group(2)}"
    if port in ("cin", "cout", "check_carry_n"):
        return port
    raise BenchError(f"the port {port} of adder8 is unknown to the bench")


def with_port(text, node, path):
    """The netlist with the carry node added to the subcircuit's ports, so the deck can probe it."""
    changed, count = re.subn(r"^(\.subckt\s+\S+)", lambda match: f"{match.group(1)} {node}", text, count=1, flags=re.M | re.I)
    if count != 1:
        raise BenchError(f"{path}: no .subckt")
    return changed


def cases():
    return sorted(EDGES_AT, key=lambda case: EDGES_AT[case])


def deck(netlist, models, ports, carry):
    lines = [
        "* bit 2 of adder8 on its extraction, written by benches/sum_block.py",
        f".lib {models} tt",
        f".temp {TEMP}",
        f".include {netlist}",
        f"Vpwr vpwr 0 {VDD}",
    ]
    for bit in range(8):
        for name in ("a", "b"):
            net = f"{name}_{bit}"
            if net == "a_2":
                lines.append(f"V{net} {net} 0 PWL(0 0 {STATE_AT}n 0 {STATE_AT + SOURCE_SLEW}n {VDD})")
            elif net == "b_2":
                lines.append(
                    f"V{net} {net} 0 PWL(0 0 {STATE_AT}n 0 {STATE_AT + SOURCE_SLEW}n {VDD} "
                    f"{PROPAGATE_AT}n {VDD} {PROPAGATE_AT + SOURCE_SLEW}n 0)"
                )
            else:
                lines.append(f"V{net} {net} 0 {PROPAGATE.get(net, 0) * VDD}")

    level = 0
    points = ["0 0"]
    for case in cases():
        start = EDGES_AT[case]
        # cin follows sum[2] where sum[2] moves against c2n, and moves against it elsewhere
        after = VDD if (case[0] == "rise") != follows_carry(case[1]) else 0
        points.append(f"{start}n {level} {start + SOURCE_SLEW}n {after}")
        level = after
    lines.append(f"Vcin cin 0 PWL({' '.join(points)})")
    lines.append(f"Xblock {' '.join(port_net(port, carry) for port in ports)} adder8")

    half, low, high = VDD / 2, 0.2 * VDD, 0.8 * VDD
    for edge, state in cases():
        start = EDGES_AT[(edge, state)]
        carry_edge = edge if follows_carry(state) else ("fall" if edge == "rise" else "rise")
        first, second = (high, low) if carry_edge == "fall" else (low, high)
        lines.append(
            f".meas tran delay_{edge}_{state} TRIG v({CARRY_NET}) VAL={half:.4f} TD={start}n {carry_edge.upper()}=1 "
            f"TARG v({SUM_NET}) VAL={half:.4f} TD={start}n {edge.upper()}=1"
        )
        lines.append(
            f".meas tran slew_{edge}_{state} TRIG v({CARRY_NET}) VAL={first:.4f} TD={start}n {carry_edge.upper()}=1 "
            f"TARG v({CARRY_NET}) VAL={second:.4f} TD={start}n {carry_edge.upper()}=1"
        )
    lines += [".options savecurrents=0", ".control", "set num_threads=1", f"tran 5p {STOP}n", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def block_figures(output):
    """(delay, c2n slew) in ps for each case (sum[2]'s edge, a[2] = b[2])."""
    names = [f"{kind}_{edge}_{state}" for edge, state in cases() for kind in ("delay", "slew")]
    values = read_measures(output, names)
    figures = {}
    for edge, state in cases():
        delay, slew = values[f"delay_{edge}_{state}"] * 1e12, values[f"slew_{edge}_{state}"] * 1e12
        if not delay > 0 or not slew > 0:
            raise BenchError(f"case {edge} at {STATES[state]}: a delay of {delay:.1f} ps and a slew of {slew:.1f} ps")
        figures[(edge, state)] = (delay, slew)
    return figures


# comparison

def slowest(figures, edge):
    """The side state with the longer block delay for one edge of sum[2]: (state, delay, slew)."""
    states = sorted(state for case_edge, state in figures if case_edge == edge)
    if not states:
        raise BenchError(f"no case of a {edge} of {SUM_PORT} was measured")
    state = max(states, key=lambda candidate: figures[(edge, candidate)][0])
    return (state, *figures[(edge, state)])


def judge(liberty_ps, block_ps):
    """The ratio of the Liberty's delay to the block's, and what is wrong with it, or None."""
    ratio = liberty_ps / block_ps
    if ratio < 1 - FAST_BAR:
        return ratio, f"the Liberty is faster than the block by {100 * (1 - ratio):.1f} %, more than {100 * FAST_BAR:.0f} %"
    if ratio > 1 + SLOW_BAR:
        return ratio, f"the Liberty is slower than the block by {100 * (ratio - 1):.1f} %, more than {100 * SLOW_BAR:.0f} %"
    return ratio, None


def compare(tables, figures, load_ff):
    """One line and a failure, or None, for each edge of sum[2]."""
    results = []
    for edge in ("rise", "fall"):
        state, block_ps, slew_ps = slowest(figures, edge)
        liberty_ps = bilinear(tables[edge], slew_ps, load_ff)
        ratio, problem = judge(liberty_ps, block_ps)
        line = (
            f"{SUM_PORT} {edge}: block {block_ps:.1f} ps at {STATES[state]} with a c2n slew of {slew_ps:.1f} ps, "
            f"cell_{edge} {liberty_ps:.1f} ps, ratio {ratio:.3f}"
        )
        results.append((line, problem))
    return results


def main():
    models = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / MODELS
    try:
        if not models.exists():
            raise BenchError(f"{models} is missing; PDK_ROOT must name the kit")
        for path, step in ((EXTRACTED, "make sum"), (CELL_EXTRACTED, "signoff extract signoff/hv.toml")):
            if not path.exists():
                raise BenchError(f"{path} is missing; {step} writes it")
        instances = adder8.load_netlist(adder8.NETLIST)
        check_instance(instances, adder8.NETLIST)
        text = read_text(EXTRACTED, BenchError)
        block = read_spice(text, EXTRACTED)
        cell = read_spice(read_text(CELL_EXTRACTED, BenchError), CELL_EXTRACTED)
        for netlist, path, name in ((block, EXTRACTED, "adder8"), (cell, CELL_EXTRACTED, CELL)):
            if netlist.name != name:
                raise BenchError(f"{path}: the subcircuit is {netlist.name}, not {name}")
        carry = carry_node(instances, block, EXTRACTED)
        load_ff, net_ff, inside_ff = wire_load(block, cell, EXTRACTED, CELL_EXTRACTED)

        FOLDER.mkdir(parents=True, exist_ok=True)
        netlist = FOLDER / "adder8.spice"
        netlist.write_text(with_port(text, carry, EXTRACTED))
        output = simulate(FOLDER, deck(netlist, models, [carry] + block.ports, carry))
        figures = block_figures(output)
    except (BenchError, adder8.BenchError, OSError) as error:
        print(f"sum_block.py: {error}", file=sys.stderr)
        return 1

    print(f"c2n is the node {carry} of {EXTRACTED.relative_to(ROOT)}")
    print(
        f"load on {SUM_PORT}: {load_ff:.3f} fF of wire, the net's {net_ff:.3f} fF less the {inside_ff:.3f} fF "
        f"inside the cell by its own extraction; the bench hangs no load on the port"
    )
    for edge, state in cases():
        delay, slew = figures[(edge, state)]
        print(f"{SUM_PORT} {edge} at {STATES[state]}: c2n slew {slew:.1f} ps, delay {delay:.1f} ps")

    try:
        results = compare(sum_tables(LIBERTY), figures, load_ff)
        carries = bare_carries(ROOT / "cells")
        extractions = {}
        for cell in sorted({cell for cell, _, _ in instances}):
            path = ROOT / "build" / "extracted" / f"{cell}.spice"
            if not path.exists():
                raise BenchError(f"{path} is missing; signoff extract signoff/hv.toml writes it")
            extractions[cell] = read_spice(read_text(path, BenchError), path)
        loads = carry_loads(instances, block, EXTRACTED, pin_figures(LIBERTY), extractions, carries)
    except (BenchError, OSError) as error:
        print(f"sum_block.py: {error}", file=sys.stderr)
        return 1
    failed = 0
    for line, problem in results:
        print(f"{line}  {'ok' if problem is None else problem}")
        failed += problem is not None
    # the carry outputs' max_capacitance must cover every carry net of the block
    for net, driver, limit, load in loads:
        beyond = over(load, limit)
        print(f"{net}: {load:.3f} fF on {driver}, whose max_capacitance is {limit:.3f} fF  {'over' if beyond else 'ok'}")
        failed += beyond
    if failed:
        print(f"SUM FAIL: {failed} of {len(results)} edges and {len(loads)} carry nets outside the bars")
        return 1
    print(f"SUM PASS: cell_rise and cell_fall of {CARRY_PIN} to {SUM_PIN} lie within the bars, and every carry net within its max_capacitance")
    return 0


if __name__ == "__main__":
    sys.exit(main())
