# ----------------------------------------------------------------------
# groups.py   tree copy with the mismatch of chosen devices held off
# ----------------------------------------------------------------------
"""Copies the project into a folder for a mismatch run by groups.

    python3 -m pumice_quad.groups OUTPUT (--only | --hold) GROUP [GROUP ...]

A group is SUBCKT or SUBCKT:PATTERN, where PATTERN is a regular expression
on the instance name. --only leaves the kit's mismatch draw on the devices
of the groups and sets mm_ok=0 on every other kit device of cells/;
--hold sets it on the devices of the groups alone. Run signoff from the
copy with --schematic, because an extracted cell carries no mm_ok.
"""

import re
import shutil
import sys
from pathlib import Path

KIT_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rhigh", "rppd")
COPIED = ("cells", "benches", "signoff", "mismatch", "pumice_quad", "tests", "crossings")


class GroupError(Exception):
    pass


def parse_group(text):
    subckt, _, pattern = text.partition(":")
    return subckt, re.compile(pattern or ".*")


def in_groups(subckt, instance, groups):
    return any(subckt == name and pattern.fullmatch(instance) for name, pattern in groups)


def hold_mismatch(lines, groups, only):
    """Lines of one netlist with mm_ok=0 where the groups say; the count of
    devices changed and the subcircuits seen."""
    subckt, changed, seen, out = None, 0, set(), []
    for line in lines:
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            subckt = words[1]
            seen.add(subckt)
        elif head == ".ends":
            subckt = None
        elif subckt and head.startswith("x") and any(w in KIT_DEVICES for w in words):
            chosen = in_groups(subckt, words[0], groups)
            if chosen != only:
                code, dollar, comment = line.partition("$")
                line = code.rstrip() + " mm_ok=0" + (" " + dollar + comment if dollar else "\n")
                if not line.endswith("\n"):
                    line += "\n"
                changed += 1
        out.append(line)
    return out, changed, seen


def copy_tree(root, output, groups, only):
    output = Path(output)
    if output.exists():
        shutil.rmtree(output)
    for name in COPIED:
        if (root / name).is_dir():
            shutil.copytree(root / name, output / name)
    if (root / "build" / "gds").is_dir():
        shutil.copytree(root / "build" / "gds", output / "build" / "gds")
    total, seen = 0, set()
    for netlist in sorted((output / "cells").glob("*.sp")):
        lines, changed, names = hold_mismatch(netlist.read_text().splitlines(keepends=True), groups, only)
        netlist.write_text("".join(lines))
        total += changed
        seen |= names
    missing = {name for name, _ in groups} - seen
    if missing:
        raise GroupError(f"no subcircuit {', '.join(sorted(missing))} in cells/")
    if total == 0:
        raise GroupError("no device changed")
    return total


def main(argv):
    if len(argv) < 3 or argv[1] not in ("--only", "--hold"):
        print(__doc__, file=sys.stderr)
        return 2
    groups = [parse_group(text) for text in argv[2:]]
    try:
        count = copy_tree(Path.cwd(), argv[0], groups, argv[1] == "--only")
    except GroupError as error:
        print(f"groups: {error}", file=sys.stderr)
        return 1
    print(f"{argv[0]}: mm_ok=0 on {count} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
