#!/usr/bin/env python3
# ==============================================================================
# code_table.py         code table on the block model's cascade
# ==============================================================================

import argparse
import datetime
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from blaps import blocks, measure, model, spice, table  # noqa: E402

BUILT_AT = "typ"
ALSO_AT  = "slow_cold"
SOURCES  = {"cascade": f"block model cascade, extracted core, {BUILT_AT}",
            "cascade_slow": f"block model cascade, extracted core, {ALSO_AT}",
            "channel": f"transistor channel, extracted core, {BUILT_AT}"}


def slow_cascade(digest):
    """(forward, backward) of the slow and cold cascade that make table simulated first."""
    path = os.environ.get("BLAPS_SLOW_COMBINATIONS")
    if not path:
        raise spice.SimulationError(f"BLAPS_SLOW_COMBINATIONS names no {ALSO_AT} cascade (make table)")
    path = pathlib.Path(path)
    saved = path.with_suffix(".digest")
    if not path.is_file() or not saved.is_file():
        raise spice.SimulationError(f"{path} or its digest is missing")
    if saved.read_text().strip() != digest:
        raise spice.SimulationError(f"{path} was simulated on other circuits")
    forward, backward = np.load(path)
    return forward, backward


def printed(figures, prefix):
    return [prefix + line for line in measure.figure_lines(figures)]


def rebuild(header, netlist, folder, vdd, forward, backward, digest):
    """Search a table on the cascade, run it on the channel, then write it."""
    slow = slow_cascade(digest)
    found = table.search(forward, backward, slow=slow)
    predicted = table.figures(found.rows, forward, backward)
    predicted_slow = table.figures(found.rows, *slow)
    measured = table.gain_figures(*blocks.simulate_channel(header, netlist, vdd, found.rows, folder))

    # The files are written only for the circuits that were simulated, because
    # a table whose digest names other circuits would pass the stale test.
    if spice.netlist_digest() != digest:
        raise spice.SimulationError("circuit files changed during the run, so no table was written")

    day = datetime.datetime.now(datetime.timezone.utc).date().isoformat()
    notes = [f"searched at {BUILT_AT} on {day}, grid rotation {found.rotation_deg:.3f} deg, "
             f"radius {found.radius:.4f}, 14 GHz"]
    for source, figures in (("cascade", predicted), ("cascade_slow", predicted_slow), ("channel", measured)):
        notes += [f"{source} {name} {value:.3f} ({SOURCES[source]})" for name, value in figures.items()]
    table.write(found.rows, digest, notes)
    return measured


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--write", action="store_true", help="search, check and write blaps/code_table.csv")
    args = parser.parse_args()
    write = args.write or os.environ.get("BLAPS_WRITE_TABLE") == "1"
    try:
        header, netlist, folder, vdd = spice.environment()
        folder = folder.resolve()
        corner = os.environ.get("SIGNOFF_CORNER")
        if write and corner != BUILT_AT:
            raise spice.SimulationError(f"the table is built at {BUILT_AT} only, not at {corner}")
        digest = spice.netlist_digest()

        found = blocks.simulate_blocks(header, netlist, vdd, folder)
        forward, backward = model.combinations(found, "fwd"), model.combinations(found, "bwd")
        np.save(folder / "combinations.npy", np.array([forward, backward]))
        (folder / "combinations.digest").write_text(digest + "\n")

        lines = []
        if write:
            measured = rebuild(header, netlist, folder, vdd, forward, backward, digest)
            lines += printed(measured, "channel_")
        rows, _ = table.read()
        lines += printed(table.figures(rows, forward, backward), "table_")
    except (spice.SimulationError, measure.MeasureError, model.ModelError, ValueError, OSError) as error:
        print(f"code_table: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    alone = [table.index_of(table.CODES - 1, 0, 0, 0), table.index_of(0, 0, table.CODES - 1, 0)]
    full = np.abs(np.concatenate([forward[alone], backward[alone]]))
    print(f"path_gain_full_db = {20 * np.log10(full.min()):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
