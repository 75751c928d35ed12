#!/usr/bin/env python3
# ==============================================================================
# compression.py        section gain against input level, 14 GHz transient
# ==============================================================================

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from blaps import blocks, compression, model, spice, table  # noqa: E402

MINUTES = 120

# ------------------------------------------------------------------------------
# Transient
# ------------------------------------------------------------------------------
# The source rises over its first 0.3 ns so that the feed bypass and the
# series capacitors of the matches are not kicked, and the fundamental is
# taken over the last 0.5 ns (7 cycles) of 1.5 ns. At full code and 3 dBm the
# gain over 1.5 to 2 ns differed from that over 1 to 1.5 ns by 0.03 dB and
# 0.1 deg. The step is held at 1 ps, 71 points a cycle.

STOP_S   = 1.5e-9
WINDOW_S = 0.5e-9
SAVED_S  = 0.52e-9
STEP_S   = 1.0e-12
RAMP_S   = 0.3e-9


def drive_lines():
    """Both section ports behind 50 ohm, each from its own level source."""
    omega = 2 * np.pi * compression.FREQUENCY_HZ
    lines = []
    for port in (1, 2):
        lines += [f"vlevel{port} level{port} 0 dc 0",
                  f"bdrive{port} source{port} 0 v = v(level{port}) * sin({omega:.9g} * time)"
                  f" * min(time / {RAMP_S:g}, 1)",
                  f"rsource{port} source{port} port{port} 50"]
    return lines


def deck(header, netlist, vdd, channel, path, codes, folder):
    """One section at every code, direction and level, one process."""
    lines = [f"* section {path} at 14 GHz, large signal"] + blocks.fixture(header, netlist, vdd)
    cut = blocks.cut(channel, f"section_{path}")
    lines += [line for line in cut if not line.startswith("vport")]
    lines += drive_lines()
    lines += [".control", "set num_threads=1", "set noaskquit", "set wr_singlescale", "set wr_vecnames",
              "option method=gear reltol=1e-4"]
    for direction, word in enumerate(model.DIRECTIONS):
        driven = 1 if word == "fwd" else 2
        for code in codes:
            lines += spice.alter_lines(spice.code_sources(vdd, direction=direction, **{f"code_{path}": code}))
            for number, level in enumerate(compression.LEVELS_DBM):
                amplitude = 2 * compression.incident_volts(level)
                lines += [f"alter vlevel{driven} dc = {amplitude:.6g}",
                          f"alter vlevel{3 - driven} dc = 0",
                          "save v(source1) v(source2) v(port1) v(port2)",
                          f"tran {STEP_S:g} {STOP_S:g} {STOP_S - SAVED_S:g} {STEP_S:g}",
                          f"wrdata {folder}/{compression.run_name(path, word, code, number)}.txt"
                          " v(source1) v(source2) v(port1) v(port2)",
                          "destroy all"]
            lines.append(f"alter vlevel{driven} dc = 0")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    try:
        header, netlist, folder, vdd = spice.environment()
        folder = folder.resolve()
        rows, _ = table.read()
        codes = compression.table_codes(rows)
        channel = blocks.instances()
        blocks.check_partition(channel)
        waves = folder / "waves"
        waves.mkdir(parents=True, exist_ok=True)
        for stale in waves.iterdir():
            stale.unlink()

        gains = {}
        for path in model.PATHS:
            spice.run(deck(header, netlist, vdd, channel, path, codes[path], waves), folder,
                      f"compression_{path}", MINUTES)
            for word in model.DIRECTIONS:
                for code in codes[path]:
                    gains[path, word, code] = [
                        compression.read_gain(waves / f"{compression.run_name(path, word, code, number)}.txt",
                                              word, WINDOW_S)
                        for number in range(len(compression.LEVELS_DBM))]
        compression.write_gains(folder / compression.GAINS_FILE, gains)
    except (spice.SimulationError, compression.CompressionError, model.ModelError, ValueError, OSError) as error:
        print(f"compression: {error}", file=sys.stderr)
        return 1

    # gain lost from the first to the last level
    drops = [compression.db(values[0]) - compression.db(values[-1]) for values in gains.values()]
    print(f"runs = {len(gains) * len(compression.LEVELS_DBM)}")
    print(f"largest_drop_db = {max(drops):.6g}")
    print(f"least_drop_db = {min(drops):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
