#!/usr/bin/env python3
# ==============================================================================
# stability.py          mu of the channel and of each pair, internal decay
# ==============================================================================

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from blaps import measure, spice, table  # noqa: E402

PAIR_CODES = (1, 8, 15)
SWEEP = "sp dec 40 1e8 5e10 0"
# The inner nodes are named as in the extracted core, where xpi/n1 is the flat
# net xpi_n1. A kick on a name that the netlist lacks would drive a new node
# held only by the 1 Tohm shunt, so every inner node is looked up first.
DECAY_NODES = ("ia", "ib", "xcore.xpi_n1", "xcore.xpi_n2", "xcore.xpi_n4", "xcore.xpi_n5",
               "qa", "qb", "xcore.xpq_n1", "xcore.xpq_n2", "xcore.xpq_n4", "xcore.xpq_n5")


def netlist_names(netlist):
    """Every word of a netlist and of the files that it includes."""
    names, pending, seen = set(), [pathlib.Path(netlist)], set()
    while pending:
        path = pending.pop()
        if path in seen:
            continue
        seen.add(path)
        for line in path.read_text().splitlines():
            words = line.split()
            if len(words) == 2 and words[0].lower() == ".include":
                pending.append((path.parent / words[1].strip("'\"")).resolve())
            names.update(word.lower() for word in words)
    return names


def check_decay_nodes(netlist):
    names = netlist_names(netlist)
    missing = [node for node in DECAY_NODES if "." in node and node.split(".", 1)[1] not in names]
    if missing:
        raise spice.SimulationError(f"decay nodes not in the netlist: {', '.join(missing)}")


def channel_deck(header, netlist, vdd, rows, bias):
    lines = ["* channel mu over every state"] + spice.channel_fixture(header, netlist, vdd)
    lines += [".control", "set num_threads=1", "set noaskquit", "let Rbase=50", spice.STEP_AT_ONCE]
    lines += spice.state_loop(vdd, rows, lambda direction, word, row: [
        SWEEP, f"wrs2p mu_{word}_{row['state']:02d}.s2p",
        *bias.lines(direction, row["code_i"], row["code_q"]), "destroy all"])
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def pair_fixture(header, netlist, vdd, block="1u"):
    """Bias and core with both pairs at their own ports, fed through ideal chokes."""
    lines = [f".include {header}", f".include {netlist}", f"vvdd vdd 0 {vdd}"]
    names = ["vpd", "vdir", "vsi", "vsq"] + [f"vci{bit}" for bit in range(4)] + [f"vcq{bit}" for bit in range(4)]
    pins = ["pd", "dir", "sign_i", "sign_q"] + [f"code_i{bit}" for bit in range(4)] + [f"code_q{bit}" for bit in range(4)]
    for name, pin in zip(names, pins):
        lines += [f"{name} {pin}_drive 0 0", f"r{pin} {pin}_drive {pin} 100"]
    lines += [
        "xbias pd dir code_i0 code_i1 code_i2 code_i3 code_q0 code_q1 code_q2 code_q3 sign_i sign_q",
        "+ ci0 ci1 ci2 ci3 ci0b ci1b ci2b ci3b cq0 cq1 cq2 cq3 cq0b cq1b cq2b cq3b sgi sgq",
        "+ ig2 ig3 ig5 ig6 ivtop qg2 qg3 qg5 qg6 qvtop vg1 vcas dline fia fib fqa fqb vdd 0 bias",
        "xcore ia ib ig2 ig3 ig5 ig6 ivtop qa qb qg2 qg3 qg5 qg6 qvtop vg1 vcas dline",
        "+ ci0 ci1 ci2 ci3 ci0b ci1b ci2b ci3b cq0 cq1 cq2 cq3 cq0b cq1b cq2b cq3b",
        "+ swia swib swqa swqb sgi sgq vdd 0 core",
        "rswia swia 0 1k", "rswib swib 0 1k", "rswqa swqa 0 1k", "rswqb swqb 0 1k",
    ]
    for port in ("ia", "ib", "qa", "qb"):
        lines += [f"lchoke{port} f{port} {port} 1u", f"cbypass{port} f{port} 0 1u", f"cblock{port} {port} p{port} {block}"]
    return lines


def pair_deck(header, netlist, folder, vdd, bias):
    lines = ["* pair mu at their own ports"] + pair_fixture(header, netlist, vdd)
    lines += ["vport1 pia 0 dc 0 ac 1 portnum 1 z0 50", "vport2 pib 0 dc 0 ac 1 portnum 2 z0 50",
              "vport3 pqa 0 dc 0 ac 1 portnum 3 z0 50", "vport4 pqb 0 dc 0 ac 1 portnum 4 z0 50"]
    lines += [".control", "set num_threads=1", "set noaskquit", "let Rbase=50", spice.STEP_AT_ONCE]
    for direction in (0, 1):
        for code in PAIR_CODES:
            lines += spice.alter_lines(spice.code_sources(vdd, code_i=code, code_q=code, direction=direction))
            lines += [SWEEP]
            for pair, (first, second) in (("i", (1, 2)), ("q", (3, 4))):
                lines += [f"wrdata {folder}/pair_{pair}_{direction}_{code:02d}.txt "
                          + " ".join(f"s_{row}_{column}" for row in (first, second) for column in (first, second))]
            lines += bias.lines(direction, code, code) + ["destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def decay_deck(header, netlist, vdd, bias):
    """A 20 ps current pulse into every pair's port and cascode nodes at once.

    The decay figure is the peak-to-peak swing from 2 to 3 ns after the kick
    over that of the first 0.5 ns. A node left holding charge, such as the
    inner node of an idle stack, shows a slow drift and no swing. The bias
    is read at the end of each transient, 3 ns after the kick.
    """
    # A 1 uF block with the port dampers stalled the first time step (the
    # rppd model and 0.6 uC on the block); 1 nF is still 1.6 ohm at 0.1 GHz.
    lines = ["* impulse at the pairs' inner nodes"] + pair_fixture(header, netlist, vdd, block="1n")
    lines += [f"rterm{port} p{port} 0 50" for port in ("ia", "ib", "qa", "qb")]
    for index, node in enumerate(DECAY_NODES):
        lines.append(f"ikick{index} 0 {node} pulse(0 1m 1n 10p 10p 20p 1)")
    lines += [".control", "set num_threads=1", "set noaskquit", spice.STEP_AT_ONCE]
    for direction in (0, 1):
        for code in PAIR_CODES:
            lines += spice.alter_lines(spice.code_sources(vdd, code_i=code, code_q=code, direction=direction))
            lines += ["tran 2p 4n 0 2p"]
            for node in DECAY_NODES:
                lines += [f"meas tran early pp v({node}) from=1n to=1.5n",
                          f"meas tran late pp v({node}) from=3n to=4n",
                          "let decay = late / early", "print decay"]
            lines += bias.lines(direction, code, code) + ["destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_pair(path):
    """wrdata writes frequency, real and imaginary part for each of the four vectors."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 12:
        raise spice.SimulationError(f"{path}: expected 12 columns of wrdata")
    frequency = data[:, 0]
    values = data[:, 1::3] + 1j * data[:, 2::3]
    return frequency, values.reshape(-1, 2, 2)


def main():
    try:
        header, netlist, folder, vdd = spice.environment()
        rows, _ = table.read()
        bias = spice.BiasCheck()
        spice.run(channel_deck(header, netlist, vdd, rows, bias), folder, "channel", bias=bias)
        networks = [measure.read_network(folder / f"mu_{word}_{row['state']:02d}.s2p", band=False)
                    for word in ("fwd", "bwd") for row in rows]
        channel_mu = measure.mu_min_all(networks)

        bias = spice.BiasCheck(prefix="")
        spice.run(pair_deck(header, netlist, folder, vdd, bias), folder, "pairs", bias=bias)
        pair_mu = {}
        for pair in ("i", "q"):
            least = np.inf
            for direction in (0, 1):
                for code in PAIR_CODES:
                    _, matrix = read_pair(folder / f"pair_{pair}_{direction}_{code:02d}.txt")
                    least = min(least, measure.mu_min(matrix))
            pair_mu[pair] = least

        check_decay_nodes(netlist)
        bias = spice.BiasCheck(prefix="")
        text = spice.run(decay_deck(header, netlist, vdd, bias), folder, "decay", bias=bias)
        decays = spice.values(text, "decay")
        if len(decays) != 2 * len(PAIR_CODES) * len(DECAY_NODES):
            raise spice.SimulationError(f"expected {2 * len(PAIR_CODES) * len(DECAY_NODES)} decay figures, found {len(decays)}")
    except (spice.SimulationError, measure.MeasureError, ValueError, OSError) as error:
        print(f"stability: {error}", file=sys.stderr)
        return 1

    print(f"mu_min = {channel_mu:.6g}")
    print(f"mu_min = {pair_mu['i']:.6g}")
    print(f"mu_min = {pair_mu['q']:.6g}")
    print(f"decay_ratio = {max(decays):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
