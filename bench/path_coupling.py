#!/usr/bin/env python3
# ==============================================================================
# path_coupling.py      extracted core with its I-Q coupling moved to ground
# ==============================================================================

import argparse
import pathlib
import re
import sys

# Nets of each path by name. Shared nets (supplies, vg1, vcas, dline and the
# unnamed wiring nets) belong to neither.
I_NET = re.compile(r"^(i[a-z0-9]*|ci\d+b?|xdi_\w+|xri_\w+|xpi_\w+|gi[ab]|sign_i|swi[ab])$")
Q_NET = re.compile(r"^(q[a-z0-9]*|cq\d+b?|xdq_\w+|xrq_\w+|xpq_\w+|gq[ab]|sign_q|swq[ab])$")


def side(net):
    if I_NET.match(net):
        return "i"
    if Q_NET.match(net):
        return "q"
    return None


def decouple(text, nets=None):
    """Each capacitor between an I net and a Q net becomes two of the same
    value from each net to vss, so every net keeps its load."""
    lines, moved = [], 0
    for line in text.splitlines():
        fields = line.split()
        if (len(fields) == 4 and fields[0][0] in "cC" and {side(fields[1]), side(fields[2])} == {"i", "q"}
                and (nets is None or (nets.match(fields[1]) and nets.match(fields[2])))):
            lines.append(f"{fields[0]}_a {fields[1]} vss {fields[3]}")
            lines.append(f"{fields[0]}_b {fields[2]} vss {fields[3]}")
            moved += 1
            continue
        lines.append(line)
    return "\n".join(lines) + "\n", moved


def main():
    parser = argparse.ArgumentParser(description="Move the I-Q coupling capacitors of an extracted core to ground")
    parser.add_argument("netlist", help="folded extraction, rewritten in place")
    parser.add_argument("--nets", type=re.compile, help="only those whose two nets match this expression")
    args = parser.parse_args()
    path = pathlib.Path(args.netlist)
    try:
        text, moved = decouple(path.read_text(), args.nets)
    except OSError as error:
        print(f"path_coupling: {error}", file=sys.stderr)
        return 1
    if moved == 0:
        print(f"path_coupling: {path} holds no capacitor between the paths", file=sys.stderr)
        return 1
    path.write_text(text)
    print(f"moved {moved} capacitors between the I and Q paths to vss")
    return 0


if __name__ == "__main__":
    sys.exit(main())
