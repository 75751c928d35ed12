# ==============================================================================
# test_table.py         code table search and its files
# ==============================================================================

import importlib.util
import pathlib

import numpy as np
import pytest
import skrf

from blaps import measure, model, spice, table


def test_committed_table_matches_netlists():
    _, digest = table.read()
    assert digest == spice.netlist_digest(), "blaps/code_table.csv is stale: run make table"


def test_spice_words_match_table():
    rows, digest = table.read()
    text = table.WORDS.read_text()
    assert f"netlist digest {digest}" in text
    for row in rows:
        state = row["state"]
        assert (f".param table_ci_{state}={row['code_i']} table_cq_{state}={row['code_q']} "
                f"table_si_{state}={row['sign_i']} table_sq_{state}={row['sign_q']}") in text


def test_digest_follows_every_block(tmp_path, monkeypatch):
    for name in spice.BLOCKS:
        (tmp_path / f"{name}.spice").write_text(f"* {name}\n")
    monkeypatch.setattr(spice, "CIRCUIT", tmp_path)
    first = spice.netlist_digest()
    for name in spice.BLOCKS:
        path = tmp_path / f"{name}.spice"
        path.write_text(path.read_text() + "* changed\n")
        changed = spice.netlist_digest()
        assert changed != first, name
        first = changed


def test_damaged_table_is_refused(tmp_path):
    rows, digest = table.read()
    path = tmp_path / "table.csv"
    table.write(rows, digest, [], path=path)
    assert (tmp_path / "table.spice").is_file()
    lines = path.read_text().splitlines()

    path.write_text("\n".join(line for line in lines if "digest" not in line) + "\n")
    with pytest.raises(ValueError):
        table.read(path)

    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(ValueError):
        table.read(path)

    path.write_text("\n".join(lines).replace(",0,0\n", ",16,0\n", 1) + "\n")
    with pytest.raises((ValueError, KeyError)):
        table.read(path)


# ------------------------------------------------------------------------------
# Synthetic blocks
# ------------------------------------------------------------------------------
# Matched, unilateral blocks at every point of the model's grid: a hybrid
# whose cpl port leads thru by 90 deg, sections with gain linear in code, ideal
# modulators and an in-phase combiner. The backward sections carry a common
# turn, which no figure may see.

def two_port(gain, direction):
    s = [[0, 0], [gain, 0]] if direction == "fwd" else [[0, gain], [0, 0]]
    return network(s)


def network(matrix):
    s = np.repeat(np.asarray(matrix, dtype=complex)[np.newaxis], model.FREQUENCIES_HZ.size, axis=0)
    return skrf.Network(frequency=skrf.Frequency.from_f(model.FREQUENCIES_HZ, unit="Hz"), s=s,
                        z0=model.REFERENCE_OHM)


def ideal_blocks(q_offset_deg=0.0, swapped_sign=None):
    half = 1 / np.sqrt(2)
    hybrid = network([[0, -1j * half, half], [-1j * half, 0, 0], [half, 0, 0]])
    wilkinson = network([[0, -1j * half, -1j * half], [-1j * half, 0, 0], [-1j * half, 0, 0]])
    sections, bms = {}, {}
    for path in model.PATHS:
        for direction in model.DIRECTIONS:
            turn = np.deg2rad((q_offset_deg if path == "q" else 0.0) + (17.0 if direction == "bwd" else 0.0))
            for code in range(model.CODES):
                gain = (code + 0.05) / (model.CODES - 1) * np.exp(1j * turn)
                sections[path, direction, code] = two_port(gain, direction)
            for sign in range(model.SIGNS):
                flipped = sign ^ ((path, direction) == swapped_sign)
                through = -1.0 if flipped else 1.0
                bms[path, direction, sign] = network([[0, through], [through, 0]])
    return model.Blocks(hybrid=hybrid, wilkinson=wilkinson, sections=sections, bms=bms)


def responses(blocks):
    return model.combinations(blocks, "fwd"), model.combinations(blocks, "bwd")


# a shorter refinement than the table's own search
QUICK = {"starts": 4, "candidates": 16}


@pytest.fixture(scope="module")
def ideal():
    forward, backward = responses(ideal_blocks())
    return forward, backward, table.search(forward, backward, rotations=12, radii=12, **QUICK)


# ------------------------------------------------------------------------------
# Search on synthetic blocks
# ------------------------------------------------------------------------------

def test_combinations_follow_the_table_order():
    blocks = ideal_blocks(q_offset_deg=3.0)
    rows = [{"state": 0, "code_i": 3, "sign_i": 1, "code_q": 11, "sign_q": 0},
            {"state": 1, "code_i": 14, "sign_i": 0, "code_q": 2, "sign_q": 1},
            {"state": 2, "code_i": 7, "sign_i": 1, "code_q": 9, "sign_q": 1}]
    for direction in model.DIRECTIONS:
        found = model.combinations(blocks, direction)
        for row in rows:
            state = model.channel(blocks, direction, row)
            center = list(model.FREQUENCIES_HZ).index(measure.CENTER_HZ)
            expected = state.s[center, 1, 0] if direction == "fwd" else state.s[center, 0, 1]
            index = table.index_of(row["code_i"], row["sign_i"], row["code_q"], row["sign_q"])
            assert found[index] == pytest.approx(expected, rel=1e-12)


def test_search_finds_an_ideal_table(ideal):
    forward, backward, found = ideal
    figures = table.figures(found.rows, forward, backward)
    assert figures["phase_rms_deg_fwd"] < 1.0
    assert figures["phase_rms_deg_bwd"] == pytest.approx(figures["phase_rms_deg_fwd"], abs=1e-9)
    assert figures["phase_consistency_deg"] < 1e-9
    assert figures["gain_rms_db_fwd"] < 0.3
    assert [row["state"] for row in found.rows] == list(range(table.STATES))
    signs = {(row["sign_i"], row["sign_q"]) for row in found.rows}
    assert signs == {(0, 0), (0, 1), (1, 0), (1, 1)}


def test_swapped_sign_in_a_row_is_caught(ideal):
    forward, backward, found = ideal
    rows = [dict(row) for row in found.rows]
    victim = next(row for row in rows if row["code_i"] >= 8)
    victim["sign_i"] ^= 1
    figures = table.figures(rows, forward, backward)
    assert figures["phase_rms_deg_fwd"] > 5.0
    assert figures["phase_rms_deg_bwd"] > 5.0


def test_sign_swapped_in_one_direction_is_caught():
    forward, backward = responses(ideal_blocks(swapped_sign=("i", "bwd")))
    found = table.search(forward, backward, rotations=6, radii=6, **QUICK)
    figures = table.figures(found.rows, forward, backward)
    assert max(figures["phase_rms_deg_fwd"], figures["phase_rms_deg_bwd"], figures["phase_consistency_deg"]) > 20.0


def test_search_follows_a_quadrature_error(ideal):
    forward, backward, ideal_found = ideal
    forward, backward = responses(ideal_blocks(q_offset_deg=8.0))
    stale = table.figures(ideal_found.rows, forward, backward)
    found = table.search(forward, backward, rotations=12, radii=12, **QUICK)
    fresh = table.figures(found.rows, forward, backward)
    assert stale["phase_rms_deg_fwd"] > 3.0
    assert fresh["phase_rms_deg_fwd"] < 1.5
    assert fresh["phase_rms_deg_bwd"] < 1.5


def test_search_refuses_bad_responses(ideal):
    forward, backward, _ = ideal
    with pytest.raises(ValueError):
        table.search(forward[:512], backward[:512])
    damaged = backward.copy()
    damaged[100] = np.nan
    with pytest.raises(ValueError):
        table.search(forward, damaged)


def test_slow_cascade_pulls_the_table_towards_it(ideal):
    forward, backward, ideal_found = ideal
    slow = responses(ideal_blocks(q_offset_deg=6.0))
    stale = table.figures(ideal_found.rows, *slow)
    found = table.search(forward, backward, slow=slow, rotations=12, radii=12, **QUICK)
    both = table.figures(found.rows, *slow)
    assert both["phase_rms_deg_fwd"] < stale["phase_rms_deg_fwd"] - 1.0
    assert table.figures(found.rows, forward, backward)["phase_rms_deg_fwd"] < 3.0


def test_search_refuses_a_bad_slow_cascade(ideal):
    forward, backward, _ = ideal
    with pytest.raises(ValueError):
        table.search(forward, backward, slow=(forward[:512], backward[:512]))


# ------------------------------------------------------------------------------
# Slow cascade handed to the table bench
# ------------------------------------------------------------------------------

def code_table_bench():
    path = pathlib.Path(__file__).resolve().parent.parent / "bench" / "code_table.py"
    spec = importlib.util.spec_from_file_location("code_table_bench", path)
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def test_slow_cascade_of_other_circuits_is_refused(ideal, tmp_path, monkeypatch):
    forward, backward, _ = ideal
    bench = code_table_bench()
    path = tmp_path / "slow_cold.npy"
    np.save(path, np.array([forward, backward]))
    path.with_suffix(".digest").write_text("abc\n")
    monkeypatch.setenv("BLAPS_SLOW_COMBINATIONS", str(path))
    slow_forward, _ = bench.slow_cascade("abc")
    assert slow_forward == pytest.approx(forward)
    with pytest.raises(spice.SimulationError):
        bench.slow_cascade("def")
    monkeypatch.delenv("BLAPS_SLOW_COMBINATIONS")
    with pytest.raises(spice.SimulationError):
        bench.slow_cascade("abc")
