# ==============================================================================
# test_compression.py   section gain, wave solution and compression point
# ==============================================================================

import math

import numpy as np
import pytest
import skrf

from blaps import compression, model

from test_model import ROWS, write_ideal

FREQUENCY = compression.FREQUENCY_HZ


# ------------------------------------------------------------------------------
# Fundamental and section gain
# ------------------------------------------------------------------------------

def test_phasor_gives_amplitude_and_phase():
    time = np.linspace(0, 1e-9, 4001)
    wave = 0.3 * np.cos(2 * np.pi * FREQUENCY * time + math.radians(40))
    value = compression.phasor(time, wave, FREQUENCY, 0.5e-9, 1e-9)
    assert abs(value) == pytest.approx(0.3, rel=1e-3)
    assert math.degrees(np.angle(value)) == pytest.approx(40, abs=0.05)


def test_phasor_refuses_a_window_it_does_not_cover():
    time = np.linspace(0.2e-9, 1e-9, 4001)
    with pytest.raises(compression.CompressionError, match="cover"):
        compression.phasor(time, np.sin(time), FREQUENCY, 0.0, 0.5e-9)
    with pytest.raises(compression.CompressionError, match="whole cycles"):
        compression.phasor(time, np.sin(time), FREQUENCY, 0.5e-9, 0.93e-9)


def write_waves(path, gain_forward, gain_backward, amplitude=0.4):
    # Port 2 carries the forward output and port 1 the backward one, each
    # against the incident wave, which is half the source voltage.
    time = np.linspace(0.98e-9, 1.5e-9, 2601)
    omega = 2 * np.pi * FREQUENCY
    source = amplitude * np.sin(omega * time)

    def out(gain):
        return abs(gain) * amplitude / 2 * np.sin(omega * time + np.angle(gain))

    columns = [time, source, 0.5 * source, out(gain_backward), out(gain_forward)]
    lines = ["time v(source1) v(source2) v(port1) v(port2)"]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in np.transpose(columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_read_gain_gives_known_answer_in_each_direction(tmp_path):
    forward = 0.8 * np.exp(1j * math.radians(130))
    backward = 1.25 * np.exp(1j * math.radians(-60))
    path = write_waves(tmp_path / "run.txt", forward, backward)
    assert compression.read_gain(path, "fwd", 0.5e-9) == pytest.approx(forward, rel=1e-3)
    # source 2 is half of source 1 in this file
    assert compression.read_gain(path, "bwd", 0.5e-9) == pytest.approx(2 * backward, rel=1e-3)


def test_read_gain_refuses_damaged_files(tmp_path):
    with pytest.raises(compression.CompressionError, match="missing"):
        compression.read_gain(tmp_path / "absent.txt", "fwd", 0.5e-9)
    path = write_waves(tmp_path / "run.txt", 1.0, 1.0)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(["time v(source1) v(port1) v(port2) v(source2)"] + lines[1:]) + "\n")
    with pytest.raises(compression.CompressionError, match="columns"):
        compression.read_gain(path, "fwd", 0.5e-9)
    path.write_text("\n".join(lines[:100] + ["1.0e-9 nan 0 0 0"]) + "\n")
    with pytest.raises(compression.CompressionError):
        compression.read_gain(path, "fwd", 0.5e-9)
    path.write_text("\n".join(lines[:1200]) + "\n")
    with pytest.raises(compression.CompressionError, match="cover"):
        compression.read_gain(path, "fwd", 0.5e-9)


def test_levels_and_waves_agree():
    # 0 dBm available from 50 ohm is 0.316 V peak incident
    assert compression.incident_volts(0.0) == pytest.approx(math.sqrt(0.1), rel=1e-12)
    assert compression.level_dbm(compression.incident_volts(-7.5)) == pytest.approx(-7.5, abs=1e-9)


def test_gain_tables_round_trip_and_refuse_damage(tmp_path):
    values = np.exp(1j * np.linspace(0, 0.2, len(compression.LEVELS_DBM))) * np.linspace(1, 0.5, len(compression.LEVELS_DBM))
    path = tmp_path / compression.GAINS_FILE
    compression.write_gains(path, {("i", "fwd", 15): list(values)})
    levels, read = compression.read_gains(path)["i", "fwd", 15]
    assert read == pytest.approx(values)
    assert levels == pytest.approx(compression.LEVELS_DBM)
    path.write_text(path.read_text().replace('"gain_imag"', '"imag"'))
    with pytest.raises(compression.CompressionError):
        compression.read_gains(path)
    with pytest.raises(compression.CompressionError, match="missing"):
        compression.read_gains(tmp_path / "absent.json")


# ------------------------------------------------------------------------------
# Compression point
# ------------------------------------------------------------------------------

def test_compression_point_interpolates_the_crossing():
    levels = [-20, -10, 0, 10]
    assert compression.compression_point(levels, [3.0, 3.0, 2.5, 1.5]) == pytest.approx((5.0, True))


def test_compression_point_of_a_flat_or_rising_gain_is_a_bound():
    levels = [-20, -10, 0, 10]
    assert compression.compression_point(levels, [3.0, 3.0, 2.9, 2.5]) == (10.0, False)
    assert compression.compression_point(levels, [3.0, 3.5, 4.0, 5.0]) == (10.0, False)


def test_compression_point_refuses_damaged_curves():
    with pytest.raises(compression.CompressionError):
        compression.compression_point([0, 1, 2], [1.0, 0.0])
    with pytest.raises(compression.CompressionError):
        compression.compression_point([0, 2, 1], [1.0, 0.5, 0.0])
    with pytest.raises(compression.CompressionError):
        compression.compression_point([0, 1, 2], [1.0, math.nan, 0.0])


def test_compression_factor_is_one_below_and_nan_above_the_data():
    curve = compression.check_curve([-30, -10, 0], [2.0, 2.0j, -1.0])
    assert compression.compression_factor(curve, -40) == 1
    assert compression.compression_factor(curve, -10) == pytest.approx(1j)
    assert np.isnan(compression.compression_factor(curve, 1))


# ------------------------------------------------------------------------------
# Wave solution and composition
# ------------------------------------------------------------------------------

def test_solve_matches_a_cascade_of_two_ports():
    rng = np.random.default_rng(7)
    first, second = (0.4 * (rng.normal(size=(2, 2)) + 1j * rng.normal(size=(2, 2))) for _ in range(2))
    frequency = skrf.Frequency.from_f([FREQUENCY], unit="Hz")
    expected = (skrf.Network(frequency=frequency, s=first[np.newaxis])
                ** skrf.Network(frequency=frequency, s=second[np.newaxis])).s[0]
    incident, outgoing = compression.solve([first, second], [((0, 1), (1, 0))], {(0, 0): 1.0})
    assert outgoing[1, 1] == pytest.approx(expected[1, 0])
    assert outgoing[0, 0] == pytest.approx(expected[0, 0])
    assert incident[1, 0] == pytest.approx(outgoing[0, 1])


def test_solve_refuses_a_port_joined_twice():
    matrix = np.zeros((2, 2))
    with pytest.raises(compression.CompressionError):
        compression.solve([matrix, matrix], [((0, 1), (1, 0)), ((0, 1), (1, 1))], {(0, 0): 1.0})


def test_linear_state_matches_the_model(tmp_path):
    blocks = model.read_blocks(write_ideal(tmp_path, q_section_deg=7.0, i_sign_deg=3.0))
    point = compression.center_point()
    for direction in model.DIRECTIONS:
        for row in ROWS:
            gain, _ = compression.state_gain(compression.state_matrices(blocks, direction, row), direction,
                                             0.01, {"i": None, "q": None})
            s = model.channel(blocks, direction, row).s[point]
            assert gain == pytest.approx(s[1, 0] if direction == "fwd" else s[0, 1], abs=1e-12)


def test_state_compresses_where_its_section_does(tmp_path):
    # The ideal hybrid gives each section half the input power, so a section
    # that falls 1 dB at 0 dBm puts the state's point at 10 log10(2) dBm.
    blocks = model.read_blocks(write_ideal(tmp_path))
    curve = compression.check_curve([-30, -10, 0, 10], 10 ** (np.array([0, 0, -1, -11]) / 20) + 0j)
    curves = {(path, direction, code): curve for path in model.PATHS for direction in model.DIRECTIONS
              for code in range(1, model.CODES)}
    expected = 10 * math.log10(2)
    for direction in model.DIRECTIONS:
        for row in (ROWS[0], ROWS[1]):
            point, found, _, _ = compression.state_compression(blocks, direction, row, curves)
            assert found
            assert point == pytest.approx(expected, abs=0.02)


def test_state_past_its_section_data_is_a_bound(tmp_path):
    blocks = model.read_blocks(write_ideal(tmp_path))
    curve = compression.check_curve([-30, -10, 0], [1.0 + 0j, 1.0, 10 ** (-0.5 / 20)])
    curves = {(path, "fwd", code): curve for path in model.PATHS for code in range(1, model.CODES)}
    point, found, _, _ = compression.state_compression(blocks, "fwd", ROWS[0], curves)
    assert not found
    assert point == pytest.approx(10 * math.log10(2), abs=0.11)


def test_state_without_a_section_curve_is_refused(tmp_path):
    blocks = model.read_blocks(write_ideal(tmp_path))
    with pytest.raises(compression.CompressionError, match="no section curve"):
        compression.state_compression(blocks, "fwd", ROWS[0], {})


# ------------------------------------------------------------------------------
# Section transients against their block files
# ------------------------------------------------------------------------------

def section_curves(blocks, factor):
    """A curve for every section whose first level is its S21 or S12 times factor."""
    point = compression.center_point()
    curves = {}
    for (path, direction, code), section in blocks.sections.items():
        if code == 0:
            continue
        linear = section.s[point, 1, 0] if direction == "fwd" else section.s[point, 0, 1]
        curves[path, direction, code] = compression.check_curve([-30, 0], [linear * factor, linear * factor])
    return curves


def test_small_signal_difference_gives_the_worst_offset(tmp_path):
    blocks = model.read_blocks(write_ideal(tmp_path, q_section_deg=7.0))
    factor = 10 ** (0.2 / 20) * np.exp(1j * math.radians(-3.0))
    worst_db, worst_deg = compression.small_signal_difference(section_curves(blocks, factor), blocks)
    assert worst_db == pytest.approx(0.2, abs=1e-6)
    assert worst_deg == pytest.approx(3.0, abs=1e-6)


def test_small_signal_difference_refuses_another_operating_point(tmp_path):
    blocks = model.read_blocks(write_ideal(tmp_path))
    for factor in (0.5, np.exp(1j * math.radians(20)), -1.0):
        with pytest.raises(compression.CompressionError, match="differs from its block file"):
            compression.small_signal_difference(section_curves(blocks, factor), blocks)


def test_small_signal_difference_refuses_a_missing_block(tmp_path):
    blocks = model.read_blocks(write_ideal(tmp_path))
    curves = section_curves(blocks, 1.0)
    del blocks.sections["q", "bwd", 5]
    with pytest.raises(compression.CompressionError, match="no block file"):
        compression.small_signal_difference(curves, blocks)
