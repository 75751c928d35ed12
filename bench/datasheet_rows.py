#!/usr/bin/env python3
# ==============================================================================
# datasheet_rows.py     datasheet row tables from a sign-off run
# ==============================================================================

import argparse
import csv
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ("typ", "slow_cold", "slow_hot", "fast_hot")
FIGURE = re.compile(r"^([a-z][a-z0-9_.]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(?=\s|$)", re.MULTILINE)

# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

# (label, source, format, scale). A source "row:NAME" reads the values that
# the sign-off judged for that row; "BENCH.FIGURE" reads the bench's own log,
# and "BENCH.FIGURE@ROW" reads it only at the corners that row NAME is judged at.
SPECIFICATION = (
    ("RMS phase error at 14 GHz (deg)",                       "row:phase_rms",            "{:.2f}", 1),
    ("RMS phase error at typical (deg), stretch",             "row:phase_rms_typical",    "{:.2f}", 1),
    ("Share of 40 mismatch samples within 4 deg",             "row:phase_rms_mismatch",   "{:.3f}", 1),
    ("RMS gain error at 14 GHz (dB)",                         "row:gain_rms",             "{:.2f}", 1),
    ("Phase consistency (deg)",                               "row:phase_consistency",    "{:.2f}", 1),
    ("Mean gain at 14 GHz (dB)",                              "row:gain_mean",            "{:.2f}", 1),
    ("Worst S11, 13 to 15 GHz (dB)",                          "row:s11",                  "{:.2f}", 1),
    ("Worst S22, 13 to 15 GHz (dB)",                          "row:s22",                  "{:.2f}", 1),
    ("Supply power, worst state (mW)",                        "row:power",                "{:.2f}", 1),
    ("Power-down current at 85 C, channel and sequencer (uA), stretch", "row:power_down",  "{:.2f}", 1),
    ("of which the channel's transistors (uA)",               "wakeup.pd_channel_ua@power_down", "{:.2f}", 1),
    ("Wake-up from pd_req, three states (ns)",                "row:wake_up",              "{:.0f}", 1),
    ("Function, states within 11.25 deg and 2 dB",            "row:function",             "{:.0f}", 1),
    ("Pair Re(Y22)/Re(Y11)",                                  "row:core_similarity_real", "{:.3f}", 1),
    ("Pair Im(Y22)/Im(Y11)",                                  "row:core_similarity_imag", "{:.3f}", 1),
    ("Least mu, 0.1 to 50 GHz, channel / I pair / Q pair",    "row:stability",            "{:.4f}", 1),
    ("Stack current after supply ramps (mA)",                 "row:start_up",             "{:.2f}", 1),
    ("Model against transistors, RMS phase error (deg)",      "row:model_agreement",      "{:.2f}", 1),
)

PROJECT = (
    ("RMS phase error at 13 GHz (deg)",                       "row:phase_rms_13ghz",      "{:.2f}", 1),
    ("RMS phase error at 15 GHz (deg)",                       "row:phase_rms_15ghz",      "{:.2f}", 1),
    ("Mean gain at 13 GHz (dB)",                              "row:gain_mean_13ghz",      "{:.2f}", 1),
    ("Mean gain at 15 GHz (dB)",                              "row:gain_mean_15ghz",      "{:.2f}", 1),
    ("Model against transistors at 13 GHz (deg)",             "row:model_agreement_13ghz", "{:.2f}", 1),
    ("Model against transistors at 15 GHz (deg)",             "row:model_agreement_15ghz", "{:.2f}", 1),
    ("Code table on the block cascade (deg), stretch",        "row:table_phase_rms",      "{:.2f}", 1),
    ("BM sign error at 14 GHz (deg), stretch",                "row:bm_sign_error",        "{:.2f}", 1),
    ("BM sign error, worst in 13 to 15 GHz (deg), stretch",   "row:bm_sign_error_band",   "{:.2f}", 1),
    ("BM loss step, worst in 13 to 15 GHz (dB)",              "bm.bm_loss_step_band_db",  "{:.2f}", 1),
    ("Internal decay, late over early swing",                 "row:internal_decay",       "{:.4f}", 1),
    ("Match, pair and match at full code (dB), pair budget, stretch", "row:pair_gain",   "{:+.2f}", 1),
    ("M1 fT at full code (GHz)",                              "core.m1_ft_ghz",           "{:.1f}", 1),
    ("Stack current at full code (mA)",                       "core.stack_ma",            "{:.2f}", 1),
    ("Least Vds - Vdsat at full code (mV), budget >= +50",    "core.sat_margin_v",        "{:+.0f}", 1000),
    ("Top gate under the DAC's saturation (mV), budget >= +50", "core.top_margin_v",      "{:+.0f}", 1000),
)


class RowError(Exception):
    """A run that lacks a figure of the table."""


# ------------------------------------------------------------------------------
# Reading a run
# ------------------------------------------------------------------------------

def limits():
    rows = {}
    for path in (ROOT / "signoff" / "blaps.limits.toml", ROOT / "signoff" / "blaps.toml"):
        for row in tomllib.loads(path.read_text()).get("spec", []):
            rows[row["name"]] = row
    return rows


def read_values(path):
    """{row: {corner: [values]}} from the sign-off's values.csv."""
    values = {}
    with open(path, newline="") as handle:
        for entry in csv.DictReader(handle):
            corner = entry["where"].split(",")[0].split(" ")[0]
            if corner not in CORNERS:
                raise RowError(f"{path}: unknown corner in '{entry['where']}'")
            values.setdefault(entry["row"], {}).setdefault(corner, []).append(float(entry["value"]))
    return values


def read_figure(spec, source):
    """Values of one figure at each corner from the bench logs."""
    bench, name = source.split(".", 1)
    name, _, row = name.partition("@")
    corners = CORNERS
    if row:
        rows = limits()
        if row not in rows or "corners" not in rows[row]:
            raise RowError(f"{source}: no row {row} with corners of its own")
        corners = [corner for corner in CORNERS if corner in rows[row]["corners"]]
    found = {}
    for corner in corners:
        folder = spec / bench / corner
        logs = [folder / "run.log", folder / "command.log"]
        log = next((path for path in logs if path.is_file()), None)
        if log is None:
            raise RowError(f"{folder}: no log")
        numbers = [float(value) for key, value in FIGURE.findall(log.read_text())
                   if key == name or key.endswith("." + name)]
        if not numbers:
            raise RowError(f"{log}: no value of {name}")
        found[corner] = numbers[-1:] if bench == "wakeup" else numbers
    return found


# ------------------------------------------------------------------------------
# Table text
# ------------------------------------------------------------------------------

def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    else:
        text = f">= {low:g}" if low is not None else f"<= {high:g}"
    if "corners" in row and "samples" not in row:
        text += " at " + ", ".join(row["corners"])
    return text


def margin(row, by_corner):
    """Least distance to the limit and where it falls, or None without a limit."""
    if row is None:
        return None
    worst = None
    for corner, values in by_corner.items():
        for value in values:
            room = min(value - row["min"] if "min" in row else float("inf"),
                       row["max"] - value if "max" in row else float("inf"))
            if worst is None or room < worst[0]:
                worst = (room, corner)
    return worst


def table(entries, values, spec, run, short=False):
    """Markdown table, or with short set one without worst corner, margin and run."""
    rows = limits()
    lines = ["| Figure | Limit | " + " | ".join(CORNERS) + " | Worst corner | Margin | Run |",
             "|---|---|" + "---|" * len(CORNERS) + "---|---|---|"]
    if short:
        lines = ["| Figure | Limit | " + " | ".join(CORNERS) + " |", "|---|---|" + "---|" * len(CORNERS)]
    for label, source, form, scale in entries:
        if source.startswith("row:"):
            name = source[4:]
            if name not in values:
                raise RowError(f"no values of row {name}")
            by_corner, row = values[name], rows[name]
        else:
            by_corner, row = read_figure(spec, source), None
        cells = [" / ".join(form.format(value * scale) for value in by_corner.get(corner, []))
                 for corner in CORNERS]
        worst = margin(row, by_corner)
        if worst is None:
            limit, where, room = "", "", ""
        else:
            limit, where = limit_text(row), worst[1]
            room = form.replace("+", "").format(worst[0] * scale) + (", missed" if worst[0] < 0 else "")
        if short:
            lines.append(f"| {label} | {limit} | " + " | ".join(cells) + " |")
        else:
            lines.append(f"| {label} | {limit} | " + " | ".join(cells) + f" | {where} | {room} | {run} |")
    return lines


def replace(text, key, lines):
    begin = f"<!-- rows {key}: generated by bench/datasheet_rows.py; do not edit -->"
    end = f"<!-- rows {key}: end -->"
    if text.count(begin) != 1 or text.count(end) != 1:
        raise RowError(f"the datasheet needs one pair of markers for rows {key}")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return head + begin + "\n" + "\n".join(lines) + "\n" + end + tail


def main():
    global CORNERS
    parser = argparse.ArgumentParser(description="Write the row tables of the datasheet and the README from a sign-off run")
    parser.add_argument("spec", help="the run's spec folder (build/signoff/blaps/spec of a whole run)")
    parser.add_argument("--run", default="CI", help="run key that the tables name (default CI)")
    parser.add_argument("--datasheet", default="doc/datasheet.md")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners of the run, in column order")
    args = parser.parse_args()
    CORNERS = tuple(args.corners.split(","))
    spec = pathlib.Path(args.spec)
    path = ROOT / args.datasheet
    try:
        values = read_values(spec / "values.csv")
        text = path.read_text()
        text = replace(text, "specification", table(SPECIFICATION, values, spec, args.run))
        text = replace(text, "project", table(PROJECT, values, spec, args.run))
        readme = ROOT / args.readme
        summary = replace(readme.read_text(), "summary",
                          table(SPECIFICATION + PROJECT, values, spec, args.run, short=True))
    except (RowError, OSError, KeyError, ValueError) as error:
        print(f"datasheet_rows: {error}", file=sys.stderr)
        return 1
    path.write_text(text)
    readme.write_text(summary)
    return 0


if __name__ == "__main__":
    sys.exit(main())
