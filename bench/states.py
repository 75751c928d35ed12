#!/usr/bin/env python3
# ==============================================================================
# states.py             64 states in both directions, one ngspice process
# ==============================================================================

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from blaps import measure, spice, table  # noqa: E402

PHASE_LIMIT_DEG = 4.0


def deck(header, netlist, vdd, rows, bias, sample=False):
    """A nominal run solves 13 to 15 GHz and reads the supply in the
    operating point of its S-parameter analysis. A mismatch sample feeds
    only the phase row, which is taken at 14 GHz, so it solves that point alone."""
    lines = ["* 64 states, both directions"] + spice.channel_fixture(header, netlist, vdd)
    lines += [".control", "set num_threads=1", "set noaskquit", "let Rbase=50", spice.STEP_AT_ONCE]

    # keepopinfo keeps the S-parameter analysis's own operating point as plot
    # op1, so the supply is read there and no separate op is solved.
    if not sample:
        lines.append("option keepopinfo")

    def analysis(direction, word, row):
        spectrum = ["sp lin 1 14e9 14e9 0"] if sample else [
            "sp lin 9 13e9 15e9 0", "let supply_ma = -1000 * op1.vvdd#branch", "print supply_ma"]
        return spectrum + [f"wrs2p {word}_{row['state']:02d}.s2p",
                           *bias.lines(direction, row["code_i"], row["code_q"]), "destroy all"]

    lines += spice.state_loop(vdd, rows, analysis)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    # The sign-off tool sets a seed in mismatch samples and leaves it empty
    # in the nominal run.
    sample = bool(os.environ.get("SIGNOFF_SEED"))
    try:
        header, netlist, folder, vdd = spice.environment()
        rows, _ = table.read()
        bias = spice.BiasCheck()
        text = spice.run(deck(header, netlist, vdd, rows, bias, sample), folder, "states", bias=bias)
        if sample:
            figures = measure.center_figures(folder)
        else:
            supply = spice.values(text, "supply_ma")
            if len(supply) != 2 * table.STATES:
                raise spice.SimulationError(f"expected {2 * table.STATES} supply currents, found {len(supply)}")
            figures = measure.channel_figures(folder)
    except (spice.SimulationError, measure.MeasureError, ValueError, OSError) as error:
        print(f"states: {error}", file=sys.stderr)
        return 1

    print("\n".join(measure.figure_lines(figures)))
    if not sample:
        print(f"power_mw = {vdd * max(supply):.6g}")
    worst = max(figures["phase_rms_deg_fwd"], figures["phase_rms_deg_bwd"])
    print(f"phase_rms_ok = {int(worst <= PHASE_LIMIT_DEG)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
