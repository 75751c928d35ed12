# BLAPS code table

## 1 Design

The code table maps each of the 64 phase states to the DAC codes and signs of the I and Q paths (code_i, code_q, sign_i, sign_q). It is searched once, on the typical and the slow and cold block cascades together, and used at every corner and in every mismatch sample, since the product has no trim. One table serves both directions. The table is `blaps/code_table.csv`, and `blaps/code_table.spice` holds the same rows as SPICE parameters for the transient benches. Both files are generated, and both carry the netlist digest of the circuit files they were searched on, so a test fails as soon as a block in `circuit/` changes.

The search runs on the block model (doc/model.md), on the folded extraction of the core. Every block is simulated at typical and at slow and cold by the same decks as in the model bench, and the whole S-matrices of hybrid, I and Q sections, biphase modulators and Wilkinson are cascaded at 14 GHz for all 1024 combinations of (code_i, sign_i, code_q, sign_q) in each direction. The search chooses from the forward S21 and backward S12 of these combinations, so every reflection between blocks is held, as in the channel.

## 2 Search

The targets are 64 points on a circle, with state k at the grid rotation plus k × 5.625°. The rotation and the radius are free and are chosen once for both directions. Only phases relative to state 0 count, so the backward responses are first turned onto the forward ones by their mean phase and scaled by their RMS ratio. The search then runs in two stages:

1. On a grid of 48 rotations over one step and 40 radii from 0.15 to 0.95 of the largest gain, each state takes the combination nearest its target in both directions at once, in log-polar distance with 1 dB of gain counted as 4° of phase.
2. The eight best tables of the grid are refined on the score itself. Each state in turn is swapped for one of its 40 nearest combinations while the score falls, and the table with the least score is kept.

The score of one corner is the sum of the squares of five figures: the forward and backward RMS phase errors, the forward and backward RMS gain errors at 4° per dB, and the phase consistency. The table's score is typical's, plus the shortfall of typical's worse mean gain under -9.0 dB at 4° per dB, plus four times the slow and cold score, plus the shortfall of slow and cold's worse mean gain under -11.7 dB at 20° per dB. The mean gain is a row at slow and cold, about 2.4 dB under typical. Without the floor at typical the grid's best starts all lay on small circles that cost 2 dB of mean gain. The slow and cold term is there because a table searched at typical alone left twice typical's phase error at slow and cold, which the mismatch samples then add to (design note 27).

## 3 Check on the channel

The new table is run on the transistor channel before it is written. The bench sets each of the 64 states in both directions on the whole channel and takes its forward S21 and backward S12 at 14 GHz, as the model bench does. The files are written only when every simulation has passed and the circuit files still have the digest that they had at the start of the run. Otherwise the bench exits with an error and the committed files stay as they were.

The header of `blaps/code_table.csv` holds the lines below, above the rows.

| Line | Content |
|---|---|
| generator | the command that wrote the file |
| netlist digest | sha256 over the channel's circuit files |
| searched at | corner, date, grid rotation in degrees against the forward gains, radius in forward gain |
| cascade | each figure of the table on the block cascade that it was searched on |
| channel | each figure of the table on the transistor channel |

## 4 Bench

The bench `table` runs at every corner of the sign-off. It simulates the blocks of that corner, cascades the 1024 combinations and prints the figures of the committed table on them. The stretch row table_phase_rms (2.2° deterministic budget) judges the larger of the two RMS phase errors. With `--write`, which `make table` sets, it also searches, checks and writes the table first, and prints the channel's figures. `make table` runs the bench at slow and cold first and hands its combinations to the typical run through `BLAPS_SLOW_COMBINATIONS`, with the netlist digest that they were simulated on. The typical run refuses them when that digest is not the current one.

The bench prints the figures below, each forward then backward where two are given, all at 14 GHz.

| Figure | Meaning |
|---|---|
| table_phase_rms_deg | RMS phase error of the committed table on the block cascade |
| table_gain_rms_db | RMS gain error on the block cascade |
| table_gain_mean_db | mean gain on the block cascade |
| table_phase_consistency_deg | phase consistency on the block cascade |
| path_gain_full_db | least gain of one path alone at code 15, the other at code 0, on the block cascade |
| channel_phase_rms_deg, channel_gain_rms_db, channel_gain_mean_db, channel_phase_consistency_deg | the same figures of the new table on the transistor channel, with `--write` only |

The decks run one at a time, one ngspice thread each. `make table` on the folded extraction took 3 min 36 s on the 8-core machine with no other run, of which about 20 s is the search.

## 5 Results

The committed table was written on the folded extraction on 2026-12-23, by the
typical step of `make table` run again with the slow and cold combinations of
the `make table` run just before on the same circuits, after the slow and cold
weight was raised to four (design note 44). Every figure below comes from the
CI run of commit 1d8c23b on the same circuits and table: the cascades from the
table bench, the channel from the states bench. All are at 14 GHz, forward
then backward.

| Figure | typ | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| RMS phase error, cascade (deg) | 1.43 / 1.79 | 1.21 / 1.09 | 2.20 / 1.67 | 2.78 / 3.06 |
| RMS phase error, channel (deg) | 1.28 / 1.43 | 1.72 / 1.24 | 2.80 / 2.17 | 2.45 / 2.64 |
| Mean gain, cascade (dB) | -8.75 / -8.87 | -11.73 / -11.82 | -11.58 / -11.67 | -6.76 / -6.95 |

At slow and cold 36 of the 40 mismatch samples lie within 4°, which meets the row with no sample to spare. The channel's error at slow and cold lies above the cascade's, from the coupling between the pairs that the model leaves out (doc/model.md section 4). The stretch row table_phase_rms misses its 2.2° at fast and hot and stands in `signoff/pending`.

## 6 Use

| Command | What it does |
|---|---|
| `make table` | simulates the slow and cold cascade, searches the table on it and on the typical one, checks it on the typical channel and rewrites both files |
| `signoff sim signoff/blaps.toml table --corner slow_cold` | prints the committed table's figures on one corner's block cascade |
| `python3 -m pytest tests/test_table.py` | checks the search on synthetic blocks with known answers, and the table files |

The table must be rebuilt with `make table` after every change to a file in `circuit/`, and committed with the circuits.
