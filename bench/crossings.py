#!/usr/bin/env python3
# ==============================================================================
# crossings.py          bench runs at the crossings, doc/crossings.md
# ==============================================================================

import argparse
import datetime
import pathlib
import re
import subprocess
import sys
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "bench" / "crossings.toml"
BENCHES = ("core", "bm", "startup", "states", "stability", "wakeup")
COMMANDS = ("states", "stability")

# ss and ff at 1.08 and 1.32 V, -20 and 85 C, wcs beside ss and bcs beside
# ff, then three with the other passives. Three are the sign-off corners.
CROSSINGS = ("slow_cold", "ss_cold_bcs", "ss_high_cold_wcs", "slow_hot", "ss_hot_bcs", "ss_high_hot_wcs",
             "ff_low_cold_bcs", "ff_cold_bcs", "ff_low_hot_bcs", "fast_hot", "ff_hot_wcs")
CONFIGS = (CONFIG, ROOT / "signoff" / "blaps.toml", ROOT / "signoff" / "blaps.limits.toml")

# ------------------------------------------------------------------------------
# Figures and plan budgets
# ------------------------------------------------------------------------------

LABELS = {
    "sat_margin_v":           "Least Vds - Vdsat of M1 to M3, full code (V)",
    "margin1":                "Vds - Vdsat of M1, full code (V)",
    "margin2":                "Vds - Vdsat of M2, full code (V)",
    "margin3":                "Vds - Vdsat of M3, full code (V)",
    "stack_ma":               "Stack current, full code (mA)",
    "m1_ft_ghz":              "M1 fT, full code (GHz)",
    "vtop_v":                 "Top gate, full code (V)",
    "is_real":                "Pair Re(Y22)/Re(Y11), fwd / bwd",
    "is_imag":                "Pair Im(Y22)/Im(Y11), fwd / bwd",
    "pair_gain_db":           "Pair gain between its matches (dB), fwd / bwd",
    "path_phase_spread_deg":  "Pair phase spread over codes 1 to 15 (deg)",
    "step_14_15":             "Stack current step from code 14 to 15, of full code",
    "step_13_14":             "Stack current step from code 13 to 14, of full code",
    "bm_op_ok":               "BM operating point as intended (1 is yes)",
    "bm_sign_error_deg":      "BM sign error (deg)",
    "bm_loss_db":             "BM loss, worse sign (dB)",
    "bm_loss_diff_db":        "BM loss difference between signs (dB)",
    "bm_s11_db":              "BM S11, worse sign (dB)",
    "bm_s21_off_db":          "BM S21, switches off (dB)",
    "bm_s21_on_db":           "BM S21, switches on (dB)",
    "bm_s11_off_db":          "BM S11, switches off (dB)",
    "bm_s11_on_db":           "BM S11, switches on (dB)",
    "bm_sign_offset_deg":     "BM offset from 180 deg (deg)",
    "bm_sign_error_band_deg": "BM sign error, worst in 13 to 15 GHz (deg)",
    "bm_s11_band_db":         "BM S11, worst in 13 to 15 GHz (dB)",
    "fast":                   "Stack current after a 10 ns supply ramp (A)",
    "slow":                   "Stack current after a 1 us supply ramp (A)",
    "pulse":                  "Stack current after a power-down pulse (A)",
    "icore_ma":               "Stack current after 10 ns ramp / 1 us ramp / pd pulse (mA)",
    "phase_rms_deg":          "RMS phase error (deg), fwd / bwd",
    "gain_rms_db":            "RMS gain error (dB), fwd / bwd",
    "gain_mean_db":           "Mean gain (dB), fwd / bwd",
    "phase_consistency_deg":  "Phase consistency (deg)",
    "s11_max_db":             "Worst S11, 13 to 15 GHz (dB)",
    "s22_max_db":             "Worst S22, 13 to 15 GHz (dB)",
    "power_mw":               "Supply power, worst state (mW)",
    "phase_rms_ok":           "Both directions within 4 deg (1 is yes)",
    "phase_rms_13ghz_deg":    "RMS phase error at 13 GHz (deg), fwd / bwd",
    "phase_rms_15ghz_deg":    "RMS phase error at 15 GHz (deg), fwd / bwd",
    "mu_min":                 "Least mu, channel / I pair / Q pair",
    "decay_ratio":            "Internal decay ratio, worst node",
    "wake_ns":                "Wake-up from pd_req, three states (ns)",
    "line_settle_ns":         "DAC gate line settling (ns)",
    "stack_i_ma":             "I stack current after wake-up (mA)",
    "stack_q_ma":             "Q stack current after wake-up (mA)",
    "pd_ua":                  "Power-down current, channel and sequencer estimate (uA)",
    "pd_channel_ua":          "Power-down current, channel (uA)",
    "pd_sequencer_ua":        "Power-down current, sequencer estimate (uA)",
    "pd_settle_ns":           "Power-down current settling (ns)",
    "swap_peak_ratio":        "Stack current peak during the direction swap, ratio",
    "swap_peak_ma":           "Stack current peak during the direction swap (mA)",
}

# Budgets of the plan that no row of the specification holds, as (least, text)
BUDGETS = {
    "sat_margin_v": (0.050, "budget >= +0.050"),
    "margin1":      (0.050, "budget >= +0.050"),
    "margin2":      (0.050, "budget >= +0.050"),
    "margin3":      (0.050, "budget >= +0.050"),
    "stack_ma":     (3.4, "budget >= 3.4 (4 mA less 15 %)"),
}

FIGURE = re.compile(r"^(?:[a-z][a-z0-9_]*\.)?([a-z][a-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\b", re.MULTILINE)
SUMMARY = re.compile(r"^(\w+) (\w+): (.*)$", re.MULTILINE)
ROW = re.compile(r"^row (\w+), ([a-z ]+?)(?: on the \w+)?: .*?\(([^)]*)\) at (\w+)", re.MULTILINE)
FAILED = re.compile(r"not measured|gave no value|exited with|had not finished|timed out|void|SIGNOFF ERROR", re.IGNORECASE)


class RunError(Exception):
    """A crossing run that is missing or did not simulate."""


def every_corner_rows():
    """Rows of the sign-off that hold at every corner."""
    for path in (ROOT / "signoff" / "blaps.limits.toml", ROOT / "signoff" / "blaps.toml"):
        for row in tomllib.loads(path.read_text()).get("spec", []):
            if not ("corners" in row or "samples" in row or "at" in row):
                yield row


def spec_rows():
    """Rows that hold at every corner, by name: (figure, stretch)."""
    return {row["name"]: (row["figure"], bool(row.get("stretch"))) for row in every_corner_rows()}


def corner_entries():
    entries = {}
    for path in CONFIGS:
        for entry in tomllib.loads(path.read_text()).get("corner", []):
            entries[entry["name"]] = entry
    missing = [name for name in CROSSINGS if name not in entries]
    if missing:
        raise RunError(f"no corner entry for {', '.join(missing)}")
    return entries


def corner_text(entry):
    return f"{entry['process']}, {entry['vdd']:g} V, {entry['temp']} C, passives {entry.get('res', 'typical')}"


# ------------------------------------------------------------------------------
# Reading one crossing
# ------------------------------------------------------------------------------

def read_crossing(folder, corner, text):
    """({bench: {figure: [values]}}, {figure: [(row, status, limit, stretch)]}, {bench: reason}).

    A bench whose run failed has no figures and gives its reason instead.
    """
    log = folder / "crossings.log"

    figures, failures = {}, {}
    for bench in BENCHES:
        summary = [match for match in SUMMARY.finditer(text) if match.group(1) == bench and match.group(2) == corner]
        if len(summary) != 1:
            raise RunError(f"{log}: no figures of bench {bench}")
        failed = FAILED.search(summary[0].group(3))
        if failed:
            failures[bench] = summary[0].group(3).split("; see ")[0]
            continue
        names = [item.split("=", 1)[0].strip() for item in summary[0].group(3).split(", ")]
        run = folder / "run" / "spec" / bench / corner
        output = run / ("command.log" if bench in COMMANDS else "run.log")
        if not output.is_file():
            raise RunError(f"{output} is missing")
        values = {}
        for name, value in FIGURE.findall(output.read_text()):
            if name in names:
                values.setdefault(name, []).append(float(value))
        missing = [name for name in names if name not in values]
        if missing:
            raise RunError(f"{output}: no value for {', '.join(missing)}")
        figures[bench] = values

    rows = spec_rows()
    verdicts = {}
    for name, status, limit, where in ROW.findall(text):
        if name in rows and where == corner:
            figure, stretch = rows[name]
            verdicts.setdefault(figure, []).append((name, status, limit, stretch))
    return figures, verdicts, failures


def read_seconds(path):
    try:
        return float(path.read_text().split()[0])
    except (OSError, ValueError, IndexError):
        raise RunError(f"{path} holds no run time") from None


# ------------------------------------------------------------------------------
# Table cells
# ------------------------------------------------------------------------------

def number(value):
    return f"{value:.4g}"


def row_limits():
    """Limits of the rows that hold at every corner, by figure: [(row, min, max, stretch)]."""
    limits = {}
    for row in every_corner_rows():
        limits.setdefault(row["figure"], []).append((row["name"], row.get("min"), row.get("max"),
                                                     bool(row.get("stretch"))))
    return limits


def limit_text(low, high):
    return ", ".join(part for part in (f"at least {low:g}" if low is not None else "",
                                       f"at most {high:g}" if high is not None else "") if part)


def cell(bench, name, values, verdicts, limits=None):
    """Sign-off names only the worst crossing of a row, so every value is
    also held against the row's own limits."""
    text = " / ".join(number(value) for value in values)
    marks, marked = [], set()
    for row, status, limit, stretch in verdicts.get(f"{bench}.{name}", []):
        if status == "missed":
            marks.append(f"missed {limit}" + (", stretch" if stretch else ""))
            marked.add(row)
    for row, low, high, stretch in (limits or {}).get(f"{bench}.{name}", []):
        outside = any((low is not None and value < low) or (high is not None and value > high) for value in values)
        if outside and row not in marked:
            marks.append(f"missed {limit_text(low, high)}" + (", stretch" if stretch else ""))
            marked.add(row)
    if name in BUDGETS and bench == "core" and min(values) < BUDGETS[name][0]:
        marks.append(f"missed {BUDGETS[name][1]}")
    if marks:
        text = f"**{text}**, " + "; ".join(marks)
    return text


def commit():
    """Short hash of HEAD and the tracked files that differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.split("\n")
    except (OSError, subprocess.CalledProcessError):
        raise RunError("git could not name the commit") from None
    return head, [line[3:] for line in changed if line.strip()]


def document(folder):
    entries = corner_entries()
    text = (folder / "crossings.log").read_text() if (folder / "crossings.log").is_file() else None
    if text is None:
        raise RunError(f"{folder / 'crossings.log'} is missing")
    runs = {corner: read_crossing(folder, corner, text) for corner in CROSSINGS}
    limits = row_limits()
    seconds = read_seconds(folder / "crossings.time")
    command = (folder / "crossings.command").read_text().strip()
    head, changed = (folder / "crossings.commit").read_text().split("\n", 1)
    changed = [name for name in changed.split("\n") if name]
    where = f"commit {head}"
    if changed:
        where += " with uncommitted changes to " + ", ".join(f"`{name}`" for name in changed)
    lines = [
        "<!-- generated by bench/crossings.py (make crossings) from its own runs; do not edit -->",
        "",
        "# BLAPS crossings",
        "",
        "The locked corners move process, supply, temperature and passives together. The",
        "crossings below pull them apart within the ranges of the specification: slow and",
        "fast devices at 1.08 and 1.32 V and at -20 and 85 C, with wcs passives beside slow",
        "devices and bcs beside fast ones, and three crossings with the other passives. Three",
        "of the eleven are corners of the sign-off and run under their names. The core, bm,",
        "startup, states, stability and wakeup benches are run at every crossing once,",
        "outside CI. Every figure comes from the channel with its core as drawn and extracted",
        "(`layout/fold.py`), the other blocks being schematics, with no mismatch. A bench that",
        "failed at a crossing is listed with its reason, and its figures are left empty.",
        "",
        "## 1 Runs",
        "",
        f"The figures were made by `make crossings` on {where}, in one run of",
        f"{seconds / 60:.0f} minutes:",
        "",
        f"    {command}",
        "",
        "The wakeup bench also runs at 85 C at every crossing for the power-down row. The",
        "crossings are listed below.",
        "",
        "| Crossing | Process, supply, temperature, passives |",
        "|---|---|",
    ]
    for corner in CROSSINGS:
        lines.append(f"| {corner} | {corner_text(entries[corner])} |")

    failed = [(corner, bench, reason) for corner in CROSSINGS for bench, reason in runs[corner][2].items()]
    if failed:
        lines += ["", "The runs below failed, each with the reason that the bench gave.", "",
                  "| Crossing | Bench | Reason |", "|---|---|---|"]
        lines += [f"| {corner} | {bench} | {reason.replace('|', '/')} |" for corner, bench, reason in failed]

    lines += [
        "",
        "## 2 Figures",
        "",
        "Every figure that the six benches print is given below for each crossing. A",
        "figure in bold misses a row that holds at every corner (a stretch row is marked",
        "so), or a budget of the plan (Vds - Vdsat of every stack device at least +50 mV at",
        "full code, full-code stack current at least 3.4 mA). The limit follows the figure.",
        "Rows that the specification sets at typical alone (power, the typical phase goal)",
        "are not marked here.",
        "",
        "| Bench | Figure | " + " | ".join(CROSSINGS) + " |",
        "|---|---|" + "---|" * len(CROSSINGS),
    ]
    for bench in BENCHES:
        order = []
        for corner in CROSSINGS:
            for name in runs[corner][0].get(bench, {}):
                if name not in order:
                    order.append(name)
        for name in order:
            cells = []
            for corner in CROSSINGS:
                figures, verdicts, failures = runs[corner]
                if bench in failures:
                    cells.append("failed")
                    continue
                values = figures[bench].get(name)
                cells.append(cell(bench, name, values, verdicts, limits) if values else "")
            label = LABELS.get(name, name)
            lines.append(f"| {bench} | {label} (`{name}`) | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def run(folder, signoff, cores):
    """One signoff sim over every crossing, its log, command and run time beside it."""
    corner_entries()
    folder.mkdir(parents=True, exist_ok=True)

    # sign-off empties its own folder and refuses one with other files in it
    out = folder / "run"
    head, changed = commit()
    command = [signoff, "sim", str(CONFIG.relative_to(ROOT)), *BENCHES, "--corner", ",".join(CROSSINGS),
               "--samples", "0", "-j", str(cores), "--out", str(out.relative_to(ROOT) if out.is_relative_to(ROOT) else out)]
    print(" ".join(command), flush=True)
    (folder / "crossings.command").write_text(" ".join(command) + "\n")
    (folder / "crossings.commit").write_text(head + "\n" + "\n".join(changed) + "\n")
    start = time.monotonic()
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder / "crossings.time").write_text(f"{time.monotonic() - start:.0f}\n")
    (folder / "crossings.log").write_text(done.stdout + done.stderr)
    # Exit code 1 also stands for a missed row or a failed bench, which are
    # results here and go into the document
    if done.returncode not in (0, 1):
        raise RunError(f"signoff sim: exit code {done.returncode}; see {folder / 'crossings.log'}")


def main():
    parser = argparse.ArgumentParser(description="Run the crossings and write their table")
    parser.add_argument("--folder", default="build/crossings", help="run folder (default build/crossings)")
    parser.add_argument("--output", default="doc/crossings.md", help="document (default doc/crossings.md)")
    parser.add_argument("--signoff", default="signoff", help="sign-off command")
    parser.add_argument("-j", dest="cores", type=int, default=2, help="cores for the signoff sim (default 2)")
    parser.add_argument("--table-only", action="store_true", help="write the table from existing runs")
    args = parser.parse_args()
    folder = (ROOT / args.folder).resolve()
    try:
        if not args.table_only:
            run(folder, args.signoff, args.cores)
        text = document(folder)
    except (RunError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    (ROOT / args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
