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
BENCHES = ("core", "bm", "startup", "states")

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
}

# Budgets of the plan that no row of the specification holds, as (least, text)
BUDGETS = {
    "sat_margin_v": (0.050, "budget >= +0.050"),
    "margin1":      (0.050, "budget >= +0.050"),
    "margin2":      (0.050, "budget >= +0.050"),
    "margin3":      (0.050, "budget >= +0.050"),
    "stack_ma":     (3.4, "budget >= 3.4 (4 mA less 15 %)"),
}

FIGURE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\b", re.MULTILINE)
SUMMARY = re.compile(r"^(\w+) (\w+): (.*)$", re.MULTILINE)
ROW = re.compile(r"^row (\w+), ([a-z ]+?)(?: on the \w+)?: .*?\(([^)]*)\) at (\w+)", re.MULTILINE)
FAILED = re.compile(r"not measured|gave no value|exited with|had not finished|timed out|void|SIGNOFF ERROR", re.IGNORECASE)


class RunError(Exception):
    """A crossing run that is missing or did not simulate."""


def spec_rows():
    """Rows that hold at every corner, by name: (figure, stretch)."""
    rows = {}
    for path in (ROOT / "signoff" / "blaps.limits.toml", ROOT / "signoff" / "blaps.toml"):
        for row in tomllib.loads(path.read_text()).get("spec", []):
            if "corners" in row or "samples" in row or "at" in row:
                continue
            rows[row["name"]] = (row["figure"], bool(row.get("stretch")))
    return rows


def corners():
    return [entry["name"] for entry in tomllib.loads(CONFIG.read_text())["corner"]]


def corner_text(name):
    entry = next(item for item in tomllib.loads(CONFIG.read_text())["corner"] if item["name"] == name)
    return f"{entry['process']}, {entry['vdd']:g} V, {entry['temp']} C, passives {entry['res']}"


# ------------------------------------------------------------------------------
# Reading one crossing
# ------------------------------------------------------------------------------

def read_crossing(folder, corner):
    """({bench: {figure: [values]}}, {figure: [(row, status, limit, stretch)]}, seconds, {bench: reason}).

    A bench whose run failed has no figures and gives its reason instead.
    """
    log = folder / f"{corner}.log"
    if not log.is_file():
        raise RunError(f"{log} is missing")
    text = log.read_text()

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
        run = folder / corner / "spec" / bench / corner
        output = run / ("command.log" if bench == "states" else "run.log")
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
    seconds = read_seconds(folder / f"{corner}.time")
    return figures, verdicts, seconds, failures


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


def cell(bench, name, values, verdicts):
    text = " / ".join(number(value) for value in values)
    marks = []
    for row, status, limit, stretch in verdicts.get(f"{bench}.{name}", []):
        if status == "missed":
            marks.append(f"missed {limit}" + (", stretch" if stretch else ""))
    if name in BUDGETS and bench == "core" and min(values) < BUDGETS[name][0]:
        marks.append(f"missed {BUDGETS[name][1]}")
    if marks:
        text = f"**{text}**, " + "; ".join(marks)
    return text


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "circuit", "blaps", "layout", "signoff/blaps.toml", "signoff/blaps.limits.toml", "bench/crossings.toml",
                                "bench/core.cir", "bench/bm.cir", "bench/startup.cir", "bench/states.py"],
                               cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise RunError("git could not name the commit") from None
    return head + (" with local changes" if dirty else "")


def document(folder, cores):
    names = corners()
    runs = {corner: read_crossing(folder, corner) for corner in names}
    today = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
    lines = [
        "<!-- generated by bench/crossings.py (make crossings) from its own runs; do not edit -->",
        "",
        "# BLAPS crossings",
        "",
        "The locked corners move process, supply, temperature and passives together. The",
        "crossings below pull them apart within the ranges of the specification, and each",
        "block's shortest bench (core, bm, startup) and the channel's states bench are run",
        "there once, outside CI. Every figure comes from the channel with its core as drawn",
        "and extracted (`layout/fold.py`), the other blocks being schematics, with no mismatch.",
        "A bench that failed at a crossing is listed with its reason, and its figures are left",
        "empty.",
        "",
        "## 1 Runs",
        "",
        f"The figures were made by `make crossings` on the circuits of commit {commit()} on {today}. It runs",
        f"`signoff sim bench/crossings.toml core bm startup states --corner NAME --samples 0 -j {cores}`",
        "once for each crossing. The crossings and their run times are listed below.",
        "",
        "| Crossing | Process, supply, temperature, passives | Run time (s) |",
        "|---|---|---|",
    ]
    for corner in names:
        lines.append(f"| {corner} | {corner_text(corner)} | {runs[corner][2]:.0f} |")

    failed = [(corner, bench, reason) for corner in names for bench, reason in runs[corner][3].items()]
    if failed:
        lines += ["", "The runs below failed, each with the reason that the bench gave.", "",
                  "| Crossing | Bench | Reason |", "|---|---|---|"]
        lines += [f"| {corner} | {bench} | {reason.replace('|', '/')} |" for corner, bench, reason in failed]

    lines += [
        "",
        "## 2 Figures",
        "",
        "Every figure that the four benches print is given below for each crossing. A",
        "figure in bold misses a row of the specification that holds at every corner, or a",
        "budget of the plan (Vds - Vdsat of every stack device at least +50 mV at full code,",
        "full-code stack current at least 3.4 mA). The limit follows the figure. Rows that",
        "the specification sets at typical alone (power, the typical phase goal) are not",
        "marked here.",
        "",
        "| Bench | Figure | " + " | ".join(names) + " |",
        "|---|---|" + "---|" * len(names),
    ]
    for bench in BENCHES:
        done = [runs[corner][0][bench] for corner in names if bench in runs[corner][0]]
        order = list(done[0]) if done else []
        for name in order:
            cells = []
            for corner in names:
                figures, verdicts, _, failures = runs[corner]
                if bench in failures:
                    cells.append("failed")
                    continue
                values = figures[bench].get(name)
                cells.append(cell(bench, name, values, verdicts) if values else "")
            label = LABELS.get(name, name)
            lines.append(f"| {bench} | {label} (`{name}`) | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def run(folder, signoff, cores):
    """One signoff sim a crossing, its log and its run time beside it."""
    folder.mkdir(parents=True, exist_ok=True)
    for corner in corners():
        command = [signoff, "sim", str(CONFIG.relative_to(ROOT)), *BENCHES, "--corner", corner,
                   "--samples", "0", "-j", str(cores), "--out", str(folder / corner)]
        print(" ".join(command), flush=True)
        start = time.monotonic()
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        (folder / f"{corner}.time").write_text(f"{time.monotonic() - start:.0f}\n")
        (folder / f"{corner}.log").write_text(done.stdout + done.stderr)
        # Exit code 1 also stands for a missed row or a failed bench, which are
        # results here and go into the document
        if done.returncode not in (0, 1):
            raise RunError(f"signoff sim at {corner}: exit code {done.returncode}; see {folder / corner}.log")


def main():
    parser = argparse.ArgumentParser(description="Run the crossings and write their table")
    parser.add_argument("--folder", default="build/crossings", help="run folder (default build/crossings)")
    parser.add_argument("--output", default="doc/crossings.md", help="document (default doc/crossings.md)")
    parser.add_argument("--signoff", default="signoff", help="sign-off command")
    parser.add_argument("-j", dest="cores", type=int, default=2, help="cores for each signoff sim (default 2)")
    parser.add_argument("--table-only", action="store_true", help="write the table from existing runs")
    args = parser.parse_args()
    folder = (ROOT / args.folder).resolve()
    try:
        if not args.table_only:
            run(folder, args.signoff, args.cores)
        text = document(folder, args.cores)
    except (RunError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    (ROOT / args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
