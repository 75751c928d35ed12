#!/usr/bin/env python3
# ==============================================================================
# plots.py              figures of a states sweep and a wake-up run
# ==============================================================================

import argparse
import math
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from blaps import measure  # noqa: E402

MATCH_LIMIT_DB = -7.0

WAKEUP_COLUMNS = ("time", "i(vvdd)", "stack_i", "stack_q", "v(pd_req)", "v(ready)")
WAKEUP_ROWS_MIN = 100


class PlotError(Exception):
    """An input file that is missing or cannot be read as expected."""


# ------------------------------------------------------------------------------
# States sweep
# ------------------------------------------------------------------------------

def states_figures(folder, output, label):
    try:
        forward, backward = measure.read_channel(folder)
        gain_forward, gain_backward = measure.center_gains(forward, backward)
    except measure.MeasureError as error:
        raise PlotError(str(error)) from error
    states = np.arange(len(forward))

    # phase and gain error against state
    figure, (phase_axis, gain_axis) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for gains, name in ((gain_forward, "forward"), (gain_backward, "backward")):
        phase_axis.plot(states, measure.phase_errors_deg(gains), marker=".", label=name)
        gain_axis.plot(states, measure.gain_db(gains), marker=".", label=name)
    phase_axis.set_ylabel("phase error (deg)")
    gain_axis.set_ylabel("gain at 14 GHz (dB)")
    gain_axis.set_xlabel("state")
    phase_axis.legend()
    phase_axis.grid(True)
    gain_axis.grid(True)
    figure.suptitle(f"64 states at 14 GHz, {label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(output / "states.png", dpi=80)
    plt.close(figure)

    # constellation
    figure, axis = plt.subplots(figsize=(4.5, 4.5))
    for gains, name in ((gain_forward, "forward"), (gain_backward, "backward")):
        turned = gains / gains[0] * abs(gains[0])
        axis.plot(turned.real, turned.imag, ".", label=name)
    axis.set_aspect("equal")
    axis.grid(True)
    axis.legend()
    axis.set_title(f"S21 at 14 GHz, turned to state 0\n{label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(output / "constellation.png", dpi=80)
    plt.close(figure)

    match_figure(forward, backward, output / "match.png", label)


def match_db(networks, port):
    """Return loss of one port in dB, a row a state, and its frequencies in GHz."""
    frequency = networks[0].f
    for network in networks:
        if network.f.shape != frequency.shape or not np.allclose(network.f, frequency):
            raise PlotError(f"{network.name}: frequencies differ from {networks[0].name}")
    inside = (frequency >= measure.BAND_HZ[0] * (1 - measure.TOLERANCE)) \
        & (frequency <= measure.BAND_HZ[1] * (1 + measure.TOLERANCE))
    magnitude = np.array([np.abs(network.s[inside, port, port]) for network in networks])
    with np.errstate(divide="ignore"):
        return frequency[inside] / 1e9, 20 * np.log10(magnitude)


def match_figure(forward, backward, path, label):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.6), sharey=True)
    colors = {"forward": "tab:blue", "backward": "tab:orange"}
    for axis, port, name in ((axes[0], 0, "S11 (rfa)"), (axes[1], 1, "S22 (rfb)")):
        worst = -math.inf
        for networks, direction in ((forward, "forward"), (backward, "backward")):
            frequency, curves = match_db(networks, port)
            for curve in curves:
                axis.plot(frequency, curve, color=colors[direction], linewidth=0.4, alpha=0.25)
            envelope = curves.max(axis=0)
            worst = max(worst, float(envelope.max()))
            axis.plot(frequency, envelope, color=colors[direction], linewidth=1.8,
                      label=f"{direction}, worst of {len(networks)} states")
        axis.axhline(MATCH_LIMIT_DB, color="k", linewidth=1.0, label=f"limit {MATCH_LIMIT_DB:g} dB")
        axis.set_title(f"{name}, worst {worst:.2f} dB", fontsize=9)
        axis.set_ylim(-45, max(-4.0, worst + 3.0))
        axis.set_xlabel("frequency (GHz)")
        axis.grid(True)
    axes[0].set_ylabel("|S11|, |S22| (dB)")
    axes[0].legend(fontsize=7, loc="lower left")
    figure.suptitle(f"Match over 13 to 15 GHz, every state and direction\n{label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Wake-up waveforms
# ------------------------------------------------------------------------------

def read_wakeup(path):
    """Columns of the wakeup bench's wrdata file, by name.

    The file holds a header row of the names in WAKEUP_COLUMNS and then one
    row a time point, all columns on one time scale.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    try:
        lines = path.read_text(encoding="utf-8").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError(f"{path}: {error}") from error
    lines = [line for line in lines if line.strip()]
    if not lines:
        raise PlotError(f"{path}: empty")

    header = tuple(lines[0].split())
    if header != WAKEUP_COLUMNS:
        raise PlotError(f"{path}: header {' '.join(header) or '(none)'}, "
                        f"expected {' '.join(WAKEUP_COLUMNS)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(WAKEUP_COLUMNS):
            raise PlotError(f"{path}:{number}: {len(fields)} fields, expected {len(WAKEUP_COLUMNS)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise PlotError(f"{path}:{number}: {error}") from error
    if len(rows) < WAKEUP_ROWS_MIN:
        raise PlotError(f"{path}: {len(rows)} time points, expected at least {WAKEUP_ROWS_MIN}")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise PlotError(f"{path}: holds NaN or infinity")
    if np.any(np.diff(data[:, 0]) < 0):
        raise PlotError(f"{path}: time runs backwards")
    return {name: data[:, index] for index, name in enumerate(WAKEUP_COLUMNS)}


def crossings(time, signal, rising):
    """Times where a logic signal crosses half its swing, interpolated."""
    threshold = 0.5 * (signal.min() + signal.max())
    above = signal > threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def wakeup_events(columns):
    """Release times of pd_req and the first rise of ready after each."""
    time = columns["time"]
    pd_req = columns["v(pd_req)"]
    ready = columns["v(ready)"]
    if pd_req.max() - pd_req.min() < 0.5 or ready.max() - ready.min() < 0.5:
        raise PlotError("pd_req or ready never switches")
    releases = crossings(time, pd_req, rising=False)
    rises = crossings(time, ready, rising=True)
    if releases.size == 0:
        raise PlotError("pd_req is never released")
    events = []
    for release in releases:
        later = rises[rises > release]
        events.append((release, later[0] if later.size else math.nan))
    return events


def wakeup_figure(path, output, label):
    columns = read_wakeup(path)
    events = wakeup_events(columns)
    time_ns = columns["time"] * 1e9

    figure, (supply_axis, stack_axis, logic_axis) = plt.subplots(
        3, 1, figsize=(7, 6), sharex=True, gridspec_kw={"height_ratios": [2, 2, 1]})
    supply_axis.plot(time_ns, -1e3 * columns["i(vvdd)"], color="k", linewidth=0.8)
    supply_axis.set_ylabel("supply current (mA)")
    stack_axis.plot(time_ns, 1e3 * columns["stack_i"], label="I stack (M1)", linewidth=0.8)
    stack_axis.plot(time_ns, 1e3 * columns["stack_q"], label="Q stack (M1)", linewidth=0.8,
                    linestyle="--")
    stack_axis.set_ylabel("stack current (mA)")
    stack_axis.legend(fontsize=7, loc="upper right")
    logic_axis.plot(time_ns, columns["v(pd_req)"], label="pd_req", linewidth=0.8)
    logic_axis.plot(time_ns, columns["v(ready)"], label="ready", linewidth=0.8)
    logic_axis.set_ylabel("V")
    logic_axis.set_xlabel("time (ns)")
    logic_axis.legend(fontsize=7, loc="upper right")

    for release, rise in events:
        for axis in (supply_axis, stack_axis, logic_axis):
            axis.axvline(release * 1e9, color="tab:red", linewidth=0.6, linestyle="--")
        text = f"release {release * 1e9:.1f} ns"
        if not math.isnan(rise):
            text += f"\nready +{(rise - release) * 1e9:.0f} ns"
        supply_axis.annotate(text, (release * 1e9, 1.0), xycoords=("data", "axes fraction"),
                             xytext=(3, -3), textcoords="offset points", fontsize=6, va="top")
    for axis in (supply_axis, stack_axis, logic_axis):
        axis.grid(True)
    figure.suptitle(f"Wake-up, direction change and power-down\n{label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(output / "wakeup.png", dpi=80)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot a states sweep or a wake-up run")
    commands = parser.add_subparsers(dest="command", required=True)
    states = commands.add_parser("states", help="states.png, constellation.png, match.png")
    states.add_argument("folder", help="run folder holding fwd_kk.s2p and bwd_kk.s2p")
    states.add_argument("output")
    states.add_argument("--label", default="core extracted, typical (tt, 1.2 V, 27 C)")
    wakeup = commands.add_parser("wakeup", help="wakeup.png")
    wakeup.add_argument("file", help="wakeup_waveforms.txt of a wakeup run")
    wakeup.add_argument("output")
    wakeup.add_argument("--label", default="core extracted, typical (tt, 1.2 V, 27 C)")
    args = parser.parse_args(argv)

    output = pathlib.Path(args.output)
    output.mkdir(parents=True, exist_ok=True)
    try:
        if args.command == "states":
            states_figures(args.folder, output, args.label)
        else:
            wakeup_figure(args.file, output, args.label)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
