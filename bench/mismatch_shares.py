#!/usr/bin/env python3
# ==============================================================================
# mismatch_shares.py    mismatch share of each device group
# ==============================================================================

import argparse
import datetime
import json
import math
import pathlib
import re
import shlex
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "bench/shares.toml"
CORNER = "slow_cold"
PHASE_LIMIT_DEG = 4.0

# Runs in order: each group alone, every group together, folded and with the
# core's fingers apart, then the top-gate replicas with one kit term held off
VARIANTS = (
    ("stacks",                 "Stacks, M1 to M6 of both pairs",                              "folded"),
    ("top_replicas",           "Top-gate replicas",                                           "folded"),
    ("vg1_replica",            "Input-gate replica",                                          "folded"),
    ("dac",                    "DAC units and bit switches",                                  "folded"),
    ("bias",                   "Bias block: reference, gate-line master, mirrors, switches",  "schematic, not drawn"),
    ("bm_switches",            "BM switches",                                                 "folded"),
    ("passives",               "MIM capacitors and resistors",                                "no fingers"),
    ("all",                    "Every group at once",                                         "folded"),
    ("split",                  "Every group at once, core fingers apart",                     "apart, as Magic drew them"),
    ("top_replicas_threshold", "Top-gate replicas, threshold and mobility alone",             "folded"),
    ("top_replicas_length",    "Top-gate replicas, length and width alone",                   "folded"),
)
TERM_VARIANTS = ("top_replicas_threshold", "top_replicas_length")
TERM_BASE = "top_replicas"
JUDGED = ROOT / "build" / "layout" / "core.folded.spice"

FIGURE = re.compile(r"(?m)^phase_rms_deg\s*=\s*(\S+)")
SECONDS = re.compile(r"(?m)^sample_s\s*=\s*(\S+)")
SAMPLE = re.compile(r"sample (\d+)")
TERM = re.compile(r"(?m)^term_(l|w|delvto|factuo)\s*=\s*(\S+)")
# The 14 GHz bench leaves the other states rows unmeasured on purpose, so only
# a failed command counts here.
FAILED = re.compile(r"exited with|had not finished|timed out|SIGNOFF ERROR", re.IGNORECASE)
REASON = re.compile(r"ngspice: '[^']*'|exited with \d+|timed out")
RECORD = re.compile(r"(?m)^<!-- record (\w+) (\{.*\}) -->$")

# The share run of 2026-12-22 was written by an earlier form of this script,
# which kept no per-group record. Its rows are carried over as that document
# states them until each group is run again.
LEGACY_RUN = {
    "invocation": "make mismatch-shares SAMPLES=40",
    "command": f"signoff sim {CONFIG} states --corner {CORNER} --samples 40 -j N -D group=NAME",
    "commit": "0b29051",
    "changed": None,
    "started": "2026-12-22",
}


class RunError(Exception):
    """A variant that did not simulate, or left no figures."""


# ------------------------------------------------------------------------------
# Source state
# ------------------------------------------------------------------------------

def source_state():
    """Commit of HEAD and the tracked files that differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                            capture_output=True, text=True)
    if head.returncode != 0 or status.returncode != 0 or not head.stdout.strip():
        raise RunError("git could not name the commit")
    changed = sorted(line[3:] for line in status.stdout.splitlines() if line.strip())
    return {"commit": head.stdout.strip(), "changed": changed}


def commit_text(run):
    if run["changed"] is None:
        return f"{run['commit']} with local changes that were not listed"
    if run["changed"]:
        return f"{run['commit']} with uncommitted changes to {', '.join(run['changed'])}"
    return f"{run['commit']}, clean"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_variant(folder, variant, samples, signoff, cores, invocation, source):
    command = [signoff, "sim", CONFIG, "states", "--corner", CORNER, "--samples", str(samples),
               "-j", str(cores), "-D", f"group={variant}"]
    record = {"invocation": invocation, "command": " ".join(command), "samples": samples,
              "started": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
              "core": JUDGED.read_text().splitlines()[0], **source}
    (folder / f"{variant}.run.json").write_text(json.dumps(record, indent=1) + "\n")
    command += ["--out", str(folder / variant)]
    print(" ".join(command), flush=True)
    start = time.monotonic()
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder / f"{variant}.time").write_text(f"{time.monotonic() - start:.0f}\n")
    text = done.stdout + done.stderr
    (folder / f"{variant}.log").write_text(text)

    # Exit code 1 also stands for a missed row or a failed sample, which are
    # results here; a failed nominal run is told when the figures are read.
    if done.returncode not in (0, 1):
        raise RunError(f"{variant}: exit code {done.returncode}; see {folder / variant}.log")


def read_variant(folder, variant):
    """(nominal (fwd, bwd), {sample: (fwd, bwd)}, [seconds a sample], wall seconds, {sample: reason}).

    A sample that did not simulate gives its reason instead of figures, and
    counts as a sample outside 4 deg.
    """
    nominal, samples, seconds, failed = None, {}, [], {}
    for header in sorted((folder / variant / "spec" / "states").glob("*/header.spice")) + \
            sorted((folder / variant / "spec" / "states").glob("*/*/header.spice")):
        title = header.read_text().splitlines()[0]
        log = (header.parent / "command.log").read_text()
        values = [float(value) for value in FIGURE.findall(log)]
        found = SAMPLE.search(title)
        if found and not values and FAILED.search((folder / f"{variant}.log").read_text()):
            reason = REASON.search(log)
            failed[int(found.group(1))] = reason.group(0) if reason else "no figures"
            continue
        if len(values) != 2 or not all(math.isfinite(value) for value in values):
            raise RunError(f"{header.parent}: {len(values)} phase figures instead of 2")
        if found:
            samples[int(found.group(1))] = tuple(values)
            seconds += [float(value) for value in SECONDS.findall(log)]
        elif nominal is None:
            nominal = tuple(values)
        else:
            raise RunError(f"{folder / variant}: two runs without a sample number")
    if nominal is None or not samples:
        raise RunError(f"{folder / variant}: no nominal run or no samples")
    wall = float((folder / f"{variant}.time").read_text())
    return nominal, samples, seconds, wall, failed


def share(nominal, samples, direction):
    increases = [values[direction] - nominal[direction] for values in samples.values()]
    return math.sqrt(sum(value * value for value in increases) / len(increases))


def summary(folder, variant):
    """The figures of one variant's run, with the record of how it was started."""
    run_file = folder / f"{variant}.run.json"
    if not run_file.is_file():
        raise RunError(f"{run_file} is missing, so the run cannot be named")
    run = json.loads(run_file.read_text())
    nominal, samples, seconds, wall, failed = read_variant(folder, variant)
    if len(samples) + len(failed) != run["samples"]:
        raise RunError(f"{variant}: {len(samples) + len(failed)} samples found, {run['samples']} run")
    return {
        "run": run,
        "nominal": list(nominal),
        "share": [share(nominal, samples, direction) for direction in (0, 1)],
        "worst": [max(values[direction] for values in samples.values()) for direction in (0, 1)],
        "within": sum(max(values) <= PHASE_LIMIT_DEG for values in samples.values()),
        "count": run["samples"],
        "failed": {str(sample): reason for sample, reason in sorted(failed.items())},
        "wall_s": wall,
        "sample_s": sum(seconds) / len(seconds) if seconds else None,
        "samples": {str(sample): list(values) for sample, values in sorted(samples.items())},
    }


# ------------------------------------------------------------------------------
# Override check
# ------------------------------------------------------------------------------
# One replica device with mismatch on, in the base group's netlist and in each
# term variant's. A held-off term must leave the device at its drawn value,
# and the term that stays on must draw exactly what the base group drew.

def run_terms(folder, signoff, source):
    record = {"commands": [], **source}
    for variant in (TERM_BASE, *TERM_VARIANTS):
        command = [signoff, "sim", CONFIG, "terms", "--corner", CORNER, "--samples", "2", "-j", "1",
                   "-D", f"group={variant}"]
        record["commands"].append(" ".join(command))
        out = folder / f"terms_{variant}"
        done = subprocess.run(command + ["--out", str(out)], cwd=ROOT, capture_output=True, text=True)
        (folder / f"terms_{variant}.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise RunError(f"terms of {variant}: exit code {done.returncode}")
        record[variant] = read_terms(out)
    check_terms(record)
    (folder / "terms.json").write_text(json.dumps(record, indent=1) + "\n")
    return record


def read_terms(out):
    """[[l, w, delvto, factuo] of sample 1, of sample 2] from a terms run."""
    values = []
    for sample in (1, 2):
        log = out / "spec" / "terms" / f"{CORNER}_sample_{sample}" / "run.log"
        if not log.is_file():
            raise RunError(f"{log} is missing")
        found = dict(TERM.findall(log.read_text()))
        if set(found) != {"l", "w", "delvto", "factuo"}:
            raise RunError(f"{log}: terms {sorted(found)} instead of l, w, delvto and factuo")
        try:
            values.append([float(found[name]) for name in ("l", "w", "delvto", "factuo")])
        except ValueError:
            raise RunError(f"{log}: a term is not a number") from None
    return values


def check_terms(record):
    """Raise RunError unless each override holds its term off and keeps the other's draw."""
    def same(a, b):
        return math.isclose(a, b, rel_tol=1e-5, abs_tol=0)

    drawn = (0.13e-6, 25e-6)
    for base, threshold, length in zip(record[TERM_BASE], *(record[name] for name in TERM_VARIANTS)):
        if same(base[0], drawn[0]) or base[2] == 0:
            raise RunError("the base group drew no length or threshold mismatch")
        if not (same(threshold[0], drawn[0]) and same(threshold[1], drawn[1])):
            raise RunError(f"length held off, yet l = {threshold[0]:g} and w = {threshold[1]:g}")
        if not (same(threshold[2], base[2]) and same(threshold[3], base[3])):
            raise RunError("length held off, yet the threshold draw moved")
        if abs(length[2]) > 1e-12 or abs(length[3] - 1) > 1e-9:
            raise RunError(f"threshold held off, yet delvto = {length[2]:g} and factuo = {length[3]:g}")
        if not (same(length[0], base[0]) and same(length[1], base[1])):
            raise RunError("threshold held off, yet the length draw moved")


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def legacy_rows(text):
    """Summaries of the rows of a document written by the earlier form of this script."""
    labels = {label: name for name, label, _ in VARIANTS}
    rows, times, failed = {}, {}, {}
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if cells[0] not in labels:
            continue
        name = labels[cells[0]]
        if len(cells) == 6:
            pairs = [[float(value) for value in cell.split(" / ")] for cell in cells[2:5]]
            within, count = (int(value) for value in cells[5].split(" of "))
            rows[name] = {"nominal": pairs[0], "share": pairs[1], "worst": pairs[2],
                          "within": within, "count": count}
        elif len(cells) == 3 and cells[1].isdigit() and not cells[2].replace(".", "").isdigit():
            failed.setdefault(name, {})[cells[1]] = cells[2]
        elif len(cells) == 3:
            times[name] = (float(cells[1]), float(cells[2]))
    for name, row in rows.items():
        if name not in times:
            raise RunError(f"the earlier document gives no run time for {name}")
        row |= {"run": LEGACY_RUN, "failed": failed.get(name, {}), "wall_s": times[name][0],
                "sample_s": times[name][1], "samples": {}}
    return rows


def previous(path):
    """Summaries kept in the document that is to be rewritten, by variant."""
    if not path.is_file():
        return {}
    text = path.read_text()
    found = {name: json.loads(data) for name, data in RECORD.findall(text)}
    return found if found else legacy_rows(text)


def fingers(name, label, run):
    """How the group's devices are written, with the replicas apart where the judged netlist kept them so."""
    if label == "folded" and "except" in run.get("core", ""):
        return "folded, top-gate replica fingers apart"
    return label


def pair(values):
    return f"{values[0]:.2f} / {values[1]:.2f}"


def document(results, terms):
    labels = {name: (label, fingers) for name, label, fingers in VARIANTS}
    order = [name for name, _, _ in VARIANTS if name in results]
    missing = [labels[name][0] for name, _, _ in VARIANTS if name not in results]
    if not order:
        raise RunError("no group has a run or a record")
    lines = [
        "<!-- generated by bench/mismatch_shares.py (make mismatch-shares) from its own runs; do not edit -->",
        "",
        "# BLAPS mismatch shares",
        "",
        "The mismatch row of the specification is judged at slow and cold (ss, 1.08 V, -20 C,",
        "passives wcs) on 40 fixed-seed samples, on the channel with its core as drawn: the",
        "extraction of the core with the fingers of each device folded into one instance",
        "(`layout/fold.py`), except the top-gate replicas in the runs whose Fingers column",
        "says so. The runs below use the netlist that sign-off simulated when they were made.",
        "The kit draws dl and dw once for each instance, so a folded device carries the L and",
        "W spread of one instance, as on the schematic, and more than the drawn fingers would",
        "each alone. The run of",
        "every group with the core's fingers apart, one instance a finger as Magic extracted",
        "them, shows how far the folded netlist overstates the spread. The bias block is not",
        "drawn and keeps its schematic instances.",
        "",
        "In each run the kit's mismatch is switched on (`mm_ok=1`) in one group of devices",
        "and off (`mm_ok=0`) everywhere else. The figure of a sample is the RMS phase error",
        "at 14 GHz over the 64 states of the committed code table, forward and backward. The",
        "share of a group is the RMS over its samples of the increase of that figure over",
        "the nominal run of the same netlist. A sample that did not simulate is left out of",
        "the share and counts as outside 4 deg.",
        "",
        "## 1 Runs",
        "",
        "Each group's figures come from the run named below. The script command started the",
        "run, and the sign-off command is the one that it gave for the group, with its sample",
        "count. Every run adds one nominal run to its samples and uses the same fixed seeds.",
        "",
        "| Group | Script command | Sign-off command | Commit | Started |",
        "|---|---|---|---|---|",
    ]
    for name in order:
        run = results[name]["run"]
        lines.append(f"| {labels[name][0]} | `{run['invocation']}` | `{run['command']}` | "
                     f"{commit_text(run)} | {run['started']} |")
    if any(results[name]["run"] == LEGACY_RUN for name in order):
        lines += ["", "The rows of commit 0b29051 are carried over from the share run of 2026-12-22, as",
                  "the document of that run stated its command and commit. The form of this script",
                  "that made them recorded neither the groups given with --only nor the files that",
                  "differed from the commit, so those runs cannot be named more exactly."]
    # Records without the core netlist's line come from a form of this script
    # that named the commit current when each group began, while it wrote
    # every group's netlists at its start.
    early = {}
    for name in order:
        run = results[name]["run"]
        if run != LEGACY_RUN and "core" not in run:
            early.setdefault(run["invocation"], []).append(run)
    for invocation, runs in early.items():
        first = min(runs, key=lambda run: run["started"])
        if len({run["commit"] for run in runs}) > 1:
            lines += ["", f"The runs of `{invocation}` wrote their netlists at its start, on commit",
                      f"{first['commit']} with every core device folded. Their records name the commit that was",
                      "current when each group began, which for the later groups is not the one that",
                      "wrote their netlists."]
    if missing:
        lines += ["", f"No run is recorded for: {', '.join(missing)}."]

    counts = sorted({results[name]["count"] for name in order})
    lines += [
        "",
        "## 2 Shares",
        "",
        f"The shares at slow and cold from {' or '.join(str(count) for count in counts)} samples are given",
        "below, with the nominal figure of each netlist and the worst sample. Two values are",
        "forward and backward. Fingers tells how the group's own devices are written in its run.",
        "",
        "| Group | Fingers | Nominal (deg) | Share (deg) | Worst sample (deg) | Samples within 4 deg |",
        "|---|---|---|---|---|---|",
    ]
    for name in order:
        result = results[name]
        lines.append(f"| {labels[name][0]} | {fingers(name, labels[name][1], result['run'])} | "
                     f"{pair(result['nominal'])} | "
                     f"{pair(result['share'])} | {pair(result['worst'])} | "
                     f"{result['within']} of {result['count']} |")
    if any(count < 40 for count in counts):
        lines += ["", "A run of fewer than 40 samples is a reduced run, and its share carries a wide",
                  "statistical spread."]

    failures = [(labels[name][0], sample, reason) for name in order
                for sample, reason in results[name]["failed"].items()]
    if failures:
        lines += ["", "The samples below did not simulate, each with the reason that the bench gave.", "",
                  "| Group | Sample | Reason |", "|---|---|---|"]
        lines += [f"| {label} | {sample} | {reason} |" for label, sample, reason in failures]

    lines += term_lines(results, terms, labels)

    lines += [
        "",
        "## 4 Run times",
        "",
        "The run times below were measured on the shared 8-core machine, as many ngspice",
        "processes at a time as the run's -j, one thread each. A sample's time is that of its",
        "own command, from deck to figures.",
        "",
        "| Group | Wall time of the run (s) | Mean time a sample (s) |",
        "|---|---|---|",
    ]
    for name in order:
        result = results[name]
        mean = f"{result['sample_s']:.0f}" if result["sample_s"] is not None else "not recorded"
        lines.append(f"| {labels[name][0]} | {result['wall_s']:.0f} | {mean} |")

    lines += ["", "<!-- Records that the script reads back when it rewrites this document -->"]
    lines += [f"<!-- record {name} {json.dumps(results[name], separators=(',', ':'))} -->" for name in order]
    return "\n".join(lines) + "\n"


def term_lines(results, terms, labels):
    """Section 3, on the top-gate replicas' length and threshold terms, when they were run."""
    present = [name for name in (TERM_BASE, *TERM_VARIANTS) if name in results]
    if not any(name in results for name in TERM_VARIANTS):
        return []
    if terms is None:
        raise RunError("term variants are recorded without the override check (build/shares/terms.json)")
    lines = [
        "",
        "## 3 Length and threshold of the top-gate replicas",
        "",
        "The top-gate replicas were run again with one pair of the kit's mismatch terms held",
        "off: length and width (`sg13g2_lv_nmos_dl_mm`, `_dw_mm`), or threshold and mobility",
        "(`_delvto_mm`, `_factuo_mm`). `bench/split_fingers.py` puts a `.param` override of",
        "those sigmas at the head of the variant's `blaps.spice`, which every deck includes",
        "after the kit. The sigma is set to 1e-20 rather than 0, because ngspice's agauss",
        "makes no draw for a zero sigma, which would shift every later draw of a sample",
        "(design note 39).",
        "A sample of a term variant therefore holds the same draws as the same sample of",
        "the top-gate replica group, with one term removed.",
        "",
        "The override was checked on one r1 replica device (25 um, 0.13 um, 5 fingers) with",
        "mismatch on, in the netlist of each run, at seeds 1 and 2. The table below gives",
        "what the kit drew. The commands were",
        *[f"`{command}`" + ("," if index < len(terms["commands"]) - 1 else f", on commit {commit_text(terms)}.")
          for index, command in enumerate(terms["commands"])],
        "",
        "| Netlist | Seed | l (nm) | w (um) | delvto (mV) | factuo |",
        "|---|---|---|---|---|---|",
    ]
    names = {TERM_BASE: labels[TERM_BASE][0], **{name: labels[name][0] for name in TERM_VARIANTS}}
    for name in (TERM_BASE, *TERM_VARIANTS):
        for seed, values in enumerate(terms[name], start=1):
            lines.append(f"| {names[name]} | {seed} | {values[0] * 1e9:.3f} | {values[1] * 1e6:.4f} | "
                         f"{values[2] * 1e3:.4f} | {values[3]:.5f} |")

    lines += [
        "",
        "The shares of the runs are compared below. If the two terms add as independent",
        "spreads, the root sum of squares of their shares is the share of both together.",
        "",
        "| Terms on | Share (deg) | Worst sample (deg) | Samples within 4 deg |",
        "|---|---|---|---|",
    ]
    for name in present:
        result = results[name]
        lines.append(f"| {labels[name][0]} | {pair(result['share'])} | {pair(result['worst'])} | "
                     f"{result['within']} of {result['count']} |")
    if all(name in results for name in TERM_VARIANTS):
        rss = [math.hypot(*(results[name]["share"][direction] for name in TERM_VARIANTS)) for direction in (0, 1)]
        lines += ["", f"The root sum of squares of the two term shares is {pair(rss)} deg."]
    return lines


def main():
    parser = argparse.ArgumentParser(description="Run the mismatch groups and write their shares")
    parser.add_argument("--samples", type=int, default=40, help="samples a group (default 40)")
    parser.add_argument("--only", help="run these groups alone, with commas between them, then write the table")
    parser.add_argument("--output", default="doc/mismatch_shares.md", help="document (default doc/mismatch_shares.md)")
    parser.add_argument("--signoff", default="signoff", help="sign-off command")
    parser.add_argument("-j", dest="cores", type=int, default=2, help="cores for each signoff sim (default 2)")
    parser.add_argument("--table-only", action="store_true", help="write the table from existing runs")
    parser.add_argument("--terms-only", action="store_true",
                        help="run the override check alone, then write the table from existing runs")
    args = parser.parse_args()
    if args.samples < 2:
        parser.error("signoff sim draws 2 samples or more")
    folder = ROOT / "build" / "shares"
    names = [name for name, _, _ in VARIANTS]
    chosen = args.only.split(",") if args.only else names
    if not set(chosen) <= set(names):
        parser.error(f"groups are {', '.join(names)}")
    invocation = shlex.join(["python3", "bench/mismatch_shares.py", *sys.argv[1:]])
    output = ROOT / args.output
    try:
        if not args.table_only:
            # Every run is named after the sources from which the netlists are
            # written here, whatever is committed while the runs go on.
            source = source_state()
            folder.mkdir(parents=True, exist_ok=True)
            made = subprocess.run([sys.executable, "bench/split_fingers.py", str(folder / "netlists")], cwd=ROOT)
            if made.returncode != 0:
                raise RunError("bench/split_fingers.py failed")
            if args.terms_only or set(chosen) & set(TERM_VARIANTS):
                run_terms(folder, args.signoff, source)
            if not args.terms_only:
                for name in chosen:
                    run_variant(folder, name, args.samples, args.signoff, args.cores, invocation, source)

        # Groups run here replace their rows, and the others keep theirs.
        results = previous(output)
        for name in names:
            if (folder / name).is_dir():
                results[name] = summary(folder, name)
        terms_file = folder / "terms.json"
        terms = json.loads(terms_file.read_text()) if terms_file.is_file() else None
        if terms is not None:
            check_terms(terms)
        text = document(results, terms)
    except (RunError, OSError, ValueError, KeyError) as error:
        print(f"mismatch_shares: {error}", file=sys.stderr)
        return 1
    output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
