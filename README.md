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

The table below holds the figures of the channel on the schematic, from the
whole `signoff run signoff/blaps.toml` made by `.ci/run` on a clean clone of
commit c9631ef (21.6 minutes on 8 cores).
The code table has since been searched again on the block model's cascade,
which moves every figure that depends on it. Its figures at the three corners
are in section 5 of doc/code_table.md.
Typical is tt, 1.2 V, 27 C. Slow and cold is ss, 1.08 V, -20 C with passives
wcs. Fast and hot is ff, 1.32 V, 85 C with passives bcs. The core is drawn
(`doc/layout.md`), but every figure here is still from the schematic. Two
values are forward and backward.

| Figure | Limit | Typical | Slow and cold | Fast and hot |
|---|---|---|---|---|
| RMS phase error at 14 GHz (deg) | 4 | 1.68 / 2.41 | 2.41 / 3.34 | 2.04 / 1.86 |
| RMS gain error (dB) | 1.0 | 0.20 / 0.20 | 0.28 / 0.24 | 0.28 / 0.28 |
| Phase consistency (deg) | 3 | 1.01 | 2.10 | 0.66 |
| Mean gain (dB) | -12 | -10.47 / -10.69 | -14.01 / -14.18, missed | -7.96 / -8.24 |
| Worst S11, 13 to 15 GHz (dB) | -7 | -16.97 | -17.83 | -15.93 |
| Worst S22, 13 to 15 GHz (dB) | -7 | -9.44 | -10.03 | -9.16 |
| Supply power, worst state (mW) | 20, typical | 10.39 | | |
| Power-down current at 85 C (uA) | 10, stretch | 1.06 | 0.48 | 3.45 |
| Wake-up from pd_req, worst of three states (ns) | 200 | 126 | 148 | 121 |
| Function, states within 11.25 deg and 2 dB | 8 of 8 | 8 | 8 | 8 |
| Pair Re(Y22)/Re(Y11), Im(Y22)/Im(Y11) | 0.5 to 2 | 0.82, 1.11 | 0.76, 1.12 | 0.92, 1.11 |
| Least mu, channel / each pair at its own ports | 1 | 1.004 / -0.38, missed | 1.004 / -0.25, missed | 1.005 / -0.31, missed |
| Stack current after supply ramps (mA) | 2 | 3.80 | 2.34 | 6.02 |
| Model against transistors (deg) | 1.0 | 0.11 / 0.16 | 0.03 / 0.17 | 0.06 / 0.03 |
| Share of 40 mismatch samples within 4 deg | 0.9 | | 0.425, missed | |
| Pair gain between its matches (dB) | budget +7.5 | -0.47 | -3.89 | +1.92 |
| M1 fT at full code (GHz) | | 25.2 | 19.9 | 31.0 |
| Least Vds - Vdsat at full code (mV) | budget +50 | -17 | -28 | -41 |

The sequencer's logic bench checked 25,106 cycles with no failure and no
unknown output after reset. Its routed layout from the stock flow has 4.889 ns
of setup slack and 0.111 ns of hold slack over the slow and fast corners with a
5 % derate, and no routing or antenna violation. The planted faults (the
start-up path disabled, the sequencer's settle count skipped, a hybrid
capacitor typed ten times too wide) are each caught by the row they aim at. Figures that
miss a limit or a budget stand in `signoff/pending` with their best values,
next to every part that is not built yet. The mean gain at slow and cold and
the pair gain are the largest gaps.

The plots in `doc/figures/` come from the typical states run of the same
sign-off: phase error and gain of the 64 states (`states.png`), the states
in the complex plane (`constellation.png`) and the worst match over the band
(`match.png`).

## 3 Use

| Command | What it does |
|---|---|
| `make` | runs the typical 64-state sweep and writes its plots to `doc/figures/` |
| `make test` | the CI run: pytest, the core layout, then `signoff run` whole on every configuration in `signoff/`, then prints `signoff/pending` |
| `make table` | searches `blaps/code_table.csv` on the typical block cascade, checks it on the channel and rewrites it (doc/code_table.md) |
| `make sequencer-smoke` | runs the sequencer alone in ngspice with kit buffers |
| `make layout` | draws the core into `build/layout/core.gds` with KLayout |
| `make crossings` | runs the core, bm, startup and states benches at the five crossings of `bench/crossings.toml` and writes `doc/crossings.md` (outside CI, about 10 minutes on two cores) |
| `make mismatch-shares` | runs 40 mismatch samples at slow and cold for each device group on finger-split netlists and writes `doc/mismatch_shares.md` (outside CI, about 6 hours on two cores; `SAMPLES=3` gives a 35-minute run) |

The project needs the sign-off tool `signoff`, which is installed on the
machine and is not part of this repository. It runs the benches of
`signoff/blaps.toml` at the corners of the locked limits file
`signoff/blaps.limits.toml` and judges every row. `signoff/core.toml` checks
the drawn core (DRC, LVS, extraction) and judges its own locked row on the
extracted netlist. Its last line decides: only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is on the pending list.

Other tools used as installed: ngspice 45 with the PDK's OSDI models, Icarus
Verilog 13, Yosys, KLayout 0.30 with the PDK's PCells, and Python 3.11 with numpy, scikit-rf, pytest and
matplotlib (`requirements.txt`).

## 4 Run times

These were measured on the 8-core machine that runs CI, one ngspice thread a
run, in the same CI run. Earlier CI runs of the same circuits took 23.0 and, on a busier machine,
28.7 minutes.

| Run | Time |
|---|---|
| states bench, one corner, 128 states | 2 min 1 s at typical, inside the CI run |
| function bench, one corner | 3 min 38 s at typical, inside the CI run |
| whole CI (`.ci/run`) | 1,295 s (21.6 min), of which 1,092 s in the spec check and 195 s in the planted faults |

The runs below were made by hand at slow_cold on commit fb3257a, one ngspice
thread each, while the machine was shared with other jobs. The extracted core
was simulated through a scratch copy of `signoff/blaps.toml` that gives the
core its layout key (`doc/layout.md`, section 6).

| Run | Schematic | Extracted core |
|---|---|---|
| states bench, slow_cold, 128 states | 126 s | 652 s |
| function bench, slow_cold | 213 s | 1,335 s |

## 5 Files

| Folder | Contents |
|---|---|
| `circuit/` | the blocks: core, bias, hybrid, reflect, match, wilkinson, coil and the top level blaps |
| `bench/` | ngspice decks and Python command benches |
| `blaps/` | measurement code, code table search, ngspice helpers |
| `rtl/` | the sequencer and its make rules |
| `layout/` | the core's layout script, its picture script and a trial configuration for subcells |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `tests/` | pytest tests, own cases in `cases/`, planted faults in `faults/` |
| `doc/` | review table, design notes, block notes, crossing and mismatch-share records, figures |
