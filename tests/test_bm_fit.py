# ==============================================================================
# test_bm_fit.py        BM fit networks on known answers
# ==============================================================================

import importlib.util
import pathlib

import numpy as np
import pytest

SPEC = importlib.util.spec_from_file_location("bm_fit", pathlib.Path(__file__).resolve().parent.parent / "bench" / "bm_fit.py")
bm_fit = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bm_fit)


def ideal_hybrid(points):
    """Lossless 3 dB quadrature hybrid: in to thru -j, in to cpl -1, iso isolated."""
    a, b = -1j / np.sqrt(2), -1 / np.sqrt(2)
    s = np.array([[0, a, b, 0], [a, 0, 0, b], [b, 0, 0, a], [0, b, a, 0]])
    return np.repeat(s[np.newaxis], points, axis=0)


def test_ideal_hybrid_reflects_the_load_into_the_iso_port():
    gamma = np.array([0.8 * np.exp(0.3j), -0.5])
    result = bm_fit.terminate(ideal_hybrid(2), gamma)
    assert np.allclose(result[:, 0, 0], 0)
    # the two reflections cancel at in and add at iso
    assert np.allclose(result[:, 1, 0], 2 * (-1j / np.sqrt(2)) * (-1 / np.sqrt(2)) * gamma)


def test_opposite_loads_give_exactly_180_deg():
    gamma = 0.9 * np.exp(1j * np.linspace(-1, 1, 5))
    off = bm_fit.terminate(ideal_hybrid(5), gamma)[:, 1, 0]
    on = bm_fit.terminate(ideal_hybrid(5), -gamma)[:, 1, 0]
    assert np.allclose(np.degrees(np.angle(-on / off)), 0)
    tilted = bm_fit.terminate(ideal_hybrid(5), -gamma * np.exp(0.1j))[:, 1, 0]
    assert np.allclose(np.degrees(np.angle(-tilted / off)), np.degrees(0.1))


def test_mim_capacitance():
    assert bm_fit.mim_capacitance(5.0, 1.0) == pytest.approx(38.3e-15)
    assert bm_fit.mim_capacitance(5.0, 1.1) == pytest.approx(1.1 * 38.3e-15)


def test_drawn_coupler_is_reciprocal_and_passive():
    s = bm_fit.coupler(bm_fit.DRAWN, np.ones(bm_fit.SWEEP.size))
    assert np.allclose(s, np.transpose(s, (0, 2, 1)))
    power = np.sum(np.abs(s) ** 2, axis=1)
    assert np.all(power < 1) and np.all(power > 0.7)
    # the thru and cpl ports share the input's power within 1 dB at 14 GHz
    middle = bm_fit.SWEEP.size // 2
    assert abs(20 * np.log10(abs(s[middle, 1, 0]) / abs(s[middle, 2, 0]))) < 1


def test_evolve_finds_the_minimum():
    best, cost = bm_fit.evolve(lambda x: (x[0] - 0.3) ** 2 + (x[1] + 2) ** 2, [(-1, 1), (-5, 5)], seed=3,
                               generations=60, population=20)
    assert best == pytest.approx([0.3, -2], abs=1e-3) and cost < 1e-6


def test_unknown_value_is_refused(capsys):
    assert bm_fit.main(["drawn", "--set", "width=2"]) == 2
    assert "unknown value" in capsys.readouterr().err


def test_missing_extraction_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bm_fit, "ROOT", tmp_path)
    with pytest.raises(bm_fit.FitError, match="missing"):
        bm_fit.header("typ")
