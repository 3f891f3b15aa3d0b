#!/usr/bin/env python3
"""One page for every hv cell, doc/datasheets/LIBRARY__CELL.md, from the stick, the LEF, both corners'
Liberty and signoff's report, with a picture of the layout that KLayout draws from the GDS."""

import argparse
import bisect
import hashlib
import json
import os
import re
import struct
import sys
import zlib
from dataclasses import dataclass, field
from pathlib import Path

from carry import BenchError
from sum_block import load_liberty, numbers, single
from textfile import read_text, read_toml

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = "benches/datasheet.py"
LIBRARY = "lifta_hv"
TEMPLATE = "hv"
CORNERS = ("tt_025C_3v30", "ss_100C_3v00")
SIGNOFF = "signoff/hv.toml"

# the third slew and the least load of the hv template's [char] table, which lie on the indices of
# every table of the library, so no entry is interpolated
SLEW_PS = 200.0
LOAD_FF = 0.5

# drawn layers of the picture (GDS layer, datatype): n-well, diff, tap, poly, licon, li1, mcon, met1
SHOWN = [(64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20)]
PIXELS_PER_UM = 32
MARGIN_UM = 0.2
DIGEST_KEY = b"layout-sha256"

EDGES = ("rise", "fall")
SENSES = ("positive_unate", "negative_unate", "non_unate")


@dataclass
class Sources:
    root: Path = ROOT
    build: Path = ROOT / "build"
    report: Path = None

    def __post_init__(self):
        if self.report is None:
            self.report = self.build / "signoff" / "hv-gds" / "report.json"

    @property
    def cells(self):
        return self.root / "cells"

    def lef(self, cell):
        return self.build / TEMPLATE / "lef" / f"{LIBRARY}__{cell}.lef"

    def site(self):
        return self.build / TEMPLATE / "lef" / f"{LIBRARY}.site.lef"

    def gds(self, cell):
        return self.build / TEMPLATE / "gds" / f"{LIBRARY}__{cell}.gds"

    def liberty(self, corner):
        return self.build / TEMPLATE / "lib" / corner / f"{LIBRARY}__{corner}.lib"

    def carry_log(self, cell, corner):
        return self.report.parent / "spec" / f"carry_{cell}" / corner / "command.log"


def relative(path, root):
    path = Path(path)
    return path.relative_to(root) if path.is_absolute() and path.is_relative_to(root) else path


# logic

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|([!&^|()]))")


def parse_function(text, where):
    """A function of the stick or the Liberty as a callable on {name: 0 or 1}, with the precedence
    that Lifta gives it: ! before &, & before ^, ^ before |."""
    symbols = []
    position = 0
    text = text.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            raise BenchError(f"{where}: cannot read the function \"{text}\" at character {position + 1}")
        symbols.append(match.group(1) or match.group(2) or match.group(3))
        position = match.end()
    names = sorted({symbol for symbol in symbols if re.fullmatch(r"[A-Za-z_]\w*", symbol)})
    index = 0

    def peek():
        return symbols[index] if index < len(symbols) else None

    def binary(operator, operand, combine):
        nonlocal index
        left = operand()
        while peek() == operator:
            index += 1
            right = operand()
            left = (lambda a, b: lambda values: combine(a(values), b(values)))(left, right)
        return left

    def term():
        nonlocal index
        symbol = peek()
        if symbol is None:
            raise BenchError(f"{where}: the function \"{text}\" ends early")
        index += 1
        if symbol == "!":
            inner = term()
            return lambda values: 1 - inner(values)
        if symbol == "(":
            inner = either()
            if peek() != ")":
                raise BenchError(f"{where}: the function \"{text}\" lacks a ')'")
            index += 1
            return inner
        if symbol in ("0", "1"):
            return lambda values, constant=int(symbol): constant
        if symbol in "&^|)":
            raise BenchError(f"{where}: the function \"{text}\" has '{symbol}' where a name belongs")
        return lambda values, name=symbol: values[name]

    def both():
        return binary("&", term, lambda a, b: a & b)

    def differ():
        return binary("^", both, lambda a, b: a ^ b)

    def either():
        return binary("|", differ, lambda a, b: a | b)

    result = either()
    if index != len(symbols):
        raise BenchError(f"{where}: the function \"{text}\" has '{symbols[index]}' after its end")
    return result, names


def states(inputs):
    """Every input state, the first input as the most significant bit, as in a truth table."""
    count = len(inputs)
    return [{name: (row >> (count - 1 - bit)) & 1 for bit, name in enumerate(inputs)} for row in range(1 << count)]


def sense(function, inputs, pin):
    """positive_unate, negative_unate or non_unate of `function` in `pin`, None where it does not
    depend on the pin."""
    rises = falls = False
    for state in states(inputs):
        if state[pin]:
            continue
        low = function(state)
        high = function(dict(state, **{pin: 1}))
        rises |= high > low
        falls |= high < low
    if rises and falls:
        return "non_unate"
    if rises:
        return "positive_unate"
    if falls:
        return "negative_unate"
    return None


# stick

@dataclass
class Stick:
    name: str
    path: Path
    inputs: list
    outputs: list
    functions: dict
    texts: dict
    kind: str
    carry: dict


def read_stick(path):
    _, table = read_toml(path, BenchError)
    name = table.get("name")
    if not isinstance(name, str) or name != path.stem:
        raise BenchError(f"{path}: the stick's name is {name!r}, not {path.stem!r}")
    inputs, outputs = table.get("inputs", []), table.get("outputs", [])
    texts = table.get("function", {})
    if not (isinstance(inputs, list) and isinstance(outputs, list) and isinstance(texts, dict)):
        raise BenchError(f"{path}: inputs, outputs or function is not of its kind")
    if sorted(texts) != sorted(outputs):
        raise BenchError(f"{path}: the function gives {sorted(texts)}, but the outputs are {sorted(outputs)}")
    functions = {}
    for output in outputs:
        functions[output], names = parse_function(texts[output], f"{path}: {output}")
        unknown = [name for name in names if name not in inputs]
        if unknown:
            raise BenchError(f"{path}: {output} depends on {', '.join(unknown)}, which is not an input")
    return Stick(name, path, inputs, outputs, functions, dict(texts), table.get("class", ""), table.get("carry"))


def read_sticks(folder):
    sticks = sorted(Path(folder).glob("*.stick"))
    if not sticks:
        raise BenchError(f"{folder}: no .stick file")
    return [read_stick(path) for path in sticks]


# LEF

@dataclass
class Abstract:
    width: float
    height: float
    kind: str
    site: str
    pins: dict


def read_lef(path, macro):
    if not Path(path).exists():
        raise BenchError(f"{path} is missing; make cells writes it")
    text = read_text(path, BenchError)
    width = height = kind = site = None
    pins, pin, inside = {}, None, False
    for number, line in enumerate(text.split("\n"), start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "MACRO":
            if words[1:2] != [macro]:
                raise BenchError(f"{path}:{number}: MACRO {' '.join(words[1:])}, not {macro}")
            inside = True
        elif not inside:
            continue
        elif words[0] == "CLASS":
            kind = " ".join(word for word in words[1:] if word != ";")
        elif words[0] == "SITE":
            site = words[1]
        elif words[0] == "SIZE":
            if len(words) != 5 or words[2] != "BY" or words[4] != ";":
                raise BenchError(f"{path}:{number}: cannot read the SIZE line")
            try:
                width, height = float(words[1]), float(words[3])
            except ValueError:
                raise BenchError(f"{path}:{number}: cannot read the SIZE line") from None
        elif words[0] == "PIN":
            pin = words[1]
            pins[pin] = {}
        elif words[0] == "END" and words[1:2] == [pin]:
            pin = None
        elif pin and words[0] in ("DIRECTION", "USE"):
            pins[pin][words[0]] = words[1]
    if width is None:
        raise BenchError(f"{path}: the macro {macro} has no SIZE")
    for name, items in pins.items():
        if "DIRECTION" not in items or "USE" not in items:
            raise BenchError(f"{path}: pin {name} lacks its DIRECTION or USE")
    return Abstract(width, height, kind or "", site or "", pins)


def site_width(path):
    if not Path(path).exists():
        raise BenchError(f"{path} is missing; make cells writes it")
    for number, line in enumerate(read_text(path, BenchError).split("\n"), start=1):
        words = line.split()
        if words[:1] == ["SIZE"]:
            try:
                return float(words[1])
            except (ValueError, IndexError):
                raise BenchError(f"{path}:{number}: cannot read the SIZE line") from None
    raise BenchError(f"{path}: the site has no SIZE")


# Liberty

@dataclass
class Table:
    kind: str
    slews: list
    loads: list
    values: list
    line: int
    held: float = None


@dataclass
class Point:
    value: float
    interpolated: bool


@dataclass
class Arc:
    related: str
    output: str
    sense: str
    held: tuple = None
    figures: dict = field(default_factory=dict)


@dataclass
class Corner:
    name: str
    path: Path
    area: float
    capacitance: dict
    max_capacitance: dict
    arcs: dict
    leakage: list
    mean_leakage: float


UNIT = re.compile(r"(\d+(?:\.\d+)?)(m|u|n|p|f|k)?(V|A|W|s|ohm)")
PREFIX = {None: 1.0, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def unit(library, name, kind, path):
    found = single(library, name, path)
    if found is None:
        raise BenchError(f"{path}:{library.line}: the library has no {name}")
    match = UNIT.fullmatch(found[0][0])
    if not match or match.group(3) != kind:
        raise BenchError(f"{path}:{found[1]}: cannot read the {name} '{found[0][0]}'")
    return float(match.group(1)) * PREFIX[match.group(2)]


def scales(library, path):
    """ps per time unit, fF per capacitance unit, fJ per energy unit and pW per leakage unit."""
    seconds = unit(library, "time_unit", "s", path)
    found = single(library, "capacitive_load_unit", path)
    if found is None:
        raise BenchError(f"{path}:{library.line}: the library has no capacitive_load_unit")
    values, line = found
    if len(values) != 2 or values[1].lower() not in ("pf", "ff"):
        raise BenchError(f"{path}:{line}: cannot read the capacitive_load_unit ({', '.join(values)})")
    try:
        farads = float(values[0]) * (1e-12 if values[1].lower() == "pf" else 1e-15)
    except ValueError:
        raise BenchError(f"{path}:{line}: cannot read the capacitive_load_unit ({', '.join(values)})") from None
    joules = unit(library, "voltage_unit", "V", path) * unit(library, "current_unit", "A", path) * seconds
    watts = unit(library, "leakage_power_unit", "W", path)
    return seconds * 1e12, farads * 1e15, joules * 1e15, watts * 1e12


SLEW_VARIABLES = ("input_net_transition", "input_transition_time")
HELD_VARIABLE = "related_out_total_output_net_capacitance"
LOAD_VARIABLE = "total_output_net_capacitance"


def read_table(group, templates, path, value_scale, time_ps, cap_ff):
    """A table of input slew by load, or one whose first index holds another output's load at one
    value."""
    if len(group.args) != 1 or group.args[0] not in templates:
        raise BenchError(f"{path}:{group.line}: {group.kind} names no table template of the library")
    template = templates[group.args[0]]
    variables = [found[0][0] for found in (single(template, f"variable_{n}", path) for n in (1, 2, 3)) if found]
    held = variables[:1] == [HELD_VARIABLE]
    plain = variables[1:] if held else variables
    if len(plain) != 2 or plain[0] not in SLEW_VARIABLES or plain[1] != LOAD_VARIABLE:
        raise BenchError(f"{path}:{template.line}: the template {group.args[0]} indexes {variables}, not slew by load")
    indexes = []
    for name in ("index_1", "index_2", "index_3")[:len(variables)]:
        found = single(group, name, path) or single(template, name, path)
        if found is None:
            raise BenchError(f"{path}:{group.line}: {group.kind} has no {name}")
        index = numbers(found[0], path)
        if not index or any(b <= a for a, b in zip(index, index[1:])):
            raise BenchError(f"{path}:{found[1]}: {name} must hold rising values")
        indexes.append(index)
    held_ff = None
    if held:
        if len(indexes[0]) != 1:
            raise BenchError(f"{path}:{group.line}: {group.kind} holds the other output at {len(indexes[0])} loads, not one")
        held_ff = indexes[0][0] * cap_ff
        indexes = indexes[1:]
    found = single(group, "values", path)
    if found is None:
        raise BenchError(f"{path}:{group.line}: {group.kind} has no values")
    rows = [numbers([row], path) for row in found[0]]
    if len(rows) != len(indexes[0]) or any(len(row) != len(indexes[1]) for row in rows):
        raise BenchError(
            f"{path}:{found[1]}: {group.kind} holds {len(rows)} rows of {[len(row) for row in rows]} values "
            f"for an index of {len(indexes[0])} by {len(indexes[1])}"
        )
    return Table(
        group.kind,
        [value * time_ps for value in indexes[0]],
        [value * cap_ff for value in indexes[1]],
        [[value * value_scale for value in row] for row in rows],
        group.line,
        held_ff,
    )


def near(index, value):
    """The position of an index entry equal to value within 1e-6 of it, else None."""
    for position, entry in enumerate(index):
        if abs(entry - value) <= 1e-6 * max(abs(value), 1e-9):
            return position
    return None


def at_point(table, path, slew_ps=SLEW_PS, load_ff=LOAD_FF):
    """The table's entry at the stated slew and load, interpolated bilinearly only where that point
    is not on its indices."""
    row, column = near(table.slews, slew_ps), near(table.loads, load_ff)
    if row is not None and column is not None:
        return Point(table.values[row][column], False)
    for index, value, what, unit_name in ((table.slews, slew_ps, "slew", "ps"), (table.loads, load_ff, "load", "fF")):
        if not index[0] <= value <= index[-1]:
            raise BenchError(
                f"{path}:{table.line}: the {what} of {value:g} {unit_name} lies outside the {table.kind} table's "
                f"{index[0]:g} to {index[-1]:g} {unit_name}"
            )
    i = min(bisect.bisect_right(table.slews, slew_ps) - 1, len(table.slews) - 2)
    j = min(bisect.bisect_right(table.loads, load_ff) - 1, len(table.loads) - 2)
    x = (slew_ps - table.slews[i]) / (table.slews[i + 1] - table.slews[i])
    y = (load_ff - table.loads[j]) / (table.loads[j + 1] - table.loads[j])
    v = table.values
    value = ((1 - x) * (1 - y) * v[i][j] + x * (1 - y) * v[i + 1][j]
             + (1 - x) * y * v[i][j + 1] + x * y * v[i + 1][j + 1])
    return Point(value, True)


def one_group(groups, kind, where, path, line):
    found = [group for group in groups if group.kind == kind]
    if len(found) != 1:
        raise BenchError(f"{path}:{line}: {where} has {len(found)} {kind} tables, not one")
    return found[0]


def one_value(group, name, path, required=True):
    found = single(group, name, path)
    if found is None:
        if required:
            raise BenchError(f"{path}:{group.line}: {group.kind} {' '.join(group.args)} has no {name}")
        return None
    values = numbers(found[0], path)
    if len(values) != 1:
        raise BenchError(f"{path}:{found[1]}: {name} holds {len(values)} numbers, not one")
    return values[0]


def worst_state(leakage):
    """(state, value) of the greatest leakage; of equal values the first in truth-table order."""
    if not leakage:
        raise BenchError("no leakage state to choose from")
    best = leakage[0]
    for item in leakage[1:]:
        if item[1] > best[1]:
            best = item
    return best


def read_corner(library, path, corner, stick, abstract):
    """The figures of one cell in one corner's library, held to the stick's function and pins."""
    time_ps, cap_ff, energy_fj, leakage_pw = scales(library, path)
    templates = {
        group.args[0]: group
        for group in library.groups
        if group.kind in ("lu_table_template", "power_lut_template") and group.args
    }
    macro = f"{LIBRARY}__{stick.name}"
    found = [group for group in library.groups if group.kind == "cell" and group.args == [macro]]
    if not found:
        raise BenchError(f"{path}: the library holds no cell {macro}")
    if len(found) > 1:
        raise BenchError(f"{path}:{found[1].line}: a second cell {macro}")
    cell = found[0]
    area = one_value(cell, "area", path)

    pins = {group.args[0]: group for group in cell.groups if group.kind == "pin" and group.args}
    supplies = sorted(group.args[0] for group in cell.groups if group.kind == "pg_pin" and group.args)
    if sorted(pins) != sorted(stick.inputs + stick.outputs):
        raise BenchError(f"{path}:{cell.line}: {macro} has the pins {sorted(pins)}, but its stick {sorted(stick.inputs + stick.outputs)}")
    lef_supplies = sorted(name for name, items in abstract.pins.items() if items["USE"] in ("POWER", "GROUND"))
    if supplies != lef_supplies:
        raise BenchError(f"{path}:{cell.line}: {macro} has the supply pins {supplies}, but its LEF {lef_supplies}")

    capacitance, max_capacitance, arcs = {}, {}, {}
    for name in stick.inputs:
        direction = single(pins[name], "direction", path)
        if not direction or direction[0][0] != "input":
            raise BenchError(f"{path}:{pins[name].line}: {macro} pin {name} is not an input")
        capacitance[name] = one_value(pins[name], "capacitance", path) * cap_ff
    for output in stick.outputs:
        pin = pins[output]
        direction = single(pin, "direction", path)
        if not direction or direction[0][0] != "output":
            raise BenchError(f"{path}:{pin.line}: {macro} pin {output} is not an output")
        text = single(pin, "function", path)
        if text is None:
            raise BenchError(f"{path}:{pin.line}: {macro} pin {output} has no function")
        function, names = parse_function(text[0][0], f"{path}:{text[1]}")
        if any(name not in stick.inputs for name in names) or any(
            function(state) != stick.functions[output](state) for state in states(stick.inputs)
        ):
            raise BenchError(f"{path}:{text[1]}: {macro} gives {output} = {text[0][0]}, but its stick {stick.texts[output]}")
        expected = {name: sense(stick.functions[output], stick.inputs, name) for name in stick.inputs}
        expected = {name: value for name, value in expected.items() if value}
        limit = one_value(pin, "max_capacitance", path, required=bool(expected))
        if limit is not None:
            max_capacitance[output] = limit * cap_ff

        timings = [group for group in pin.groups if group.kind == "timing"]
        powers = [group for group in pin.groups if group.kind == "internal_power"]
        seen = set()
        for timing in timings:
            related = single(timing, "related_pin", path)
            if related is None or len(related[0]) != 1:
                raise BenchError(f"{path}:{timing.line}: a timing group of {macro} {output} with no single related_pin")
            name = related[0][0]
            where = f"the timing group from {name} to {output} of {macro}"
            if name not in expected:
                raise BenchError(f"{path}:{timing.line}: {where}, but {output} does not depend on {name}")
            if name in seen:
                raise BenchError(f"{path}:{timing.line}: a second timing group from {name} to {output} of {macro}")
            seen.add(name)
            if single(timing, "when", path):
                raise BenchError(f"{path}:{timing.line}: {where} holds a when condition, and the page takes one group for each arc")
            kind = single(timing, "timing_type", path)
            if kind and kind[0][0] != "combinational":
                raise BenchError(f"{path}:{kind[1]}: {where} is {kind[0][0]}, not combinational")
            declared = single(timing, "timing_sense", path)
            if declared is None or declared[0][0] not in SENSES:
                raise BenchError(f"{path}:{timing.line}: {where} has no timing_sense")
            if declared[0][0] != expected[name]:
                raise BenchError(
                    f"{path}:{declared[1]}: {where} is {declared[0][0]}, but {output} = {stick.texts[output]} "
                    f"is {expected[name]} in {name}"
                )
            arc = Arc(name, output, expected[name])
            other = single(timing, "related_output_pin", path)
            for edge in EDGES:
                delay = read_table(one_group(timing.groups, f"cell_{edge}", where, path, timing.line), templates, path, time_ps, time_ps, cap_ff)
                slew = read_table(one_group(timing.groups, f"{edge}_transition", where, path, timing.line), templates, path, time_ps, time_ps, cap_ff)
                if (delay.held is None) != (other is None) or (slew.held is None) != (other is None):
                    raise BenchError(f"{path}:{timing.line}: {where} holds another output's load in some tables and not in others, or names none")
                if other is not None:
                    arc.held = (other[0][0], delay.held)
                arc.figures[f"{edge}_delay"] = at_point(delay, path)
                arc.figures[f"{edge}_transition"] = at_point(slew, path)
            matching = []
            for power in powers:
                power_related = single(power, "related_pin", path)
                if power_related and power_related[0] == [name]:
                    matching.append(power)
            if len(matching) != 1:
                raise BenchError(f"{path}:{pin.line}: {macro} {output} has {len(matching)} internal_power groups from {name}, not one")
            for edge in EDGES:
                energy = read_table(one_group(matching[0].groups, f"{edge}_power", f"the internal_power from {name} to {output} of {macro}", path, matching[0].line),
                                    templates, path, energy_fj, time_ps, cap_ff)
                arc.figures[f"{edge}_energy"] = at_point(energy, path)
            arcs[(name, output)] = arc
        missing = [name for name in expected if name not in seen]
        if missing:
            raise BenchError(f"{path}:{pin.line}: {macro} {output} depends on {', '.join(missing)}, but has no timing group from it")

    leakage = []
    if stick.inputs:
        mean = one_value(cell, "cell_leakage_power", path) * leakage_pw
        groups = [group for group in cell.groups if group.kind == "leakage_power"]
        by_state = {}
        for group in groups:
            when = single(group, "when", path)
            if when is None:
                raise BenchError(f"{path}:{group.line}: a leakage_power group of {macro} with no when")
            function, names = parse_function(when[0][0], f"{path}:{when[1]}")
            if any(name not in stick.inputs for name in names):
                raise BenchError(f"{path}:{when[1]}: the when condition {when[0][0]} names a pin that is not an input of {macro}")
            matched = [index for index, state in enumerate(states(stick.inputs)) if function(state)]
            if len(matched) != 1:
                raise BenchError(f"{path}:{when[1]}: the when condition {when[0][0]} holds in {len(matched)} input states, not one")
            if matched[0] in by_state:
                raise BenchError(f"{path}:{when[1]}: a second leakage_power group for {when[0][0]}")
            by_state[matched[0]] = (when[0][0], one_value(group, "value", path) * leakage_pw)
        if len(by_state) != 1 << len(stick.inputs):
            raise BenchError(f"{path}:{cell.line}: {macro} gives leakage in {len(by_state)} of its {1 << len(stick.inputs)} input states")
        leakage = [by_state[index] for index in sorted(by_state)]
        average = sum(value for _, value in leakage) / len(leakage)
        if abs(average - mean) > 1e-3 * abs(average) + 1e-6:
            raise BenchError(f"{path}:{cell.line}: {macro}'s cell_leakage_power is {mean:.6g} pW, but the mean of its states {average:.6g} pW")
    else:
        # a cell without inputs has one state, so its leakage, where it has any, is that state's
        mean = one_value(cell, "cell_leakage_power", path, required=False)
        if mean is not None:
            mean *= leakage_pw
            leakage = [("-", mean)]
    return Corner(corner, path, area, capacitance, max_capacitance, arcs, leakage, mean)


# signoff's report

CARRY_LINE = re.compile(r"^(penalty_pct|slowest_ps) = ([-+0-9.eE]+)$|^(worst|slowest) case: (\w+)$")


def read_report(path):
    """The figures of signoff's report, which must come from a run whose spec check ran."""
    if not Path(path).exists():
        raise BenchError(f"{path} is missing; signoff run {SIGNOFF} writes it")
    text = read_text(path, BenchError)
    try:
        report = json.loads(text)
    except json.JSONDecodeError as failure:
        raise BenchError(f"{path}:{failure.lineno}: not a JSON report ({failure.msg})") from None
    if not isinstance(report, dict) or not isinstance(report.get("figures"), dict) or not isinstance(report.get("checks"), dict):
        raise BenchError(f"{path}: the report has no figures or checks")
    if "spec" not in report["checks"]:
        raise BenchError(f"{path}: the report has no spec check, which gives the carry figures")
    for name, value in report["figures"].items():
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise BenchError(f"{path}: the figure {name} is not a number")
    return report


def figure(report, name, path):
    if name not in report["figures"]:
        raise BenchError(f"{path}: the report has no figure {name}")
    return float(report["figures"][name])


def spec_items(report, path):
    items = report["checks"]["spec"].get("items") if isinstance(report["checks"]["spec"], dict) else None
    if not isinstance(items, list):
        raise BenchError(f"{path}: the spec check has no items")
    return items


def read_carry_log(path):
    """penalty_pct, slowest_ps and the two cases from a carry bench's output."""
    if not Path(path).exists():
        raise BenchError(f"{path} is missing; signoff run {SIGNOFF} writes it")
    found = {}
    for number, line in enumerate(read_text(path, BenchError).split("\n"), start=1):
        match = CARRY_LINE.match(line.strip())
        if not match:
            continue
        if match.group(1):
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"{path}:{number}: cannot read {line.strip()}") from None
        else:
            found[match.group(3)] = match.group(4)
    missing = [name for name in ("penalty_pct", "slowest_ps", "worst", "slowest") if name not in found]
    if missing:
        raise BenchError(f"{path}: the bench printed no {', '.join(missing)}")
    return found


def carry_figures(stick, report, sources):
    """Per corner the carry penalty and the slowest extracted carry delay, each held to the report."""
    path = sources.report
    result = {}
    for corner in CORNERS:
        result[corner] = read_carry_log(sources.carry_log(stick.name, corner))
    worst = figure(report, f"spec.carry_penalty_{stick.name}", path)
    greatest = max(result[corner]["penalty_pct"] for corner in CORNERS)
    if abs(worst - greatest) > 0.005:
        raise BenchError(f"{path}: spec.carry_penalty_{stick.name} is {worst}, but its benches give {greatest} at most")
    for corner in CORNERS:
        names = [
            item.get("name") for item in spec_items(report, path)
            if isinstance(item, dict) and str(item.get("name", "")).startswith(f"carry_delay_{stick.name}_")
            and str(item.get("text", "")).split(";")[0].endswith(f" at {corner}")
        ]
        if len(names) != 1:
            raise BenchError(f"{path}: {len(names)} spec items carry_delay_{stick.name}_* at {corner}, not one")
        delay = figure(report, f"spec.{names[0]}", path)
        if abs(delay - result[corner]["slowest_ps"]) > 0.005:
            raise BenchError(f"{path}: spec.{names[0]} is {delay}, but the bench at {corner} gives {result[corner]['slowest_ps']}")
        result[corner]["delay_ps"] = delay
    return result


# picture

def digest(path):
    if not Path(path).exists():
        raise BenchError(f"{path} is missing; make cells writes it")
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def png_chunks(data, path):
    if data[:8] != b"\x89PNG\r\n\x1a\n":
        raise BenchError(f"{path}: not a PNG file")
    chunks, position = [], 8
    while position < len(data):
        if position + 8 > len(data):
            raise BenchError(f"{path}: the PNG ends inside a chunk")
        length, kind = struct.unpack(">I4s", data[position:position + 8])
        end = position + 12 + length
        if end > len(data):
            raise BenchError(f"{path}: the PNG ends inside a chunk")
        chunks.append((kind, data[position + 8:position + 8 + length], data[position:end]))
        position = end
    if not chunks or chunks[-1][0] != b"IEND":
        raise BenchError(f"{path}: the PNG has no IEND")
    return chunks


def recorded_digest(path):
    """The layout digest that the picture was drawn from, or None for a missing picture."""
    if not Path(path).exists():
        return None
    for kind, body, _ in png_chunks(Path(path).read_bytes(), path):
        if kind == b"tEXt" and body.startswith(DIGEST_KEY + b"\0"):
            return body[len(DIGEST_KEY) + 1:].decode("latin-1")
    raise BenchError(f"{path}: the picture records no layout digest")


def with_text(data, key, value, path):
    body = key + b"\0" + value.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    chunks = png_chunks(data, path)
    return data[:8] + b"".join(raw for _, _, raw in chunks[:-1]) + chunk + chunks[-1][2]


def draw(gds, png, pdk_root):
    """The cell's drawn layers at a fixed scale, with the GDS's digest in a tEXt chunk."""
    try:
        import klayout.db as db
        import klayout.lay as lay
    except ImportError as failure:
        raise BenchError(f"KLayout's Python module cannot be imported ({failure})") from None
    properties = Path(pdk_root) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if not properties.exists():
        raise BenchError(f"{properties} is missing")
    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        view.set_layer_properties(layers, node)
        layers.next()
    box = view.cellview(index).cell.dbbox()
    if box.empty():
        raise BenchError(f"{gds}: the top cell is empty")
    width = round((box.width() + 2 * MARGIN_UM) * PIXELS_PER_UM)
    height = round((box.height() + 2 * MARGIN_UM) * PIXELS_PER_UM)
    target = db.DBox(box.left - MARGIN_UM, box.bottom - MARGIN_UM, box.right + MARGIN_UM, box.top + MARGIN_UM)
    png.parent.mkdir(parents=True, exist_ok=True)
    scratch = png.with_suffix(".drawing.png")
    view.save_image_with_options(str(scratch), width, height, 1, 2, 0, target, False)
    data = with_text(scratch.read_bytes(), DIGEST_KEY, digest(gds), scratch)
    scratch.unlink()
    png.write_bytes(data)


# page

@dataclass
class Cell:
    stick: Stick
    abstract: Abstract
    sites: int
    corners: dict
    carry: dict
    area: float


def collect(stick, sources, libraries, report, site):
    macro = f"{LIBRARY}__{stick.name}"
    abstract = read_lef(sources.lef(stick.name), macro)
    signals = sorted(name for name, items in abstract.pins.items() if items["USE"] == "SIGNAL")
    if signals != sorted(stick.inputs + stick.outputs):
        raise BenchError(f"{sources.lef(stick.name)}: the signal pins are {signals}, but the stick's {sorted(stick.inputs + stick.outputs)}")
    area = abstract.width * abstract.height
    sites = round(abstract.width / site)
    if abs(sites * site - abstract.width) > 1e-6:
        raise BenchError(f"{sources.lef(stick.name)}: the width {abstract.width} is not a whole number of {site} um sites")
    reported = figure(report, f"{macro}.area_um2", sources.report)
    if abs(reported - area) > 1e-6 * area:
        raise BenchError(f"{sources.report}: {macro}.area_um2 is {reported}, but its LEF gives {area:.4f}")
    corners = {}
    for corner in CORNERS:
        library, path = libraries[corner]
        corners[corner] = read_corner(library, path, corner, stick, abstract)
        if abs(corners[corner].area - area) > 1e-6 * area:
            raise BenchError(f"{path}: {macro}'s area is {corners[corner].area}, but its LEF gives {area:.4f}")
    carry = carry_figures(stick, report, sources) if stick.carry else None
    return Cell(stick, abstract, sites, corners, carry, area)


def number(point, digits):
    text = f"{point.value:.{digits}f}"
    return text + " *" if point.interpolated else text


DIRECTIONS = {"INPUT": "input", "OUTPUT": "output", "INOUT": "inout"}
USES = {"POWER": "power", "GROUND": "ground", "SIGNAL": "signal"}
ROW_CELLS = {
    "welltap": (
        "This is the row's well tap. It ties the n-well to VPWR and the substrate to VGND through n and p "
        "taps under the rails, and has no logic. Taps are placed in every row before the other cells, so "
        "that every p-diffusion lies within 15 um of an n tap in its merged well (LU.3)."
    ),
    "spacer": (
        "This is a fill cell. It holds the rails, the n-well, hvi, hvntm and the implants over {sites} "
        "and has no devices. Fills are placed in the gaps of a routed row, where these layers would "
        "otherwise break off between cells."
    ),
}


def page(cell, sources):
    stick, abstract = cell.stick, cell.abstract
    macro = f"{LIBRARY}__{stick.name}"
    gds = f"build/{TEMPLATE}/gds/{macro}.gds"
    lines = [
        f"<!-- generated by {GENERATOR} (make datasheets); do not edit -->",
        f"# {macro}",
        "",
    ]
    if stick.outputs:
        lines.append(", ".join(f"{output} = {stick.texts[output]}" for output in stick.outputs) + ".")
    else:
        sites = f"{cell.sites} site" + ("s" if cell.sites != 1 else "")
        lines.append(ROW_CELLS.get(stick.kind, "This cell has no logic pins.").format(sites=sites))
    lines += [
        "",
        f"![layout of {macro}]({macro}.png)",
        "",
        f"The picture is drawn by KLayout's Python module from {gds} (written by `make cells`) with the "
        f"kit's layer properties, at {PIXELS_PER_UM} pixels per um, and shows the n-well, diffusion, taps, poly, licon, "
        "li1, mcon and met1.",
        "",
    ]

    if stick.outputs:
        lines += ["## Function", ""]
        columns = stick.inputs + stick.outputs
        lines.append("| " + " | ".join(columns) + " |")
        lines.append("|" + "---|" * len(columns))
        for state in states(stick.inputs):
            row = [str(state[name]) for name in stick.inputs] + [str(stick.functions[output](state)) for output in stick.outputs]
            lines.append("| " + " | ".join(row) + " |")
        lines.append("")

    lines += ["## Pins", ""]
    tt, ss = CORNERS
    lines += [
        f"| pin | direction | use | capacitance at {tt} (fF) | capacitance at {ss} (fF) | max_capacitance at {tt} (fF) | max_capacitance at {ss} (fF) |",
        "|---|---|---|---|---|---|---|",
    ]
    order = stick.inputs + stick.outputs + sorted(name for name in abstract.pins if name not in stick.inputs + stick.outputs)
    for name in order:
        items = abstract.pins[name]
        row = [name, DIRECTIONS.get(items["DIRECTION"], items["DIRECTION"].lower()), USES.get(items["USE"], items["USE"].lower())]
        for kind in ("capacitance", "max_capacitance"):
            for corner in CORNERS:
                values = getattr(cell.corners[corner], kind)
                row.append(f"{values[name]:.2f}" if name in values else "-")
        lines.append("| " + " | ".join(row) + " |")
    lines += [
        "",
        "## Area",
        "",
        f"{cell.area:.4f} um2, {abstract.width:.3f} um by {abstract.height:.3f} um ({cell.sites} sites of "
        f"{abstract.site}), from the LEF of `make cells`.",
        "",
    ]

    if any(cell.corners[corner].arcs for corner in CORNERS):
        lines += [
            "## Timing and energy",
            "",
            f"Each figure is the entry of its Liberty table at an input transition of {SLEW_PS / 1000:g} ns "
            f"and a load of {LOAD_FF:g} fF, the same point for every cell of the library. Rise and fall "
            "name the output edge, which a negative-unate output takes from the opposite input edge and a "
            "non-unate output from either. The energy of an output edge is its internal energy as the "
            "characterisation rules define it (section Tables and measures), which leaves out the energy "
            "that charges the load.",
            "",
        ]
        held = sorted({arc.held for corner in CORNERS for arc in cell.corners[corner].arcs.values() if arc.held})
        for other, load in held:
            outputs = sorted({arc.output for arc in cell.corners[tt].arcs.values() if arc.held})
            lines += [f"The arcs to {', '.join(outputs)} are read with {other} loaded to {load:.1f} fF, as their tables hold it.", ""]
        lines += [
            "| arc | sense | corner | rise delay (ps) | rise transition (ps) | rise energy (fJ) | fall delay (ps) | fall transition (ps) | fall energy (fJ) |",
            "|---|---|---|---|---|---|---|---|---|",
        ]
        interpolated = False
        for key in cell.corners[tt].arcs:
            for corner in CORNERS:
                arc = cell.corners[corner].arcs.get(key)
                if arc is None:
                    raise BenchError(f"{cell.corners[corner].path}: {macro} has no arc from {key[0]} to {key[1]}")
                values = []
                for edge in EDGES:
                    values += [
                        number(arc.figures[f"{edge}_delay"], 1),
                        number(arc.figures[f"{edge}_transition"], 1),
                        number(arc.figures[f"{edge}_energy"], 2),
                    ]
                interpolated |= any(point.interpolated for point in arc.figures.values())
                first = [f"{key[0]} to {key[1]}", arc.sense.replace("_", " ")] if corner == tt else ["", ""]
                lines.append("| " + " | ".join(first + [corner] + values) + " |")
        lines.append("")
        if interpolated:
            lines += ["Entries marked * are interpolated bilinearly, because the point is not on that table's indices.", ""]

    if any(cell.corners[corner].leakage for corner in CORNERS):
        lines += [
            "## Leakage",
            "",
            "| corner | mean over the input states (pW) | worst state | worst (pW) |",
            "|---|---|---|---|",
        ]
        for corner in CORNERS:
            state, value = worst_state(cell.corners[corner].leakage)
            lines.append(f"| {corner} | {cell.corners[corner].mean_leakage:.3g} | {state} | {value:.3g} |")
        lines.append("")

    if cell.carry:
        lines += [
            "## Carry",
            "",
            f"These figures come from `signoff run {SIGNOFF}`, whose carry bench (`python3 benches/carry.py "
            f"{stick.name}`) times the carry input of the third cell of a four-cell chain to its carry output, "
            "once on the cells' CDL and once on their extracted netlists. The penalty is 100 (extracted / "
            "CDL - 1) of the worst of the four carry cases, and the delay is that of the slowest extracted "
            "case.",
            "",
            "| corner | carry penalty (%) | worst case | slowest extracted carry delay (ps) | slowest case |",
            "|---|---|---|---|---|",
        ]
        for corner in CORNERS:
            figures = cell.carry[corner]
            lines.append(
                f"| {corner} | {figures['penalty_pct']:.2f} | {figures['worst']} | {figures['delay_ps']:.2f} | {figures['slowest']} |"
            )
        lines.append("")

    lines += ["## Sources", "", "| figures | run |", "|---|---|", "| pins, area and picture | `make cells` (`lifta build hv`) |"]
    if stick.outputs:
        characterised = " and ".join(f"`lifta char {TEMPLATE} {corner}`" for corner in CORNERS)
        lines.append(
            "| capacitance, max_capacitance, delay, transition, energy and leakage | `make lib` "
            f"({characterised} on the netlists of `signoff extract {SIGNOFF}`) |"
        )
    if cell.carry:
        lines.append(f"| carry penalty and carry delay | `signoff run {SIGNOFF}` |")
    lines.append("")
    return "\n".join(lines)


# runs

def build(sources):
    """{name: (page text, cell)} for every cell of the cell folder."""
    sticks = read_sticks(sources.cells)
    libraries = {}
    for corner in CORNERS:
        libraries[corner] = load_liberty(sources.liberty(corner))
    report = read_report(sources.report)
    site = site_width(sources.site())
    pages = {}
    for stick in sticks:
        cell = collect(stick, sources, libraries, report, site)
        pages[f"{LIBRARY}__{stick.name}"] = (page(cell, sources), cell)
    return pages


def write(pages, folder, sources, pdk_root, redraw=False):
    folder.mkdir(parents=True, exist_ok=True)
    for name, (text, cell) in pages.items():
        (folder / f"{name}.md").write_text(text)
        picture = folder / f"{name}.png"
        gds = sources.gds(cell.stick.name)
        if redraw or recorded_digest(picture) != digest(gds):
            draw(gds, picture, pdk_root)
    for stale in sorted(folder.glob(f"{LIBRARY}__*")):
        if stale.stem not in pages:
            stale.unlink()


def check(pages, folder, sources):
    """Lines for every page that differs from its rebuild, and every picture drawn from another
    layout."""
    problems = []
    for name, (text, cell) in pages.items():
        path = folder / f"{name}.md"
        shown = relative(path, sources.root)
        if not path.exists():
            problems.append(f"{shown}: missing; make datasheets writes it")
        else:
            committed = read_text(path, BenchError)
            if committed != text:
                old, new = committed.split("\n"), text.split("\n")
                line = next((n for n, (a, b) in enumerate(zip(old, new), start=1) if a != b), min(len(old), len(new)) + 1)
                problems.append(f"{shown}:{line}: differs from a rebuild; run make datasheets")
        picture = folder / f"{name}.png"
        recorded = recorded_digest(picture)
        if recorded is None:
            problems.append(f"{relative(picture, sources.root)}: missing; make datasheets draws it")
        elif recorded != digest(sources.gds(cell.stick.name)):
            problems.append(f"{relative(picture, sources.root)}: drawn from another layout than {relative(sources.gds(cell.stick.name), sources.root)}; run make datasheets")
    for extra in sorted(folder.glob(f"{LIBRARY}__*")):
        if extra.stem not in pages:
            problems.append(f"{relative(extra, sources.root)}: no cell of {relative(sources.cells, sources.root)} has this page")
    return problems


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check", action="store_true", help="rebuild the pages in memory and compare them with the committed ones")
    parser.add_argument("--redraw", action="store_true", help="draw every picture again, even where its layout is unchanged")
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheets"))
    parser.add_argument("--build", default=str(ROOT / "build"))
    parser.add_argument("--report", help="signoff's report.json (default build/signoff/hv-gds/report.json)")
    arguments = parser.parse_args()
    sources = Sources(ROOT, Path(arguments.build), Path(arguments.report) if arguments.report else None)
    folder = Path(arguments.out)
    try:
        pages = build(sources)
        if arguments.check:
            problems = check(pages, folder, sources)
            for line in problems:
                print(f"datasheet.py: {line}", file=sys.stderr)
            if problems:
                return 1
            print(f"datasheet.py: {len(pages)} pages equal their rebuild")
            return 0
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise BenchError("PDK_ROOT is not set, and the picture takes the kit's layer properties")
        write(pages, folder, sources, pdk_root, arguments.redraw)
    except BenchError as error:
        print(f"datasheet.py: {error}", file=sys.stderr)
        return 1
    print(f"datasheet.py: wrote {len(pages)} pages to {relative(folder, ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
