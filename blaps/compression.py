# ==============================================================================
# compression.py        large-signal section gain and state compression
# ==============================================================================

import json
import math
import pathlib

import numpy as np

from . import model

# ------------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------------

FREQUENCY_HZ  = 14e9
REFERENCE_OHM = 50.0
GAINS_FILE    = "section_gains.json"
CHANNEL_FILE  = "channel_gains.json"

# States that the channel bench runs whole, to check the composition: both
# paths near full code with unequal and equal signs, I alone, and a mid code
CHECK_STATES = (0, 4, 9, 24)

# Available power at the section's driven port. The first level is the
# small-signal reference of every run.
LEVELS_DBM = (-30.0, -18.0, -12.0, -9.0, -6.0, -3.0, 0.0, 3.0)

# Channel input levels searched for the compression point
SEARCH_STEP_DB = 0.1
ITERATIONS     = 50
CONVERGED      = 1e-9      # relative change of a section's drive


class CompressionError(Exception):
    """Data that cannot give a compression figure."""


def db(value):
    return 20.0 * math.log10(abs(value))


def incident_volts(level_dbm):
    """Peak incident wave in volts for an available power in dBm."""
    return math.sqrt(2.0 * REFERENCE_OHM * 1e-3 * 10.0 ** (level_dbm / 10.0))


def level_dbm(incident):
    """Available power in dBm of a peak incident wave in volts."""
    return 10.0 * np.log10(np.square(np.abs(incident)) / (2.0 * REFERENCE_OHM * 1e-3))


def run_name(path, direction, code, number):
    return f"{path}_{direction}_{code:02d}_{number}"


def state_run_name(state, direction, number):
    return f"state_{direction}_{state:02d}_{number}"


def table_codes(rows):
    """Codes of each path that the code table uses, code 0 left out.

    A path at code 0 has its top gate on ground and carries no current, so it
    is taken as linear.
    """
    return {path: sorted({row[f"code_{path}"] for row in rows} - {0}) for path in model.PATHS}


# ------------------------------------------------------------------------------
# Fundamental of one transient
# ------------------------------------------------------------------------------

POINTS_PER_CYCLE = 64


def phasor(time, values, frequency_hz, start, stop):
    """Complex amplitude of the fundamental over whole cycles from start to stop."""
    cycles = round((stop - start) * frequency_hz)
    if cycles < 1 or abs(cycles - (stop - start) * frequency_hz) > 1e-6:
        raise CompressionError(f"window of {stop - start:g} s is not whole cycles of {frequency_hz:g} Hz")
    if time[0] > start * (1 + 1e-9) or time[-1] < stop * (1 - 1e-9):
        raise CompressionError(f"waves cover {time[0]:g} to {time[-1]:g} s, not {start:g} to {stop:g} s")
    count = cycles * POINTS_PER_CYCLE
    grid = start + (stop - start) * np.arange(count) / count
    sampled = np.interp(grid, time, values)
    return 2.0 / count * np.sum(sampled * np.exp(-2j * np.pi * frequency_hz * grid))


def read_gain(path, direction, window, ports=("port1", "port2")):
    """Large-signal gain b_out / a_in of one run, from its wrdata file.

    The source column is the open-circuit voltage behind 50 ohm, so the
    incident wave is half of it. ports names the nets of ports 1 and 2.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise CompressionError(f"{path}: missing")
    lines = path.read_text().splitlines()
    names = [name.lower() for name in lines[0].split()] if lines else []
    expected = ["time", "v(source1)", "v(source2)"] + [f"v({port})" for port in ports]
    if names != expected:
        raise CompressionError(f"{path}: columns {names} are not {expected}")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise CompressionError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(expected) or data.shape[0] < 10:
        raise CompressionError(f"{path}: table of shape {data.shape}")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise CompressionError(f"{path}: times do not rise or values are not finite")

    stop = data[-1, 0]
    start = stop - window
    source, port_out = (1, 4) if direction == "fwd" else (2, 3)
    incident = phasor(data[:, 0], data[:, source], FREQUENCY_HZ, start, stop) / 2.0
    if abs(incident) == 0:
        raise CompressionError(f"{path}: no drive at the input port")
    return complex(phasor(data[:, 0], data[:, port_out], FREQUENCY_HZ, start, stop) / incident)


# ------------------------------------------------------------------------------
# Gain tables
# ------------------------------------------------------------------------------

def write_gains(path, gains):
    """Gains keyed by (path, direction, code), or by (state, direction) for the channel."""
    records = [{"key": list(key), "levels_dbm": list(LEVELS_DBM),
                "gain_real": [value.real for value in values], "gain_imag": [value.imag for value in values]}
               for key, values in sorted(gains.items())]
    pathlib.Path(path).write_text(json.dumps(records, indent=1) + "\n")


def read_gains(path):
    """{key: (levels in dBm, complex gains)} of one run, keys as written."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise CompressionError(f"{path}: missing")
    try:
        records = json.loads(path.read_text())
        gains = {}
        for record in records:
            levels = np.array(record["levels_dbm"], dtype=float)
            values = np.array(record["gain_real"], dtype=float) + 1j * np.array(record["gain_imag"], dtype=float)
            gains[tuple(record["key"])] = check_curve(levels, values)
    except (ValueError, KeyError, TypeError) as error:
        raise CompressionError(f"{path}: {error}") from None
    return gains


def check_levels(levels, values, kind):
    """Levels that rise, with one finite value each, as arrays."""
    levels = np.asarray(levels, dtype=float)
    values = np.asarray(values, dtype=kind)
    if levels.ndim != 1 or levels.size < 2 or values.shape != levels.shape:
        raise CompressionError(f"{levels.size} levels and {values.size} gains")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(values))):
        raise CompressionError("levels or gains that are not finite")
    if np.any(np.diff(levels) <= 0):
        raise CompressionError("levels do not rise")
    return levels, values


def check_curve(levels, values):
    levels, values = check_levels(levels, values, complex)
    if np.any(values == 0):
        raise CompressionError("a gain of zero")
    return levels, values


# A section transient whose first level strays this far from its block
# file's S21 or S12 ran from another operating point than the AC run, and the
# composition refuses it. The runs of the record stay within 0.04 dB and
# 1.5 deg, the phase part from the transient's own time step.
SMALL_SIGNAL_DB  = 0.5
SMALL_SIGNAL_DEG = 5.0


def small_signal_difference(curves, blocks):
    """Largest (dB, deg) of first-level gain against the block files at 14 GHz.

    Raises CompressionError when either exceeds its bound or a block is
    missing.
    """
    point = center_point()
    worst_db = worst_deg = 0.0
    for (path, direction, code), (_, values) in curves.items():
        section = blocks.sections.get((path, direction, code))
        if section is None:
            raise CompressionError(f"no block file for section {path} {direction} code {code}")
        row, column = (1, 0) if direction == "fwd" else (0, 1)
        ratio = values[0] / section.s[point, row, column]
        difference_db = abs(db(ratio))
        difference_deg = abs(math.degrees(math.atan2(ratio.imag, ratio.real)))
        if difference_db > SMALL_SIGNAL_DB or difference_deg > SMALL_SIGNAL_DEG:
            raise CompressionError(f"section {path} {direction} code {code}: first level differs from its "
                                   f"block file by {difference_db:.3f} dB and {difference_deg:.2f} deg")
        worst_db, worst_deg = max(worst_db, difference_db), max(worst_deg, difference_deg)
    return worst_db, worst_deg


def compression_factor(curve, level):
    """Large-signal over small-signal gain at an available power in dBm.

    Magnitude in dB and phase are interpolated linearly against level. Below
    the first level the section is linear, and above the last there is no
    data, which gives NaN.
    """
    levels, values = curve
    if level <= levels[0]:
        return 1.0 + 0j
    if level > levels[-1]:
        return complex("nan")
    relative = values / values[0]
    magnitude = np.interp(level, levels, 20.0 * np.log10(np.abs(relative)))
    phase = np.interp(level, levels, np.unwrap(np.angle(relative)))
    return 10.0 ** (magnitude / 20.0) * np.exp(1j * phase)


# ------------------------------------------------------------------------------
# Wave solution of the channel at one frequency
# ------------------------------------------------------------------------------
# Every block is an S-matrix and every joint sends each block's outgoing wave
# into the other block. The incident waves a of all ports solve
# (I - P S) a = e, where S is block-diagonal, P maps outgoing waves onto the
# ports they enter and e holds the waves fed into the open ports.

def solve(matrices, joints, fed):
    """Incident and outgoing waves of every port.

    matrices is a list of square S-matrices, joints a list of
    ((block, port), (block, port)) pairs and fed a dict {(block, port): wave}
    of open ports. Returns two dicts {(block, port): wave}.
    """
    ports = [(block, port) for block, matrix in enumerate(matrices) for port in range(len(matrix))]
    index = {key: number for number, key in enumerate(ports)}
    size = len(ports)
    scattering = np.zeros((size, size), dtype=complex)
    for block, matrix in enumerate(matrices):
        matrix = np.asarray(matrix, dtype=complex)
        if matrix.ndim != 2 or matrix.shape[0] != matrix.shape[1]:
            raise CompressionError(f"block {block}: S-matrix of shape {matrix.shape}")
        first = index[block, 0]
        scattering[first:first + len(matrix), first:first + len(matrix)] = matrix

    joining = np.zeros((size, size))
    joined = set()
    for one, other in joints:
        if one in joined or other in joined or one not in index or other not in index:
            raise CompressionError(f"joint {one} to {other} is not between two free ports")
        joined |= {one, other}
        joining[index[one], index[other]] = 1.0
        joining[index[other], index[one]] = 1.0
    feed = np.zeros(size, dtype=complex)
    for key, wave in fed.items():
        if key in joined or key not in index:
            raise CompressionError(f"fed port {key} is not an open port")
        feed[index[key]] = wave

    incident = np.linalg.solve(np.eye(size) - joining @ scattering, feed)
    outgoing = scattering @ incident
    return ({key: incident[index[key]] for key in ports}, {key: outgoing[index[key]] for key in ports})


# Block order and joints of the channel
HYBRID, SECTION_I, BM_I, SECTION_Q, BM_Q, WILKINSON = range(6)
JOINTS = (((HYBRID, 1), (SECTION_I, 0)), ((SECTION_I, 1), (BM_I, 0)), ((BM_I, 1), (WILKINSON, 1)),
          ((HYBRID, 2), (SECTION_Q, 0)), ((SECTION_Q, 1), (BM_Q, 0)), ((BM_Q, 1), (WILKINSON, 2)))
SECTIONS = {"i": SECTION_I, "q": SECTION_Q}


def center_point():
    point = int(np.argmin(np.abs(model.FREQUENCIES_HZ - FREQUENCY_HZ)))
    if abs(model.FREQUENCIES_HZ[point] - FREQUENCY_HZ) > model.TOLERANCE * FREQUENCY_HZ:
        raise CompressionError("the model's grid has no point at 14 GHz")
    return point


def state_matrices(blocks, direction, row):
    """Small-signal S-matrices of one state at 14 GHz, in block order."""
    point = center_point()
    return [blocks.hybrid.s[point],
            blocks.sections["i", direction, row["code_i"]].s[point],
            blocks.bms["i", direction, row["sign_i"]].s[point],
            blocks.sections["q", direction, row["code_q"]].s[point],
            blocks.bms["q", direction, row["sign_q"]].s[point],
            blocks.wilkinson.s[point]]


def state_gain(matrices, direction, incident, curves):
    """Channel gain of one state at one input wave, with each section compressed.

    curves maps a path to its section's curve, or to None for a linear one.
    Returns (gain, drive levels of the sections in dBm), and NaN as gain
    when a section is driven past its last simulated level.
    """
    entry, leaving = ((HYBRID, 0), (WILKINSON, 0)) if direction == "fwd" else ((WILKINSON, 0), (HYBRID, 0))
    driven, through = ((0, (1, 0)) if direction == "fwd" else (1, (0, 1)))
    factors = {path: 1.0 + 0j for path in model.PATHS}
    drive = {path: 0.0 for path in model.PATHS}
    for _ in range(ITERATIONS):
        present = [np.array(matrix, dtype=complex) for matrix in matrices]
        for path, factor in factors.items():
            present[SECTIONS[path]][through] *= factor
        waves, outgoing = solve(present, JOINTS, {entry: incident})
        previous = drive
        drive = {path: float(level_dbm(waves[SECTIONS[path], driven])) for path in model.PATHS}
        factors = {path: (1.0 + 0j if curves.get(path) is None else compression_factor(curves[path], drive[path]))
                   for path in model.PATHS}
        if any(np.isnan(factor) for factor in factors.values()):
            return complex("nan"), drive
        if all(abs(drive[path] - previous[path]) < CONVERGED for path in model.PATHS):
            return complex(outgoing[leaving] / incident), drive
    raise CompressionError(f"section drives did not settle in {ITERATIONS} iterations")


# ------------------------------------------------------------------------------
# Compression point
# ------------------------------------------------------------------------------

def compression_point(levels, gains_db, drop_db=1.0):
    """Input level where the gain first falls drop_db under its first value.

    levels rise, in dBm. Returns (level, True) at a crossing, interpolated
    linearly, or (last level, False) when the gain stays within drop_db,
    which makes the last level a lower bound.
    """
    levels, gains_db = check_levels(levels, gains_db, float)
    if drop_db <= 0:
        raise CompressionError(f"a drop of {drop_db} dB")
    falls = gains_db[0] - gains_db
    below = np.nonzero(falls >= drop_db)[0]
    if below.size == 0:
        return float(levels[-1]), False
    after = below[0]
    before = after - 1
    share = (drop_db - falls[before]) / (falls[after] - falls[before])
    return float(levels[before] + share * (levels[after] - levels[before])), True


def state_curve(blocks, direction, row, curves, levels):
    """Complex channel gain of one state at each input level in dBm.

    A level past the sections' data gives NaN, as do all levels above it.
    """
    matrices = state_matrices(blocks, direction, row)
    used = {path: curves.get((path, direction, row[f"code_{path}"])) for path in model.PATHS}
    for path in model.PATHS:
        if row[f"code_{path}"] != 0 and used[path] is None:
            raise CompressionError(f"no section curve for {path} {direction} code {row[f'code_{path}']}")
    gains = np.full(len(levels), complex("nan"))
    for number, level in enumerate(levels):
        gain, _ = state_gain(matrices, direction, incident_volts(level), used)
        if np.isnan(gain):
            break
        gains[number] = gain
    return gains


def state_compression(blocks, direction, row, curves, start_dbm=-40.0, stop_dbm=20.0):
    """Input compression point of one state, with the gain curve it came from.

    Returns (level, found, levels, gains in dB); found is False when a section
    runs past its last simulated level before the gain has fallen 1 dB, and
    level is then the last input level that the sections' data covered.
    """
    levels = np.arange(start_dbm, stop_dbm + SEARCH_STEP_DB / 2, SEARCH_STEP_DB)
    gains = state_curve(blocks, direction, row, curves, levels)
    covered = ~np.isnan(gains)
    if covered.sum() < 2:
        raise CompressionError(f"state {row.get('state', '?')} {direction}: sections are past their data at "
                               f"{start_dbm:g} dBm")
    levels, gains = levels[covered], 20.0 * np.log10(np.abs(gains[covered]))
    point, found = compression_point(levels, gains)
    return point, found, levels, gains
