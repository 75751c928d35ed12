# BLAPS code table

## 1 Design

The code table maps each of the 64 phase states to the DAC codes and signs of the I and Q paths (code_i, code_q, sign_i, sign_q). It is searched once at typical and used at every corner and in every mismatch sample, since the product has no trim. One table serves both directions. The table is `blaps/code_table.csv`, and `blaps/code_table.spice` holds the same rows as SPICE parameters for the transient benches. Both files are generated, and both carry the netlist digest of the circuit files they were searched on, so a test fails as soon as a block in `circuit/` changes.

The search runs on the block model (doc/model.md). Every block is simulated at typical by the same decks as in the model bench, and the whole S-matrices of hybrid, I and Q sections, biphase modulators and Wilkinson are cascaded at 14 GHz for all 1024 combinations of (code_i, sign_i, code_q, sign_q) in each direction. The search chooses from the forward S21 and backward S12 of these combinations, so every reflection between blocks is held, as in the channel.

## 2 Search

The targets are 64 points on a circle, with state k at the grid rotation plus k × 5.625°. The rotation and the radius are free and are chosen once for both directions. Only phases relative to state 0 count, so the backward responses are first turned onto the forward ones by their mean phase and scaled by their RMS ratio. The search then runs in two stages:

1. On a grid of 48 rotations over one step and 40 radii from 0.15 to 0.95 of the largest gain, each state takes the combination nearest its target in both directions at once, in log-polar distance with 1 dB of gain counted as 4° of phase.
2. The four best tables of the grid are refined on the score itself. Each state in turn is swapped for one of its 16 nearest combinations while the score falls, and the table with the least score is kept.

The score is the sum of the squares of six figures: the forward and backward RMS phase errors, the forward and backward RMS gain errors at 4° per dB, the phase consistency, and the shortfall of the worse mean gain under -10.5 dB, also at 4° per dB. Slow and cold loses about 2 dB of mean gain against typical, and the mean gain is a row there. Without that term the grid's four best starts all lay on small circles, and the table lost 2.8 dB of mean gain to a table that the score itself rates better.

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

The bench `table` runs at every corner of the sign-off. It simulates the blocks of that corner, cascades the 1024 combinations and prints the figures of the committed table on them. The stretch row table_phase_rms (2.2° deterministic budget) judges the larger of the two RMS phase errors. With `--write`, which `make table` sets, it also searches, checks and writes the table first, and prints the channel's figures.

The bench prints the figures below, each forward then backward where two are given, all at 14 GHz.

| Figure | Meaning |
|---|---|
| table_phase_rms_deg | RMS phase error of the committed table on the block cascade |
| table_gain_rms_db | RMS gain error on the block cascade |
| table_gain_mean_db | mean gain on the block cascade |
| table_phase_consistency_deg | phase consistency on the block cascade |
| path_gain_full_db | least gain of one path alone at code 15, the other at code 0, on the block cascade |
| channel_phase_rms_deg, channel_gain_rms_db, channel_gain_mean_db, channel_phase_consistency_deg | the same figures of the new table on the transistor channel, with `--write` only |

The decks run one at a time, one ngspice thread each. The times below are elapsed times at typical on the shared 8-core machine while it carried other runs.

| Run | Time |
|---|---|
| bench `table`, one corner | 33 to 40 s at typical, 31 to 34 s at slow and cold, 26 to 27 s at fast and hot |
| `make table` (blocks, search, channel check) | 89 to 95 s |
| search alone | 2 s |

## 5 Results

The committed table was written by `make table` at typical on the schematic, on 2026-12-22, and committed in 36b021d. The figures below come from the CI run of commit 4bda395 on the same circuits and table: the cascade from the `table` bench and the channel from the `states` bench. All are at 14 GHz, forward then backward.

| Figure | Typical, cascade | Typical, channel | Slow and cold, cascade | Slow and cold, channel | Fast and hot, cascade | Fast and hot, channel |
|---|---|---|---|---|---|---|
| RMS phase error (deg) | 0.93 / 1.07 | 0.99 / 0.96 | 1.84 / 1.25 | 1.99 / 1.18 | 1.34 / 1.22 | 1.32 / 1.21 |
| Mean gain (dB) | -9.00 / -9.18 | -9.00 / -9.18 | not kept | -11.23 / -11.36 | not kept | -7.61 / -7.85 |

The typical cascade figures are those in the table's header. CI keeps the cascade's mean gain at the other corners in its logs only. The table searched on superposed path responses predicted 1.25° and 1.21° at typical, while the channel gave 1.68° and 2.41° with it on the first channel's circuits. The stretch row table_phase_rms is met at every corner (worst 1.84° at slow and cold).

## 6 Use

| Command | What it does |
|---|---|
| `make table` | searches the table at typical, checks it on the channel and rewrites both files |
| `signoff sim signoff/blaps.toml table --corner slow_cold` | prints the committed table's figures on one corner's block cascade |
| `python3 -m pytest tests/test_table.py` | checks the search on synthetic blocks with known answers, and the table files |

The table must be rebuilt with `make table` after every change to a file in `circuit/`, and committed with the circuits.
