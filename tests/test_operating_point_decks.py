# ==============================================================================
# test_operating_point_decks.py   stepping options and supply read in decks
# ==============================================================================

import pytest

from bench import stability, states
from blaps import blocks, spice

ROWS = [
    {"state": 0, "code_i": 15, "code_q": 0, "sign_i": 0, "sign_q": 0},
    {"state": 1, "code_i": 9, "code_q": 3, "sign_i": 1, "sign_q": 0},
    {"state": 2, "code_i": 0, "code_q": 15, "sign_i": 1, "sign_q": 1},
]
ANALYSES = ("sp ", "op ", "tran ")


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt core a b\nr1 a b 1\n.ends\n")
    return path


def control(text):
    return text.split(".control\n", 1)[1].splitlines()


def first_analysis(lines):
    return next(index for index, line in enumerate(lines) if line == "op" or line.startswith(ANALYSES))


def states_deck(netlist, sample):
    return control(states.deck("header.spice", netlist, 1.2, ROWS, spice.BiasCheck(), sample))


# ------------------------------------------------------------------------------
# States bench
# ------------------------------------------------------------------------------

def test_nominal_states_solve_one_operating_point_each(netlist):
    lines = states_deck(netlist, sample=False)
    assert "op" not in lines
    assert lines.count("sp lin 9 13e9 15e9 0") == 2 * len(ROWS)
    assert lines.count("print supply_ma") == 2 * len(ROWS)
    assert lines.count("print bias_reference bias_ia bias_ib bias_qa bias_qb") == 2 * len(ROWS)


def test_nominal_states_read_supply_from_the_analysis_of_their_own_state(netlist):
    lines = states_deck(netlist, sample=False)
    for index, line in enumerate(lines):
        if line.startswith("sp "):
            assert lines[index + 1] == "let supply_ma = -1000 * op1.vvdd#branch"
            assert lines[index + 2] == "print supply_ma"
            assert "destroy all" not in lines[index:index + 3]
    assert lines.count("destroy all") == 2 * len(ROWS)


def test_states_options_stand_ahead_of_the_first_analysis(netlist):
    lines = states_deck(netlist, sample=False)
    start = first_analysis(lines)
    assert lines.index("option noopiter") < start
    assert lines.index("option keepopinfo") < start


def test_sample_states_step_at_once_and_read_no_supply(netlist):
    lines = states_deck(netlist, sample=True)
    assert lines.index("option noopiter") < first_analysis(lines)
    assert lines.count("sp lin 1 14e9 14e9 0") == 2 * len(ROWS)
    assert not any("supply_ma" in line or line == "op" for line in lines)


def test_states_deck_without_its_netlist_fails(tmp_path):
    with pytest.raises(OSError):
        states.deck("header.spice", tmp_path / "missing.spice", 1.2, ROWS, spice.BiasCheck())


# ------------------------------------------------------------------------------
# Stability and model benches
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("build", [
    lambda netlist: stability.channel_deck("header.spice", netlist, 1.2, ROWS, spice.BiasCheck()),
    lambda netlist: stability.pair_deck("header.spice", netlist, "/tmp", 1.2, spice.BiasCheck(prefix="")),
    lambda netlist: stability.decay_deck("header.spice", netlist, 1.2, spice.BiasCheck(prefix="")),
    lambda netlist: blocks.channel_deck("header.spice", netlist, 1.2, ROWS, spice.BiasCheck()),
])
def test_every_deck_steps_at_once_before_its_first_analysis(netlist, build):
    lines = control(build(netlist))
    assert lines.count(spice.STEP_AT_ONCE) == 1
    assert lines.index(spice.STEP_AT_ONCE) < first_analysis(lines)
