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
550c3f3 (22.6 minutes on 8 cores), whose verdict was `SIGNOFF PASS` with 23 of
23 rows met. Every bench of the channel simulates the drawn core: its
capacitance-only extraction with the fingers of each device folded into one
instance (`make folded`, doc/layout.md section 6). Bias, hybrid, reflect,
match and wilkinson are schematics, and the sequencer runs as logic. Sign-off
words the status of these rows as "met on the schematic" because the
configuration also holds schematic blocks. Typical is tt, 1.2 V, 27 C. Slow
and cold is ss, 1.08 V, -20 C with passives wcs. Fast and hot is ff, 1.32 V,
85 C with passives bcs. Two values are forward and backward.

| Figure | Limit | Typical | Slow and cold | Fast and hot |
|---|---|---|---|---|
| RMS phase error at 14 GHz (deg) | 4 | 1.14 / 1.30 | 1.60 / 1.19 | 2.10 / 2.24 |
| RMS gain error (dB) | 1.0 | 0.41 / 0.39 | 0.46 / 0.43 | 0.41 / 0.41 |
| Phase consistency (deg) | 3 | 0.57 | 0.95 | 0.44 |
| Mean gain (dB) | -12 | -9.26 / -9.40 | -11.70 / -11.79 | -7.66 / -7.86 |
| Worst S11, 13 to 15 GHz (dB) | -7 | -18.47 | -18.52 | -17.16 |
| Worst S22, 13 to 15 GHz (dB) | -7 | -9.92 | -10.36 | -9.79 |
| Supply power, worst state (mW) | 20, typical | 14.48 | | |
| Power-down current at 85 C (uA) | 10, stretch | 0.79 | 0.21 | 3.46 |
| Wake-up from pd_req, worst of three states (ns) | 200 | 127 | 144 | 123 |
| Function, states within 11.25 deg and 2 dB | 8 of 8 | 8 | 8 | 8 |
| Pair Re(Y22)/Re(Y11), Im(Y22)/Im(Y11) | 0.5 to 2 | 0.56, 1.05 | 0.53, 1.05 | 0.64, 1.05 |
| Least mu, channel / each pair at its own ports | 1 | 1.004 / 1.013 | 1.004 / 1.013 | 1.005 / 1.014 |
| Stack current after supply ramps (mA) | 2 | 4.98 | 3.51 | 6.96 |
| Model against transistors (deg) | 1.0 | 0.13 / 0.36 | 0.46 / 0.04 | 0.36 / 0.43 |
| Share of 40 mismatch samples within 4 deg | 0.9 | | 0.90 (36 of 40) | |
| Code table on the block cascade (deg) | 2.2, stretch | 1.27 / 1.67 | 1.14 / 1.15 | 2.46 / 2.67, missed |
| Section gain, match, pair and match (dB) | budget +7.5 (pair), +4.9 / +3.1 (section) | +0.26 | -1.97 | +1.73 |
| M1 fT at full code (GHz) | | 28.5 | 24.3 | 32.3 |
| Least Vds - Vdsat at full code (mV) | budget +50 | -5 | -36 | +4 |
| Top gate under the DAC's saturation (mV) | budget +50 | +92 | +49 | +148 |

The mismatch row is met with no sample to spare, after the code table was
scored on the slow and cold cascade as well as the typical one (design note
27). That moved the fast and hot cascade past the project's 2.2 deg stretch
row, and the channel there still gives 2.10 / 2.24 deg against the 4 deg row.

The drawn core is judged in `signoff/core.toml` on its extracted netlist, in
the same CI run: no DRC error, an LVS match and the similarity row
(`SIGNOFF PASS`). Its planted fault, one DAC unit placed on the wrong bit, is
caught by LVS.

The sequencer's logic bench checked 25,106 cycles with no failure and no
unknown output after reset. Its routed layout from the stock flow has 4.889 ns
of setup slack and 0.111 ns of hold slack over the slow and fast corners with a
5 % derate, and no routing or antenna violation. The planted faults (the
start-up path disabled, the sequencer's settle count skipped, a hybrid
capacitor typed ten times too wide) are each caught by the row they aim at.
Budgets of the plan that are missed stand in `signoff/pending` with their best
values, next to every part that is not built yet. The largest are the pair
gain (-1.97 dB at slow and cold against +7.5 dB) and the headroom of M2
(-36 mV against +50 mV).

The plots in `doc/figures/` come from a typical states run by `make` on the
circuits and code table of commit 550c3f3, with the core extracted: phase
error and gain of the 64 states (`states.png`), the states in the complex
plane (`constellation.png`) and the worst match over the band (`match.png`).
`core_layout.png` shows the drawn core (`make layout-figure`).

Outside CI, `make crossings` pulled process, supply, temperature and passives
apart at five crossings on the extracted core (doc/crossings.md). The phase
row holds at four of them, the mean gain misses -12 dB at ss, 1.08 V, 85 C
with passives wcs (-13.03 dB), and the states bench fails to converge at ss,
1.08 V, -20 C with passives bcs (design note 28). Both are listed in
`signoff/pending`. The full mismatch-share run (doc/mismatch_shares.md, 40
samples a group at slow and cold) puts the top-gate replicas first (1.26 /
1.22 deg) and the input-gate replica second (0.82 / 0.79 deg). With the
core's fingers apart, as Magic drew them, 40 of 40 samples lie within 4 deg,
against 36 of 40 with the fingers folded, so the row's folded netlist
overstates the spread.

## 3 Use

| Command | What it does |
|---|---|
| `make` | installs the Python packages of `requirements.txt` once, runs the typical 64-state sweep and writes its plots to `doc/figures/` |
| `make test` | the CI run: pytest, the core layout, then `signoff run` whole on every configuration in `signoff/`, then prints `signoff/pending` |
| `make table` | searches `blaps/code_table.csv` on the typical and the slow and cold block cascades, checks it on the typical channel and rewrites it (doc/code_table.md) |
| `make sequencer-smoke` | runs the sequencer alone in ngspice with kit buffers |
| `make layout` | draws the core into `build/layout/core.gds` with KLayout |
| `make folded` | extracts the drawn core with sign-off and folds its fingers into `build/layout/core.folded.spice`, the core that the channel simulates |
| `make crossings` | runs the core, bm, startup and states benches at the five crossings of `bench/crossings.toml` and writes `doc/crossings.md`, failed runs included (outside CI, 13 minutes on eight cores) |
| `make mismatch-shares` | runs 40 mismatch samples at slow and cold for each device group on the folded extraction, and once with the core's fingers apart, and writes `doc/mismatch_shares.md` (outside CI, 1.9 hours on eight cores; `SAMPLES=7` gives a shorter run) |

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

These were measured on the 8-core machine, one ngspice thread a run, in the
CI run of commit 550c3f3. It used 138 CPU-minutes, so a 2-core machine needs
at least 69 minutes. The bench times run from the first file of a run folder
to its last, with eight runs going at once.

| Run | Time |
|---|---|
| states bench, 128 states | 127 s at typical, 198 s at slow and cold, 135 s at fast and hot |
| one mismatch sample of the states bench, 14 GHz only | 97 to 123 s |
| function bench, one corner | 214 to 235 s |
| whole CI (`.ci/run`) | 1,356 s (22.6 min), of which 1,018 s in the channel's spec check, 274 s in its planted faults and about 50 s in `signoff/core.toml` |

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
