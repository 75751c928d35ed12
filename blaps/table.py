# ==============================================================================
# table.py              phase word to DAC codes and signs
# ==============================================================================

import csv
import io
import itertools
import pathlib

import numpy as np

from . import measure

ROOT = pathlib.Path(__file__).resolve().parent.parent
TABLE = ROOT / "blaps" / "code_table.csv"
WORDS = ROOT / "blaps" / "code_table.spice"
STATES = 64
CODES = 16
FIELDS = ("state", "code_i", "code_q", "sign_i", "sign_q")

# One dB of gain error costs as much as this many degrees of phase error
DEGREES_PER_DB = 4.0


# ------------------------------------------------------------------------------
# Path responses
# ------------------------------------------------------------------------------

def combinations(path_i, path_q):
    """Channel gain of every (code_i, sign_i, code_q, sign_q) by superposition.

    path_i and path_q are arrays [sign][code] of one direction's complex gain
    with the other path at code 0. The result is indexed the same way,
    flattened to [code_i, sign_i, code_q, sign_q].
    """
    i = np.asarray(path_i).T[:, :, None, None]
    q = np.asarray(path_q).T[None, None, :, :]
    return (i + q).reshape(-1)


def index_of(code_i, sign_i, code_q, sign_q):
    return ((code_i * 2 + sign_i) * CODES + code_q) * 2 + sign_q


def entries_of(indices):
    rows = []
    for state, index in enumerate(indices):
        code_i, sign_i, code_q, sign_q = np.unravel_index(index, (CODES, 2, CODES, 2))
        rows.append({"state": state, "code_i": int(code_i), "code_q": int(code_q),
                     "sign_i": int(sign_i), "sign_q": int(sign_q)})
    return rows


# ------------------------------------------------------------------------------
# Figures of a table
# ------------------------------------------------------------------------------

def figures(rows, forward, backward):
    """Predicted figures of a table on one corner's path responses."""
    indices = [index_of(row["code_i"], row["sign_i"], row["code_q"], row["sign_q"]) for row in rows]
    gain_forward, gain_backward = forward[indices], backward[indices]
    return {
        "phase_rms_deg_fwd": measure.phase_rms_deg(gain_forward),
        "phase_rms_deg_bwd": measure.phase_rms_deg(gain_backward),
        "gain_rms_db_fwd": measure.gain_rms_db(gain_forward),
        "gain_rms_db_bwd": measure.gain_rms_db(gain_backward),
        "phase_consistency_deg": measure.phase_consistency_deg(gain_forward, gain_backward),
    }


def _score(found):
    return (found["phase_rms_deg_fwd"] ** 2 + found["phase_rms_deg_bwd"] ** 2
            + (DEGREES_PER_DB * found["gain_rms_db_fwd"]) ** 2 + (DEGREES_PER_DB * found["gain_rms_db_bwd"]) ** 2
            + found["phase_consistency_deg"] ** 2)


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

def search(forward, backward, rotations=48, radii=40):
    """The table with the least score over a common rotation and radius.

    Each state takes the combination nearest its target in both directions at
    once, in log-polar distance. The backward gains are first turned and
    scaled onto the forward ones by their mean ratio, since only phases
    relative to state 0 count.
    """
    usable = np.abs(forward) > 0
    ratio = np.sum(backward[usable] * np.conj(forward[usable])) / np.sum(np.abs(forward[usable]) ** 2)
    aligned = backward / ratio
    step = np.deg2rad(measure.step_deg(STATES))
    reach = min(np.max(np.abs(forward)), np.max(np.abs(aligned)))
    weight = np.deg2rad(DEGREES_PER_DB) / (np.log(10) / 20)
    safe_forward = np.where(usable, forward, 1e-30)
    safe_backward = np.where(np.abs(aligned) > 0, aligned, 1e-30)
    log_forward, log_backward = np.log(safe_forward), np.log(safe_backward)
    best, best_score = None, np.inf
    for rotation, radius in itertools.product(np.linspace(0, step, rotations, endpoint=False),
                                              np.linspace(0.15, 0.95, radii) * reach):
        targets = np.log(radius) + 1j * (rotation + step * np.arange(STATES))
        indices = []
        for target in targets:
            distance_forward = log_forward - target
            distance_backward = log_backward - target
            cost = (np.angle(np.exp(1j * distance_forward.imag)) ** 2 + (distance_forward.real / weight) ** 2
                    + np.angle(np.exp(1j * distance_backward.imag)) ** 2 + (distance_backward.real / weight) ** 2)
            indices.append(int(np.argmin(cost)))
        rows = entries_of(indices)
        score = _score(figures(rows, forward, backward))
        if score < best_score:
            best, best_score = rows, score
    return best


# ------------------------------------------------------------------------------
# File
# ------------------------------------------------------------------------------

def write(rows, digest, notes, path=TABLE):
    text = io.StringIO()
    text.write("# Generated by bench/code_table.py --write; do not edit.\n")
    text.write(f"# netlist digest {digest}\n")
    for note in notes:
        text.write(f"# {note}\n")
    table = csv.DictWriter(text, fieldnames=FIELDS, lineterminator="\n")
    table.writeheader()
    table.writerows(rows)
    pathlib.Path(path).write_text(text.getvalue())
    write_words(rows, digest)


def write_words(rows, digest, path=WORDS):
    """The same table as SPICE parameters, for the transient benches."""
    lines = ["* Generated by bench/code_table.py --write from blaps/code_table.csv; do not edit.",
             f"* netlist digest {digest}"]
    for row in rows:
        state = row["state"]
        lines.append(f".param table_ci_{state}={row['code_i']} table_cq_{state}={row['code_q']} "
                     f"table_si_{state}={row['sign_i']} table_sq_{state}={row['sign_q']}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def read(path=TABLE):
    """(rows, digest) of the committed table; raises ValueError on a damaged file."""
    lines = pathlib.Path(path).read_text().splitlines()
    digests = [line.split()[-1] for line in lines if line.startswith("# netlist digest ")]
    if len(digests) != 1:
        raise ValueError(f"{path} has no single netlist digest line")
    rows = list(csv.DictReader(line for line in lines if not line.startswith("#")))
    if [int(row["state"]) for row in rows] != list(range(STATES)):
        raise ValueError(f"{path} does not hold states 0 to {STATES - 1} in order")
    parsed = []
    for row in rows:
        entry = {name: int(row[name]) for name in FIELDS}
        if not (0 <= entry["code_i"] < CODES and 0 <= entry["code_q"] < CODES and entry["sign_i"] in (0, 1) and entry["sign_q"] in (0, 1)):
            raise ValueError(f"{path}: state {entry['state']} is out of range")
        parsed.append(entry)
    return parsed, digests[0]
