#!/usr/bin/env python3
"""OpenROAD's pin access on every cell of a template, each placed alone in a small design."""

import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from textfile import read_text  # noqa: E402

TECH_LEF = "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
KIT_TRACKS = "platforms/sky130hd/make_tracks.tcl"
TEMPLATE_TRACKS = (("li1", "x", "li1_x"), ("met1", "x", "met1_x"), ("met1", "y", "met1_y"))

NO_ACCESS = re.compile(r"\[(?:ERROR|WARNING) DRT-0073\] No access point for [^/\s]+/(\S+) ")
ERROR = re.compile(r"^\[ERROR [A-Z]+-\d+\].*$", re.MULTILINE)
RESULT = re.compile(r"^pins: (ports|reached)(.*)$", re.MULTILINE)
# the two cores of the CI machine
WORKERS = 2
USAGE = "usage: pins.py [TEMPLATE] (every cell of cells/ on templates/TEMPLATE.toml, default hv)"


class PinsError(Exception):
    pass


def load_toml(path):
    try:
        return tomllib.loads(read_text(path, PinsError))
    except tomllib.TOMLDecodeError as error:
        raise PinsError(f"{path}: {error}") from error


def template_tracks(template, path):
    """The template's li1 and met1 tracks as OpenROAD's script takes them: layer, axis, pitch, offset."""
    words = []
    for layer, axis, key in TEMPLATE_TRACKS:
        track = template.get("tracks", {}).get(key)
        if not isinstance(track, dict) or not all(isinstance(track.get(name), (int, float)) for name in ("pitch", "offset")):
            raise PinsError(f"{path}: [tracks] needs {key} with a pitch and an offset")
        words += [layer, axis, f"{track['pitch']:.3f}", f"{track['offset']:.3f}"]
    return " ".join(words)


def signal_ports(stick, path):
    ports = []
    for key in ("inputs", "outputs"):
        value = stick.get(key, [])
        if not isinstance(value, list) or not all(isinstance(port, str) for port in value):
            raise PinsError(f"{path}: {key} must be a list of port names")
        ports += value
    return ports


def drc_nets(report):
    """The count of violations in a detailed-routing DRC report, and the nets they name."""
    count = len(re.findall(r"^violation type:", report, re.MULTILINE))
    nets = sorted(set(re.findall(r"\bnet:(\S+)", report)))
    return count, nets


def judge(cell, ports, returncode, log, drc):
    """The verdict on one cell's run: None where OpenROAD reaches every port, else the reason.
    `drc` is the text of the DRC report, or None where the run wrote none."""
    unreachable = NO_ACCESS.findall(log)
    if unreachable:
        return f"{cell}: OpenROAD finds no access point for {', '.join(unreachable)} (DRT-0073)"
    if returncode != 0:
        errors = ERROR.findall(log)
        if errors:
            return f"{cell}: OpenROAD stops with {errors[-1]}"
        return f"{cell}: OpenROAD exits with {returncode} and prints no error"
    found = RESULT.findall(log)
    if [kind for kind, _ in found] != ["ports", "reached"]:
        return f"{cell}: the log does not end its run with one 'pins: ports' and one 'pins: reached' line"
    lef_pins, reached = (words.split() for _, words in found)
    if sorted(lef_pins) != sorted(ports):
        return f"{cell}: the LEF's signal pins ({' '.join(lef_pins)}) are not the stick's ({' '.join(ports)})"
    missing = [port for port in ports if port not in reached]
    if missing:
        return f"{cell}: OpenROAD leaves {', '.join(missing)} unrouted"
    if not ports:
        return None
    if drc is None:
        return f"{cell}: detailed routing wrote no DRC report"
    count, nets = drc_nets(drc)
    if count:
        plural = "" if count == 1 else "s"
        return f"{cell}: detailed routing leaves {count} violation{plural}, on nets {', '.join(nets) or 'not named'}"
    if drc.strip():
        return f"{cell}: the DRC report holds no violation that can be read, but is not empty"
    return None


def run_cell(cell, ports, environment, out):
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    environment = dict(environment, PINS_CELL=cell, PINS_OUT=str(out))
    command = ["openroad", "-no_init", "-exit", "-threads", "1", str(ROOT / "block" / "pins.tcl")]
    try:
        result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, errors="replace")
    except OSError as error:
        raise PinsError(f"openroad cannot be started ({error.strerror})") from error
    log = result.stdout + result.stderr
    (out / "openroad.log").write_text(log)
    return judge(cell, ports, result.returncode, log, read_report(out / "drc.rpt"))


def read_report(path):
    """The DRC report's text, or None where OpenROAD wrote none."""
    if not path.exists():
        return None
    return read_text(path, PinsError)


def main(arguments):
    if len(arguments) > 1 or any(argument.startswith("-") for argument in arguments):
        print(USAGE, file=sys.stderr)
        return 2
    template_name = arguments[0] if arguments else "hv"
    template_path = ROOT / "templates" / f"{template_name}.toml"
    template = load_toml(template_path)
    library = template.get("library")
    site = template.get("site", {}).get("name")
    if not isinstance(library, str) or not isinstance(site, str):
        raise PinsError(f"{template_path}: needs library and [site] name")

    kit = {}
    for variable, relative in (("PDK_ROOT", TECH_LEF), ("FLOW_HOME", KIT_TRACKS)):
        base = os.environ.get(variable)
        if not base:
            raise PinsError(f"{variable} is not set")
        path = Path(base) / relative
        if not path.is_file():
            raise PinsError(f"{path} does not exist")
        kit[variable] = path

    lef = ROOT / "build" / template_name / "lef"
    site_lef = lef / f"{library}.site.lef"
    if not site_lef.is_file():
        raise PinsError(f"{site_lef} does not exist; make cells writes it")
    environment = dict(
        os.environ,
        PINS_TECH_LEF=str(kit["PDK_ROOT"]),
        PINS_KIT_TRACKS=str(kit["FLOW_HOME"]),
        PINS_SITE_LEF=str(site_lef),
        PINS_SITE=site,
        PINS_TRACKS=template_tracks(template, template_path),
    )

    sticks = sorted((ROOT / "cells").glob("*.stick"))
    if not sticks:
        raise PinsError(f"{ROOT / 'cells'} holds no .stick file")
    cells = []
    for path in sticks:
        stick = load_toml(path)
        name = stick.get("name")
        if not isinstance(name, str):
            raise PinsError(f"{path}: no cell name")
        cells.append((f"{library}__{name}", signal_ports(stick, path)))

    def reach(cell, ports):
        cell_lef = lef / f"{cell}.lef"
        if not cell_lef.is_file():
            return f"{cell}: {cell_lef} does not exist (see build/{template_name}/failed)"
        return run_cell(cell, ports, dict(environment, PINS_CELL_LEF=str(cell_lef)), ROOT / "build" / "pins" / cell)

    # one OpenROAD thread a cell and WORKERS cells at once; the results are printed in cell order
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        reasons = list(pool.map(lambda item: reach(*item), cells))

    failures = []
    for (cell, ports), reason in zip(cells, reasons):
        if reason:
            failures.append(reason)
            print(f"{cell:<28} fails")
        elif ports:
            print(f"{cell:<28} reaches {', '.join(ports)}")
        else:
            print(f"{cell:<28} has no signal pin")
    for reason in failures:
        print(f"pins: {reason}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except PinsError as error:
        print(f"pins: {error}", file=sys.stderr)
        sys.exit(1)
