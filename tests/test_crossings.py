# ==============================================================================
# test_crossings.py     reading one crossing of a crossings run
# ==============================================================================

import pytest

from bench import crossings

OUTPUTS = {
    "core":      ("run.log", "stack_ma = 3.5\nvtop_v = 0.9\n"),
    "bm":        ("run.log", "bm_loss_db = -2.9\n"),
    "startup":   ("run.log", "icore_ma = 3.54\nicore_ma = 3.55\n"),
    "states":    ("command.log", "gain_mean_db = -13.03\ngain_mean_db = -13.13\n"),
    "stability": ("command.log", "mu_min = 1.004\nmu_min = 1.012\n"),
    "wakeup":    ("run.log", "wake_ns = 140\ntran1.pd_ua = 1.9\n"),
}

LOG = """core slow_hot: stack_ma=3.5, vtop_v=0.9
bm slow_hot: bm_loss_db=-2.9
startup slow_hot: icore_ma=3.54..3.55
states slow_hot: gain_mean_db=-13.132..-13.03
stability slow_hot: mu_min=1.004..1.012
wakeup slow_hot: the command of bench wakeup exited with 1; see run.log
row gain_mean, missed on the schematic: -13.1324 dB (at least -12) at slow_hot; 2 values
row stability, met on the schematic: 1.004 (at least 1) at slow_hot
"""


def make_run(folder, log=LOG):
    for bench, (name, text) in OUTPUTS.items():
        run = folder / "run" / "spec" / bench / "slow_hot"
        run.mkdir(parents=True)
        (run / name).write_text(text)
    (folder / "crossings.log").write_text(log)
    return log


def test_figures_verdicts_and_failures(tmp_path):
    log = make_run(tmp_path)
    figures, verdicts, failures = crossings.read_crossing(tmp_path, "slow_hot", log)
    assert figures["states"]["gain_mean_db"] == [-13.03, -13.13]
    assert figures["startup"]["icore_ma"] == [3.54, 3.55]
    assert figures["stability"]["mu_min"] == [1.004, 1.012]
    wakeup = crossings.read_crossing(tmp_path, "slow_hot", log.replace(
        "wakeup slow_hot: the command of bench wakeup exited with 1; see run.log", "wakeup slow_hot: wake_ns=140, pd_ua=1.9"))[0]
    assert wakeup["wakeup"] == {"wake_ns": [140.0], "pd_ua": [1.9]}
    assert verdicts["states.gain_mean_db"] == [("gain_mean", "missed", "at least -12", False)]
    assert "wakeup" in failures and "wakeup" not in figures
    cell = crossings.cell("states", "gain_mean_db", figures["states"]["gain_mean_db"], verdicts)
    assert cell == "**-13.03 / -13.13**, missed at least -12"
    limits = {"states.gain_mean_db": [("gain_mean", -12.0, None, False)]}
    assert crossings.cell("states", "gain_mean_db", [-11.9, -12.1], {}, limits) == \
        "**-11.9 / -12.1**, missed at least -12"
    assert crossings.cell("states", "gain_mean_db", [-11.9, -11.95], {}, limits) == "-11.9 / -11.95"


def test_bench_without_summary_fails(tmp_path):
    log = make_run(tmp_path, LOG.replace("bm slow_hot: bm_loss_db=-2.9\n", ""))
    with pytest.raises(crossings.RunError, match="bm"):
        crossings.read_crossing(tmp_path, "slow_hot", log)


def test_figure_without_value_fails(tmp_path):
    log = make_run(tmp_path)
    (tmp_path / "run" / "spec" / "core" / "slow_hot" / "run.log").write_text("stack_ma = 3.5\n")
    with pytest.raises(crossings.RunError, match="vtop_v"):
        crossings.read_crossing(tmp_path, "slow_hot", log)


def test_every_crossing_has_a_corner():
    entries = crossings.corner_entries()
    assert len(crossings.CROSSINGS) == 11
    assert {(entries[name]["process"], entries[name]["vdd"], entries[name]["temp"], entries[name]["res"])
            for name in crossings.CROSSINGS} == {
        ("ss", 1.08, -20, "wcs"), ("ss", 1.08, 85, "wcs"), ("ss", 1.32, -20, "wcs"), ("ss", 1.32, 85, "wcs"),
        ("ff", 1.08, -20, "bcs"), ("ff", 1.08, 85, "bcs"), ("ff", 1.32, -20, "bcs"), ("ff", 1.32, 85, "bcs"),
        ("ss", 1.08, -20, "bcs"), ("ss", 1.08, 85, "bcs"), ("ff", 1.32, 85, "wcs")}
