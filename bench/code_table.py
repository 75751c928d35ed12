#!/usr/bin/env python3
# ==============================================================================
# code_table.py         path responses and the phase code table
# ==============================================================================

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, str(__import__("pathlib").Path(__file__).resolve().parent.parent))

from blaps import spice, table  # noqa: E402


def path_responses(header, netlist, folder, vdd):
    """[direction][path][sign][code] complex gain at 14 GHz, one ngspice process."""
    lines = ["* path responses at 14 GHz"] + spice.channel_fixture(header, netlist, vdd)
    lines += [".control", "set num_threads=1", "set noaskquit"]
    for direction in (0, 1):
        for path in ("i", "q"):
            for sign in (0, 1):
                for code in range(table.CODES):
                    settings = {"code_i": code, "sign_i": sign} if path == "i" else {"code_q": code, "sign_q": sign}
                    lines += spice.alter_lines(spice.code_sources(vdd, direction=direction, **settings))
                    lines += ["sp lin 1 14e9 14e9 0",
                              f"let gain_real = real({'s_2_1' if direction == 0 else 's_1_2'})",
                              f"let gain_imag = imag({'s_2_1' if direction == 0 else 's_1_2'})",
                              "print gain_real gain_imag", "destroy all"]
    lines += [".endc", ".end"]
    text = spice.run("\n".join(lines) + "\n", folder, "paths")
    real, imag = spice.values(text, "gain_real"), spice.values(text, "gain_imag")
    count = 2 * 2 * 2 * table.CODES
    if len(real) != count or len(imag) != count:
        raise spice.SimulationError(f"expected {count} gains, found {len(real)} and {len(imag)}")
    return (np.array(real) + 1j * np.array(imag)).reshape(2, 2, 2, table.CODES)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--write", action="store_true", help="search and write blaps/code_table.csv")
    args = parser.parse_args()
    try:
        header, netlist, folder, vdd = spice.environment()
        responses = path_responses(header, netlist, folder, vdd)
    except spice.SimulationError as error:
        print(f"code_table: {error}", file=sys.stderr)
        return 1
    np.save(folder / "paths.npy", responses)
    forward = table.combinations(responses[0, 0], responses[0, 1])
    backward = table.combinations(responses[1, 0], responses[1, 1])

    if args.write or os.environ.get("BLAPS_WRITE_TABLE") == "1":
        rows = table.search(forward, backward)
        found = table.figures(rows, forward, backward)
        notes = [f"{name} {value:.3f} (schematic, typical, superposition of path responses)" for name, value in found.items()]
        table.write(rows, spice.netlist_digest(), notes)
    rows, _ = table.read()
    for name, value in table.figures(rows, forward, backward).items():
        print(f"table_{name.removesuffix('_fwd').removesuffix('_bwd')} = {value:.6g}")
    full = np.abs(responses[:, :, 0, table.CODES - 1])
    print(f"path_gain_full_db = {20 * np.log10(full.min()):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
