# ==============================================================================
# test_measure.py       channel figures on synthetic Touchstone cases
# ==============================================================================

import math
import os
import subprocess
import sys

import numpy as np
import pytest

from blaps import measure
from blaps.measure import MeasureError

ROOT      = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES     = os.path.join(ROOT, "tests", "cases", "touchstone")
GENERATOR = os.path.join(ROOT, "tests", "cases", "make_touchstone.py")

STEP = 5.625


def approx(value):
    return pytest.approx(value, rel=1e-6, abs=1e-6)


def case(name):
    return os.path.join(CASES, name)


def figures(name, states=8):
    return measure.channel_figures(case(name), states)


def run_cli(*arguments):
    return subprocess.run(
        [sys.executable, "-m", "blaps.measure", *arguments],
        cwd=ROOT, capture_output=True, text=True, check=False)


def shifter(states, errors_deg, levels_db, rotation_deg=0.0):
    index = np.arange(states)
    angle = np.radians(rotation_deg + index * 360.0 / states
                       + np.asarray(errors_deg, dtype=float))
    magnitude = 10.0 ** (np.asarray(levels_db, dtype=float) / 20.0)
    return magnitude * np.exp(1j * angle)


def alternating(states, odd, even):
    return np.array([0.0] + [odd if k % 2 else even for k in range(1, states)])


# ------------------------------------------------------------------------------
# Error arithmetic on gain arrays
# ------------------------------------------------------------------------------

def test_wrap_keeps_half_open_interval():
    angles = [180.0, -180.0, 190.0, -190.0, 540.0, 0.0, 359.5, -0.25]
    wrapped = [180.0, 180.0, -170.0, 170.0, 180.0, 0.0, -0.5, -0.25]
    assert measure.wrap_deg(angles).tolist() == pytest.approx(wrapped)


def test_step_is_full_turn_over_states():
    assert measure.step_deg(64) == STEP
    assert measure.step_deg(8) == 45.0


def test_phase_errors_are_relative_to_state_zero():
    errors = np.array([2.0, 3.0, -1.0, 0.5, 2.0, -4.0, 1.0, 2.5])
    gains = shifter(8, errors, -6.0, rotation_deg=123.0)
    expected = errors - errors[0]
    assert measure.phase_errors_deg(gains) == approx(expected)


def test_phase_rms_alternating_three_degrees():
    gains = shifter(64, alternating(64, 3.0, -3.0), -6.0, rotation_deg=-40.0)
    assert measure.phase_rms_deg(gains) == approx(3.0 * math.sqrt(63 / 64))


def test_phase_rms_counts_every_state_once():
    errors = np.zeros(64)
    errors[63] = 8.0
    gains = shifter(64, errors, -6.0)
    assert measure.phase_rms_deg(gains) == approx(1.0)


def test_reversed_progression_is_large():
    gains = np.exp(-1j * np.radians(np.arange(64) * STEP))
    # wrap(-11.25 k) visits every multiple of 11.25 in (-180, 180] twice
    expected = math.sqrt(2 * 11.25 ** 2 * 2736 / 64)
    assert measure.phase_rms_deg(gains) == approx(expected)
    assert expected > 100.0


def test_gain_errors_alternating_half_db():
    levels = [-6.0 + (0.5 if k % 2 == 0 else -0.5) for k in range(64)]
    gains = shifter(64, np.zeros(64), levels)
    assert measure.gain_rms_db(gains) == approx(0.5)
    assert measure.gain_mean_db(gains) == approx(-6.0)
    assert measure.gain_errors_db(gains)[:2] == approx([0.5, -0.5])


def test_gain_rms_ignores_common_level():
    levels = [-3.0, -1.0, -3.0, -1.0]
    gains = shifter(4, np.zeros(4), levels)
    assert measure.gain_rms_db(gains) == approx(1.0)
    assert measure.gain_mean_db(gains) == approx(-2.0)


def test_consistency_known_offset_pattern():
    offsets = np.array([0.0, 1.0, -2.0, 3.0, -4.0, 2.0, -1.0, 0.5])
    forward = shifter(8, np.zeros(8), -6.0, rotation_deg=20.0)
    backward = shifter(8, offsets, -7.0, rotation_deg=-70.0)
    expected = math.sqrt(35.25 / 8)
    assert measure.phase_consistency_deg(forward, backward) == approx(expected)
    assert measure.phase_consistency_deg(backward, forward) == approx(expected)


def test_consistency_wraps_across_half_turn():
    forward = shifter(8, [0, 0, 0, 0, 1.5, 0, 0, 0], -6.0)
    backward = shifter(8, [0, 0, 0, 0, -1.5, 0, 0, 0], -6.0)
    assert measure.phase_consistency_deg(forward, backward) == approx(
        math.sqrt(9.0 / 8))


@pytest.mark.parametrize("gains", [
    [1.0 + 0j],
    [1.0, 0.0, 1.0j],
    [1.0, complex("nan"), 1.0j],
    [1.0, complex("inf"), 1.0j],
    [[1.0, 1.0j], [1.0, 1.0j]],
])
def test_bad_gains_are_rejected(gains):
    with pytest.raises(MeasureError):
        measure.phase_rms_deg(gains)
    with pytest.raises(MeasureError):
        measure.gain_rms_db(gains)


def test_consistency_needs_equal_lengths():
    with pytest.raises(MeasureError):
        measure.phase_consistency_deg(shifter(8, np.zeros(8), 0.0),
                                      shifter(4, np.zeros(4), 0.0))


# ------------------------------------------------------------------------------
# Channel figures from files
# ------------------------------------------------------------------------------

def test_figure_names_and_order():
    assert list(figures("perfect", 64)) == [
        "phase_rms_deg_fwd", "phase_rms_deg_bwd",
        "gain_rms_db_fwd", "gain_rms_db_bwd",
        "gain_mean_db_fwd", "gain_mean_db_bwd",
        "phase_consistency_deg", "s11_max_db", "s22_max_db",
        "phase_rms_13ghz_deg_fwd", "phase_rms_13ghz_deg_bwd",
        "phase_rms_15ghz_deg_fwd", "phase_rms_15ghz_deg_bwd",
        "gain_mean_13ghz_db_fwd", "gain_mean_13ghz_db_bwd",
        "gain_mean_15ghz_db_fwd", "gain_mean_15ghz_db_bwd"]


def test_band_edges_perfect_shifter():
    # Every case tilts state k by 0.5 deg per GHz times k off 14 GHz.
    tilt = 0.5 * math.sqrt(sum(k * k for k in range(64)) / 64)
    result = figures("perfect", 64)
    for name in ("phase_rms_13ghz_deg_fwd", "phase_rms_13ghz_deg_bwd",
                 "phase_rms_15ghz_deg_fwd", "phase_rms_15ghz_deg_bwd"):
        assert result[name] == approx(tilt)


def test_band_edges_add_to_own_errors():
    # The tilt adds to the forward errors at one edge and cancels at the other.
    index = np.arange(64)
    error = np.array([0.0] + [3.0 if k % 2 else -3.0 for k in range(1, 64)])
    result = figures("errors", 64)
    low = math.sqrt(np.mean(np.square(error - 0.5 * index)))
    high = math.sqrt(np.mean(np.square(error + 0.5 * index)))
    assert low != pytest.approx(high, rel=1e-3)
    assert result["phase_rms_13ghz_deg_fwd"] == approx(low)
    assert result["phase_rms_15ghz_deg_fwd"] == approx(high)


def test_band_edge_gain_follows_tilt():
    # State k moves by 0.05 dB per GHz times k, so the mean over 64 states
    # moves by 0.05 * 31.5 dB, down at 13 GHz and up at 15 GHz.
    result = figures("perfect", 64)
    assert result["gain_mean_13ghz_db_fwd"] == approx(-6.0 - 1.575)
    assert result["gain_mean_13ghz_db_bwd"] == approx(-7.0 - 1.575)
    assert result["gain_mean_15ghz_db_fwd"] == approx(-6.0 + 1.575)
    assert result["gain_mean_15ghz_db_bwd"] == approx(-7.0 + 1.575)


def test_band_edge_gain_of_own_edge_and_direction():
    # Each direction steps by its own amount at each edge (-1 and +0.5 dB
    # forward, +0.75 and -2 dB backward), on top of 0.05 * 3.5 dB of tilt.
    result = figures("edge_gain")
    assert result["gain_mean_db_fwd"] == approx(-6.0)
    assert result["gain_mean_db_bwd"] == approx(-7.0)
    assert result["gain_mean_13ghz_db_fwd"] == approx(-7.175)
    assert result["gain_mean_15ghz_db_fwd"] == approx(-5.325)
    assert result["gain_mean_13ghz_db_bwd"] == approx(-6.425)
    assert result["gain_mean_15ghz_db_bwd"] == approx(-8.825)


def test_band_edge_gain_reads_own_element():
    # Leakage sits at -30 dB forward and -35 dB backward at every point.
    forward, backward = measure.read_channel(case("edge_gain"), 8)
    for frequency in measure.BAND_HZ:
        reverse = [measure.center_gain(n, 0, 1, frequency) for n in forward]
        assert measure.gain_mean_db(reverse) == approx(-30.0)


@pytest.mark.parametrize("name, culprit, edge", [
    ("narrow", "bwd_04.s2p", "13 GHz"),
    ("no_upper", "fwd_05.s2p", "15 GHz"),
])
def test_band_edge_point_missing(name, culprit, edge):
    with pytest.raises(MeasureError, match=f"{culprit}: no point at {edge}"):
        figures(name)


def test_perfect_shifter():
    result = figures("perfect", 64)
    assert result["phase_rms_deg_fwd"] == approx(0.0)
    assert result["phase_rms_deg_bwd"] == approx(0.0)
    assert result["gain_rms_db_fwd"] == approx(0.0)
    assert result["gain_rms_db_bwd"] == approx(0.0)
    assert result["gain_mean_db_fwd"] == approx(-6.0)
    assert result["gain_mean_db_bwd"] == approx(-7.0)
    assert result["phase_consistency_deg"] == approx(0.0)
    assert result["s11_max_db"] == approx(-20.0)
    assert result["s22_max_db"] == approx(-15.0)


def test_known_errors_64_states():
    result = figures("errors", 64)
    assert result["phase_rms_deg_fwd"] == approx(3.0 * math.sqrt(63 / 64))
    assert result["phase_rms_deg_bwd"] == approx(math.sqrt(159 / 64))
    assert result["gain_rms_db_fwd"] == approx(0.5)
    assert result["gain_rms_db_bwd"] == approx(0.25)
    assert result["gain_mean_db_fwd"] == approx(-6.0)
    assert result["gain_mean_db_bwd"] == approx(-7.0)
    assert result["phase_consistency_deg"] == approx(4.5)


def test_other_formats_give_same_figures():
    result = figures("formats")
    assert result["phase_rms_deg_fwd"] == approx(3.0 * math.sqrt(7 / 8))
    assert result["phase_rms_deg_bwd"] == approx(math.sqrt(19 / 8))
    assert result["gain_rms_db_fwd"] == approx(0.5)
    assert result["gain_rms_db_bwd"] == approx(0.25)
    assert result["gain_mean_db_fwd"] == approx(-6.0)
    assert result["gain_mean_db_bwd"] == approx(-7.0)
    assert result["phase_consistency_deg"] == approx(math.sqrt(18.5))


def test_reversed_forward_progression():
    result = figures("reversed")
    assert result["phase_rms_deg_fwd"] == approx(math.sqrt(12150.0))
    assert result["phase_rms_deg_bwd"] == approx(0.0)
    assert result["phase_consistency_deg"] == approx(math.sqrt(12150.0))


def test_directions_read_from_own_element():
    result = figures("swapped")
    assert result["phase_rms_deg_fwd"] == approx(0.0)
    assert result["phase_rms_deg_bwd"] == approx(2.0 * math.sqrt(7 / 8))
    assert result["gain_rms_db_fwd"] == approx(0.0)
    assert result["gain_rms_db_bwd"] == approx(1.0)
    assert result["gain_mean_db_fwd"] == approx(-5.0)
    assert result["gain_mean_db_bwd"] == approx(-8.0)
    assert result["phase_consistency_deg"] == approx(2.0 * math.sqrt(7 / 8))


def test_swapped_case_is_sensitive_to_element():
    forward, backward = measure.read_channel(case("swapped"), 8)
    forward_reverse = [measure.center_gain(n, 0, 1) for n in forward]
    backward_reverse = [measure.center_gain(n, 1, 0) for n in backward]
    assert measure.gain_mean_db(forward_reverse) == approx(-30.0)
    assert measure.gain_mean_db(backward_reverse) == approx(-35.0)
    assert measure.phase_rms_deg(forward_reverse) > 50.0
    assert measure.phase_rms_deg(backward_reverse) > 50.0


def test_consistency_case():
    result = figures("consistency")
    assert result["phase_rms_deg_fwd"] == approx(math.sqrt(8.5625 / 8))
    assert result["phase_rms_deg_bwd"] == approx(math.sqrt(9.0625 / 8))
    assert result["phase_consistency_deg"] == approx(math.sqrt(27 / 8))


@pytest.mark.parametrize("name", ["reflection_high", "reflection_low"])
def test_worst_match_in_band_both_orders(name):
    result = figures(name)
    assert result["s11_max_db"] == approx(-9.5)
    assert result["s22_max_db"] == approx(-8.25)


@pytest.mark.parametrize("states", [0, 1, 65, 8.0])
def test_states_out_of_range(states):
    with pytest.raises(MeasureError):
        measure.channel_figures(case("perfect"), states)


def test_missing_folder():
    with pytest.raises(MeasureError, match="no such folder"):
        measure.channel_figures(case("absent"), 8)


# ------------------------------------------------------------------------------
# Stability
# ------------------------------------------------------------------------------

# S11 = 0.3 + 0.4j, S21 = 3, S12 = 0.2, S22 = 0.9j, so D = -0.96 + 0.27j
# and S22 - D conj(S11) = 0.18 + 0.435j
UNSTABLE_MU = 0.75 / (math.sqrt(0.18 ** 2 + 0.435 ** 2) + 0.6)


def stability(name):
    return measure.read_network(os.path.join(case("stability"), name),
                                band=False)


def test_mu_matched_attenuator():
    network = stability("attenuator.s2p")
    assert measure.mu(network) == approx([4.0, 4.0, 4.0])
    assert measure.mu_min(network) == approx(4.0)


def test_mu_least_over_frequency():
    network = stability("mixed.s2p")
    assert measure.mu(network) == approx([4.0, UNSTABLE_MU, 3.2])
    assert measure.mu_min(network) == approx(UNSTABLE_MU)
    assert UNSTABLE_MU < 1.0


def test_mu_least_over_networks_both_orders():
    attenuator = stability("attenuator.s2p")
    mixed = stability("mixed.s2p")
    assert measure.mu_min_all([attenuator, mixed]) == approx(UNSTABLE_MU)
    assert measure.mu_min_all([mixed, attenuator]) == approx(UNSTABLE_MU)


def test_mu_from_arrays():
    matched = np.array([[0.0, 0.0], [0.5, 0.0]], dtype=complex)
    assert measure.mu_min(matched) == math.inf
    loaded = np.array([[0.2, 0.5], [0.5, 0.0]], dtype=complex)
    assert measure.mu_min(loaded) == approx(3.2)


@pytest.mark.parametrize("s", [
    np.zeros((3, 3), dtype=complex),
    np.zeros((0, 2, 2), dtype=complex),
    np.array([[complex("nan"), 0.5], [0.5, 0.0]]),
    np.array([[1.0, 0.0], [0.0, 0.0]], dtype=complex),
])
def test_mu_rejects_bad_input(s):
    with pytest.raises(MeasureError):
        measure.mu(s)


def test_mu_needs_a_network():
    with pytest.raises(MeasureError):
        measure.mu_min_all([])


# ------------------------------------------------------------------------------
# Broken input
# ------------------------------------------------------------------------------

BROKEN = [
    ("missing",     "bwd_05.s2p"),
    ("garbled",     "fwd_03.s2p"),
    ("truncated",   "bwd_06.s2p"),
    ("short",       "fwd_07.s2p"),
    ("no_center",   "fwd_02.s2p"),
    ("narrow",      "bwd_04.s2p"),
    ("no_upper",    "fwd_05.s2p"),
    ("nan",         "bwd_01.s2p"),
    ("one_port",    "fwd_06.s2p"),
    ("reference",   "fwd_01.s2p"),
    ("no_option",   "bwd_07.s2p"),
    ("header_only", "fwd_00.s2p"),
    ("zero_gain",   "fwd_04.s2p"),
]


@pytest.mark.parametrize("name, culprit", BROKEN)
def test_broken_case_raises(name, culprit):
    with pytest.raises(MeasureError, match=culprit):
        figures(name)


@pytest.mark.parametrize("name, culprit", BROKEN)
def test_broken_case_fails_command(name, culprit):
    result = run_cli(case(name), "--states", "8")
    assert result.returncode != 0
    assert result.stdout == ""
    assert culprit in result.stderr


def test_missing_folder_fails_command():
    result = run_cli(case("absent"))
    assert result.returncode != 0
    assert result.stdout == ""


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_command_prints_judged_lines():
    result = run_cli(case("errors"))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "phase_rms_deg = 2.97647",
        "phase_rms_deg = 1.57619",
        "gain_rms_db = 0.5",
        "gain_rms_db = 0.25",
        "gain_mean_db = -6",
        "gain_mean_db = -7",
        "phase_consistency_deg = 4.5",
        "s11_max_db = -20",
        "s22_max_db = -15",
        "phase_rms_13ghz_deg = 18.459",
        "phase_rms_13ghz_deg = 18.7712",
        "phase_rms_15ghz_deg = 18.5401",
        "phase_rms_15ghz_deg = 17.8706",
        "gain_mean_13ghz_db = -7.575",
        "gain_mean_13ghz_db = -8.575",
        "gain_mean_15ghz_db = -4.425",
        "gain_mean_15ghz_db = -5.425",
    ]


def test_command_with_fewer_states():
    result = run_cli(case("reflection_low"), "--states", "8")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[7:9] == ["s11_max_db = -9.5", "s22_max_db = -8.25"]


# ------------------------------------------------------------------------------
# Committed cases
# ------------------------------------------------------------------------------

def tree(folder):
    contents = {}
    for parent, _, names in os.walk(folder):
        for name in names:
            path = os.path.join(parent, name)
            with open(path, "rb") as handle:
                contents[os.path.relpath(path, folder)] = handle.read()
    return contents


def test_committed_cases_match_generator(tmp_path):
    subprocess.run([sys.executable, GENERATOR, "--output", str(tmp_path)],
                   check=True)
    generated = tree(tmp_path)
    committed = tree(CASES)
    assert generated
    assert sorted(committed) == sorted(generated)
    stale = [name for name in generated if committed[name] != generated[name]]
    assert stale == []
