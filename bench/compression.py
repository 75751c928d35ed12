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
OUTER    = ("rfa", "rfb")
STEP_S   = 1.0e-12
RAMP_S   = 0.3e-9


def drive_lines(nets=("port1", "port2")):
    """Both ports behind 50 ohm, each from its own level source."""
    omega = 2 * np.pi * compression.FREQUENCY_HZ
    lines = []
    for port, net in enumerate(nets, start=1):
        lines += [f"vlevel{port} level{port} 0 dc 0",
                  f"bdrive{port} source{port} 0 v = v(level{port}) * sin({omega:.9g} * time)"
                  f" * min(time / {RAMP_S:g}, 1)",
                  f"rsource{port} source{port} {net} 50"]
    return lines


def level_lines(direction, folder, name, nets=("port1", "port2")):
    """One transient at every level, driven at port 1 forward and port 2 backward."""
    driven = 1 if direction == "fwd" else 2
    saved = " ".join(["v(source1)", "v(source2)"] + [f"v({net})" for net in nets])
    lines = []
    for number, level in enumerate(compression.LEVELS_DBM):
        amplitude = 2 * compression.incident_volts(level)
        lines += [f"alter vlevel{driven} dc = {amplitude:.6g}",
                  f"alter vlevel{3 - driven} dc = 0",
                  f"save {saved}",
                  f"tran {STEP_S:g} {STOP_S:g} {STOP_S - SAVED_S:g} {STEP_S:g}",
                  f"wrdata {folder}/{name(number)}.txt {saved}",
                  "destroy all"]
    return lines + [f"alter vlevel{driven} dc = 0"]


CONTROL = [".control", "set num_threads=1", "set noaskquit", "set wr_singlescale", "set wr_vecnames",
           "option method=gear reltol=1e-4"]


def deck(header, netlist, vdd, channel, path, codes, folder, bias):
    """One section at every code, direction and level, one process.

    The bias is checked in an operating point of each code ahead of its
    transients, which start from the same circuit and options.
    """
    lines = [f"* section {path} at 14 GHz, large signal"] + blocks.fixture(header, netlist, vdd)
    cut = blocks.cut(channel, f"section_{path}")
    lines += [line for line in cut if not line.startswith("vport")]
    lines += drive_lines() + CONTROL
    for direction, word in enumerate(model.DIRECTIONS):
        for code in codes:
            lines += spice.alter_lines(spice.code_sources(vdd, direction=direction, **{f"code_{path}": code}))
            lines += ["op", *bias.lines(direction, **{f"code_{path}": code}), "destroy all"]
            lines += level_lines(word, folder, lambda number: compression.run_name(path, word, code, number))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def channel_deck(header, netlist, vdd, rows, folder, bias):
    """The whole channel in a few states, every level, both directions."""
    lines = ["* channel states at 14 GHz, large signal"] + spice.channel_fixture(header, netlist, vdd, ports=False)
    lines += drive_lines(OUTER) + CONTROL
    for direction, word in enumerate(model.DIRECTIONS):
        for row in rows:
            lines += spice.alter_lines(spice.code_sources(
                vdd, code_i=row["code_i"], code_q=row["code_q"], sign_i=row["sign_i"], sign_q=row["sign_q"],
                direction=direction))
            lines += ["op", *bias.lines(direction, row["code_i"], row["code_q"]), "destroy all"]
            lines += level_lines(word, folder, lambda number: compression.state_run_name(row["state"], word, number),
                                 OUTER)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"



# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def sections(header, netlist, vdd, folder, waves, rows):
    codes = compression.table_codes(rows)
    channel = blocks.instances()
    blocks.check_partition(channel)
    gains = {}
    for path in model.PATHS:
        bias = spice.BiasCheck(prefix="")
        spice.run(deck(header, netlist, vdd, channel, path, codes[path], waves, bias), folder,
                  f"compression_{path}", MINUTES, bias=bias)
        for word in model.DIRECTIONS:
            for code in codes[path]:
                gains[path, word, code] = [
                    compression.read_gain(waves / f"{compression.run_name(path, word, code, number)}.txt",
                                          word, WINDOW_S)
                    for number in range(len(compression.LEVELS_DBM))]
    compression.write_gains(folder / compression.GAINS_FILE, gains)
    return gains


def states(header, netlist, vdd, folder, waves, rows):
    chosen = [row for row in rows if row["state"] in compression.CHECK_STATES]
    bias = spice.BiasCheck()
    spice.run(channel_deck(header, netlist, vdd, chosen, waves, bias), folder, "compression_channel", MINUTES,
              bias=bias)
    gains = {}
    for word in model.DIRECTIONS:
        for row in chosen:
            gains[row["state"], word] = [
                compression.read_gain(waves / f"{compression.state_run_name(row['state'], word, number)}.txt",
                                      word, WINDOW_S, OUTER)
                for number in range(len(compression.LEVELS_DBM))]
    compression.write_gains(folder / compression.CHANNEL_FILE, gains)
    return gains


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    whole = sys.argv[1:] == ["channel"]
    if sys.argv[1:] not in ([], ["channel"]):
        print("usage: compression.py [channel]", file=sys.stderr)
        return 2
    try:
        header, netlist, folder, vdd = spice.environment()
        folder = folder.resolve()
        rows, _ = table.read()
        waves = folder / "waves"
        waves.mkdir(parents=True, exist_ok=True)
        for stale in waves.iterdir():
            stale.unlink()
        gains = (states if whole else sections)(header, netlist, vdd, folder, waves, rows)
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
