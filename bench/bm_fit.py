#!/usr/bin/env python3
# ==============================================================================
# bm_fit.py             BM coupler and load fit over the band
# ==============================================================================

import argparse
import os
import pathlib
import shutil
import subprocess
import sys

import numpy as np

ROOT    = pathlib.Path(__file__).resolve().parent.parent
KIT     = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
MODELS  = f"{KIT}/models/"
Z0      = 50.0
OMEGA0  = 2 * np.pi * 14e9
SWEEP   = np.linspace(13e9, 15e9, 21)

# name: process, vdd, temperature, passives
CORNERS = {
    "typ":       ("tt", 1.2,  27,  "typ"),
    "slow_cold": ("ss", 1.08, -20, "wcs"),
    "slow_hot":  ("ss", 1.08, 85,  "wcs"),
    "fast_hot":  ("ff", 1.32, 85,  "bcs"),
}

# Drawn values of circuit/hybrid.spice and circuit/reflect.spice
DRAWN = dict(coil=0.755, cin=5.95, cthru=5.24, cin_couple=8.97, cout_couple=11.20,
             series=0.416, shunt=4.06, rp_length=8.0, port=0.0, switch=1.0)
MIM_REFERENCE_UM  = 5.0
RPPD_REFERENCE_UM = 8.0


class FitError(Exception):
    """A run or a fit that gives no valid result."""


# ------------------------------------------------------------------------------
# Kit data from ngspice
# ------------------------------------------------------------------------------

def header(corner):
    process, vdd, temperature, passives = CORNERS[corner]
    folded = ROOT / "build" / "layout" / "core.folded.spice"
    if not folded.is_file():
        raise FitError(f"{folded}: missing, run make folded")
    return "\n".join([
        "* bm fit", f".lib {MODELS}cornerMOSlv.lib mos_{process}", f".lib {MODELS}cornerRES.lib res_{passives}",
        f".lib {MODELS}cornerCAP.lib cap_{passives}", ".option rshunt=1e12 itl1=300 gminfactor=3",
        f".temp {temperature}", f".param vdd={vdd}", f".include {folded}",
        f".include {ROOT / 'circuit' / 'coil.spice'}", f".include {ROOT / 'circuit' / 'hybrid.spice'}", ""])


def one_port(corner, body, folder, name):
    """Z of the network on node p over SWEEP; ngspice needs a second port."""
    deck = header(corner) + body + "\nvport1 p 0 dc 0 ac 1 portnum 1 z0 50\nrdummy d 0 50\n"
    deck += "vport2 d 0 dc 0 ac 1 portnum 2 z0 50\n"
    s = sparameters(deck, folder, name, 2)[:, 0, 0]
    return Z0 * (1 + s) / (1 - s)


def sparameters(deck, folder, name, ports):
    vectors = " ".join(f"s_{row}_{column}" for row in range(1, ports + 1) for column in range(1, ports + 1))
    deck += (f".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
             f"sp lin {SWEEP.size} {SWEEP[0]:.6g} {SWEEP[-1]:.6g}\nwrdata {name}.txt {vectors}\n.endc\n.end\n")
    (folder / f"{name}.cir").write_text(deck)
    # the kit's .spiceinit loads the OSDI models and reads PDK
    shutil.copy(KIT / ".spiceinit", folder / ".spiceinit")
    done = subprocess.run(["ngspice", "-b", f"{name}.cir"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"PDK": "ihp-sg13g2"})
    if done.returncode != 0 or not (folder / f"{name}.txt").is_file():
        raise FitError(f"{folder / name}.cir: ngspice failed")
    data = np.loadtxt(folder / f"{name}.txt", skiprows=1, ndmin=2)
    if data.shape != (SWEEP.size, 1 + 2 * ports * ports) or not np.allclose(data[:, 0], SWEEP, rtol=1e-6):
        raise FitError(f"{folder / name}.txt: not the sweep of a {ports}-port")
    return (data[:, 1::2] + 1j * data[:, 2::2]).reshape(-1, ports, ports)


def kit_data(corner, folder):
    """Switch impedance in both states, MIM and rppd scale of one corner."""
    core = ("xcore " + " ".join(["0"] * 33) + " p 0 0 0 sign 0 0 0 core\n")
    data = {state: one_port(corner, f"vsign sign 0 {level}\n" + core, folder, f"switch_{state}_{corner}")
            for state, level in (("off", "0"), ("on", "{vdd}"))}
    omega = 2 * np.pi * SWEEP
    mim = one_port(corner, f"xc p 0 cap_cmim w={MIM_REFERENCE_UM}u l={MIM_REFERENCE_UM}u\n", folder, f"mim_{corner}")
    data["mim_scale"] = (-1 / (omega * mim.imag)) / mim_capacitance(MIM_REFERENCE_UM, 1.0)
    rppd = one_port(corner, f"xr p 0 0 rppd w=0.5u l={RPPD_REFERENCE_UM}u\n", folder, f"rppd_{corner}")
    data["rppd_ohm"] = rppd.real
    return data


# ------------------------------------------------------------------------------
# Networks
# ------------------------------------------------------------------------------

def mim_capacitance(side_um, scale):
    """Square MIM plate: 1.5 fF/um2 of area and 0.04 fF/um of perimeter."""
    return scale * (1.5e-15 * side_um ** 2 + 0.16e-15 * side_um)


def coupler(values, scale):
    """4-port S (in, thru, cpl, iso) of the coupled-coil hybrid at each point of SWEEP."""
    inductance = values["coil"] * 1e-9
    result = []
    for point, frequency in enumerate(SWEEP):
        omega = 2 * np.pi * frequency
        series = OMEGA0 * inductance / 10 + 1j * omega * inductance
        branch = np.linalg.inv(np.array([[series, 1j * omega * 0.75 * inductance],
                                         [1j * omega * 0.75 * inductance, series]]))
        incidence = np.array([[1, 0], [-1, 0], [0, 1], [0, -1]])
        admittance = incidence @ branch @ incidence.T

        def capacitor(first, second, side):
            y = 1j * omega * mim_capacitance(side, scale[point])
            admittance[first, first] += y
            if second is not None:
                admittance[second, second] += y
                admittance[first, second] -= y
                admittance[second, first] -= y

        capacitor(0, None, values["cin"])
        capacitor(2, None, values["cin"])
        capacitor(1, None, values["cthru"])
        capacitor(3, None, values["cthru"])
        capacitor(0, 2, values["cin_couple"])
        capacitor(1, 3, values["cout_couple"])
        normalised = admittance * Z0
        result.append((np.eye(4) - normalised) @ np.linalg.inv(np.eye(4) + normalised))
    return np.array(result)


def load(values, data, state):
    """Impedance of one reflect load with its switch, at each point of SWEEP."""
    omega = 2 * np.pi * SWEEP
    wiring = 1j * omega * 17e-15
    switch = (data["on"] / values["switch"] if state == "on"
              else 1 / ((1 / data["off"] - wiring) * values["switch"] + wiring))
    admittance = 1 / switch + 1 / (data["rppd_ohm"] * values["rp_length"] / RPPD_REFERENCE_UM)
    admittance = admittance + 1j * omega * mim_capacitance(values["shunt"], data["mim_scale"])
    coil = values["series"] * 1e-9
    impedance = 1 / admittance + 1j * omega * coil + OMEGA0 * coil / 10
    if values["port"] > 0:
        impedance = 1 / (1 / impedance + 1j * omega * mim_capacitance(values["port"], data["mim_scale"]))
    return impedance


def terminate(s, reflection):
    """2-port (in, iso) of a 4-port coupler with equal loads on thru and cpl."""
    outer, inner = [0, 3], [1, 2]
    result = []
    for point in range(s.shape[0]):
        gamma = np.eye(2) * reflection[point]
        matrix = s[point]
        result.append(matrix[np.ix_(outer, outer)] + matrix[np.ix_(outer, inner)] @ gamma @
                      np.linalg.solve(np.eye(2) - matrix[np.ix_(inner, inner)] @ gamma, matrix[np.ix_(inner, outer)]))
    return np.array(result)


def bm(values, data):
    """Sign offset (deg), loss of each state (dB) and worst input match (dB) over SWEEP."""
    hybrid = coupler(values, data["mim_scale"])
    states = {}
    for state in ("off", "on"):
        impedance = load(values, data, state)
        states[state] = terminate(hybrid, (impedance - Z0) / (impedance + Z0))
    offset = np.degrees(np.angle(-states["on"][:, 1, 0] / states["off"][:, 1, 0]))
    loss = {state: 20 * np.log10(np.abs(states[state][:, 1, 0])) for state in states}
    match = max(20 * np.log10(np.abs(states[state][:, port, port])).max() for state in states for port in (0, 1))
    return offset, loss["off"], loss["on"], match


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

ATTEMPTS = {
    "loads":   (("series", "shunt", "rp_length", "port"), ((0.1, 1.5), (0, 10), (2, 40), (0, 10))),
    "coupler": (("coil", "cin", "cthru", "cin_couple", "cout_couple", "series", "shunt", "rp_length", "port"),
                ((0.3, 1.0), (1, 10), (1, 10), (2, 14), (2, 16), (0.1, 1.2), (0, 10), (2, 40), (0, 10))),
    "switch":  (("coil", "cin", "cthru", "cin_couple", "cout_couple", "series", "shunt", "rp_length", "port", "switch"),
                ((0.3, 1.0), (1, 10), (1, 10), (2, 14), (2, 16), (0.1, 1.2), (0, 10), (2, 40), (0, 10), (0.4, 1.6))),
}


def score(values, kit, loss_weight):
    """Worst sign offset over the band and corners, plus the budget's penalties."""
    worst, penalty = 0.0, 0.0
    for corner, data in kit.items():
        offset, off, on, match = bm(values, data)
        worst = max(worst, np.abs(offset).max())
        penalty += 10 * max(0.0, np.abs(off - on).max() - 0.3) + max(0.0, match + 15)
        if corner == "slow_hot":
            penalty += loss_weight * 10 * max(0.0, -3.0 - min(off.min(), on.min()))
    return worst + penalty


def evolve(cost, bounds, seed, generations=150, population=60):
    """Differential evolution (rand/1/bin) with a fixed seed."""
    random = np.random.default_rng(seed)
    low, high = np.array(bounds).T
    members = low + random.random((population, low.size)) * (high - low)
    costs = np.array([cost(member) for member in members])
    for _ in range(generations):
        for index in range(population):
            first, second, third = members[random.choice(population, 3, replace=False)]
            trial = np.clip(first + 0.7 * (second - third), low, high)
            cross = random.random(low.size) < 0.9
            trial = np.where(cross, trial, members[index])
            trial_cost = cost(trial)
            if trial_cost < costs[index]:
                members[index], costs[index] = trial, trial_cost
    best = int(np.argmin(costs))
    return members[best], costs[best]


def report(values, kit):
    for corner, data in kit.items():
        offset, off, on, match = bm(values, data)
        middle = SWEEP.size // 2
        print(f"{corner:<10} offset {offset[0]:6.2f} {offset[middle]:6.2f} {offset[-1]:6.2f} deg at 13, 14, 15 GHz"
              f"   worst loss {min(off.min(), on.min()):5.2f} dB   step {np.abs(off - on).max():4.2f} dB"
              f"   match {match:5.1f} dB")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the BM's coupler and loads over 13 to 15 GHz.")
    parser.add_argument("attempt", choices=["drawn", *ATTEMPTS])
    parser.add_argument("--loss-weight", type=float, default=1.0, help="0 fits the sign alone")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--passives-typical", action="store_true",
                        help="hold the MIM and rppd at typical at every corner")
    parser.add_argument("--set", nargs="*", default=[], metavar="NAME=VALUE",
                        help="start from these values in place of the drawn ones")
    parser.add_argument("--folder", default="build/bm_fit")
    arguments = parser.parse_args(argv)

    values = dict(DRAWN)
    try:
        for item in arguments.set:
            name, value = item.split("=")
            if name not in DRAWN:
                raise ValueError(f"unknown value {name}")
            values[name] = float(value)
    except ValueError as error:
        print(f"bm_fit: --set: {error}", file=sys.stderr)
        return 2

    folder = pathlib.Path(arguments.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        kit = {corner: kit_data(corner, folder) for corner in CORNERS}
    except FitError as error:
        print(f"bm_fit: {error}", file=sys.stderr)
        return 1
    if arguments.passives_typical:
        for data in kit.values():
            data["mim_scale"], data["rppd_ohm"] = kit["typ"]["mim_scale"], kit["typ"]["rppd_ohm"]

    if arguments.attempt != "drawn":
        names, bounds = ATTEMPTS[arguments.attempt]

        def cost(vector):
            return score(values | dict(zip(names, vector)), kit, arguments.loss_weight)

        best, best_cost = evolve(cost, bounds, arguments.seed)
        values |= dict(zip(names, best))
        print(" ".join(f"{name}={values[name]:.3f}" for name in names) + f"   score {best_cost:.2f}")
    report(values, kit)
    return 0


if __name__ == "__main__":
    sys.exit(main())
