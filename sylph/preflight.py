# ============================================================================
# preflight.py   kit, tools and Python checked before a build
# ============================================================================

# Runs under the system python3 before the project's environment exists, so
# it imports only the standard library and sylph.spice, which needs no more.

import argparse
import os
import shutil
import sys
from pathlib import Path

from sylph.spice import KIT

PYTHON_LEAST = (3, 11)
TOOLS = ("ngspice", "xschem", "magic")

# Kit files that the tables, benches, schematic and layout read
KIT_FILES = (
    "libs.tech/ngspice/.spiceinit",
    "libs.tech/ngspice/models/cornerMOSlv.lib",
    "libs.tech/ngspice/models/cornerRES.lib",
    "libs.tech/ngspice/models/cornerCAP.lib",
    "libs.tech/ngspice/osdi/psp103.osdi",
    "libs.tech/ngspice/osdi/r3_cmc.osdi",
    "libs.tech/xschem/xschemrc",
    "libs.tech/magic/ihp-sg13g2.magicrc",
)


def problems(pdk_root, tools=TOOLS, path=None, version=None):
    """Everything that stops a build, as one sentence each; empty when all is there."""
    found = []
    version = sys.version_info[:2] if version is None else tuple(version)
    if version < PYTHON_LEAST:
        found.append(f"python3 is {'.'.join(map(str, version))}, the project needs "
                     f"{'.'.join(map(str, PYTHON_LEAST))} or newer")

    if not pdk_root:
        found.append(f"PDK_ROOT is not set; point it at the folder that holds {KIT}")
    else:
        kit = Path(pdk_root) / KIT
        if not kit.is_dir():
            found.append(f"no kit {KIT} under PDK_ROOT {pdk_root} ({kit} is not a folder)")
        else:
            missing = [name for name in KIT_FILES if not (kit / name).is_file()]
            if missing:
                found.append(f"kit {kit} lacks {', '.join(missing)}")

    for tool in tools:
        if shutil.which(tool, path=path) is None:
            found.append(f"{tool} is not on PATH")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sylph preflight",
                                     description="Check the kit, the tools and Python before a build; "
                                                 "writes nothing.")
    parser.add_argument("--tools", default=" ".join(TOOLS),
                        help="tools that must be on PATH, separated by spaces or commas "
                             f"(default: {' '.join(TOOLS)})")
    args = parser.parse_args(argv)
    tools = [tool for tool in args.tools.replace(",", " ").split() if tool]
    pdk_root = os.environ.get("PDK_ROOT", "")
    found = problems(pdk_root, tools)
    if found:
        for text in found:
            print(f"preflight: {text}", file=sys.stderr)
        print("preflight: stopped before anything was written", file=sys.stderr)
        return 1
    print(f"preflight: kit {Path(pdk_root) / KIT}, tools {' '.join(tools)}, "
          f"python {'.'.join(map(str, sys.version_info[:3]))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
