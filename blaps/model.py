# ==============================================================================
# model.py              channel states cascaded from block S-parameters
# ==============================================================================

import dataclasses
import pathlib

import numpy as np
import skrf
from skrf import network as networks

from . import measure

# ------------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------------

FREQUENCIES_HZ = np.linspace(13e9, 15e9, 9)
PATHS          = ("i", "q")
DIRECTIONS     = ("fwd", "bwd")
CODES          = 16
SIGNS          = 2
REFERENCE_OHM  = 50.0
TOLERANCE      = 1e-6        # relative, for the frequency grid


class ModelError(Exception):
    """Block data that cannot give a channel response."""


# ------------------------------------------------------------------------------
# Block files
# ------------------------------------------------------------------------------
# The hybrid's ports are in, thru and cpl, with iso on its own load, and the
# Wilkinson's are sum, I and Q. Port 1 of a section or BM faces the hybrid,
# so a path runs from port 1 to port 2 going forward.

def hybrid_file():
    return "hybrid.s3p"


def wilkinson_file():
    return "wilkinson.s3p"


def section_file(path, direction, code):
    return f"section_{path}_{direction}_{code:02d}.s2p"


def bm_file(path, direction, sign):
    return f"bm_{path}_{direction}_{sign}.s2p"


def _check_numbers(path, text, ports):
    # skrf reshapes a short or long table without complaint, so the numbers
    # of the data rows are counted here against the grid first.
    options = 0
    count = 0
    for line in text.splitlines():
        content = line.split("!", 1)[0].strip()
        if not content:
            continue
        if content.startswith("#"):
            options += 1
            continue
        try:
            count += len([float(field) for field in content.split()])
        except ValueError:
            raise ModelError(f"{path}: data row '{content[:40]}' is not numeric") from None
    if options != 1:
        raise ModelError(f"{path}: {options} option lines instead of one")
    expected = FREQUENCIES_HZ.size * (1 + 2 * ports * ports)
    if count != expected:
        raise ModelError(f"{path}: {count} numbers where {FREQUENCIES_HZ.size} points "
                         f"of a {ports}-port hold {expected}")


def read_block(path, ports):
    """One block's Touchstone file, checked against the model's grid."""
    path = pathlib.Path(path)
    if path.suffix.lower() != f".s{ports}p":
        raise ModelError(f"{path}: not a {ports}-port file name")
    if not path.is_file():
        raise ModelError(f"{path}: missing")
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: {error}") from error
    _check_numbers(path, text, ports)

    try:
        block = skrf.Network(str(path))
    except Exception as error:
        raise ModelError(f"{path}: unreadable ({error})") from error
    block.name = str(path)

    if block.nports != ports:
        raise ModelError(f"{path}: {block.nports} ports, not {ports}")
    if block.f.size != FREQUENCIES_HZ.size or not np.allclose(block.f, FREQUENCIES_HZ, rtol=TOLERANCE, atol=0):
        raise ModelError(f"{path}: frequencies are not {FREQUENCIES_HZ.size} points from 13 to 15 GHz")
    if not np.all(np.isfinite(block.s)):
        raise ModelError(f"{path}: S-parameters hold NaN or infinity")
    if not np.allclose(block.z0, REFERENCE_OHM):
        raise ModelError(f"{path}: reference is not {REFERENCE_OHM:g} ohm")
    return block


@dataclasses.dataclass
class Blocks:
    """Every block the channel is built from, at one corner."""

    hybrid: skrf.Network
    wilkinson: skrf.Network
    sections: dict          # (path, direction, code) -> two-port
    bms: dict               # (path, direction, sign) -> two-port


def read_blocks(folder):
    folder = pathlib.Path(folder)
    if not folder.is_dir():
        raise ModelError(f"{folder}: no such folder")
    sections = {(path, direction, code): read_block(folder / section_file(path, direction, code), 2)
                for path in PATHS for direction in DIRECTIONS for code in range(CODES)}
    bms = {(path, direction, sign): read_block(folder / bm_file(path, direction, sign), 2)
           for path in PATHS for direction in DIRECTIONS for sign in range(SIGNS)}
    return Blocks(hybrid=read_block(folder / hybrid_file(), 3),
                  wilkinson=read_block(folder / wilkinson_file(), 3),
                  sections=sections, bms=bms)


def write_block(folder, name, s):
    """Touchstone file of one block from S of shape (points, ports, ports)."""
    s = np.asarray(s, dtype=complex)
    if s.ndim != 3 or s.shape[0] != FREQUENCIES_HZ.size or s.shape[1] != s.shape[2]:
        raise ModelError(f"{name}: S-parameters of shape {s.shape}")
    frequency = skrf.Frequency.from_f(FREQUENCIES_HZ, unit="Hz")
    block = skrf.Network(frequency=frequency, s=s, z0=REFERENCE_OHM)
    stem = pathlib.Path(name).stem
    block.write_touchstone(filename=stem, dir=str(folder), form="ri")
    return pathlib.Path(folder) / name


# ------------------------------------------------------------------------------
# Cascade
# ------------------------------------------------------------------------------
# skrf.connect keeps the far port of a two-port at the index of the port it
# was joined to, so each path's output takes the place of its hybrid port.

def branch(blocks, name, direction, code, sign):
    """One path, section then BM: S_branch = S_section ** S_bm."""
    return blocks.sections[name, direction, code] ** blocks.bms[name, direction, sign]


def join(hybrid, path_i, path_q, wilkinson):
    """rfa-rfb two-port of the hybrid, both paths and the combiner, port 1 on rfa."""

    # hybrid with both paths: in, i out, q out
    front = networks.connect(hybrid, 1, path_i, 0)
    front = networks.connect(front, 2, path_q, 0)

    # both path outputs into the combiner: rfa, rfb
    return networks.connect(front, 1, wilkinson, 1, num=2)


def channel(blocks, direction, row):
    """rfa-rfb two-port of one state, port 1 on rfa."""
    path_i = branch(blocks, "i", direction, row["code_i"], row["sign_i"])
    path_q = branch(blocks, "q", direction, row["code_q"], row["sign_q"])
    whole = join(blocks.hybrid, path_i, path_q, blocks.wilkinson)
    whole.name = f"model {direction} state {row.get('state', '?')}"
    return whole


def states(blocks, rows):
    """Forward and backward two-ports of every row of a code table."""
    forward = [channel(blocks, "fwd", row) for row in rows]
    backward = [channel(blocks, "bwd", row) for row in rows]
    return forward, backward


def band_errors(gains):
    """RMS phase and gain error at every frequency, from gains of shape (states, points).

    At each frequency state 0 is the phase reference and the mean gain over
    the states the gain reference.
    """
    gains = np.asarray(gains, dtype=complex)
    if gains.ndim != 2 or gains.shape[1] != FREQUENCIES_HZ.size:
        raise ModelError(f"gains of shape {gains.shape}, not (states, {FREQUENCIES_HZ.size})")
    phase = np.array([measure.phase_rms_deg(gains[:, point]) for point in range(gains.shape[1])])
    gain = np.array([measure.gain_rms_db(gains[:, point]) for point in range(gains.shape[1])])
    return phase, gain


def center_gains(blocks, rows):
    """Forward S21 and backward S12 of every row at 14 GHz."""
    forward, backward = states(blocks, rows)
    return measure.center_gains(forward, backward)


def agreement(modelled, measured, label=""):
    """RMS phase errors of model and transistors at one point, and their difference.

    Each side takes its own state 0 at that point as the reference. label
    goes into the figure names, for example "_13ghz".
    """
    modelled, measured = np.asarray(modelled), np.asarray(measured)
    if modelled.shape != measured.shape:
        raise ModelError(f"{modelled.shape} model and {measured.shape} transistor gains")
    model_rms = measure.phase_rms_deg(modelled)
    transistor_rms = measure.phase_rms_deg(measured)
    return {f"agreement{label}_deg": abs(model_rms - transistor_rms),
            f"model_phase_rms{label}_deg": model_rms,
            f"transistor_phase_rms{label}_deg": transistor_rms}


# ------------------------------------------------------------------------------
# Block gains
# ------------------------------------------------------------------------------
# Each block's transmission in the signal's direction at one point, taken
# between 50 ohm ports, so mismatch loss is counted in the block. Where a
# block has two paths or two signs the worse is kept, since the weaker path
# limits the table's radius.

LOSS_BLOCKS = ("hybrid", "section", "bm", "wilkinson")


def _point(frequency_hz):
    point = int(np.argmin(np.abs(FREQUENCIES_HZ - frequency_hz)))
    if abs(FREQUENCIES_HZ[point] - frequency_hz) > TOLERANCE * frequency_hz:
        raise ModelError(f"no point of the grid at {frequency_hz / 1e9:g} GHz")
    return point


def _through_db(values, name):
    magnitudes = np.abs(np.asarray(values, dtype=complex))
    if magnitudes.size == 0 or not np.all(np.isfinite(magnitudes)) or np.any(magnitudes <= 0):
        raise ModelError(f"{name}: no transmission to take the gain of")
    return float(20 * np.log10(magnitudes.min()))


def block_gains_db(blocks, direction, frequency_hz=measure.CENTER_HZ):
    """{block: worse transmission in dB} in one direction, section at full code."""
    if direction not in DIRECTIONS:
        raise ModelError(f"direction {direction!r} is not one of {DIRECTIONS}")
    point = _point(frequency_hz)
    forward = direction == "fwd"

    # two-ports run from port 1 to port 2 going forward
    def through(network):
        return network.s[point, 1, 0] if forward else network.s[point, 0, 1]

    # the hybrid's in and the Wilkinson's sum are port 1 of their three
    def split(network):
        if forward:
            return network.s[point, 1:, 0]
        return network.s[point, 0, 1:]

    def combine(network):
        if forward:
            return network.s[point, 0, 1:]
        return network.s[point, 1:, 0]

    sections = [through(blocks.sections[path, direction, CODES - 1]) for path in PATHS]
    bms = [through(blocks.bms[path, direction, sign]) for path in PATHS for sign in range(SIGNS)]
    return {
        "hybrid": _through_db(split(blocks.hybrid), "hybrid"),
        "section": _through_db(sections, "section"),
        "bm": _through_db(bms, "bm"),
        "wilkinson": _through_db(combine(blocks.wilkinson), "wilkinson"),
    }


# ------------------------------------------------------------------------------
# Every combination
# ------------------------------------------------------------------------------
# The combinations are laid along the frequency axis of one set of networks,
# so a single call of join cascades all of them at the chosen point.

def combinations(blocks, direction, frequency_hz=measure.CENTER_HZ):
    """Gain of every (code_i, sign_i, code_q, sign_q) at one frequency.

    The result is flat in that index order, forward S21 or backward S12.
    """
    point = _point(frequency_hz)
    code_i, sign_i, code_q, sign_q = (index.reshape(-1) for index in
                                      np.indices((CODES, SIGNS, CODES, SIGNS)))
    frequency = skrf.Frequency.from_f(np.arange(1, code_i.size + 1), unit="Hz")

    def stack(s):
        return skrf.Network(frequency=frequency, s=s, z0=REFERENCE_OHM)

    def paths(name, codes, signs):
        s = np.array([[branch(blocks, name, direction, code, sign).s[point] for sign in range(SIGNS)]
                      for code in range(CODES)])
        return stack(s[codes, signs])

    hybrid = stack(np.repeat(blocks.hybrid.s[point][np.newaxis], code_i.size, axis=0))
    wilkinson = stack(np.repeat(blocks.wilkinson.s[point][np.newaxis], code_i.size, axis=0))
    whole = join(hybrid, paths("i", code_i, sign_i), paths("q", code_q, sign_q), wilkinson)
    return whole.s[:, 1, 0] if direction == "fwd" else whole.s[:, 0, 1]
