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
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "bench/shares.toml"
CORNER = "slow_cold"

# Runs in order: each group alone, then every group together, folded and with
# the core's fingers apart
VARIANTS = (
    ("stacks",       "Stacks, M1 to M6 of both pairs",                              "folded"),
    ("top_replicas", "Top-gate replicas",                                           "folded"),
    ("vg1_replica",  "Input-gate replica",                                          "folded"),
    ("dac",          "DAC units and bit switches",                                  "folded"),
    ("bias",         "Bias block: reference, gate-line master, mirrors, switches",  "schematic, not drawn"),
    ("bm_switches",  "BM switches",                                                 "folded"),
    ("passives",     "MIM capacitors and resistors",                                "no fingers"),
    ("all",          "Every group at once",                                         "folded"),
    ("split",        "Every group at once, core fingers apart",                     "apart, as Magic drew them"),
    ("top_replicas_threshold", "Top-gate replicas, threshold and mobility alone",       "folded"),
    ("top_replicas_length",    "Top-gate replicas, length and width alone",             "folded"),
)

FIGURE = re.compile(r"(?m)^phase_rms_deg\s*=\s*(\S+)")
SECONDS = re.compile(r"(?m)^sample_s\s*=\s*(\S+)")
SAMPLE = re.compile(r"sample (\d+)")
# The 14 GHz bench leaves the other states rows unmeasured on purpose, so only
# a failed command counts here.
FAILED = re.compile(r"exited with|had not finished|timed out|SIGNOFF ERROR", re.IGNORECASE)
REASON = re.compile(r"ngspice: '[^']*'|exited with \d+|timed out")


class RunError(Exception):
    """A variant that did not simulate, or left no figures."""


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_variant(folder, variant, samples, signoff, cores):
    command = [signoff, "sim", CONFIG, "states", "--corner", CORNER, "--samples", str(samples),
               "-j", str(cores), "-D", f"group={variant}", "--out", str(folder / variant)]
    print(" ".join(command), flush=True)
    record = {"command": " ".join(command[:-2]), "samples": samples, "cores": cores,
              "started": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
              **source_state()}
    (folder / f"{variant}.run.json").write_text(json.dumps(record, indent=1) + "\n")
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


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def share(nominal, samples, direction):
    increases = [values[direction] - nominal[direction] for values in samples.values()]
    return math.sqrt(sum(value * value for value in increases) / len(increases))


def source_state():
    """Commit of HEAD and the files that differ from it when a run starts."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                            capture_output=True, text=True)
    if head.returncode != 0 or status.returncode != 0 or not head.stdout.strip():
        raise RunError("git could not name the commit")
    changed = sorted(line[3:] for line in status.stdout.splitlines() if line.strip())
    return {"commit": head.stdout.strip(), "changed": changed}


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "circuit", "bench", "blaps", "signoff", "layout"],
                           cwd=ROOT, capture_output=True, text=True).stdout.strip()
    if not head:
        raise RunError("git could not name the commit")
    return head + (" with local changes" if dirty else "")


def document(folder, requested):
    results = {name: read_variant(folder, name) for name, _, _ in VARIANTS}
    counts = {len(samples) + len(failed) for _, samples, _, _, failed in results.values()}
    if len(counts) != 1:
        raise RunError(f"variants hold different sample counts: {sorted(counts)}")
    count = counts.pop()
    seconds = [value for _, _, times, _, _ in results.values() for value in times]
    today = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
    reduced = count < 40
    lines = [
        "<!-- generated by bench/mismatch_shares.py (make mismatch-shares) from its own runs; do not edit -->",
        "",
        "# BLAPS mismatch shares",
        "",
        "The mismatch row of the specification is judged at slow and cold (ss, 1.08 V, -20 C,",
        "passives wcs) on 40 fixed-seed samples, on the channel with its core as drawn: the",
        "extraction of the core with the fingers of each device folded into one instance",
        "(`layout/fold.py`). The runs below use the same netlist. The kit draws dl and dw once",
        "for each instance, so a folded device carries the L and W spread of one instance,",
        "as on the schematic, and more than the drawn fingers would each alone. The last row",
        "keeps the core's fingers apart, one instance a finger as Magic extracted them, and",
        "shows how far the folded netlist overstates the spread; it is the comparison of the",
        "extracted core's fingers with the folded instances. The bias block is not drawn and",
        "keeps its schematic instances.",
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
        f"The figures were made by `make mismatch-shares SAMPLES={requested}` on commit {commit()}",
        f"on {today}, on the extracted core. Each group runs",
        f"`signoff sim {CONFIG} states --corner {CORNER} --samples {requested} -j N -D group=NAME`,",
        "which adds one nominal run to the samples and uses the same fixed seeds in every group.",
    ]
    if reduced:
        lines += [
            "",
            f"This is a reduced run of {count} samples for each group, not the 40 of the",
            "specification's row, so every share below carries a wide statistical spread.",
            "`make mismatch-shares` runs the full 40 samples for each group.",
        ]

    lines += [
        "",
        "## 2 Shares",
        "",
        f"The shares at slow and cold from {count} samples are given below, with the nominal",
        "figure of each netlist and the worst sample. Two values are forward and backward.",
        "Fingers tells how the group's own devices are written in its run.",
        "",
        "| Group | Fingers | Nominal (deg) | Share (deg) | Worst sample (deg) | Samples within 4 deg |",
        "|---|---|---|---|---|---|",
    ]
    for name, label, fingers in VARIANTS:
        nominal, samples, _, _, failed = results[name]
        worst = [max(values[direction] for values in samples.values()) for direction in (0, 1)]
        within = sum(max(values) <= 4.0 for values in samples.values())
        lines.append(
            f"| {label} | {fingers} | {nominal[0]:.2f} / {nominal[1]:.2f} | "
            f"{share(nominal, samples, 0):.2f} / {share(nominal, samples, 1):.2f} | "
            f"{worst[0]:.2f} / {worst[1]:.2f} | {within} of {len(samples) + len(failed)} |")

    failures = [(label, sample, reason) for name, label, _ in VARIANTS
                for sample, reason in sorted(results[name][4].items())]
    if failures:
        lines += ["", "The samples below did not simulate, each with the reason that the bench gave.", "",
                  "| Group | Sample | Reason |", "|---|---|---|"]
        lines += [f"| {label} | {sample} | {reason} |" for label, sample, reason in failures]

    lines += [
        "",
        "## 3 Run times",
        "",
        "The run times below were measured on the shared 8-core machine, as many ngspice",
        "processes at a time as the run's -j, one thread each. A sample's time is that of its own command,",
        "from deck to figures.",
        "",
        "| Group | Wall time of the run (s) | Mean time a sample (s) |",
        "|---|---|---|",
    ]
    for name, label, _ in VARIANTS:
        _, _, times, wall, _ = results[name]
        mean = sum(times) / len(times) if times else float("nan")
        lines.append(f"| {label} | {wall:.0f} | {mean:.0f} |")
    lines += [
        "",
        f"Over every group a sample took {sum(seconds) / len(seconds):.0f} s on average, so the",
        f"full run of {len(VARIANTS)} groups of 40 samples and their nominal runs takes about",
        f"{len(VARIANTS) * 41 * sum(seconds) / len(seconds) / 3600 / 8:.1f} hours on eight cores.",
    ]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Run the mismatch groups and write their shares")
    parser.add_argument("--samples", type=int, default=40, help="samples a group (default 40)")
    parser.add_argument("--only", help="run these groups alone, with commas between them, then write the table")
    parser.add_argument("--output", default="doc/mismatch_shares.md", help="document (default doc/mismatch_shares.md)")
    parser.add_argument("--signoff", default="signoff", help="sign-off command")
    parser.add_argument("-j", dest="cores", type=int, default=2, help="cores for each signoff sim (default 2)")
    parser.add_argument("--table-only", action="store_true", help="write the table from existing runs")
    args = parser.parse_args()
    if args.samples < 2:
        parser.error("signoff sim draws 2 samples or more")
    folder = ROOT / "build" / "shares"
    names = [name for name, _, _ in VARIANTS]
    chosen = args.only.split(",") if args.only else names
    if not set(chosen) <= set(names):
        parser.error(f"groups are {', '.join(names)}")
    try:
        if not args.table_only:
            folder.mkdir(parents=True, exist_ok=True)
            made = subprocess.run([sys.executable, "bench/split_fingers.py", str(folder / "netlists")], cwd=ROOT)
            if made.returncode != 0:
                raise RunError("bench/split_fingers.py failed")
            for name in chosen:
                run_variant(folder, name, args.samples, args.signoff, args.cores)
        text = document(folder, args.samples)
    except (RunError, OSError, ValueError) as error:
        print(f"mismatch_shares: {error}", file=sys.stderr)
        return 1
    (ROOT / args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
