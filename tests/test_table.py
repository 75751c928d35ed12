# ==============================================================================
# test_table.py         code table file and its netlist digest
# ==============================================================================

import numpy as np
import pytest

from blaps import spice, table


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


def test_search_finds_an_ideal_table():
    # Ideal paths: I along 0 deg, Q along 90 deg, amplitude linear in code.
    codes = np.arange(table.CODES)
    path_i = np.array([codes, -codes]) * 0.1 + 0j
    path_q = np.array([codes, -codes]) * 0.1j
    forward = table.combinations(path_i, path_q)
    backward = table.combinations(path_i * np.exp(0.3j), path_q * np.exp(0.3j))
    rows = table.search(forward, backward, rotations=8, radii=8)
    found = table.figures(rows, forward, backward)
    assert found["phase_rms_deg_fwd"] < 1.5
    assert found["phase_consistency_deg"] < 1e-9
    signs = {(row["sign_i"], row["sign_q"]) for row in rows}
    assert signs == {(0, 0), (0, 1), (1, 0), (1, 1)}
