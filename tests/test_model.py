# ==============================================================================
# test_model.py         block cascade on synthetic blocks
# ==============================================================================

import cmath
import importlib.util
import math
import pathlib

import numpy as np
import pytest

from blaps import blocks, measure, model, spice

ROOT      = pathlib.Path(__file__).resolve().parent.parent
ROOT_HALF = 1 / math.sqrt(2)

# Eight states of 45 deg: I alone, I and Q at equal amplitude, Q alone, ...
FULL, HALF = 15, 10
ROWS = [
    {"state": 0, "code_i": FULL, "sign_i": 0, "code_q": 0,    "sign_q": 0},
    {"state": 1, "code_i": HALF, "sign_i": 0, "code_q": HALF, "sign_q": 0},
    {"state": 2, "code_i": 0,    "sign_i": 0, "code_q": FULL, "sign_q": 0},
    {"state": 3, "code_i": HALF, "sign_i": 1, "code_q": HALF, "sign_q": 0},
    {"state": 4, "code_i": FULL, "sign_i": 1, "code_q": 0,    "sign_q": 0},
    {"state": 5, "code_i": HALF, "sign_i": 1, "code_q": HALF, "sign_q": 1},
    {"state": 6, "code_i": 0,    "sign_i": 0, "code_q": FULL, "sign_q": 1},
    {"state": 7, "code_i": HALF, "sign_i": 0, "code_q": HALF, "sign_q": 1},
]


def polar(magnitude, angle_deg):
    return magnitude * cmath.exp(1j * math.radians(angle_deg))


def constant(matrix):
    return np.repeat(np.asarray(matrix, dtype=complex)[np.newaxis], model.FREQUENCIES_HZ.size, axis=0)


def amplitude(code):
    levels = {0: 0.0, HALF: ROOT_HALF, FULL: 1.0}
    return levels.get(code, code / FULL)


# ------------------------------------------------------------------------------
# Synthetic blocks
# ------------------------------------------------------------------------------
# Matched, ideal blocks: a quadrature hybrid whose cpl port leads thru by
# 90 deg, unilateral sections, sign-flipping modulators and an in-phase
# combiner. Offsets are put on one block to give a known phase error.

def write_ideal(folder, q_section_deg=0.0, i_sign_deg=0.0, q_combiner_deg=0.0):
    hybrid = [[0, polar(ROOT_HALF, -90), polar(ROOT_HALF, 0)],
              [polar(ROOT_HALF, -90), 0, 0],
              [polar(ROOT_HALF, 0), 0, 0]]
    model.write_block(folder, model.hybrid_file(), constant(hybrid))

    i_arm, q_arm = polar(ROOT_HALF, -90), polar(ROOT_HALF, -90 + q_combiner_deg)
    model.write_block(folder, model.wilkinson_file(),
                      constant([[0, i_arm, q_arm], [i_arm, 0, 0], [q_arm, 0, 0]]))

    for path in model.PATHS:
        offset = q_section_deg if path == "q" else 0.0
        for code in range(model.CODES):
            gain = polar(amplitude(code), offset)
            model.write_block(folder, model.section_file(path, "fwd", code), constant([[0, 0], [gain, 0]]))
            model.write_block(folder, model.section_file(path, "bwd", code), constant([[0, gain], [0, 0]]))
        for direction in model.DIRECTIONS:
            for sign in range(model.SIGNS):
                error = i_sign_deg if (path == "i" and sign) else 0.0
                through = polar(1.0, 180.0 * sign + error)
                model.write_block(folder, model.bm_file(path, direction, sign),
                                  constant([[0, through], [through, 0]]))
    return folder


def phase_rms(folder):
    forward, backward = model.center_gains(model.read_blocks(folder), ROWS)
    return measure.phase_rms_deg(forward), measure.phase_rms_deg(backward)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_ideal_blocks_give_no_phase_error(tmp_path):
    forward, backward = phase_rms(write_ideal(tmp_path))
    assert forward == pytest.approx(0.0, abs=1e-9)
    assert backward == pytest.approx(0.0, abs=1e-9)


def test_ideal_blocks_give_the_product_of_their_gains(tmp_path):
    blocks = model.read_blocks(write_ideal(tmp_path))
    forward, backward = model.states(blocks, ROWS[:1])
    center = list(model.FREQUENCIES_HZ).index(measure.CENTER_HZ)
    assert abs(forward[0].s[center, 1, 0]) == pytest.approx(0.5)
    assert abs(forward[0].s[center, 0, 1]) == pytest.approx(0.0, abs=1e-12)
    assert abs(backward[0].s[center, 0, 1]) == pytest.approx(0.5)
    assert abs(backward[0].s[center, 1, 0]) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("where", ["q_section_deg", "q_combiner_deg"])
def test_q_path_offset_gives_known_error(tmp_path, where):
    # Q alone moves by the offset and an equal I and Q sum by half of it, so
    # over the eight states the RMS is offset * sqrt(3 / 8).
    offset = 4.0
    forward, backward = phase_rms(write_ideal(tmp_path, **{where: offset}))
    assert forward == pytest.approx(offset * math.sqrt(3 / 8), rel=1e-9)
    assert backward == pytest.approx(offset * math.sqrt(3 / 8), rel=1e-9)


def test_sign_error_gives_known_error(tmp_path):
    # The I sign error moves state 4 by its whole value and states 3 and 5
    # by half, so the RMS is error * sqrt(3 / 16).
    error = 6.0
    forward, backward = phase_rms(write_ideal(tmp_path, i_sign_deg=error))
    assert forward == pytest.approx(error * math.sqrt(3 / 16), rel=1e-9)
    assert backward == pytest.approx(error * math.sqrt(3 / 16), rel=1e-9)


# ------------------------------------------------------------------------------
# Block gains
# ------------------------------------------------------------------------------

HALF_DB = 20 * math.log10(0.5)
ROOT_HALF_DB = 20 * math.log10(ROOT_HALF)


def set_at_center(network, row, column, value):
    center = list(model.FREQUENCIES_HZ).index(measure.CENTER_HZ)
    network.s[center, row, column] = value


def test_ideal_block_gains(tmp_path):
    blocks = model.read_blocks(write_ideal(tmp_path))
    for direction in model.DIRECTIONS:
        gains = model.block_gains_db(blocks, direction)
        assert list(gains) == list(model.LOSS_BLOCKS)
        assert gains["hybrid"] == pytest.approx(ROOT_HALF_DB, abs=1e-9)
        assert gains["section"] == pytest.approx(0.0, abs=1e-9)
        assert gains["bm"] == pytest.approx(0.0, abs=1e-9)
        assert gains["wilkinson"] == pytest.approx(ROOT_HALF_DB, abs=1e-9)


@pytest.mark.parametrize("weak", model.PATHS)
def test_block_gains_keep_the_weaker_path_in_either_order(tmp_path, weak):
    blocks = model.read_blocks(write_ideal(tmp_path))
    set_at_center(blocks.sections[weak, "fwd", model.CODES - 1], 1, 0, 0.5)
    set_at_center(blocks.hybrid, 1 if weak == "i" else 2, 0, 0.5 * ROOT_HALF)
    gains = model.block_gains_db(blocks, "fwd")
    assert gains["section"] == pytest.approx(HALF_DB, abs=1e-9)
    assert gains["hybrid"] == pytest.approx(HALF_DB + ROOT_HALF_DB, abs=1e-9)


def test_block_gains_keep_the_weaker_sign(tmp_path):
    blocks = model.read_blocks(write_ideal(tmp_path))
    set_at_center(blocks.bms["q", "bwd", 1], 0, 1, -0.5)
    assert model.block_gains_db(blocks, "bwd")["bm"] == pytest.approx(HALF_DB, abs=1e-9)
    assert model.block_gains_db(blocks, "fwd")["bm"] == pytest.approx(0.0, abs=1e-9)


def test_block_gains_follow_the_direction(tmp_path):
    # Forward reads S21 of a two-port and backward S12, so a section that
    # passes 0.5 one way and 0.25 the other tells a swap apart.
    blocks = model.read_blocks(write_ideal(tmp_path))
    for path in model.PATHS:
        set_at_center(blocks.sections[path, "fwd", model.CODES - 1], 0, 1, 0.25)
        set_at_center(blocks.sections[path, "fwd", model.CODES - 1], 1, 0, 0.5)
    assert model.block_gains_db(blocks, "fwd")["section"] == pytest.approx(HALF_DB, abs=1e-9)
    set_at_center(blocks.wilkinson, 0, 2, 0.25)
    set_at_center(blocks.wilkinson, 2, 0, 0.5)
    assert model.block_gains_db(blocks, "fwd")["wilkinson"] == pytest.approx(2 * HALF_DB, abs=1e-9)
    assert model.block_gains_db(blocks, "bwd")["wilkinson"] == pytest.approx(HALF_DB, abs=1e-9)


def test_block_gains_refuse_a_dead_block(tmp_path):
    blocks = model.read_blocks(write_ideal(tmp_path))
    set_at_center(blocks.bms["i", "fwd", 0], 1, 0, 0.0)
    with pytest.raises(model.ModelError, match="bm"):
        model.block_gains_db(blocks, "fwd")


def test_block_gains_refuse_a_point_off_the_grid(tmp_path):
    blocks = model.read_blocks(write_ideal(tmp_path))
    with pytest.raises(model.ModelError, match="no point"):
        model.block_gains_db(blocks, "fwd", frequency_hz=14.1e9)
    with pytest.raises(model.ModelError, match="direction"):
        model.block_gains_db(blocks, "forward")


# ------------------------------------------------------------------------------
# Damaged block files
# ------------------------------------------------------------------------------

def test_missing_block_is_refused(tmp_path):
    write_ideal(tmp_path)
    (tmp_path / model.section_file("q", "bwd", 7)).unlink()
    with pytest.raises(model.ModelError, match="missing"):
        model.read_blocks(tmp_path)


def test_missing_folder_is_refused(tmp_path):
    with pytest.raises(model.ModelError):
        model.read_blocks(tmp_path / "absent")


def test_truncated_block_is_refused(tmp_path):
    write_ideal(tmp_path)
    path = tmp_path / model.hybrid_file()
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(model.ModelError, match="numbers"):
        model.read_blocks(tmp_path)


def test_text_in_block_is_refused(tmp_path):
    write_ideal(tmp_path)
    path = tmp_path / model.bm_file("i", "fwd", 1)
    lines = path.read_text().splitlines()
    first = next(index for index, line in enumerate(lines) if line[:1].isdigit())
    lines[first] = "thirteen" + lines[first][lines[first].index(" "):]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(model.ModelError):
        model.read_blocks(tmp_path)


def test_wrong_port_count_is_refused(tmp_path):
    write_ideal(tmp_path)
    two_port = tmp_path / model.section_file("i", "fwd", 0)
    (tmp_path / model.wilkinson_file()).write_text(two_port.read_text())
    with pytest.raises(model.ModelError):
        model.read_blocks(tmp_path)


def test_wrong_grid_is_refused(tmp_path, monkeypatch):
    write_ideal(tmp_path)
    monkeypatch.setattr(model, "FREQUENCIES_HZ", np.linspace(12e9, 16e9, 9))
    with pytest.raises(model.ModelError, match="frequencies"):
        model.read_blocks(tmp_path)


def test_non_finite_block_is_refused(tmp_path):
    write_ideal(tmp_path)
    s = constant([[0, 0], [1, 0]])
    s[4, 1, 0] = np.nan
    model.write_block(tmp_path, model.section_file("i", "fwd", 3), s)
    with pytest.raises(model.ModelError, match="NaN"):
        model.read_blocks(tmp_path)


# ------------------------------------------------------------------------------
# Block decks
# ------------------------------------------------------------------------------

def test_blocks_cover_the_channel_once():
    blocks.check_partition(blocks.instances())


def test_new_instance_breaks_the_partition(tmp_path):
    text = (spice.CIRCUIT / "blaps.spice").read_text()
    path = tmp_path / "blaps.spice"
    path.write_text(text.replace(".ends blaps", "xwextra hi vss cparasitic c=1f\n.ends blaps"))
    with pytest.raises(spice.SimulationError, match="xwextra"):
        blocks.check_partition(blocks.instances(path))


@pytest.mark.parametrize("block", ["hybrid", "section_i", "section_q", "bm_i", "bm_q", "wilkinson"])
def test_cut_block_sits_between_its_ports(block):
    members, ports = blocks.BLOCKS[block]
    lines = blocks.cut(blocks.instances(), block)
    words = [line.split() for line in lines]
    for number, net in enumerate(ports, start=1):
        port = f"port{number}"
        assert any(port in line[1:] and line[0] in members for line in words)
        assert [f"vport{number}", port, "0"] == [word for word in words if word[0] == f"vport{number}"][0][:3]
    for line in words:
        if line[0] in members:
            assert not set(line[1:]) & set(ports), line
        assert "vss" not in line, line
    # every net left open by the cut is terminated
    cut = {line[1] for line in words if line[0].startswith("rcut_")}
    touched = {net for line in words if line[0] not in members and not line[0].startswith(("rcut_", "vport"))
               for net in line[1:]}
    assert cut == (set(ports) | {"rfa", "rfb"}) & touched


def test_damaged_wrdata_table_is_refused(tmp_path):
    path = tmp_path / "table.txt"
    with pytest.raises(spice.SimulationError, match="missing"):
        blocks.read_table(path, 2)
    names = " ".join(["frequency"] + [f"s_{r}_{c} s_{r}_{c}" for r in (1, 2) for c in (1, 2)])
    rows = [f"{frequency:.10e} " + " ".join(["1.0"] * 8) for frequency in model.FREQUENCIES_HZ]
    path.write_text("\n".join([names] + rows) + "\n")
    assert blocks.read_table(path, 2).shape == (model.FREQUENCIES_HZ.size, 2, 2)
    path.write_text("\n".join([names] + rows[:-1]) + "\n")
    with pytest.raises(spice.SimulationError):
        blocks.read_table(path, 2)
    with pytest.raises(spice.SimulationError):
        blocks.read_table(path, 3)


# ------------------------------------------------------------------------------
# Errors over the band
# ------------------------------------------------------------------------------

def ideal_band(states=64):
    # every state on its target, with a delay common to all states
    steps = np.arange(states)[:, np.newaxis] * 360.0 / states
    delay = np.arange(model.FREQUENCIES_HZ.size)[np.newaxis, :] * -25.0
    return 0.3 * np.exp(1j * np.radians(steps + delay))


def test_band_errors_of_ideal_states_are_zero():
    phase, gain = model.band_errors(ideal_band())
    assert phase == pytest.approx(np.zeros(model.FREQUENCIES_HZ.size), abs=1e-9)
    assert gain == pytest.approx(np.zeros(model.FREQUENCIES_HZ.size), abs=1e-9)


def test_band_errors_give_known_answers_at_their_own_point():
    # State 5 off by 8 deg at the fourth point gives 8 / sqrt(64) = 1 deg
    # there. State 9 up by 2 dB at the sixth point gives the RMS of its
    # error against the mean of that point.
    gains = ideal_band()
    gains[5, 3] *= np.exp(1j * np.radians(8.0))
    gains[9, 5] *= 10 ** (2.0 / 20)
    phase, gain = model.band_errors(gains)
    assert phase[3] == pytest.approx(1.0, rel=1e-9)
    assert np.delete(phase, 3) == pytest.approx(np.zeros(8), abs=1e-9)
    expected = math.sqrt(((2.0 - 2.0 / 64) ** 2 + 63 * (2.0 / 64) ** 2) / 64)
    assert gain[5] == pytest.approx(expected, rel=1e-9)
    assert np.delete(gain, 5) == pytest.approx(np.zeros(8), abs=1e-9)


def test_band_errors_take_state_zero_as_reference():
    # Turning state 0 alone by 8 deg moves every other state against it
    gains = ideal_band()
    gains[0, 2] *= np.exp(1j * np.radians(8.0))
    phase, _ = model.band_errors(gains)
    assert phase[2] == pytest.approx(8.0 * math.sqrt(63 / 64), rel=1e-9)


def test_band_errors_refuse_damaged_gains():
    with pytest.raises(model.ModelError):
        model.band_errors(ideal_band()[:, :8])
    gains = ideal_band()
    gains[7, 4] = np.nan
    with pytest.raises(measure.MeasureError):
        model.band_errors(gains)


# ------------------------------------------------------------------------------
# Channel log over the band
# ------------------------------------------------------------------------------

def channel_log(gains, points=blocks.BAND_HZ):
    """Log lines as the channel deck prints them, one analysis a row of gains."""
    lines = []
    for row in gains:
        lines.append("No. of Data Rows : 3")
        for index, (point, gain) in enumerate(zip(points, row)):
            lines += [f"point_hz_{index} = {point:.10e}", f"gain_real_{index} = {gain.real:.10e}",
                      f"gain_imag_{index} = {gain.imag:.10e}"]
        lines.append("bias_reference = 4.5e-05")
    return "\n".join(lines) + "\n"


def band_gains(count=4):
    # a different gain at each state and point
    state = np.arange(count)[:, np.newaxis]
    point = np.arange(len(blocks.BAND_HZ))[np.newaxis, :]
    return (0.1 + 0.01 * state + 0.001 * point) * np.exp(1j * np.radians(40.0 * state - 25.0 * point + 5.0))


def test_channel_log_gives_three_gains_a_state():
    gains = band_gains()
    read = blocks.channel_gains(channel_log(gains), 4, blocks.BAND_HZ)
    assert read.shape == (4, 3)
    assert read == pytest.approx(gains, rel=1e-9)


@pytest.mark.parametrize("line", ["point_hz_2", "gain_real_0", "gain_imag_1"])
def test_channel_log_missing_a_point_is_refused(line):
    text = channel_log(band_gains())
    lines = text.splitlines()
    lines.remove(next(entry for entry in reversed(lines) if entry.startswith(line + " ")))
    with pytest.raises(spice.SimulationError, match="expected 4"):
        blocks.channel_gains("\n".join(lines), 4, blocks.BAND_HZ)


@pytest.mark.parametrize("garbled", ["gain_real_2 = 1.2x-01", "gain_imag_0 = nan", "point_hz_1 = 1.40e10.0"])
def test_channel_log_garbled_number_is_refused(garbled):
    name = garbled.split()[0]
    lines = channel_log(band_gains()).splitlines()
    index = next(number for number, entry in enumerate(lines) if entry.startswith(name + " "))
    lines[index] = garbled
    with pytest.raises(spice.SimulationError):
        blocks.channel_gains("\n".join(lines), 4, blocks.BAND_HZ)


def test_channel_log_off_its_point_is_refused():
    text = channel_log(band_gains()).replace("point_hz_2 = 1.5000000000e+10", "point_hz_2 = 1.4500000000e+10", 1)
    with pytest.raises(spice.SimulationError, match="15 GHz"):
        blocks.channel_gains(text, 4, blocks.BAND_HZ)


def test_channel_log_at_center_alone():
    gains = band_gains()[:, 1:2]
    read = blocks.channel_gains(channel_log(gains, blocks.CENTER_HZ), 4)
    assert read[:, 0] == pytest.approx(gains[:, 0], rel=1e-9)


def test_channel_deck_solves_the_band_once_a_state(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    text = blocks.channel_deck(tmp_path / "header.spice", netlist, 1.2, ROWS, spice.BiasCheck(), blocks.BAND_HZ)
    sweeps = [line for line in text.splitlines() if line.startswith("sp ")]
    assert sweeps == ["sp lin 3 1.3e+10 1.5e+10 0"] * (2 * len(ROWS))
    assert "let gain_real_2 = real(s_1_2[2])" in text
    assert "let gain_imag_0 = imag(s_2_1[0])" in text
    assert blocks.channel_sweep(blocks.CENTER_HZ) == "sp lin 1 1.4e+10 1.4e+10 0"
    center = blocks.channel_deck(tmp_path / "header.spice", netlist, 1.2, ROWS, spice.BiasCheck())
    assert "let gain_real_0 = real(s_2_1)" in center
    assert "let point_hz_0 = real(frequency)" in center
    assert "[0]" not in center
    with pytest.raises(spice.SimulationError, match="evenly"):
        blocks.channel_sweep((13e9, 14.5e9, 15e9))


# ------------------------------------------------------------------------------
# Model bench figures at the band edges
# ------------------------------------------------------------------------------

def model_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "bench" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


EDGE = {13e9: 0, 14e9: 4, 15e9: 8}      # points of the block grid


def transistor_gains(rotations_deg, errors_deg):
    """(states, points) gains on target, each point turned as a whole, state 4 off by its error."""
    gains = np.empty((len(ROWS), len(blocks.BAND_HZ)), dtype=complex)
    for index, (rotation, error) in enumerate(zip(rotations_deg, errors_deg)):
        angle = np.arange(len(ROWS)) * 45.0 + rotation
        angle[4] += error
        gains[:, index] = 0.3 * np.exp(1j * np.radians(angle))
    return gains


def test_edge_agreement_known_answers(tmp_path):
    # A Q section offset moves the model by offset * sqrt(3 / 8), and state 4
    # off by d moves the transistors by d / sqrt(8). Every direction and edge
    # has its own pair, and each point is turned as a whole, which state 0
    # at that point takes out.
    found = model.read_blocks(write_ideal(tmp_path))
    offsets = {("fwd", 13e9): 4.0, ("fwd", 15e9): 8.0, ("bwd", 13e9): 2.0, ("bwd", 15e9): 6.0}
    for (direction, point), offset in offsets.items():
        for code in range(model.CODES):
            found.sections["q", direction, code].s[EDGE[point]] *= np.exp(1j * np.radians(offset))
    forward = transistor_gains((30.0, 0.0, -50.0), (2.0, 5.0, 1.0))
    backward = transistor_gains((-70.0, 10.0, 120.0), (6.0, 7.0, 3.0))
    errors = {("fwd", 13e9): 2.0, ("fwd", 14e9): 5.0, ("fwd", 15e9): 1.0,
              ("bwd", 13e9): 6.0, ("bwd", 14e9): 7.0, ("bwd", 15e9): 3.0}

    result = model_bench().figures(found, ROWS, forward, backward)
    for direction in model.DIRECTIONS:
        figures = result[direction]
        assert figures["model_phase_rms_deg"] == pytest.approx(0.0, abs=1e-9)
        assert figures["transistor_phase_rms_deg"] == pytest.approx(errors[direction, 14e9] / math.sqrt(8), rel=1e-9)
        assert figures["agreement_deg"] == pytest.approx(errors[direction, 14e9] / math.sqrt(8), rel=1e-9)
        for point, name in ((13e9, "13ghz"), (15e9, "15ghz")):
            modelled = offsets[direction, point] * math.sqrt(3 / 8)
            measured = errors[direction, point] / math.sqrt(8)
            assert figures[f"model_phase_rms_{name}_deg"] == pytest.approx(modelled, rel=1e-9)
            assert figures[f"transistor_phase_rms_{name}_deg"] == pytest.approx(measured, rel=1e-9)
            assert figures[f"agreement_{name}_deg"] == pytest.approx(abs(modelled - measured), rel=1e-9)


def test_edge_block_gains_of_own_edge_and_direction(tmp_path):
    found = model.read_blocks(write_ideal(tmp_path))
    found.hybrid.s[EDGE[13e9], 1, 0] = 0.5 * ROOT_HALF
    found.sections["i", "fwd", model.CODES - 1].s[EDGE[15e9], 1, 0] = 0.5
    found.wilkinson.s[EDGE[15e9], 2, 0] = 0.25
    ideal = transistor_gains((0.0, 0.0, 0.0), (0.0, 0.0, 0.0))

    result = model_bench().figures(found, ROWS, ideal, ideal)
    forward, backward = result["fwd"], result["bwd"]
    assert forward["hybrid_gain_13ghz_db"] == pytest.approx(HALF_DB + ROOT_HALF_DB, abs=1e-9)
    assert forward["hybrid_gain_db"] == pytest.approx(ROOT_HALF_DB, abs=1e-9)
    assert forward["hybrid_gain_15ghz_db"] == pytest.approx(ROOT_HALF_DB, abs=1e-9)
    assert backward["hybrid_gain_13ghz_db"] == pytest.approx(ROOT_HALF_DB, abs=1e-9)
    assert forward["section_gain_15ghz_db"] == pytest.approx(HALF_DB, abs=1e-9)
    assert forward["section_gain_13ghz_db"] == pytest.approx(0.0, abs=1e-9)
    assert backward["section_gain_15ghz_db"] == pytest.approx(0.0, abs=1e-9)
    assert backward["wilkinson_gain_15ghz_db"] == pytest.approx(2 * HALF_DB, abs=1e-9)
    assert forward["wilkinson_gain_15ghz_db"] == pytest.approx(ROOT_HALF_DB, abs=1e-9)
    assert backward["wilkinson_gain_13ghz_db"] == pytest.approx(ROOT_HALF_DB, abs=1e-9)
    assert forward["bm_gain_13ghz_db"] == pytest.approx(0.0, abs=1e-9)


def test_edge_figures_refuse_gains_without_the_band(tmp_path):
    found = model.read_blocks(write_ideal(tmp_path))
    center = transistor_gains((0.0, 0.0, 0.0), (0.0, 0.0, 0.0))[:, 1]
    with pytest.raises(model.ModelError, match="shape"):
        model_bench().figures(found, ROWS, center, center)
    with pytest.raises(model.ModelError, match="transistor gains"):
        model.agreement(center, center[:4])
