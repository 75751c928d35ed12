#!/usr/bin/env python3
# ==============================================================================
# split_fingers.py      finger-split netlists with mismatch by group
# ==============================================================================

import argparse
import pathlib
import re
import shutil
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CIRCUIT = ROOT / "circuit"
FILES = ("core", "bias", "hybrid", "reflect", "match", "wilkinson", "coil", "blaps")

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
PASSIVES = ("cap_cmim", "rppd", "rhigh", "rsil")

# MOS groups by the subcircuit that holds the device
MOS_GROUPS = {
    "core_pair":     "stacks",
    "core_replica":  "top_replicas",
    "core_vg1":      "vg1_replica",
    "core_dac_unit": "dac",
    "core_dac_bit":  "dac",
    "core":          "bm_switches",
}
GROUPS = ("stacks", "top_replicas", "vg1_replica", "dac", "bias", "bm_switches", "passives")

# Only the core is drawn. The bias block stays a schematic, one draw an instance.
DRAWN = {"stacks", "top_replicas", "vg1_replica", "dac", "bm_switches"}

# Kit mismatch terms, each held off by its own .param override
TERMS = {
    "length":    ("dl_mm", "dw_mm"),
    "threshold": ("delvto_mm", "factuo_mm"),
}

# Term variants: name, group, term held off
TERM_VARIANTS = (
    ("top_replicas_threshold", "top_replicas", "length"),
    ("top_replicas_length",    "top_replicas", "threshold"),
)

# A term is held off with a sigma of 1e-20, not zero, because ngspice's agauss
# makes no draw for a zero sigma, which would shift every later draw of the
# sample and change the term that stays on.
HELD_OFF = "1e-20"

# Junction geometry of the kit's MOS subcircuit
Z1   = 0.34e-6
Z2   = 0.38e-6
WMIN = 0.15e-6

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(Exception):
    """A circuit line that the splitter cannot place or read."""


def number(text):
    found = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?", text.lower())
    if not found:
        raise NetlistError(f"'{text}' is not a plain number")
    return float(found.group(1)) * SCALE.get(found.group(2) or "", 1.0)


def junctions(width, fingers):
    """as, ad, ps, pd of a whole device, as the kit computes them when they are zero."""
    finger = max(width / fingers, WMIN)
    if fingers % 2:
        area = finger * (Z1 + (fingers - 1) / 2 * Z2)
        perimeter = 2 * (finger * ((fingers - 1) / 2 + 1) + Z1 + (fingers - 1) / 2 * Z2)
        return area, area, perimeter, perimeter
    source_area = finger * (2 * Z1 + max(0, (fingers - 2) / 2) * Z2)
    drain_area = finger * Z2 / 2 * fingers
    source_perimeter = 2 * (finger * (2 + max(fingers - 2, 0) / 2) + 2 * Z1 + max(fingers - 2, 0) / 2 * Z2)
    drain_perimeter = (finger + Z2) * fingers
    return source_area, drain_area, source_perimeter, drain_perimeter


# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------

def logical_lines(text):
    """Lines with continuations joined and inline $ comments removed."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def group_of(model, subcircuit, path):
    if model in PASSIVES:
        return "passives"
    if path.stem == "bias":
        return "bias"
    if subcircuit in MOS_GROUPS:
        return MOS_GROUPS[subcircuit]
    raise NetlistError(f"{path.name}: MOS in subcircuit {subcircuit} belongs to no group")


def device_lines(fields, model, mismatch, split):
    """One kit device as one instance, or one instance a finger."""
    name = fields[0]
    position = fields.index(model)
    nodes = fields[1:position]
    parameters = dict(field.split("=", 1) for field in fields[position + 1:])
    if "mm_ok" in parameters:
        raise NetlistError(f"{name} already sets mm_ok")
    parameters["mm_ok"] = "1" if mismatch else "0"
    fingers = int(number(parameters.get("ng", "1")))
    if model not in MOS or not split or fingers == 1:
        return [" ".join([name, *nodes, model] + [f"{key}={value}" for key, value in parameters.items()])]

    own = any(number(parameters.get(key, "0")) != 0 for key in ("as", "ad", "ps", "pd"))
    if own or number(parameters.get("m", "1")) != 1:
        raise NetlistError(f"{name} gives its own junctions or m, which the splitter does not share out")
    width = number(parameters["w"])
    finger_width = width / fingers
    source, drain = finger_junctions(width, fingers)
    lines = []
    for finger in range(fingers):
        values = dict(parameters)
        values |= {"w": f"{finger_width:.6g}", "ng": "1",
                   "as": f"{source[0]:.6g}", "ad": f"{drain[0]:.6g}",
                   "ps": f"{source[1]:.6g}", "pd": f"{drain[1]:.6g}"}
        lines.append(" ".join([f"{name}_f{finger}", *nodes, model] + [f"{key}={value}" for key, value in values.items()]))
    return lines


def finger_junctions(width, fingers):
    """((as, ps), (ad, pd)) of one single-finger instance: a share of the whole device's totals.

    The whole device's junctions are the kit's totals for its shared
    diffusions. Each finger takes 1/ng of them, which gives the same junction
    capacitance in the PSP model as the whole device.
    """
    source_area, drain_area, source_perimeter, drain_perimeter = junctions(width, fingers)
    return ((source_area / fingers, source_perimeter / fingers),
            (drain_area / fingers, drain_perimeter / fingers))


def rewrite(path, selected, split):
    """Text of one circuit file, with mm_ok set by group and the fingers of the groups in split split."""
    output = []
    subcircuit = None
    counts = {}
    for line in logical_lines(path.read_text()):
        stripped = line.strip()
        lower = stripped.lower()
        if lower.startswith(".subckt"):
            subcircuit = stripped.split()[1]
        elif lower.startswith(".ends"):
            subcircuit = None
        fields = stripped.split()
        model = next((field for field in fields if field in MOS + PASSIVES), None)
        if not fields or not lower.startswith("x") or model is None:
            output.append(line)
            continue
        group = group_of(model, subcircuit, path)
        counts[group] = counts.get(group, 0) + 1
        output += device_lines(fields, model, group in selected, group in split)
    return "\n".join(output) + "\n", counts


# ------------------------------------------------------------------------------
# Variants
# ------------------------------------------------------------------------------

def write_variant(folder, selected, split):
    """One folder of netlists, mismatch on in groups selected, fingers split in groups split."""
    folder.mkdir(parents=True, exist_ok=True)
    counts = {}
    for name in FILES:
        source = CIRCUIT / f"{name}.spice"
        text, found = rewrite(source, selected, split)
        for group, count in found.items():
            counts[group] = counts.get(group, 0) + count
        (folder / source.name).write_text(
            f"* generated by bench/split_fingers.py from circuit/{source.name}; do not edit\n" + text)
    return counts


def term_override(term):
    """.param lines that hold one kit mismatch term off in every MOS."""
    if term not in TERMS:
        raise NetlistError(f"no mismatch term {term}; terms are {', '.join(TERMS)}")
    values = [f"sg13g2_lv_{kind}_{name}={HELD_OFF}" for kind in ("nmos", "pmos") for name in TERMS[term]]
    return [f"* {term} mismatch held off", ".param " + " ".join(values)]


def hold_term_off(folder, term):
    """Put the override at the head of the variant's blaps.spice, which every deck includes after the kit."""
    path = folder / "blaps.spice"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:1] + term_override(term) + lines[1:]) + "\n")


def write_terms_deck(folder):
    """A deck of one r1 replica device with mismatch on, which prints the drawn l, w, delvto and factuo.

    It includes the variant's blaps.spice for its override alone, so a known
    answer shows that the override takes effect and leaves the other term's
    draw as it was.
    """
    device = "@n.xterm.nsg13_lv_nmos"
    lines = [
        "* one top-gate replica device with the variant's mismatch terms",
        f".include {folder.resolve() / 'blaps.spice'}",
        "xterm d g 0 0 sg13_lv_nmos w=25u l=0.13u ng=5 mm_ok=1",
        "vd d 0 0.6",
        "vg g 0 0.6",
        ".control",
        "set num_threads=1",
        "op",
        *[f"echo \"term_{name} = $&{device}[{name}]\"" for name in ("l", "w", "delvto", "factuo")],
        ".endc",
        ".end",
    ]
    (folder / "terms.cir").write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Extracted core
# ------------------------------------------------------------------------------
# The channel simulates the drawn core from its extraction, so the core's
# devices take their mismatch switch there. Each device of the extraction is
# named after its schematic device by layout/fold.py.

EXTRACTED_GROUPS = (
    ("xpi_xm", "stacks"), ("xpq_xm", "stacks"),
    ("xri_", "top_replicas"), ("xrq_", "top_replicas"),
    ("xvg_", "vg1_replica"),
    ("xdi_", "dac"), ("xdq_", "dac"), ("xdummy", "dac"),
    ("xsw", "bm_switches"),
)


def extracted_group(name, model):
    if model in PASSIVES:
        return "passives"
    for prefix, group in EXTRACTED_GROUPS:
        if name.startswith(prefix):
            return group
    raise NetlistError(f"extracted device {name} belongs to no group")


def extracted_core(lines, selected):
    """The extraction's lines with mm_ok set on every kit device by group."""
    output = []
    for line in lines:
        fields = line.split()
        model = next((field for field in fields if field in MOS + PASSIVES), None)
        if not fields or not fields[0].lower().startswith("x") or model is None:
            output.append(line)
            continue
        output += device_lines(fields, model, extracted_group(fields[0], model) in selected, False)
    return "\n".join(output) + "\n"


def fold_module():
    sys.path.insert(0, str(ROOT / "layout"))
    import fold  # noqa: E402
    return fold


def write_extracted(folder, magic, judged, selected, apart):
    """core.extracted.spice of one variant: the judged netlist, or Magic's with every finger apart."""
    if apart:
        header, _, named, kept = fold_module().fold(magic, CIRCUIT / "core.spice", "core")
        lines, source = [header, *named, *kept, ".ends core"], f"{magic}, every finger apart"
    else:
        lines = [line for line in pathlib.Path(judged).read_text().splitlines() if not line.startswith("*")]
        source = f"{judged}, as sign-off simulates it"
    text = extracted_core(lines, selected)
    (folder / "core.extracted.spice").write_text(
        f"* generated by bench/split_fingers.py from {source}; do not edit\n" + text)


def main():
    parser = argparse.ArgumentParser(description="Write netlists with mismatch by group, one folder a group")
    parser.add_argument("output", help="folder for the variants, for example build/shares/netlists")
    parser.add_argument("--extracted", default=str(ROOT / "build" / "extracted" / "core.spice"),
                        help="Magic's extraction of the core (signoff extract signoff/core.toml core)")
    parser.add_argument("--folded", default=str(ROOT / "build" / "layout" / "core.folded.spice"),
                        help="the core netlist that the channel's sign-off simulates (make folded)")
    args = parser.parse_args()
    output = pathlib.Path(args.output)
    if output.exists():
        shutil.rmtree(output)

    # Every variant simulates the core netlist that the channel's sign-off
    # simulates, except split, whose core fingers all stay apart as Magic drew
    # them. The blocks that are not drawn keep their instances.
    everything = set(GROUPS)
    try:
        for group in GROUPS:
            write_variant(output / group, {group}, set())
            write_extracted(output / group, args.extracted, args.folded, {group}, False)
        counts = write_variant(output / "all", everything, set())
        write_extracted(output / "all", args.extracted, args.folded, everything, False)
        write_variant(output / "split", everything, set())
        write_extracted(output / "split", args.extracted, args.folded, everything, True)
        for name, group, term in TERM_VARIANTS:
            write_variant(output / name, {group}, set())
            write_extracted(output / name, args.extracted, args.folded, {group}, False)
            hold_term_off(output / name, term)
        for folder in output.iterdir():
            write_terms_deck(folder)
    except (NetlistError, OSError, ValueError, KeyError) as error:
        print(f"split_fingers: {error}", file=sys.stderr)
        return 1
    except Exception as error:  # a FoldError of layout/fold.py
        if type(error).__name__ != "FoldError":
            raise
        print(f"split_fingers: {error}", file=sys.stderr)
        return 1

    for group in GROUPS:
        print(f"{group:<14} {counts.get(group, 0):4d} kit instances in the schematic files")
    return 0


if __name__ == "__main__":
    sys.exit(main())
