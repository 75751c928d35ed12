# ==============================================================================
# test_model.py         block cascade on synthetic blocks
# ==============================================================================

import cmath
import math

import numpy as np
import pytest

from blaps import blocks, measure, model, spice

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
