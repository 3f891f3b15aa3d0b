#!/usr/bin/env python3
"""Each corner's Liberty as ABC reads it (yosys-abc read_lib), with the cells of the library's
dont-use list left out."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import textfile  # noqa: E402
from textfile import read_text  # noqa: E402

TIMEOUT = 120
CELL = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")

# ABC's own lines of a good read, with -w
COMMAND = re.compile(r'======== ABC command line ".*"')
PARSED = re.compile(r"Parsing finished successfully\.\s+Parsing time =\s+[\d.]+ sec")
SKIPPED = re.compile(r'Scl_LibertyReadGenlib\(\) skipped (?:[\w-]+ )?cell "([^"]+)"(?: [\w+ ]+)?\.')
LIBRARY = re.compile(r'Library "([^"]*)" from "([^"]*)" has (\d+) cells \((\d+) skipped: [^)]*\)\.\s+Time =\s+[\d.]+ sec')
MEMORY = re.compile(r"Memory =\s+[\d.]+ MB\. Time =\s+[\d.]+ sec")

# ABC warns of a library with no two-input gate or with a two-output cell. The hv library is both,
# and it is mapped beside a full library, so these lines pass.
EXPECTED = [
    re.compile(r"Warnings: genlib library reader cannot detect the AND2, NAND2, OR2, and NOR2 gate\."),
    re.compile(r"Some parts of the supergate-based technology mapper may not work correctly\."),
    re.compile(r'Warning: Detected \d+ multi-output cells \(for example, "[^"]+"\)\.'),
]


class CheckError(Exception):
    pass


def read_list(path):
    """The cell names of a dont-use list, one on each line; blank lines are allowed."""
    text = read_text(path, CheckError)
    cells = []
    for number, line in enumerate(text.splitlines(), 1):
        name = line.strip()
        if not name:
            continue
        if not CELL.fullmatch(name):
            raise CheckError(f"{path}:{number}: '{name}' is not one cell name")
        if name in cells:
            raise CheckError(f"{path}:{number}: {name} is listed twice")
        cells.append(name)
    if not cells:
        raise CheckError(f"{path}: the list names no cell")
    return cells


def read_template(path):
    """(name, library) of a row template."""
    _, template = textfile.read_template(path, CheckError)
    return template["name"], template["library"]


def corner_libraries(name, library, limits_path, build):
    """BUILD/NAME/lib/CORNER/LIBRARY__CORNER.lib for each corner of the limits file."""
    corners = textfile.read_toml(limits_path, CheckError)[1].get("corner")
    if not isinstance(corners, list) or not corners:
        raise CheckError(f"{limits_path}: no [[corner]]")
    paths = []
    for corner in corners:
        corner_name = corner.get("name") if isinstance(corner, dict) else None
        if not isinstance(corner_name, str) or not CELL.fullmatch(corner_name):
            raise CheckError(f"{limits_path}: a [[corner]] without a name")
        paths.append(str(Path(build) / name / "lib" / corner_name / f"{library}__{corner_name}.lib"))
    return paths


def judge(output, returncode, liberty, cells):
    """(cells read, problems) of one read_lib run; no problem means ABC read the library."""
    problems = []
    if returncode < 0:
        problems.append(f"yosys-abc is stopped by signal {-returncode}")
    elif returncode:
        problems.append(f"yosys-abc exits with {returncode}")

    parsed, count, skipped = False, None, []
    for line in output.splitlines():
        text = line.strip()
        if not text or COMMAND.fullmatch(text) or MEMORY.fullmatch(text):
            continue
        if any(pattern.fullmatch(text) for pattern in EXPECTED):
            continue
        if PARSED.fullmatch(text):
            parsed = True
            continue
        match = SKIPPED.fullmatch(text)
        if match:
            skipped.append(match.group(1))
            continue
        match = LIBRARY.fullmatch(text)
        if match and count is None:
            if match.group(2) != str(liberty):
                problems.append(f"ABC names the file {match.group(2)}")
            count = int(match.group(3))
            continue
        problems.append(f"ABC prints '{text}'")

    if not parsed:
        problems.append("ABC does not say that the parsing finished")
    if count is None:
        problems.append("ABC prints no count of the library's cells")
    elif count == 0:
        problems.append("ABC takes no cell from it")
    for cell in cells:
        if cell not in skipped:
            problems.append(f"the dont-use list names {cell}, which ABC does not find in the library")
    return count, problems


def read_library(liberty, cells):
    """yosys-abc's output and exit status for one Liberty file."""
    if re.search(r'[\s;"]', str(liberty)):
        raise CheckError("ABC's command line cannot take this path")
    script = " ".join(["read_lib"] + [f"-X {cell}" for cell in cells] + ["-w", str(liberty)])
    try:
        run = subprocess.run(
            ["yosys-abc", "-c", script], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, timeout=TIMEOUT
        )
    except OSError as error:
        raise CheckError(f"yosys-abc cannot be started ({error.strerror})") from None
    except subprocess.TimeoutExpired:
        raise CheckError(f"yosys-abc does not finish reading {liberty} in {TIMEOUT} s") from None
    return run.stdout.decode("utf-8", "replace"), run.returncode, script


def check(liberty, cells, logs):
    """One line for the Liberty file, and whether ABC read it."""
    if not Path(liberty).is_file():
        return f"{liberty}: missing; make lib writes it", False
    try:
        output, returncode, script = read_library(liberty, cells)
    except CheckError as error:
        return f"{liberty}: {error}", False
    count, problems = judge(output, returncode, liberty, cells)
    log = Path(logs) / f"{Path(liberty).stem}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(f"yosys-abc -c '{script}'\n{output}")
    if problems:
        more = f" and {len(problems) - 1} more, see {log}" if len(problems) > 1 else f", see {log}"
        return f"{liberty}: not read, {problems[0]}{more}", False
    return f"{liberty}: read, {count} cells, {len(cells)} of the dont-use list left out", True


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("liberty", nargs="*", help="Liberty files (default: every corner of the limits file)")
    parser.add_argument("--template", default="templates/hv.toml")
    parser.add_argument("--limits", help="the corners (default signoff/NAME.limits.toml)")
    parser.add_argument("--dont-use", help="the cells that ABC must not read (default lib/NAME/yosys/dont_use.txt)")
    parser.add_argument("--build", default="build", help="the build folder of the default Liberty files")
    parser.add_argument("--logs", help="folder of yosys-abc's output (default build/NAME/abc)")
    args = parser.parse_args(argv)

    try:
        name, library = read_template(args.template)
        cells = read_list(args.dont_use or f"lib/{name}/yosys/dont_use.txt")
        libraries = args.liberty or corner_libraries(name, library, args.limits or f"signoff/{name}.limits.toml", args.build)
    except CheckError as error:
        print(f"abc_read: {error}")
        print("ABC READ FAIL: the template, the corners or the dont-use list cannot be read")
        return 1

    logs = args.logs or str(Path(args.build) / name / "abc")
    unread = 0
    for liberty in libraries:
        line, read = check(liberty, cells, logs)
        print(line)
        unread += not read
    if unread:
        print(f"ABC READ FAIL: {unread} of {len(libraries)} Liberty files not read")
        return 1
    print(f"ABC READ PASS: {len(libraries)} Liberty files read by yosys-abc without {', '.join(cells)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
