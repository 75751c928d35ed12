# ==============================================================================
# measure.py            channel figures from Touchstone files
# ==============================================================================

import argparse
import collections
import math
import os
import sys

import numpy as np
import skrf

# ------------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------------

STATES        = 64
CENTER_HZ     = 14e9
BAND_HZ       = (13e9, 15e9)
TOLERANCE     = 1e-6        # relative, for finding a frequency point
REFERENCE_OHM = 50.0
ROW_FIELDS    = 9           # frequency and four complex values
DIRECTIONS    = ("fwd", "bwd")


class MeasureError(Exception):
    """Input that cannot give a valid figure."""


# ------------------------------------------------------------------------------
# Gain and phase error
# ------------------------------------------------------------------------------

def wrap_deg(angle):
    """Wrap degrees into (-180, 180]."""
    return 180.0 - np.mod(180.0 - np.asarray(angle, dtype=float), 360.0)


def step_deg(states):
    """Phase step between neighbouring states (5.625 deg at 64 states)."""
    return 360.0 / states


def _rms(values):
    return float(np.sqrt(np.mean(np.square(values))))


def _gains(gains):
    values = np.asarray(gains, dtype=complex)
    if values.ndim != 1 or values.size < 2:
        raise MeasureError("gains must be a flat array of two or more states")
    if not np.all(np.isfinite(values)):
        raise MeasureError("gains hold a value that is not finite")
    if np.any(values == 0):
        raise MeasureError("gains hold a zero")
    return values


def relative_phase_deg(gains):
    """arg(G_k / G_0) in degrees, wrapped."""
    values = _gains(gains)
    return np.degrees(np.angle(values * np.conj(values[0])))


def phase_errors_deg(gains):
    """Untrimmed phase error of every state against k * 360 / len(gains)."""
    values = _gains(gains)
    target = np.arange(values.size) * step_deg(values.size)
    return wrap_deg(relative_phase_deg(values) - target)


def phase_rms_deg(gains):
    return _rms(phase_errors_deg(gains))


def gain_db(gains):
    return 20.0 * np.log10(np.abs(_gains(gains)))


def gain_errors_db(gains):
    level = gain_db(gains)
    return level - level.mean()


def gain_rms_db(gains):
    return _rms(gain_errors_db(gains))


def gain_mean_db(gains):
    return float(np.mean(gain_db(gains)))


def phase_consistency_deg(forward, backward):
    """RMS of forward minus backward phase, each against its own state 0."""
    forward = _gains(forward)
    backward = _gains(backward)
    if forward.size != backward.size:
        raise MeasureError(
            f"{forward.size} forward and {backward.size} backward states")
    difference = relative_phase_deg(forward) - relative_phase_deg(backward)
    return _rms(wrap_deg(difference))


# ------------------------------------------------------------------------------
# Stability
# ------------------------------------------------------------------------------

def _two_port(network):
    if isinstance(network, skrf.Network):
        s = network.s
    else:
        s = np.asarray(network, dtype=complex)
        if s.ndim == 2:
            s = s[np.newaxis]
    if s.ndim != 3 or s.shape[1:] != (2, 2) or s.shape[0] == 0:
        raise MeasureError(f"S-parameters of shape {s.shape}, not a two-port")
    if not np.all(np.isfinite(s)):
        raise MeasureError("S-parameters hold a value that is not finite")
    return s


def mu(network):
    """Edwards-Sinsky mu at every frequency of a two-port.

    Takes an skrf.Network or an array of shape (frequencies, 2, 2) or (2, 2).
    A matched unilateral point gives infinity.
    """
    s = _two_port(network)
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    denominator = np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21)
    with np.errstate(divide="ignore", invalid="ignore"):
        values = (1.0 - np.abs(s11) ** 2) / denominator
    if np.any(np.isnan(values)):
        raise MeasureError("mu is undefined at a lossless matched point")
    return values


def mu_min(network):
    """Least mu over the frequencies of one two-port."""
    return float(np.min(mu(network)))


def mu_min_all(networks):
    """Least mu over many two-ports."""
    networks = list(networks)
    if not networks:
        raise MeasureError("no networks for mu")
    return min(mu_min(network) for network in networks)


# ------------------------------------------------------------------------------
# Touchstone reading
# ------------------------------------------------------------------------------

def _check_rows(path, text):
    # skrf accepts a one-port or four-port table inside an .s2p file and
    # reshapes it without complaint, so every data row is counted here first.
    options = 0
    rows = 0
    for number, line in enumerate(text.splitlines(), start=1):
        content = line.split("!", 1)[0].strip()
        if not content or content.startswith("["):
            continue
        if content.startswith("#"):
            if rows:
                raise MeasureError(f"{path}:{number}: option line after data")
            options += 1
            continue
        fields = len(content.split())
        if fields != ROW_FIELDS:
            raise MeasureError(
                f"{path}:{number}: {fields} fields where a two-port row "
                f"has {ROW_FIELDS} (truncated, or not a two-port)")
        rows += 1
    if options != 1:
        raise MeasureError(f"{path}: {options} option lines instead of one")
    if rows == 0:
        raise MeasureError(f"{path}: no data")


def _point(frequency, target):
    index = int(np.argmin(np.abs(frequency - target)))
    if abs(frequency[index] - target) > TOLERANCE * target:
        return None
    return index


def read_network(path, band=True):
    """Read one two-port Touchstone file and check it.

    With band set, the file must hold points at 13, 14 and 15 GHz.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: {error}") from error
    _check_rows(path, text)

    try:
        network = skrf.Network(path)
    except Exception as error:
        raise MeasureError(f"{path}: unreadable ({error})") from error
    network.name = path

    frequency = network.f
    if network.nports != 2 or network.s.shape != (frequency.size, 2, 2):
        raise MeasureError(f"{path}: {network.nports} ports, not 2")
    if not np.all(np.isfinite(network.s)):
        raise MeasureError(f"{path}: S-parameters hold NaN or infinity")
    if not np.all(np.isfinite(frequency)) or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequencies do not rise")
    if not np.allclose(network.z0, REFERENCE_OHM):
        raise MeasureError(f"{path}: reference is not {REFERENCE_OHM:g} ohm")

    if band:
        for target in (BAND_HZ[0], CENTER_HZ, BAND_HZ[1]):
            if _point(frequency, target) is None:
                raise MeasureError(f"{path}: no point at {target / 1e9:g} GHz")
    return network


def state_path(folder, direction, state):
    return os.path.join(folder, f"{direction}_{state:02d}.s2p")


def read_channel(folder, states=STATES, band=True):
    """Forward and backward networks of every state, in state order.

    Without band, a file needs only its point at 14 GHz.
    """
    if not isinstance(states, int) or not 2 <= states <= STATES:
        raise MeasureError(f"states must be 2 to {STATES}, not {states}")
    if not os.path.isdir(folder):
        raise MeasureError(f"{folder}: no such folder")
    forward, backward = (
        [read_network(state_path(folder, direction, k), band) for k in range(states)]
        for direction in DIRECTIONS)
    if not band:
        for network in forward + backward:
            if _point(network.f, CENTER_HZ) is None:
                raise MeasureError(f"{network.name}: no point at 14 GHz")
    return forward, backward


# ------------------------------------------------------------------------------
# Channel figures
# ------------------------------------------------------------------------------

def center_gain(network, row, column, frequency=CENTER_HZ):
    """One S-parameter of a network at 14 GHz or another of its points."""
    index = _point(network.f, frequency)
    if index is None:
        raise MeasureError(f"{network.name}: no point at {frequency / 1e9:g} GHz")
    value = complex(network.s[index, row, column])
    if value == 0:
        raise MeasureError(f"{network.name}: zero gain at {frequency / 1e9:g} GHz")
    return value


def center_gains(forward, backward, frequency=CENTER_HZ):
    """Forward S21 and backward S12 at 14 GHz, in state order.

    Port 1 is rfa and port 2 is rfb in every file.
    """
    forward_gains = np.array([center_gain(n, 1, 0, frequency) for n in forward])
    backward_gains = np.array([center_gain(n, 0, 1, frequency) for n in backward])
    return forward_gains, backward_gains


def _db(magnitude):
    return 20.0 * math.log10(magnitude) if magnitude > 0 else -math.inf


def worst_match_db(networks):
    """Largest |S11| and |S22| in dB over 13 to 15 GHz of every network."""
    worst = [0.0, 0.0]
    for network in networks:
        frequency = network.f
        inside = ((frequency >= BAND_HZ[0] * (1 - TOLERANCE))
                  & (frequency <= BAND_HZ[1] * (1 + TOLERANCE)))
        if not np.any(inside):
            raise MeasureError(f"{network.name}: no point in 13 to 15 GHz")
        for port in (0, 1):
            largest = float(np.max(np.abs(network.s[inside, port, port])))
            worst[port] = max(worst[port], largest)
    return _db(worst[0]), _db(worst[1])


def channel_figures(folder, states=STATES):
    """Figures of one folder of fwd_kk.s2p and bwd_kk.s2p files.

    State k targets k * 360 / states degrees, which is 5.625 deg at the
    default 64 states. A smaller set keeps the full turn with a coarser step.
    """
    forward, backward = read_channel(folder, states)
    forward_gains, backward_gains = center_gains(forward, backward)
    s11_max_db, s22_max_db = worst_match_db(forward + backward)

    figures = collections.OrderedDict()
    figures["phase_rms_deg_fwd"]     = phase_rms_deg(forward_gains)
    figures["phase_rms_deg_bwd"]     = phase_rms_deg(backward_gains)
    figures["gain_rms_db_fwd"]       = gain_rms_db(forward_gains)
    figures["gain_rms_db_bwd"]       = gain_rms_db(backward_gains)
    figures["gain_mean_db_fwd"]      = gain_mean_db(forward_gains)
    figures["gain_mean_db_bwd"]      = gain_mean_db(backward_gains)
    figures["phase_consistency_deg"] = phase_consistency_deg(forward_gains,
                                                             backward_gains)
    figures["s11_max_db"]            = s11_max_db
    figures["s22_max_db"]            = s22_max_db

    # Band edges, phase against each edge's own state 0
    edges = {frequency: center_gains(forward, backward, frequency) for frequency in BAND_HZ}
    for frequency, (edge_forward, edge_backward) in edges.items():
        name = f"phase_rms_{frequency / 1e9:g}ghz_deg"
        figures[name + "_fwd"] = phase_rms_deg(edge_forward)
        figures[name + "_bwd"] = phase_rms_deg(edge_backward)

    for frequency, (edge_forward, edge_backward) in edges.items():
        name = f"gain_mean_{frequency / 1e9:g}ghz_db"
        figures[name + "_fwd"] = gain_mean_db(edge_forward)
        figures[name + "_bwd"] = gain_mean_db(edge_backward)

    for name, value in figures.items():
        if math.isnan(value):
            raise MeasureError(f"{folder}: {name} is NaN")
    return figures


def center_figures(folder, states=STATES):
    """Phase errors alone, from files that may hold 14 GHz only."""
    forward, backward = read_channel(folder, states, band=False)
    forward_gains, backward_gains = center_gains(forward, backward)
    figures = collections.OrderedDict()
    figures["phase_rms_deg_fwd"] = phase_rms_deg(forward_gains)
    figures["phase_rms_deg_bwd"] = phase_rms_deg(backward_gains)
    return figures


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def figure_lines(figures):
    """Lines in the form the sign-off tool reads, direction suffix dropped."""
    lines = []
    for key, value in figures.items():
        name = key
        for direction in DIRECTIONS:
            name = name.removesuffix("_" + direction)
        lines.append(f"{name} = {value:.6g}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m blaps.measure",
        description="Print the channel figures of one folder of "
                    "Touchstone files (fwd_00.s2p .. bwd_63.s2p).")
    parser.add_argument("folder")
    parser.add_argument(
        "--states", type=int, default=STATES,
        help="states in the folder, stepped by 360/STATES deg (default 64)")
    arguments = parser.parse_args(argv)

    try:
        figures = channel_figures(arguments.folder, arguments.states)
    except MeasureError as error:
        print(f"blaps.measure: {error}", file=sys.stderr)
        return 1

    print("\n".join(figure_lines(figures)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
