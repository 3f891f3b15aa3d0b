#!/usr/bin/env python3
"""The routed block's GDS: KLayout merges the DEF with the cells' GDS, by the flow's def2stream.py."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "block"
sys.path.insert(0, str(ROOT / "benches"))

from textfile import read_text  # noqa: E402


def technology(platform_lyt, lefs):
    """The platform's KLayout technology with this block's LEF files in place of the flow's merged one."""
    text = read_text(platform_lyt, lambda message: SystemExit(f"stream.py: {message}"))
    entries = "".join(f"<lef-files>{path}</lef-files>" for path in lefs)
    result, count = re.subn(r"<lef-files>[^<]*</lef-files>", entries, text, count=1)
    if count != 1:
        raise SystemExit(f"stream.py: {platform_lyt} has no <lef-files> entry")
    return result


def main():
    flow = Path(os.environ.get("FLOW_HOME", ""))
    kit = Path(os.environ.get("PDK_ROOT", "")) / "sky130A"
    platform_lyt = flow / "platforms" / "sky130hd" / "sky130hd.lyt"
    script = flow / "util" / "def2stream.py"
    technology_lef = kit / "libs.ref" / "sky130_fd_sc_hd" / "techlef" / "sky130_fd_sc_hd__nom.tlef"
    for path in (platform_lyt, script, technology_lef):
        if not path.exists():
            print(f"stream.py: {path} is missing; FLOW_HOME and PDK_ROOT must name the flow and the kit", file=sys.stderr)
            return 1
    lefs = [technology_lef] + sorted((ROOT / "build" / "hv" / "lef").glob("*.lef"))
    gds = sorted((ROOT / "build" / "hv" / "gds").glob("*.gds"))
    lyt = OUT / "adder8.lyt"
    lyt.write_text(technology(platform_lyt, lefs))
    command = [
        "klayout", "-zz",
        "-rd", "design_name=adder8",
        "-rd", f"in_def={OUT / 'adder8.def'}",
        "-rd", f"in_files={' '.join(str(path) for path in gds)}",
        "-rd", "seal_file=",
        "-rd", f"out_file={OUT / 'adder8.gds'}",
        "-rd", f"tech_file={lyt}",
        "-rd", "layer_map=",
        "-r", str(script),
    ]
    run = subprocess.run(command, capture_output=True, text=True, errors="replace")
    (OUT / "stream.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or not (OUT / "adder8.gds").exists():
        print(f"stream.py: KLayout failed with {run.returncode}, see {OUT / 'stream.log'}", file=sys.stderr)
        return 1
    print(f"wrote {(OUT / 'adder8.gds').relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
