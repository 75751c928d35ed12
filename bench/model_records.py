#!/usr/bin/env python3
# ==============================================================================
# model_records.py      band and compression records of the block model
# ==============================================================================

import argparse
import datetime
import json
import pathlib
import re
import subprocess
import sys
import time
import tomllib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from blaps import compression, measure, model, spice, table  # noqa: E402

CONFIG   = "signoff/blaps.toml"
RECORDS  = "bench/records.toml"
SOURCES  = ("circuit", "blaps", "bench", "layout", "signoff")
SUMMARY  = re.compile(r"^(\w+) (\w+): (.*)$", re.MULTILINE)
FAILED   = re.compile(r"not measured|gave no value|exited with|had not finished|timed out|void|SIGNOFF ERROR",
                      re.IGNORECASE)
CORNER_TEXT = {"typ": "Typical", "slow_cold": "Slow and cold", "slow_hot": "Slow and hot", "fast_hot": "Fast and hot"}


class RecordError(Exception):
    """Runs that cannot give a record."""


def corners():
    limits = tomllib.loads((ROOT / "signoff" / "blaps.limits.toml").read_text())
    return [entry["name"] for entry in limits["corner"]]


def corner_description(name):
    limits = tomllib.loads((ROOT / "signoff" / "blaps.limits.toml").read_text())
    entry = next(item for item in limits["corner"] if item["name"] == name)
    text = f"{entry['process']}, {entry['vdd']:g} V, {entry['temp']} C"
    return text + (f", passives {entry['res']}" if "res" in entry else "")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def commit():
    """Short commit of HEAD and the changed files under the sources, if any."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", *SOURCES], cwd=ROOT, capture_output=True,
                                 text=True, check=True).stdout.splitlines()
    except (OSError, subprocess.CalledProcessError):
        raise RecordError("git could not name the commit") from None
    return head, [line[3:] for line in changed]


def simulate(config, benches, out, signoff, cores):
    """One signoff sim over every corner; its command, exit code and time."""
    command = [signoff, "sim", config, *benches, "--corner", ",".join(corners()), "-j", str(cores),
               "--out", out]
    print(" ".join(command), flush=True)
    start = time.monotonic()
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (ROOT / out).mkdir(parents=True, exist_ok=True)
    (ROOT / out / "sim.log").write_text(done.stdout + done.stderr)
    return {"command": " ".join(command), "exit": done.returncode, "seconds": round(time.monotonic() - start)}


def run(kind, folder, signoff, cores):
    head, changed = commit()
    record = {"kind": kind, "commit": head, "changed": changed,
              "started": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
              "runs": {}}
    record["runs"]["model"] = simulate(CONFIG, ["model"], f"{folder}/model", signoff, cores)
    if kind == "compression":
        record["runs"]["compression"] = simulate(RECORDS, ["compression", "channel_compression"],
                                                 f"{folder}/compression", signoff, cores)
    (ROOT / folder / "record.json").write_text(json.dumps(record, indent=1) + "\n")


def read_record(folder):
    path = ROOT / folder / "record.json"
    if not path.is_file():
        raise RecordError(f"{path} is missing; run without --table-only first")
    return json.loads(path.read_text())


def corner_runs(folder, bench, sim=None):
    """{corner: (run folder, None) or (None, reason)} of one bench of a signoff sim."""
    sim = sim or bench
    log = ROOT / folder / sim / "sim.log"
    if not log.is_file():
        raise RecordError(f"{log} is missing")
    text = log.read_text()
    found = {}
    for corner in corners():
        lines = [match.group(3) for match in SUMMARY.finditer(text)
                 if match.group(1) == bench and match.group(2) == corner]
        run_folder = ROOT / folder / sim / "spec" / bench / corner
        if len(lines) != 1:
            found[corner] = (None, "no figures in the sim log")
        elif FAILED.search(lines[0]):
            found[corner] = (None, lines[0].split("; see ")[0])
        elif not run_folder.is_dir():
            found[corner] = (None, f"run folder {run_folder.relative_to(ROOT)} missing")
        else:
            found[corner] = (run_folder, None)
    return found


def corner_blocks(runs):
    """{corner: (model.Blocks, None) or (None, reason)} from the model runs."""
    found = {}
    for corner, (run_folder, reason) in runs.items():
        if reason:
            found[corner] = (None, f"model bench: {reason}")
            continue
        try:
            found[corner] = (model.read_blocks(run_folder / "blocks"), None)
        except model.ModelError as error:
            found[corner] = (None, f"block files: {error}")
    return found


# ------------------------------------------------------------------------------
# Record text
# ------------------------------------------------------------------------------

def header(record, generator, target):
    changed = record["changed"]
    state = (f"commit {record['commit']} with uncommitted changes in {', '.join(changed)}" if changed
             else f"commit {record['commit']}, with no uncommitted change in {', '.join(SOURCES)}")
    lines = [f"<!-- generated by {generator} (make {target}) from the runs named below; do not edit -->", ""]

    # a record rewritten with --table-only names the writer too
    head, writer_changed = commit()
    if head != record["commit"] or writer_changed:
        writer = f"commit {head}" + (" with uncommitted changes" if writer_changed else "")
        state += f". This document was written from those runs by {generator} of {writer}"
    return lines, state


def run_lines(record):
    lines = ["| Command | Exit code | Run time (s) |", "|---|---|---|"]
    for name, entry in record["runs"].items():
        lines.append(f"| `{entry['command']}` | {entry['exit']} | {entry['seconds']} |")
    return lines


def failure_lines(failures):
    if not failures:
        return ["Every run of every corner completed."]
    lines = ["The runs below failed, each with its reason, and their figures are left out.", "",
             "| Corner | Run | Reason |", "|---|---|---|"]
    lines += [f"| {corner} | {name} | {reason.replace('|', '/')} |" for corner, name, reason in failures]
    return lines


# ------------------------------------------------------------------------------
# Band
# ------------------------------------------------------------------------------

def band_figures(blocks, rows):
    """RMS phase and gain error at every frequency of the grid, by direction."""
    forward, backward = model.states(blocks, rows)
    figures = {}
    for direction, networks in zip(model.DIRECTIONS, (forward, backward)):
        row, column = (1, 0) if direction == "fwd" else (0, 1)
        gains = np.array([network.s[:, row, column] for network in networks])
        figures[direction] = model.band_errors(gains)
    return figures


def held_figures(blocks, rows):
    """Band figures with one kind of block held at its 14 GHz S-parameters."""
    point = compression.center_point()
    held = {}
    for name in ("hybrid", "sections", "bms", "wilkinson"):
        copy = model.Blocks(hybrid=blocks.hybrid.copy(), wilkinson=blocks.wilkinson.copy(),
                            sections={key: block.copy() for key, block in blocks.sections.items()},
                            bms={key: block.copy() for key, block in blocks.bms.items()})
        chosen = getattr(copy, name)
        for block in (chosen.values() if isinstance(chosen, dict) else [chosen]):
            block.s[:] = block.s[point][np.newaxis]
        held[name] = band_figures(copy, rows)
    return held


def band_plot(results, path, title):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (phase_axis, gain_axis) = pyplot.subplots(1, 2, figsize=(9, 3.6))
    styles = {"typ": "C0", "slow_cold": "C1", "slow_hot": "C2", "fast_hot": "C3"}
    for corner, figures in results.items():
        for direction, line in (("fwd", "-"), ("bwd", "--")):
            phase, gain = figures[direction]
            label = f"{corner} {direction}"
            phase_axis.plot(model.FREQUENCIES_HZ / 1e9, phase, line, color=styles.get(corner), marker=".", label=label)
            gain_axis.plot(model.FREQUENCIES_HZ / 1e9, gain, line, color=styles.get(corner), marker=".", label=label)
    phase_axis.set(xlabel="Frequency (GHz)", ylabel="RMS phase error (deg)")
    gain_axis.set(xlabel="Frequency (GHz)", ylabel="RMS gain error (dB)")
    for axis in (phase_axis, gain_axis):
        axis.grid(True, alpha=0.3)
    phase_axis.legend(fontsize=7)
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    pyplot.close(figure)


def band_document(folder, output, plot):
    record = read_record(folder)
    rows, _ = table.read()
    blocks_by_corner = corner_blocks(corner_runs(folder, "model"))
    results, held, failures = {}, {}, []
    for corner, (blocks, reason) in blocks_by_corner.items():
        if reason:
            failures.append((corner, "model", reason))
            continue
        try:
            results[corner] = band_figures(blocks, rows)
            held[corner] = held_figures(blocks, rows)
        except (measure.MeasureError, model.ModelError) as error:
            failures.append((corner, "band", str(error)))
    lines, state = header(record, "bench/model_records.py band", "model-band")
    if results:
        band_plot(results, ROOT / plot, f"Block model, 64 states, make model-band, runs of commit {record['commit']}")

    lines += [
        "# BLAPS block model over the band",
        "",
        "The block model (doc/model.md) gives the RMS phase and gain error of the 64 states of",
        "`blaps/code_table.csv` at each of its 9 frequencies from 13 to 15 GHz. At each frequency the",
        "phase error of state k is its phase against state 0 at that frequency, less k times 5.625",
        "deg, and the gain error is its gain against the mean of the 64 gains there. Every figure",
        "comes from the model, cascading block S-parameters of the extracted core and the",
        "schematic blocks, except the transistor channel's figures of section 5, which the model",
        "bench solves at 13, 14 and 15 GHz in the same runs.",
        "",
        "## 1 Runs",
        "",
        f"The runs were started on {record['started']} on {state}. The block files come from",
        "the model bench at each corner of `signoff/blaps.toml`, run by the command below.",
        "",
    ]
    lines += run_lines(record) + [""] + failure_lines(failures)
    number = 2
    for title, index, unit in (("RMS phase error", 0, "deg"), ("RMS gain error", 1, "dB")):
        lines += ["", f"## {number} {title}", "",
                  f"The table below gives the {title[:3]} {title[4:]} in {unit}, forward / backward.", "",
                  "| Frequency (GHz) | " + " | ".join(CORNER_TEXT.get(c, c) for c in results) + " |",
                  "|---|" + "---|" * len(results)]
        for point, frequency in enumerate(model.FREQUENCIES_HZ):
            cells = [f"{results[c]['fwd'][index][point]:.2f} / {results[c]['bwd'][index][point]:.2f}"
                     for c in results]
            lines.append(f"| {frequency / 1e9:.2f} | " + " | ".join(cells) + " |")
        number += 1
    lines += ["", f"`{plot}` shows both figures against frequency."]
    names = {"hybrid": "Input hybrid", "sections": "Sections", "bms": "BMs", "wilkinson": "Wilkinson"}
    edges = (0, model.FREQUENCIES_HZ.size - 1)
    lines += ["", f"## {number} Blocks held at 14 GHz", "",
              "The table below gives the RMS phase error in deg, forward / backward, at the band's edges",
              "when one kind of block is given its 14 GHz S-parameters at every frequency, the others",
              "keeping their own.", "",
              "| Held | " + " | ".join(f"{CORNER_TEXT.get(c, c)}, {model.FREQUENCIES_HZ[e] / 1e9:g} GHz"
                                      for c in held for e in edges) + " |",
              "|---|" + "---|" * (2 * len(held))]
    for name, label in [("none", "None")] + list(names.items()):
        cells = []
        for corner in held:
            figures = results[corner] if name == "none" else held[corner][name]
            cells += [f"{figures['fwd'][0][e]:.2f} / {figures['bwd'][0][e]:.2f}" for e in edges]
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    number += 1
    lines += ["", f"## {number} Model against the transistor channel", "",
              "The table below gives the RMS phase error in deg, forward / backward, of the block model",
              "and of the transistor channel at the band's edges, each state against state 0 at that",
              "frequency, as the model bench prints them.", "",
              "| Corner | Frequency (GHz) | Model | Transistors | Difference |", "|---|---|---|---|---|"]
    for corner, (run_folder, reason) in corner_runs(folder, "model").items():
        if reason:
            continue
        log = run_folder / "command.log"
        if not log.is_file():
            raise RecordError(f"{log} is missing")
        for edge in (13, 15):
            found = [spice.values(log.read_text(), f"{kind}_{edge}ghz_deg")
                     for kind in ("model_phase_rms", "transistor_phase_rms", "agreement")]
            if any(len(values) != 2 for values in found):
                raise RecordError(f"{log}: no forward and backward {edge} GHz figures")
            cells = [f"{values[0]:.2f} / {values[1]:.2f}" for values in found]
            lines.append(f"| {CORNER_TEXT.get(corner, corner)} | {edge} | " + " | ".join(cells) + " |")
    lines += ["", "The corners are " + "; ".join(f"{c} ({corner_description(c)})" for c in corners()) + "."]
    (ROOT / output).write_text("\n".join(lines) + "\n")
    return 0 if results else 1


# ------------------------------------------------------------------------------
# Compression
# ------------------------------------------------------------------------------

def small_signal_lines(differences):
    """Transient gain at the first level against the block file's S21 or S12."""
    lines = ["| Corner | Largest gain difference (dB) | Largest phase difference (deg) |", "|---|---|---|"]
    lines += [f"| {corner} | {worst_db:.3f} | {worst_deg:.2f} |" for corner, (worst_db, worst_deg) in differences.items()]
    return lines


def channel_check(blocks, rows, curves, channel):
    """(state, direction, transistor point, model point at the same levels, model point) rows."""
    found = []
    for row in rows:
        if row["state"] not in compression.CHECK_STATES:
            continue
        for direction in model.DIRECTIONS:
            if (row["state"], direction) not in channel:
                raise compression.CompressionError(f"no channel run of state {row['state']} {direction}")
            levels, measured = channel[row["state"], direction]
            composed = compression.state_curve(blocks, direction, row, curves, levels)
            covered = ~np.isnan(composed)
            transistor = compression.compression_point(levels, 20 * np.log10(np.abs(measured)))
            same = compression.compression_point(levels[covered], 20 * np.log10(np.abs(composed[covered])))
            fine = compression.state_compression(blocks, direction, row, curves)[:2]
            found.append((row["state"], direction, transistor, same, fine))
    return found


def compression_document(folder, output):
    record = read_record(folder)
    rows, _ = table.read()
    blocks_by_corner = corner_blocks(corner_runs(folder, "model"))
    section_runs = corner_runs(folder, "compression")
    channel_runs = corner_runs(folder, "channel_compression", "compression")
    curves_by_corner, results, failures, checks, differences = {}, {}, [], {}, {}
    for corner in corners():
        blocks, reason = blocks_by_corner[corner]
        if reason:
            failures.append((corner, "model", reason))
        run_folder, reason = section_runs[corner]
        if reason:
            failures.append((corner, "compression", reason))
            continue
        try:
            curves_by_corner[corner] = compression.read_gains(run_folder / compression.GAINS_FILE)
        except compression.CompressionError as error:
            failures.append((corner, "compression", str(error)))
            continue
        if blocks is None:
            continue
        try:
            differences[corner] = compression.small_signal_difference(curves_by_corner[corner], blocks)
        except compression.CompressionError as error:
            failures.append((corner, "small signal", str(error)))
            continue
        try:
            results[corner] = {direction: [compression.state_compression(blocks, direction, row,
                                                                         curves_by_corner[corner])
                                           for row in rows] for direction in model.DIRECTIONS}
        except (compression.CompressionError, model.ModelError) as error:
            failures.append((corner, "composition", str(error)))
            continue
        run_folder, reason = channel_runs[corner]
        if reason:
            failures.append((corner, "channel_compression", reason))
            continue
        try:
            checks[corner] = channel_check(blocks, rows, curves_by_corner[corner],
                                           compression.read_gains(run_folder / compression.CHANNEL_FILE))
        except (compression.CompressionError, model.ModelError) as error:
            failures.append((corner, "channel_compression", str(error)))

    lines, state = header(record, "bench/model_records.py compression", "model-compression")
    levels = ", ".join(f"{level:g}" for level in compression.LEVELS_DBM)
    lines += [
        "# BLAPS input compression by state",
        "",
        "The input 1 dB compression point of each of the 64 states of `blaps/code_table.csv` at",
        "14 GHz is composed from the large-signal gain of each section (match, pair, match) and the",
        "small-signal S-parameters of the other blocks (doc/model.md section 7). The section's",
        f"gain was simulated in transient at {levels} dBm of available power at its",
        "input, for every code of the table in each path and direction. Points are given in dBm of",
        "available power at the channel's input port (rfa forward, rfb backward). A point written",
        "as > P is a bound, where a section was driven past its last simulated level before the",
        "state's gain had fallen 1 dB.",
        "",
        "## 1 Runs",
        "",
        f"The runs were started on {record['started']} on {state}. The block files come from",
        "the model bench and the section gains from the compression bench of `bench/records.toml`,",
        "at each corner of `signoff/blaps.toml`, run by the commands below.",
        "",
    ]
    lines += run_lines(record) + [""] + failure_lines(failures)

    lines += ["", "## 2 Section at small signal", "",
              "The table below compares the section's transient gain at its first level with the",
              "S21 (forward) or S12 (backward) of its block file, over every code and direction. Only",
              "the ratio of large-signal to first-level gain enters the composition. A corner whose",
              f"sections differ by more than {compression.SMALL_SIGNAL_DB:g} dB or "
              f"{compression.SMALL_SIGNAL_DEG:g} deg ran the transient from another operating",
              "point than the AC run, and is recorded as a failure.", ""]
    lines += small_signal_lines(differences)

    def text(entry):
        return f"{entry[0]:.2f}" if entry[1] else f"> {entry[0]:.2f}"

    lines += ["", "## 3 Check on the whole channel", "",
              "The channel_compression bench runs the transistor channel itself in states "
              + ", ".join(str(state) for state in compression.CHECK_STATES) + ", at the same levels",
              "and in the same way as the sections, with the levels now at the channel's input port. The",
              "table below gives its compression point in dBm against the model's, composed at the",
              "same levels and in steps of 0.1 dB. Points from the levels alone are interpolated",
              "between 3 dB steps.", "",
              "| Corner | State | Direction | Transistors | Model, same levels | Model, 0.1 dB steps |",
              "|---|---|---|---|---|---|"]
    for corner, entries in checks.items():
        for state, direction, transistor, same, fine in entries:
            lines.append(f"| {corner} | {state} | {direction} | {text(transistor)} | {text(same)} | {text(fine)} |")

    lines += ["", "## 4 Summary", "",
              "The table below gives the least, median and largest compression point over the 64",
              "states, in dBm, and the number of states that are bounds.", "",
              "| Corner | Direction | Least | Median | Largest | Bounds |", "|---|---|---|---|---|---|"]
    for corner, by_direction in results.items():
        for direction, states in by_direction.items():
            points = np.array([entry[0] for entry in states])
            bounds = sum(1 for entry in states if not entry[1])
            lines.append(f"| {corner} | {direction} | {points.min():.2f} | {np.median(points):.2f} | "
                         f"{points.max():.2f} | {bounds} |")

    lines += ["", "## 5 States", "",
              "The table below gives the compression point of every state in dBm, forward / backward.", "",
              "| State | code_i, code_q | " + " | ".join(CORNER_TEXT.get(c, c) for c in results) + " |",
              "|---|---|" + "---|" * len(results)]

    for number, row in enumerate(rows):
        cells = [f"{text(results[c]['fwd'][number])} / {text(results[c]['bwd'][number])}" for c in results]
        lines.append(f"| {row['state']} | {row['code_i']}, {row['code_q']} | " + " | ".join(cells) + " |")
    lines += ["", "The corners are " + "; ".join(f"{c} ({corner_description(c)})" for c in corners()) + "."]
    (ROOT / output).write_text("\n".join(lines) + "\n")
    return 0 if results else 1


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Run the block model's records and write them")
    parser.add_argument("kind", choices=("band", "compression"))
    parser.add_argument("--signoff", default="signoff", help="sign-off command")
    parser.add_argument("-j", dest="cores", type=int, default=3, help="cores for each signoff sim (default 3)")
    parser.add_argument("--table-only", action="store_true", help="write the record from existing runs")
    args = parser.parse_args()
    folder = f"build/records/{args.kind}"
    try:
        if not args.table_only:
            run(args.kind, folder, args.signoff, args.cores)
        if args.kind == "band":
            return band_document(folder, "doc/model_band.md", "doc/figures/model_band.png")
        return compression_document(folder, "doc/model_compression.md")
    except (RecordError, compression.CompressionError, spice.SimulationError, OSError, KeyError, ValueError,
            tomllib.TOMLDecodeError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
