#!/usr/bin/env python3
# ==============================================================================
# fold.py               folds the fingers of the extracted core into devices
# ==============================================================================
#
# Sign-off's extraction of the drawn core (build/extracted/core.spice, by
# Magic) holds every finger as its own transistor: about 1,160 of them
# against 80 in the schematic, which makes the channel's benches five to six
# times slower. This script writes the project's own extraction: the fingers
# that share gate, bulk and the pair of source and drain nets become one
# instance with ng = the number of fingers, w = their sum, and ad, as, pd and
# ps summed with each finger's source and drain turned to the instance's.
# Each folded instance is named after the schematic device that it stands for
# (xpi.xm1 becomes xpi_xm1), so that benches can probe it. Every capacitor,
# resistor and MIM of Magic's netlist is kept as it is.
#
# Usage: python3 layout/fold.py EXTRACTED SCHEMATIC CELL OUT [--fingers]
#
# The top-gate replicas (APART) keep their fingers apart under those names,
# one instance a finger, because the kit draws the length once an instance and
# a folded replica's one draw overstated their mismatch (design note 38).
# With --fingers every device's fingers stay apart, as Magic wrote them, each
# renamed after its device (xpi_xm1_f0, xpi_xm1_f1, ...), for the mismatch
# shares run, which needs to tell the device groups apart.
#
# A finger that matches no schematic device with the same terminals fails the
# run, except a dummy whose four terminals are one net, which is kept as a
# device of its own. A schematic device that no finger matches fails too, as
# does a folded width more than 1 % away from the schematic's.

import collections
import pathlib
import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("ad", "as", "pd", "ps")
APART = ("xri_", "xrq_")
WIDTH_TOLERANCE = 0.01


class FoldError(Exception):
    pass


def value(text):
    """A SPICE number with an SI suffix."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
             "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise FoldError(f"not a number: {text}")
    return float(match.group(1)) * scale.get(match.group(2) or "", 1.0)


def logical_lines(path):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in pathlib.Path(path).read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def split_instance(line):
    """Name, nodes, model and parameters of an X line."""
    words = line.split()
    params = {}
    positional = []
    for word in words[1:]:
        if "=" in word:
            key, text = word.split("=", 1)
            params[key.lower()] = text
        else:
            positional.append(word)
    return words[0], positional[:-1], positional[-1], params


# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

def read_subckts(path):
    subckts = {}
    current = None
    for line in logical_lines(path):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = (words[1], words[2:], [])
            subckts[words[1]] = current
        elif head == ".ends":
            current = None
        elif current is not None and head.startswith("x"):
            current[2].append(split_instance(line))
    return subckts


def flatten(subckts, cell):
    """Leaf MOS devices of CELL as (path, model, d, g, s, b, w)."""
    devices = []

    def walk(name, nets, prefix):
        ports, body = subckts[name][1], subckts[name][2]
        local = dict(zip(ports, nets))
        for instance, nodes, model, params in body:
            mapped = [local.get(node, prefix + node) for node in nodes]
            if model in subckts:
                walk(model, mapped, prefix + instance + "_")
            elif model in MOS_MODELS:
                devices.append((prefix + instance, model, *mapped,
                                value(params["w"])))

    walk(cell, subckts[cell][1], "")
    return devices


# ------------------------------------------------------------------------------
# Folding
# ------------------------------------------------------------------------------

def key_of(model, d, g, s, b, length):
    return (model, g, b, frozenset((d, s)), length)


def fold(extracted, schematic, cell, apart=()):
    """Header, folded devices, every finger named, and the other elements.

    A device whose name starts with one of apart keeps its fingers apart in
    the folded list too, one instance a finger as Magic extracted them.
    """
    subckts = read_subckts(schematic)
    if cell not in subckts:
        raise FoldError(f"{schematic}: no subckt {cell}")
    wanted = collections.OrderedDict()
    for path, model, d, g, s, b, width in flatten(subckts, cell):
        wanted.setdefault((model, g, b, frozenset((d, s))), []).append(
            (path, d, width))

    header, kept, fingers = None, [], collections.OrderedDict()
    for line in logical_lines(extracted):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            header = line
        elif head == ".ends":
            continue
        elif head.startswith("x"):
            name, nodes, model, params = split_instance(line)
            if model not in MOS_MODELS:
                kept.append(line)
                continue
            d, g, s, b = nodes
            length = params["l"]
            fingers.setdefault((model, g, b, frozenset((d, s)), length),
                               []).append((name, d, s, params))
        else:
            kept.append(line)
    if header is None:
        raise FoldError(f"{extracted}: no .subckt line")

    folded, named, dummies = [], [], 0
    for (model, g, b, pair, length), group in fingers.items():
        targets = wanted.pop((model, g, b, pair), None)
        if targets is None:
            if len({g, b} | pair) != 1:
                raise FoldError(f"{group[0][0]} ({model} g={g} b={b} "
                                f"{sorted(pair)}) matches no schematic device")
            dummies += 1
            name, drain = f"xdummy{dummies}", sorted(pair)[0]
            target_width = None
        else:
            name = targets[0][0]
            drain = targets[0][1]
            target_width = sum(width for _, _, width in targets)
        source = (set(pair) - {drain}) or {drain}
        source = source.pop()

        sums = dict.fromkeys(SUMMED, 0.0)
        width = 0.0
        fingers_apart = []
        for index, (_, finger_drain, finger_source, params) in enumerate(group):
            fingers_apart.append(f"{name}_f{index} {finger_drain} {g} {finger_source} {b} {model} "
                                 + " ".join(f"{key}={text}" for key, text in params.items()))
            width += value(params["w"])
            turned = finger_drain != drain
            sums["ad"] += value(params["as" if turned else "ad"])
            sums["as"] += value(params["ad" if turned else "as"])
            sums["pd"] += value(params["ps" if turned else "pd"])
            sums["ps"] += value(params["pd" if turned else "ps"])
        if target_width is not None and \
                abs(width - target_width) > WIDTH_TOLERANCE * target_width:
            raise FoldError(f"{name}: fingers sum to {width * 1e6:.3f} um, "
                            f"the schematic to {target_width * 1e6:.3f} um")
        named += fingers_apart
        if name.startswith(tuple(apart)):
            folded += fingers_apart
            continue
        folded.append(
            f"{name} {drain} {g} {source} {b} {model} "
            f"w={width * 1e6:.4g}u l={length} ng={len(group)} "
            f"ad={sums['ad'] * 1e12:.6g}p as={sums['as'] * 1e12:.6g}p "
            f"pd={sums['pd'] * 1e6:.6g}u ps={sums['ps'] * 1e6:.6g}u")

    if wanted:
        missing = ", ".join(paths[0][0] for paths in wanted.values())
        raise FoldError(f"no fingers found for {missing}")
    return header, sorted(folded), sorted(named), kept


def main(argv, apart=APART):
    fingers = "--fingers" in argv
    argv = [word for word in argv if word != "--fingers"]
    if len(argv) != 5:
        print("usage: python3 layout/fold.py EXTRACTED SCHEMATIC CELL OUT [--fingers]",
              file=sys.stderr)
        return 2
    extracted, schematic, cell, out = argv[1:]
    try:
        header, folded, named, kept = fold(extracted, schematic, cell, apart)
    except (FoldError, OSError, KeyError) as error:
        print(f"fold: {error}", file=sys.stderr)
        return 1
    how = "its fingers named" if fingers else "its fingers folded"
    if apart and not fingers:
        how += f" except {', '.join(apart)}"
        if not any(line.startswith(tuple(apart)) for line in folded):
            print(f"fold: no device starts with {', '.join(apart)}", file=sys.stderr)
            return 1
    devices = named if fingers else folded
    text = [f"* {cell}, extracted by Magic with {how} by "
            f"layout/fold.py (generated, not edited)",
            header, *devices, *kept, f".ends {cell}"]
    pathlib.Path(out).parent.mkdir(parents=True, exist_ok=True)
    pathlib.Path(out).write_text("\n".join(text) + "\n")
    print(f"fold: {len(devices)} devices from "
          f"{extracted}, {len(kept)} other elements kept")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
