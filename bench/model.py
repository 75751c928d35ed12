#!/usr/bin/env python3
# ==============================================================================
# model.py              block model against the transistor channel
# ==============================================================================

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from blaps import blocks, measure, model, spice, table  # noqa: E402


def main():
    try:
        header, netlist, folder, vdd = spice.environment()
        folder = folder.resolve()
        rows, _ = table.read()

        # the channel first, as the longest run
        transistor_gains = blocks.simulate_channel(header, netlist, vdd, rows, folder)
        found = blocks.simulate_blocks(header, netlist, vdd, folder)
        model_gains = model.center_gains(found, rows)

        np.save(folder / "gains.npy", np.array([model_gains, transistor_gains]))
        figures = {}
        for direction, modelled, measured in zip(model.DIRECTIONS, model_gains, transistor_gains):
            figures[direction] = {
                "agreement_deg": abs(measure.phase_rms_deg(modelled) - measure.phase_rms_deg(measured)),
                "model_phase_rms_deg": measure.phase_rms_deg(modelled),
                "model_gain_mean_db": measure.gain_mean_db(modelled),
                "transistor_phase_rms_deg": measure.phase_rms_deg(measured),
                "transistor_gain_mean_db": measure.gain_mean_db(measured),
                "state_phase_difference_deg": measure.phase_consistency_deg(modelled, measured),
            }
            block_gains = model.block_gains_db(found, direction)
            figures[direction].update({f"{name}_gain_db": block_gains[name] for name in model.LOSS_BLOCKS})
    except (spice.SimulationError, measure.MeasureError, model.ModelError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name in figures["fwd"]:
        for direction in model.DIRECTIONS:
            print(f"{name} = {figures[direction][name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
