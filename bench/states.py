#!/usr/bin/env python3
# ==============================================================================
# states.py             64 states in both directions, one ngspice process
# ==============================================================================

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from blaps import measure, spice, table  # noqa: E402

PHASE_LIMIT_DEG = 4.0


def deck(header, netlist, folder, vdd, rows):
    lines = ["* 64 states, both directions"] + spice.channel_fixture(header, netlist, vdd)
    lines += [".control", "set num_threads=1", "set noaskquit", "let Rbase=50"]
    lines += spice.state_loop(vdd, rows, lambda direction, word, row: [
        "op", "let supply_ma = -1000 * i(vvdd)", "print supply_ma",
        "sp lin 9 13e9 15e9 0", f"wrs2p {folder}/{word}_{row['state']:02d}.s2p", "destroy all"])
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    try:
        header, netlist, folder, vdd = spice.environment()
        rows, _ = table.read()
        text = spice.run(deck(header, netlist, folder, vdd, rows), folder, "states")
        supply = spice.values(text, "supply_ma")
        if len(supply) != 2 * table.STATES:
            raise spice.SimulationError(f"expected {2 * table.STATES} supply currents, found {len(supply)}")
        figures = measure.channel_figures(folder)
    except (spice.SimulationError, measure.MeasureError, ValueError, OSError) as error:
        print(f"states: {error}", file=sys.stderr)
        return 1

    print("\n".join(measure.figure_lines(figures)))
    print(f"power_mw = {vdd * max(supply):.6g}")
    worst = max(figures["phase_rms_deg_fwd"], figures["phase_rms_deg_bwd"])
    print(f"phase_rms_ok = {int(worst <= PHASE_LIMIT_DEG)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
