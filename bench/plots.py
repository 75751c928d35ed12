#!/usr/bin/env python3
# ==============================================================================
# plots.py              figures of one 64-state sweep
# ==============================================================================

import argparse
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from blaps import measure  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Plot a states sweep folder")
    parser.add_argument("folder")
    parser.add_argument("output")
    parser.add_argument("--label", default="core extracted, typical (tt, 1.2 V, 27 C)")
    args = parser.parse_args()
    output = pathlib.Path(args.output)
    output.mkdir(parents=True, exist_ok=True)
    try:
        forward, backward = measure.read_channel(args.folder)
        gain_forward, gain_backward = measure.center_gains(forward, backward)
    except measure.MeasureError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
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
    figure.suptitle(f"64 states at 14 GHz, {args.label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(output / "states.png", dpi=80)

    # constellation
    figure, axis = plt.subplots(figsize=(4.5, 4.5))
    for gains, name in ((gain_forward, "forward"), (gain_backward, "backward")):
        turned = gains / gains[0] * abs(gains[0])
        axis.plot(turned.real, turned.imag, ".", label=name)
    axis.set_aspect("equal")
    axis.grid(True)
    axis.legend()
    axis.set_title(f"S21 at 14 GHz, turned to state 0\n{args.label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(output / "constellation.png", dpi=80)

    # match over the band
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for networks, name in ((forward, "forward"), (backward, "backward")):
        frequency = networks[0].f / 1e9
        s11 = np.max([20 * np.log10(np.abs(network.s[:, 0, 0])) for network in networks], axis=0)
        s22 = np.max([20 * np.log10(np.abs(network.s[:, 1, 1])) for network in networks], axis=0)
        axis.plot(frequency, s11, label=f"S11, {name}")
        axis.plot(frequency, s22, "--", label=f"S22, {name}")
    axis.axhline(-7, color="k", linewidth=0.8)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("worst over 64 states (dB)")
    axis.grid(True)
    axis.legend(fontsize=8)
    axis.set_title(args.label, fontsize=9)
    figure.tight_layout()
    figure.savefig(output / "match.png", dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main())
