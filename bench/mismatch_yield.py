#!/usr/bin/env python3
# ==============================================================================
# mismatch_yield.py     phase-row yield at slow and cold over seed bases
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
CONFIG = "signoff/blaps.toml"
JUDGED = ROOT / "build" / "layout" / "core.folded.spice"
BENCH = "states"
CORNER = "slow_cold"
PHASE_LIMIT_DEG = 4.0
AIM = 0.95
WORST = 5

FIGURE = re.compile(r"(?m)^phase_rms_deg\s*=\s*(.*)$")
OK = re.compile(r"(?m)^phase_rms_ok\s*=\s*(.*)$")
SEED = re.compile(r"(?m)^\.option\s+seed=(\d+)")
SAMPLE = re.compile(rf"^\*\s*{CORNER} sample (\d+)\s*$")
REASON = re.compile(r"(?m)^states: (.*)$")


class YieldError(Exception):
    """A run that gives no trustworthy count."""


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def source_state():
    """Commit of HEAD and the tracked files that differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                            capture_output=True, text=True)
    if head.returncode != 0 or status.returncode != 0 or not head.stdout.strip():
        raise YieldError("git could not name the commit")
    changed = sorted(line[3:] for line in status.stdout.splitlines() if line.strip())
    return {"commit": head.stdout.strip(), "changed": changed}


def sim_command(base, samples, cores, signoff):
    # Base 0 is CI's own draw, which takes no --seed.
    words = [signoff, "sim", CONFIG, BENCH, "--corner", CORNER, "--samples", str(samples), "-j", str(cores)]
    return words + (["--seed", str(base)] if base else [])


def run_base(folder, base, samples, signoff, cores, invocation, source):
    command = sim_command(base, samples, cores, signoff)
    record = {"invocation": invocation, "command": shlex.join(command), "samples": samples,
              "started": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
              "core": JUDGED.read_text().splitlines()[0].lstrip("* "), **source}
    (folder / f"base_{base}.run.json").write_text(json.dumps(record, indent=1) + "\n")
    print(shlex.join(command), flush=True)
    start = time.monotonic()
    done = subprocess.run(command + ["--out", str(folder / f"base_{base}")], cwd=ROOT,
                          capture_output=True, text=True)
    (folder / f"base_{base}.time").write_text(f"{time.monotonic() - start:.0f}\n")
    (folder / f"base_{base}.log").write_text(done.stdout + done.stderr)

    # Exit code 1 stands for a missed row or a void sample, which the record
    # counts; anything else is a run that did not happen.
    if done.returncode not in (0, 1):
        raise YieldError(f"seed base {base}: exit code {done.returncode}; see {folder}/base_{base}.log")


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise YieldError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise YieldError(f"{where}: {text} is not a finite figure")
    return value


def read_sample(run):
    """One sample's folder: (sample, seed, (fwd, bwd) or None, reason or None)."""
    header, log = run / "header.spice", run / "command.log"
    if not header.is_file() or not log.is_file():
        raise YieldError(f"{run}: header.spice or command.log is missing")
    text = header.read_text()
    title = SAMPLE.match(text.splitlines()[0]) if text else None
    seed = SEED.search(text)
    if not title or not seed:
        raise YieldError(f"{run}: no sample number or seed in header.spice")
    sample = int(title.group(1))

    output = log.read_text()
    figures, flags = FIGURE.findall(output), OK.findall(output)
    if not figures and not flags:
        reason = REASON.findall(output)
        return sample, int(seed.group(1)), None, reason[-1].strip() if reason else "no figures"
    if len(figures) != 2 or len(flags) != 1:
        raise YieldError(f"{log}: {len(figures)} phase figures and {len(flags)} flags instead of 2 and 1")
    phase = tuple(number(value, log) for value in figures)
    flag = number(flags[0], log)
    if flag != int(max(phase) <= PHASE_LIMIT_DEG):
        raise YieldError(f"{log}: phase_rms_ok = {flags[0]} disagrees with {phase[0]} / {phase[1]} deg")
    return sample, int(seed.group(1)), phase, None


def read_base(folder, base):
    """Run record, wall time, nominal figures and the samples of one seed base."""
    run_file = folder / f"base_{base}.run.json"
    runs = folder / f"base_{base}" / "spec" / BENCH
    if not run_file.is_file() or not runs.is_dir():
        raise YieldError(f"seed base {base} has no run in {folder}")
    record = json.loads(run_file.read_text())
    samples = [read_sample(path) for path in sorted(runs.glob(f"{CORNER}_sample_*"))]
    # signoff numbers the samples of a seed base after their seeds
    numbers = sorted(sample for sample, _, _, _ in samples)
    if len(set(numbers)) != record["samples"]:
        raise YieldError(f"seed base {base}: {len(set(numbers))} samples found, {record['samples']} run")

    nominal = None
    if (runs / CORNER / "command.log").is_file():
        figures = FIGURE.findall((runs / CORNER / "command.log").read_text())
        nominal = tuple(number(value, runs / CORNER) for value in figures) if len(figures) == 2 else None
    wall = number((folder / f"base_{base}.time").read_text().strip(), folder / f"base_{base}.time")
    # A sample's time runs from its header, written first, to the last write of its log.
    seconds = [(runs / f"{CORNER}_sample_{sample}" / "command.log").stat().st_mtime
               - (runs / f"{CORNER}_sample_{sample}" / "header.spice").stat().st_mtime for sample in numbers]
    return {"base": base, "run": record, "wall": wall, "nominal": nominal, "sample_s": sum(seconds) / len(seconds),
            "samples": sorted(samples, key=lambda item: item[0])}


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def commit_text(run):
    if run["changed"]:
        return f"commit {run['commit']} with uncommitted changes to {', '.join(run['changed'])}"
    return f"commit {run['commit']}, with no uncommitted changes"


def within(phase):
    return phase is not None and max(phase) <= PHASE_LIMIT_DEG


def pair(phase):
    return f"{phase[0]:.2f} / {phase[1]:.2f}" if phase else "void"


def document(bases, target, writer=None):
    states = {(base["run"]["commit"], tuple(base["run"]["changed"])) for base in bases}
    invocations = {base["run"]["invocation"] for base in bases}
    everything = [(base["base"], *sample) for base in bases for sample in base["samples"]]
    total = len(everything)
    good = sum(within(phase) for *_, phase, _ in everything)
    void = [(base, sample, seed, reason) for base, sample, seed, phase, reason in everything if phase is None]
    lines = [
        f"<!-- generated by bench/mismatch_yield.py ({target}) from its own runs; do not edit -->",
        "",
        "# BLAPS mismatch yield",
        "",
        "The mismatch row of the specification asks that at least 36 of 40 fixed-seed samples",
        "at slow and cold (ss, 1.08 V, -20 C, passives wcs) keep the RMS phase error at 14 GHz",
        "within 4 deg in both directions. CI draws one seed base. This record runs the same",
        "states bench on the channel, with the core netlist that its sign-off simulates, over",
        "several seed bases, CI's and others, so that the yield is not read from one draw. A sample counts as",
        "within 4 deg when both directions are at 4 deg or less. A void sample gave no",
        "figures and counts as outside 4 deg.",
        "",
        "## 1 Runs",
        "",
    ]
    run_by = " and ".join(f"`{invocation}`" for invocation in sorted(invocations))
    at = "; ".join(commit_text({"commit": commit, "changed": list(changed)}) for commit, changed in sorted(states))
    cores = sorted({base["run"].get("core", "not recorded") for base in bases})
    lines += [
        f"The runs were started by {run_by}, on {at}. The core netlist was {'; '.join(cores)}.",
        *([f"This record was written from those runs by `{writer['invocation']}` on",
           f"{commit_text(writer)}."] if writer else []),
        "Each seed base ran the command below, which also makes the nominal run of the corner.",
        "The seeds are those that the runs gave the kit, read from each sample's header.",
        "",
        "| Seed base | Command | Seeds | Started | Wall time (s) | Mean time a sample (s) |",
        "|---|---|---|---|---|---|",
    ]
    for base in bases:
        seeds = [seed for _, seed, _, _ in base["samples"]]
        lines.append(f"| {base['base']} | `{base['run']['command']}` | {min(seeds)} to {max(seeds)} | "
                     f"{base['run']['started']} | {base['wall']:.0f} | {base['sample_s']:.0f} |")
    lines += [
        "",
        "The times were taken on a shared machine, as many ngspice processes of the run at a",
        "time as its -j, one thread each. A sample's time runs from its header to the last",
        "write of its log.",
    ]

    lines += [
        "",
        "## 2 Yield",
        "",
        "The count within 4 deg is given below for each seed base. Two values are forward and",
        "backward.",
        "",
        "| Seed base | Samples | Within 4 deg | Void | Nominal (deg) | Worst forward / backward (deg) |",
        "|---|---|---|---|---|---|",
    ]
    for base in bases:
        phases = [phase for _, _, phase, _ in base["samples"]]
        counted = [phase for phase in phases if phase]
        worst = (max(phase[0] for phase in counted), max(phase[1] for phase in counted)) if counted else None
        lines.append(f"| {base['base']} | {len(phases)} | {sum(within(phase) for phase in phases)} | "
                     f"{phases.count(None)} | {pair(base['nominal']) if base['nominal'] else 'not run'} | "
                     f"{pair(worst)} |")
    share = good / total
    lines += [
        "",
        f"Over all seed bases, {good} of {total} samples ({100 * share:.1f} %) lie within 4 deg, and",
        f"{len(void)} {'sample is' if len(void) == 1 else 'samples are'} void.",
    ]
    if any(base["run"]["samples"] < 40 for base in bases):
        lines += ["This is a reduced run of fewer than 40 samples a seed base, which shows that the",
                  "record works and does not measure the yield."]
    else:
        lines += [f"The aim outside CI is {100 * AIM:.0f} % within 4 deg with no void sample, which this run "
                  f"{'meets' if share >= AIM and not void else 'misses'}."]

    ranked = sorted((item for item in everything if item[3] is not None), key=lambda item: -max(item[3]))
    lines += ["", "## 3 Worst samples", ""]
    if ranked:
        lines += [
            f"The {min(WORST, len(ranked))} samples with the largest error in either direction are given below.",
            "",
            "| Seed base | Sample | Seed | Forward (deg) | Backward (deg) |",
            "|---|---|---|---|---|",
        ]
        lines += [f"| {base} | {sample} | {seed} | {phase[0]:.2f} | {phase[1]:.2f} |"
                  for base, sample, seed, phase, _ in ranked[:WORST]]
    else:
        lines.append("No sample gave figures.")

    lines += ["", "## 4 Void samples", ""]
    if void:
        lines += ["The samples below gave no figures, each with the reason that the bench gave.", "",
                  "| Seed base | Sample | Seed | Reason |", "|---|---|---|---|"]
        lines += [f"| {base} | {sample} | {seed} | {reason} |" for base, sample, seed, reason in void]
    else:
        lines.append("No sample was void.")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Phase-row yield at slow and cold over seed bases")
    parser.add_argument("--samples", type=int, default=40, help="samples a seed base (default 40)")
    parser.add_argument("--bases", default="0,1,2", help="seed bases, 0 for CI's own draw (default 0,1,2)")
    parser.add_argument("--output", default="doc/mismatch_yield.md", help="record (default doc/mismatch_yield.md)")
    parser.add_argument("--signoff", default="signoff", help="sign-off command")
    parser.add_argument("-j", dest="cores", type=int, default=2, help="cores for each signoff sim (default 2)")
    parser.add_argument("--table-only", action="store_true", help="write the record from existing runs")
    args = parser.parse_args()
    if args.samples < 2:
        parser.error("signoff sim draws 2 samples or more")
    try:
        bases = [int(word) for word in args.bases.split(",")]
    except ValueError:
        parser.error("seed bases are whole numbers with commas between them")
    if len(set(bases)) != len(bases) or min(bases) < 0:
        parser.error("seed bases must differ and be 0 or more")
    folder = ROOT / "build" / "yield"
    invocation = shlex.join(["python3", "bench/mismatch_yield.py", *sys.argv[1:]])
    try:
        if not args.table_only:
            # Every base is named after the sources at the start, whatever is
            # committed while the runs go on.
            source = source_state()
            folder.mkdir(parents=True, exist_ok=True)
            for base in bases:
                run_base(folder, base, args.samples, args.signoff, args.cores, invocation, source)
        writer = {"invocation": invocation, **source_state()} if args.table_only else None
        text = document([read_base(folder, base) for base in bases], "make mismatch-yield", writer)
    except (YieldError, OSError, ValueError, KeyError) as error:
        print(f"mismatch_yield: {error}", file=sys.stderr)
        return 1
    (ROOT / args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
