#!/usr/bin/env python3
# ==============================================================================
# shares_sample.py      64 states at 14 GHz alone, one sample
# ==============================================================================

import argparse
import pathlib
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from blaps import measure, spice, table  # noqa: E402

PHASE_LIMIT_DEG = 4.0


def deck(header, netlist, variant, vdd, rows, bias):
    lines = spice.channel_fixture(header, netlist, vdd)
    top = f".include {spice.CIRCUIT / 'blaps.spice'}"
    if top not in lines:
        raise spice.SimulationError("the channel fixture no longer includes circuit/blaps.spice")

    # The top level holds kit devices too, so the variant's copy carries the
    # group's mismatch switches.
    lines[lines.index(top)] = f".include {variant / 'blaps.spice'}"

    lines = ["* 64 states at 14 GHz, both directions"] + lines
    lines += [".control", "set num_threads=1", "set noaskquit", "let Rbase=50"]
    lines += spice.state_loop(vdd, rows, lambda direction, word, row: [
        "sp lin 1 14e9 14e9 0", f"wrs2p {word}_{row['state']:02d}.s2p",
        *bias.lines(direction, row["code_i"], row["code_q"]), "destroy all"])
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="One mismatch sample of the channel at 14 GHz")
    parser.add_argument("variant", help="folder of generated netlists, for its blaps.spice")
    args = parser.parse_args()
    variant = pathlib.Path(args.variant).resolve()
    start = time.monotonic()
    try:
        if not (variant / "blaps.spice").is_file():
            raise spice.SimulationError(f"{variant}/blaps.spice is missing; run bench/split_fingers.py first")
        header, netlist, folder, vdd = spice.environment()
        rows, _ = table.read()
        bias = spice.BiasCheck()
        spice.run(deck(header, netlist, variant, vdd, rows, bias), folder, "states14", bias=bias)
        gains = []
        for word in measure.DIRECTIONS:
            networks = [measure.read_network(measure.state_path(folder, word, state), band=False)
                        for state in range(table.STATES)]
            gains.append(networks)
        forward, backward = measure.center_gains(*gains)
        phase = [measure.phase_rms_deg(forward), measure.phase_rms_deg(backward)]
    except (spice.SimulationError, measure.MeasureError, ValueError, OSError) as error:
        print(f"shares_sample: {error}", file=sys.stderr)
        return 1

    for value in phase:
        print(f"phase_rms_deg = {value:.6g}")
    print(f"phase_rms_ok = {int(max(phase) <= PHASE_LIMIT_DEG)}")
    print(f"sample_s = {time.monotonic() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
