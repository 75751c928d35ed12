#!/usr/bin/env python3
# ==============================================================================
# model.py              block model against the transistor channel
# ==============================================================================

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from blaps import blocks, measure, model, spice, table  # noqa: E402


def label(frequency_hz):
    return f"_{frequency_hz / 1e9:g}ghz"


def figures(found, rows, transistor_forward, transistor_backward):
    """Figures of both directions, {direction: {name: value}}.

    The transistor gains are of shape (rows, points) on blocks.BAND_HZ.
    """
    shape = (len(rows), len(blocks.BAND_HZ))
    if np.shape(transistor_forward) != shape or np.shape(transistor_backward) != shape:
        raise model.ModelError(f"transistor gains of shape {np.shape(transistor_forward)} and "
                               f"{np.shape(transistor_backward)}, not {shape}")
    networks = model.states(found, rows)
    modelled = {point: measure.center_gains(*networks, point) for point in blocks.BAND_HZ}
    measured = {point: (transistor_forward[:, index], transistor_backward[:, index])
                for index, point in enumerate(blocks.BAND_HZ)}

    result = {}
    for index, direction in enumerate(model.DIRECTIONS):
        modelled_center, measured_center = modelled[measure.CENTER_HZ][index], measured[measure.CENTER_HZ][index]
        result[direction] = model.agreement(modelled_center, measured_center) | {
            "model_gain_mean_db": measure.gain_mean_db(modelled_center),
            "transistor_gain_mean_db": measure.gain_mean_db(measured_center),
            "state_phase_difference_deg": measure.phase_consistency_deg(modelled_center, measured_center),
        }
        block_gains = model.block_gains_db(found, direction)
        result[direction].update({f"{name}_gain_db": block_gains[name] for name in model.LOSS_BLOCKS})

        # band edges, each against state 0 there
        for point in measure.BAND_HZ:
            result[direction].update(model.agreement(modelled[point][index], measured[point][index], label(point)))
        for point in measure.BAND_HZ:
            block_gains = model.block_gains_db(found, direction, point)
            result[direction].update({f"{name}_gain{label(point)}_db": block_gains[name]
                                      for name in model.LOSS_BLOCKS})
    return result


def main():
    try:
        header, netlist, folder, vdd = spice.environment()
        folder = folder.resolve()
        rows, _ = table.read()

        # the channel first, as the longest run
        transistor_forward, transistor_backward = blocks.simulate_channel_points(header, netlist, vdd, rows, folder)
        found = blocks.simulate_blocks(header, netlist, vdd, folder)
        printed = figures(found, rows, transistor_forward, transistor_backward)

        center = blocks.BAND_HZ.index(measure.CENTER_HZ)
        np.save(folder / "gains.npy", np.array([model.center_gains(found, rows),
                                                 (transistor_forward[:, center], transistor_backward[:, center])]))
    except (spice.SimulationError, measure.MeasureError, model.ModelError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name in printed["fwd"]:
        for direction in model.DIRECTIONS:
            print(f"{name} = {printed[direction][name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
