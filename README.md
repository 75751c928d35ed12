# BLAPS

BLAPS is a switch-less, bi-directional 6-bit vector-sum active phase shifter
for 13 to 15 GHz, one element channel of a Ku-band phased-array transceiver.
It is built in IHP SG13G2 with sg13_lv MOS devices and runs from one supply of
1.08 to 1.32 V over -20 to 85 C. It passes a signal between two 50 ohm ports,
rfa and rfb, in either direction and sets its phase in 64 steps of 5.625 deg.

The heart of the channel is a staggered pair of three-stack cores for each of
the I and Q paths. The gate of one stack ties to the drain of the other, so the
pair looks the same from both ports, and the bias alone picks the direction.
No switch is in series with the RF path. Amplitude is set by steering the top
gate of the active stack from a 1:8 replica fed by a 4-bit current DAC, and a
reflection-type biphase modulator sets the sign of each path.

## 1 Block diagram

```
   forward (dir = 0) --->                                  <--- backward (dir = 1)
rfa -[hybrid]-thru-[match]-[pair I]-[match]-[BM I]--+
        | |                                          +-[wilkinson]- rfb
      50 ohm cpl---[match]-[pair Q]-[match]-[BM Q]--+
                       | feeds, stacked gates, BM gates
        [bias: reference + start-up, vg1, vcas, DAC gate line, direction and power-down switching]
                       | pd, dir, code_i[3:0], code_q[3:0], sign_i, sign_q
        [sequencer, 100 MHz, gated clock]  <-  codes and signs, dir_req, pd_req, rst_n
```

The blocks are hand-written SPICE subcircuits in `circuit/`, one a file. The
coils are lumped models with Q = 10 at 14 GHz (`circuit/coil.spice`), since the
PDK has no inductor model. The sequencer is SystemVerilog in `rtl/`, and runs
inside ngspice through d_cosim with Icarus, driving the channel's pins through
kit buffer cells.

## 2 Results

The table below holds the figures of the channel on the schematic, from
`signoff sim` runs of each bench (results of the last whole `signoff run` are in
`build/signoff/blaps/spec/table.md` after `make test`). Typical is tt, 1.2 V,
27 C; slow and cold is ss, 1.08 V, -20 C with passives wcs; fast and hot is
ff, 1.32 V, 85 C with passives bcs. No layout exists yet, so no figure comes
from an extracted netlist.

| Figure | Limit | Typical | Slow and cold | Fast and hot |
|---|---|---|---|---|
| RMS phase error, fwd / bwd (deg) | 4 | 1.76 / 2.50 | 2.49 / 3.43 | 1.83 / 2.02 |
| RMS gain error, fwd / bwd (dB) | 1.0 | 0.20 / 0.20 | 0.24 / 0.28 | 0.29 / 0.29 |
| Phase consistency (deg) | 3 | 1.03 | 2.11 | 0.69 |
| Mean gain, fwd / bwd (dB) | -12 | -10.70 / -10.47 | -14.19 / -14.02 (missed) | -8.22 / -7.94 |
| Worst S11, 13 to 15 GHz (dB) | -7 | -16.97 | -17.83 | -15.93 |
| Worst S22, 13 to 15 GHz (dB) | -7 | -9.44 | -10.04 | -9.17 |
| Supply power, worst state (mW) | 20 (typical) | 10.39 | 5.79 | 18.05 |
| Function, states within 11.25 deg and 2 dB | 8 of 8 | see 2.1 | | |
| Pair gain between matches (dB) | budget +7.5 | -0.47 | | |
| M1 fT at full code (GHz) | | 25.2 | | |

### 2.1 Runs behind the table

The states figures come from `signoff sim signoff/blaps.toml states --corner
typ --samples 0` and the same with `--corner slow_cold,fast_hot`, with the code
table of `blaps/code_table.csv`. The pair gain and fT come from the core bench
at typical. Every figure that is not met stands in `signoff/pending` with its
best value, and so does every part not built yet.

## 3 Use

| Command | What it does |
|---|---|
| `make` | runs the typical 64-state sweep and writes its plots to `doc/figures/` |
| `make test` | the CI run: pytest, then `signoff run signoff/blaps.toml` whole, then prints `signoff/pending` |
| `make table` | rebuilds `blaps/code_table.csv` from typical path responses |
| `make sequencer-smoke` | runs the sequencer alone in ngspice with kit buffers |

The project needs the sign-off tool `signoff`, which is installed on the
machine and is not part of this repository. It runs the benches of
`signoff/blaps.toml` at the corners of the locked limits file
`signoff/blaps.limits.toml` and judges every row. Its last line decides: only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is on the pending list.

Other tools used as installed: ngspice 45 with the PDK's OSDI models, Icarus
Verilog 13, Yosys, and Python 3.11 with numpy, scikit-rf, pytest and
matplotlib (`requirements.txt`).

## 4 Run times

These were measured on the 8-core machine that runs CI, one ngspice thread a
run.

| Run | Time |
|---|---|
| states bench, one corner, 128 states | 2 min 38 s (typical, alone) |
| function bench, one corner | 5 min 12 s (typical, alone, hand run) |
| whole CI (`.ci/run`) | to be measured |

## 5 Files

| Folder | Contents |
|---|---|
| `circuit/` | the blocks: core, bias, hybrid, reflect, match, wilkinson, coil and the top level blaps |
| `bench/` | ngspice decks and Python command benches |
| `blaps/` | measurement code, code table search, ngspice helpers |
| `rtl/` | the sequencer and its make rules |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests, own cases in `cases/`, planted faults in `faults/` |
| `doc/` | review table, design notes, block notes and figures |
