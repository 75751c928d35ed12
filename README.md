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

The table below holds the figures of the channel from the whole
`signoff run signoff/blaps.toml` made by `.ci/run` on a clean clone of commit
4bda395 (28.2 minutes on 8 cores). A second clean-clone run of 8bed6da, whose
circuits differ only in comments, gave every figure the same in 27.4 minutes.
Every figure of that configuration is
from the schematic. The core is drawn and signed off on its own (below), but
the channel does not simulate the extracted core yet, which stands in
`signoff/pending` as extracted_core. Typical is tt, 1.2 V, 27 C. Slow and cold
is ss, 1.08 V, -20 C with passives wcs. Fast and hot is ff, 1.32 V, 85 C with
passives bcs. Two values are forward and backward.

| Figure | Limit | Typical | Slow and cold | Fast and hot |
|---|---|---|---|---|
| RMS phase error at 14 GHz (deg) | 4 | 0.99 / 0.96 | 1.99 / 1.18 | 1.32 / 1.21 |
| RMS gain error (dB) | 1.0 | 0.27 / 0.26 | 0.30 / 0.26 | 0.32 / 0.32 |
| Phase consistency (deg) | 3 | 0.85 | 1.63 | 0.56 |
| Mean gain (dB) | -12 | -9.00 / -9.18 | -11.23 / -11.36 | -7.61 / -7.85 |
| Worst S11, 13 to 15 GHz (dB) | -7 | -16.89 | -17.55 | -16.15 |
| Worst S22, 13 to 15 GHz (dB) | -7 | -9.56 | -10.28 | -9.20 |
| Supply power, worst state (mW) | 20, typical | 13.94 | | |
| Power-down current at 85 C (uA) | 10, stretch | 0.81 | 0.20 | 3.50 |
| Wake-up from pd_req, worst of three states (ns) | 200 | 126 | 141 | 122 |
| Function, states within 11.25 deg and 2 dB | 8 of 8 | 8 | 8 | 8 |
| Pair Re(Y22)/Re(Y11), Im(Y22)/Im(Y11) | 0.5 to 2 | 0.86, 1.09 | 0.83, 1.09 | 0.93, 1.09 |
| Least mu, channel / each pair at its own ports | 1 | 1.004 / 1.017 | 1.004 / 1.017 | 1.005 / 1.016 |
| Stack current after supply ramps (mA) | 2 | 4.98 | 3.51 | 6.96 |
| Model against transistors (deg) | 1.0 | 0.07 / 0.10 | 0.15 / 0.07 | 0.01 / 0.00 |
| Share of 40 mismatch samples within 4 deg | 0.9 | | 0.65, missed | |
| Section gain, match, pair and match (dB) | budget +7.5 (pair), +4.9 / +3.1 (section) | +1.04 | -0.99 | +2.27 |
| M1 fT at full code (GHz) | | 28.5 | 24.3 | 32.3 |
| Least Vds - Vdsat at full code (mV) | budget +50 | -5 | -36 | +4 |
| Top gate under the DAC's saturation (mV) | budget +50 | +92 | +49 | +148 |

The drawn core is judged in `signoff/core.toml` on its extracted netlist, in
the same CI run: no DRC error, an LVS match of 98 devices and 41 ports, and
Re(Y22)/Re(Y11) of a pair of 0.55, 0.52 and 0.62 at the three corners
(`SIGNOFF PASS`). Its planted fault, one DAC unit placed on the wrong bit, is
caught by LVS. On the extracted core that ratio sits near its 0.5 limit,
because the drawn fingers couple each drain to its source (doc/layout.md).

The sequencer's logic bench checked 25,106 cycles with no failure and no
unknown output after reset. Its routed layout from the stock flow has 4.889 ns
of setup slack and 0.111 ns of hold slack over the slow and fast corners with a
5 % derate, and no routing or antenna violation. The planted faults (the
start-up path disabled, the sequencer's settle count skipped, a hybrid
capacitor typed ten times too wide) are each caught by the row they aim at. Figures that
miss a limit or a budget stand in `signoff/pending` with their best values,
next to every part that is not built yet. The mismatch yield, the extracted
core in the channel and the headroom of M2 are the largest gaps.

The plots in `doc/figures/` come from a typical states run by `make` on the
same circuits and code table (schematic): phase error and gain of the 64 states (`states.png`), the states
in the complex plane (`constellation.png`) and the worst match over the band
(`match.png`).

## 3 Use

| Command | What it does |
|---|---|
| `make` | installs the Python packages of `requirements.txt` once, runs the typical 64-state sweep and writes its plots to `doc/figures/` |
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
run, in the CI run of commit 4bda395. It used 180 CPU-minutes, so a 2-core
machine needs about 90 minutes.

| Run | Time |
|---|---|
| states bench, one corner, 128 states | 2 min 43 s at typical, inside the CI run |
| function bench, one corner | 3 min 12 s at typical, inside the CI run |
| whole CI (`.ci/run`) | 1,691 s (28.2 min), of which 1,348 s in the channel's spec check, 302 s in its planted faults and 30 s in `signoff/core.toml` |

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
