# ==============================================================================
# table.py              phase word to DAC codes and signs
# ==============================================================================

import csv
import dataclasses
import io
import os
import pathlib

import numpy as np

from . import measure

ROOT = pathlib.Path(__file__).resolve().parent.parent
TABLE = ROOT / "blaps" / "code_table.csv"
WORDS = TABLE.with_suffix(".spice")
STATES = 64
CODES = 16
FIELDS = ("state", "code_i", "code_q", "sign_i", "sign_q")

# One dB of gain error costs as much as this many degrees of phase error
DEGREES_PER_DB = 4.0

# Mean gain the table keeps at typical. Slow and cold loses about 2.4 dB
# against typical on the extracted core, and -9.5 dB here left slow and cold
# at -12.02 dB, so the floor is -9.0 dB; the search alone drifted to smaller
# circles that cost 2 dB of mean gain.
MEAN_GAIN_DB = -9.0

# The search also scores the slow and cold cascade, because a table tuned on
# typical alone left twice typical's phase error there, which the mismatch
# samples then add to. At twice typical's weight the rising reference left
# 35 of 40 samples within 4 deg, so it counts four times (design note 44).
# Its mean-gain floor is kept 0.3 dB above -12 dB.
SLOW_GAIN_DB = -11.7
SLOW_WEIGHT  = 4.0
FLOOR_WEIGHT = 20.0


# ------------------------------------------------------------------------------
# Combinations
# ------------------------------------------------------------------------------
# Every response array holds one gain per (code_i, sign_i, code_q, sign_q),
# flat in that order, as blaps.model.combinations gives it.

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

def indices_of(rows):
    return [index_of(row["code_i"], row["sign_i"], row["code_q"], row["sign_q"]) for row in rows]


def gain_figures(forward, backward):
    """Figures of one table from its forward and backward gains, in state order."""
    return {
        "phase_rms_deg_fwd": measure.phase_rms_deg(forward),
        "phase_rms_deg_bwd": measure.phase_rms_deg(backward),
        "gain_rms_db_fwd": measure.gain_rms_db(forward),
        "gain_rms_db_bwd": measure.gain_rms_db(backward),
        "gain_mean_db_fwd": measure.gain_mean_db(forward),
        "gain_mean_db_bwd": measure.gain_mean_db(backward),
        "phase_consistency_deg": measure.phase_consistency_deg(forward, backward),
    }


def figures(rows, forward, backward):
    """Figures of a table on one corner's combination responses."""
    indices = indices_of(rows)
    return gain_figures(forward[indices], backward[indices])


def _errors(found):
    return (found["phase_rms_deg_fwd"] ** 2 + found["phase_rms_deg_bwd"] ** 2
            + (DEGREES_PER_DB * found["gain_rms_db_fwd"]) ** 2 + (DEGREES_PER_DB * found["gain_rms_db_bwd"]) ** 2
            + found["phase_consistency_deg"] ** 2)


def _shortfall(found, floor):
    return max(0.0, floor - min(found["gain_mean_db_fwd"], found["gain_mean_db_bwd"]))


def _score(found):
    return _errors(found) + (DEGREES_PER_DB * _shortfall(found, MEAN_GAIN_DB)) ** 2


def _slow_score(found):
    return SLOW_WEIGHT * _errors(found) + (FLOOR_WEIGHT * _shortfall(found, SLOW_GAIN_DB)) ** 2


def _total(indices, forward, backward, slow):
    score = _score(gain_figures(forward[indices], backward[indices]))
    if slow is not None:
        score += _slow_score(gain_figures(slow[0][indices], slow[1][indices]))
    return score


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Found:
    rows: list
    rotation_deg: float     # of state 0's target against the forward gains
    radius: float           # of the targets, in forward gain


def _wrap(radians):
    return np.angle(np.exp(1j * radians))


def _refine(indices, forward, backward, nearest, slow):
    """Swap single states for one of their nearest combinations while the score falls."""
    indices = list(indices)
    best = _total(indices, forward, backward, slow)
    improved = True
    while improved:
        improved = False
        for state in range(STATES):
            for candidate in nearest[state]:
                if candidate == indices[state]:
                    continue
                trial = indices.copy()
                trial[state] = candidate
                score = _total(trial, forward, backward, slow)
                if score < best - 1e-12:
                    indices, best, improved = trial, score, True
    return indices, best


def _responses(forward, backward):
    forward = np.asarray(forward, dtype=complex)
    backward = np.asarray(backward, dtype=complex)
    if forward.shape != (CODES * 2 * CODES * 2,) or backward.shape != forward.shape:
        raise ValueError(f"responses of shape {forward.shape} and {backward.shape}")
    if not (np.all(np.isfinite(forward)) and np.all(np.isfinite(backward))):
        raise ValueError("responses hold a value that is not finite")
    return forward, backward


def search(forward, backward, slow=None, rotations=48, radii=40, starts=8, candidates=40):
    """The table with the least score, over one rotation and radius for both directions.

    On a grid of rotation and radius every state takes the combination nearest
    its target in both directions at once, in log-polar distance. The best
    starts of that grid are then refined on the score itself, which adds the
    slow and cold score when slow holds that corner's (forward, backward). The
    backward gains are first turned onto the forward ones by their mean phase
    and scaled by their RMS ratio, since only phases relative to state 0 count.
    """
    forward, backward = _responses(forward, backward)
    if slow is not None:
        slow = _responses(*slow)
    usable = np.abs(forward) > 0
    turn = np.angle(np.sum(backward * np.conj(forward)))
    scale = np.sqrt(np.sum(np.abs(backward) ** 2) / np.sum(np.abs(forward) ** 2))
    aligned = backward / (scale * np.exp(1j * turn))
    step = np.deg2rad(measure.step_deg(STATES))
    reach = min(np.max(np.abs(forward)), np.max(np.abs(aligned)))
    weight = np.deg2rad(DEGREES_PER_DB) / (np.log(10) / 20)
    log_forward = np.log(np.where(usable, forward, 1e-30))
    log_backward = np.log(np.where(np.abs(aligned) > 0, aligned, 1e-30))

    def phase_costs(rotation):
        angles = (rotation + step * np.arange(STATES))[:, None]
        return _wrap(log_forward.imag - angles) ** 2 + _wrap(log_backward.imag - angles) ** 2

    def level_costs(radius):
        level = np.log(radius)
        return ((log_forward.real - level) ** 2 + (log_backward.real - level) ** 2) / weight ** 2

    # grid
    grid = []
    for rotation in np.linspace(0, step, rotations, endpoint=False):
        phase = phase_costs(rotation)
        for radius in np.linspace(0.15, 0.95, radii) * reach:
            indices = np.argmin(phase + level_costs(radius), axis=1)
            grid.append((_total(indices, forward, backward, slow), rotation, radius))
    grid.sort(key=lambda entry: entry[0])

    # refinement
    best = None
    for _, rotation, radius in grid[:starts]:
        cost = phase_costs(rotation) + level_costs(radius)
        nearest = np.argsort(cost, axis=1)[:, :candidates]
        indices, score = _refine(np.argmin(cost, axis=1), forward, backward, nearest, slow)
        if best is None or score < best[0]:
            best = (score, indices, rotation, radius)
    _, indices, rotation, radius = best
    return Found(rows=entries_of(indices), rotation_deg=float(np.rad2deg(rotation)), radius=float(radius))


# ------------------------------------------------------------------------------
# File
# ------------------------------------------------------------------------------

def write(rows, digest, notes, path=TABLE):
    """The table as CSV at path and as SPICE parameters beside it (.spice)."""
    path = pathlib.Path(path)
    text = io.StringIO()
    text.write("# Generated by bench/code_table.py --write (make table); do not edit.\n")
    text.write(f"# netlist digest {digest}\n")
    for note in notes:
        text.write(f"# {note}\n")
    table = csv.DictWriter(text, fieldnames=FIELDS, lineterminator="\n")
    table.writeheader()
    table.writerows(rows)

    lines = [f"* Generated by bench/code_table.py --write (make table) from {path.name}; do not edit.",
             f"* netlist digest {digest}"]
    for row in rows:
        state = row["state"]
        lines.append(f".param table_ci_{state}={row['code_i']} table_cq_{state}={row['code_q']} "
                     f"table_si_{state}={row['sign_i']} table_sq_{state}={row['sign_q']}")

    # Both files go to temporary names first, so a failed write leaves the
    # committed pair as it was.
    words = path.with_suffix(".spice")
    staged = {path: text.getvalue(), words: "\n".join(lines) + "\n"}
    for target, content in staged.items():
        target.with_name(target.name + ".new").write_text(content)
    for target in staged:
        os.replace(target.with_name(target.name + ".new"), target)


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
