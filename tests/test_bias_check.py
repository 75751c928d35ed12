# ==============================================================================
# test_bias_check.py    operating-point bias check and log judgement
# ==============================================================================

import pytest

from blaps import spice

REFERENCE = 45e-6
UNIT = spice.REPLICA * REFERENCE

# Forward at codes 15 and 3, then backward at codes 0 and 9
STATES = [(0, 15, 3), (1, 0, 9)]
GOOD = [
    {"reference": REFERENCE, "ia": 6e-9, "ib": 15 * UNIT, "qa": 5e-9, "qb": 1.6 * 3 * UNIT},
    {"reference": REFERENCE, "ia": 2e-9, "ib": 6e-9, "qa": 1.1 * 9 * UNIT, "qb": 5e-9},
]

NGSPICE_NOTES = "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n" \
                "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n" \
                "Note: Starting source stepping\nNote: Source stepping completed\n"


def printed(reads):
    """Log text as the deck's print lines give it."""
    lines = []
    for read in reads:
        lines += [f"bias_{name} = {value:.10e}" for name, value in read.items()]
    return "\n".join(lines) + "\n"


def checker(states=STATES):
    bias = spice.BiasCheck()
    for state in states:
        bias.lines(*state)
    return bias


def changed(number, name, value):
    reads = [dict(read) for read in GOOD]
    reads[number][name] = value
    return reads


def test_good_bias_passes_and_names_its_band():
    summary = checker().check(NGSPICE_NOTES + printed(GOOD))
    assert "2 operating points" in summary
    assert "reference 45 to 45 uA" in summary
    assert "active stacks 1 to 1.6 times" in summary


def test_lines_read_each_port_feed_and_switch():
    lines = spice.BiasCheck(prefix="").lines(0, 15, 3)
    assert lines[0] == "let bias_reference = @n.xbias.xref.xn2.nsg13_lv_nmos[ids]"
    assert "@n.xbias.xfib.nsg13_lv_pmos[ids] + @n.xbias.xgib.xn.nsg13_lv_nmos[ids]" in lines[2]
    assert lines[2].endswith("- @n.xbias.xgib.xp.nsg13_lv_pmos[ids]")
    assert lines[-1] == "print bias_reference bias_ia bias_ib bias_qa bias_qb"


@pytest.mark.parametrize("number, name, value, words", [
    (0, "reference", 1e-9, "reference"),                     # zero-current state of the loop
    (0, "reference", 2.2 * REFERENCE, "reference"),          # factor of 2 high
    (0, "ib", 0.45 * 15 * UNIT, "I stack"),                  # active stack at half its floor
    (0, "ib", -15 * UNIT, "I stack"),                        # sign swapped
    (0, "ia", 15 * UNIT, "idle I stack"),                    # both stacks on
    (1, "ia", 0.5e-3, "code 0"),                             # path at code 0 conducting
    (1, "qa", 3.2 * 9 * UNIT, "Q stack"),                    # active stack over its ceiling
])
def test_wrong_current_fails(number, name, value, words):
    with pytest.raises(spice.SimulationError, match=words):
        checker().check(printed(changed(number, name, value)))


def test_directions_swapped_fail():
    reads = [{"reference": read["reference"], "ia": read["ib"], "ib": read["ia"],
              "qa": read["qb"], "qb": read["qa"]} for read in GOOD]
    with pytest.raises(spice.SimulationError, match="bias check failed"):
        checker().check(printed(reads))


def test_missing_value_fails():
    text = printed(GOOD).replace(f"bias_qb = {GOOD[1]['qb']:.10e}\n", "")
    with pytest.raises(spice.SimulationError, match="expected 2 bias_qb values, found 1"):
        checker().check(text)


def test_garbled_value_fails():
    text = printed(GOOD).replace(f"{GOOD[0]['ib']:.10e}", "4.9e-Note:")
    with pytest.raises(spice.SimulationError, match="not a number"):
        checker().check(text)


def test_not_a_number_read_fails():
    with pytest.raises(spice.SimulationError, match="not a number"):
        checker().check(printed(changed(1, "qa", float("nan"))))


def test_deck_without_reads_fails():
    with pytest.raises(spice.SimulationError, match="reads no bias"):
        spice.BiasCheck().check(printed(GOOD))


def test_stepping_accepted_only_with_bias_check():
    text = NGSPICE_NOTES + printed(GOOD)
    assert spice.judge(text, checker()).startswith("bias checked")
    with pytest.raises(spice.SimulationError, match="no bias check confirms"):
        spice.judge(text)
    assert spice.judge("Doing analysis at TEMP = 27.000000\n") == ""


def test_transient_op_fails_even_with_good_bias():
    text = "Warning: source stepping failed\nNote: Transient op started\n" \
           "Note: Transient op finished successfully\n" + printed(GOOD)
    with pytest.raises(spice.SimulationError, match="stepping failed|Transient op"):
        spice.judge(text, checker())
    with pytest.raises(spice.SimulationError, match="Transient op"):
        spice.judge("Note: Transient op started\n" + printed(GOOD), checker())
