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
        [sequencer, 100 MHz, gated clock, phase table]  <-  phase[5:0], dir_req, pd_req, rst_n
```

The blocks are hand-written SPICE subcircuits in `circuit/`, one a file. The
coils are lumped models with Q = 10 at 14 GHz (`circuit/coil.spice`), since the
PDK has no inductor model. The sequencer is SystemVerilog in `rtl/`. It takes
the 6-bit phase word and looks its codes and signs up in `rtl/phase_lut.sv`,
which `make phase-lut` generates from the code table `blaps/code_table.csv`.
In the benches it runs inside ngspice through d_cosim with Icarus, driving the
channel's pins through kit buffer cells. The datasheet of the IP is
`doc/datasheet.md`.

## 2 Results

The table below holds the figures of the channel from the whole
`signoff run signoff/blaps.toml` made by `.ci/run` on a clean clone of commit
f4ea4b7 (26.7 minutes on 8 cores), whose verdict was `SIGNOFF PASS` with 23 of
23 rows met and 4 of 4 planted faults caught. The datasheet of the IP,
`doc/datasheet.md`, gives the same figures with each one's worst corner,
margin and source. Every bench of the channel simulates the drawn core: its
capacitance-only extraction with the fingers of each device folded into one
instance (`make folded`, doc/layout.md section 6). Bias, hybrid, reflect,
match and wilkinson are schematics, and the sequencer runs as logic with its
phase table. Sign-off words the status of these rows as "met on the
schematic" because the configuration also holds schematic blocks. Typical is
tt, 1.2 V, 27 C. Slow and cold is ss, 1.08 V, -20 C with passives wcs. Fast
and hot is ff, 1.32 V, 85 C with passives bcs. Two values are forward and
backward.

| Figure | Limit | Typical | Slow and cold | Fast and hot |
|---|---|---|---|---|
| RMS phase error at 14 GHz (deg) | 4 | 1.14 / 1.30 | 1.60 / 1.19 | 2.10 / 2.24 |
| RMS gain error (dB) | 1.0 | 0.41 / 0.39 | 0.46 / 0.43 | 0.41 / 0.41 |
| Phase consistency (deg) | 3 | 0.57 | 0.95 | 0.44 |
| Mean gain (dB) | -12 | -9.26 / -9.40 | -11.70 / -11.79 | -7.66 / -7.86 |
| Worst S11, 13 to 15 GHz (dB) | -7 | -18.47 | -18.52 | -17.16 |
| Worst S22, 13 to 15 GHz (dB) | -7 | -9.92 | -10.36 | -9.79 |
| Supply power, worst state (mW) | 20, typical | 14.48 | | |
| Power-down current at 85 C, channel and sequencer (uA) | 10, stretch | 2.46 | 1.86 | 5.13 |
| of which the channel's transistors (uA) | | 0.79 | 0.20 | 3.47 |
| of which the sequencer, the flow's estimate (uA) | 3, project stretch | 1.66 | 1.66 | 1.66 |
| Wake-up from pd_req, worst of three states (ns) | 200 | 124 | 143 | 121 |
| Function, states within 11.25 deg and 2 dB | 8 of 8 | 8 | 8 | 8 |
| Pair Re(Y22)/Re(Y11), Im(Y22)/Im(Y11) | 0.5 to 2 | 0.56, 1.05 | 0.53, 1.05 | 0.64, 1.05 |
| Least mu, channel / each pair at its own ports | 1 | 1.004 / 1.013 | 1.004 / 1.012 | 1.005 / 1.014 |
| Stack current after supply ramps (mA) | 2 | 4.98 | 3.51 | 6.96 |
| Model against transistors (deg) | 1.0 | 0.12 / 0.36 | 0.46 / 0.04 | 0.36 / 0.43 |
| Share of 40 mismatch samples within 4 deg | 0.9 | | 0.90 (36 of 40) | |
| Code table on the block cascade (deg) | 2.2, stretch | 1.27 / 1.66 | 1.14 / 1.15 | 2.46 / 2.67, missed |
| Section gain, match, pair and match (dB) | budget +7.5 (pair), +4.9 / +3.1 (section) | +0.26 | -1.97 | +1.73 |
| M1 fT at full code (GHz) | | 28.5 | 24.3 | 32.3 |
| Least Vds - Vdsat at full code (mV) | budget +50 | -5 | -36 | +4 |
| Top gate under the DAC's saturation (mV) | budget +50 | +92 | +49 | +148 |

The power-down row adds two parts. The channel's part is the transistor
current of the wakeup bench at 85 C. The sequencer's part is not a transistor
simulation: it is the power that the stock flow's report gives for the routed
sequencer in power-down, with clk running at 100 MHz and gclk stopped, on the
kit's slow 1.08 V, 125 C Liberty (`make sequencer-pd`, commit 03b79fc, which
writes `bench/sequencer_pd.spice`). The flow bench prints the same estimate in
CI. The fast 1.32 V Liberty gives 1.68 uA.

The specification asks for a code table built once at typical. This table is
searched at typical on the block model's cascades at typical and at slow and
cold together, with the slow and cold score weighted twice (design note 27),
and is then used unchanged at every corner and in every mismatch sample. A
table searched on the typical cascade alone gave 1.36 / 1.12 deg at typical
and 2.52 / 1.95 deg at slow and cold on the channel, 1.64 / 1.83 deg on the
fast and hot cascade, and 28 of 40 mismatch samples within 4 deg, in the CI
run of commit 5173ef4 (design note 27). The mismatch row is
met with no sample to spare. The scoring moved the fast and hot cascade past
the project's 2.2 deg stretch row, and the channel there still gives 2.10 /
2.24 deg against the 4 deg row.

The drawn core is judged in `signoff/core.toml` on its extracted netlist, in
the same CI run: no DRC error, an LVS match and the similarity row
(`SIGNOFF PASS`). Its planted fault, one DAC unit placed on the wrong bit, is
caught by LVS.

The sequencer takes the 6-bit phase word through `rtl/phase_lut.sv`. Its
logic bench checked 25,061 cycles with no failure and no unknown output after
reset, with every phase word at ready in both directions against the bench's
own copy of the code table. Its routed layout from the stock flow has
4.831 ns of setup slack and 0.110 ns of hold slack over the slow and fast
corners with a 5 % derate, and no routing or antenna violation. The planted
faults are each caught by the row they aim at: the start-up path disabled
(`start_up`), the sequencer's settle count skipped (`logic_failures`), a
hybrid capacitor typed ten times too wide (`phase_rms`), and both feed bypass
capacitors of the match typed a thousand times too small, which couples the I
and Q feeds outside their RF ports (`model_agreement`, 2.55 deg at fast and
hot). Budgets of the plan that are missed stand in `signoff/pending` with
their best values. The largest are the pair gain (-1.97 dB at slow and cold
against +7.5 dB) and the headroom of M2 (-36 mV against +50 mV).

Outside CI, the block model records what CI can't afford on transistors
(doc/model.md section 7). Over 13 to 15 GHz its RMS phase error rises from
1.1 to 2.7 deg at 14 GHz to 3.7 to 4.8 deg at 13 GHz and 5.8 to 7.0 deg at
15 GHz, mostly from the BM's sign error away from 14 GHz (doc/model_band.md,
design note 33). The input 1 dB compression point at 14 GHz lies between
-6.8 and -3.0 dBm forward and between -3.9 and -0.2 dBm backward over the 64
states and three corners (doc/model_compression.md).

The plots in `doc/figures/` come from named runs: phase error and gain of the
64 states (`states.png`), the states in the complex plane
(`constellation.png`), S11 and S22 of every state over the band (`match.png`),
the wake-up waveforms (`wakeup.png`), the model's RMS error against frequency
(`model_band.png`) and the drawn core (`core_layout.png`). Each is labelled
with its run.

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
| `make phase-lut` | writes `rtl/phase_lut.sv` from `blaps/code_table.csv` (`make table` runs it too) |
| `make sequencer-pd` | runs the sequencer's flow and writes its power-down estimate to `bench/sequencer_pd.spice`, which the wakeup bench adds to the channel's current; it refuses to run while `rtl/` or `flow/` hold uncommitted changes |
| `make sequencer-smoke` | runs the sequencer alone in ngspice with kit buffers |
| `make datasheet-figures` | runs `make plots`, then the wakeup bench at typical, and plots its waveforms to `doc/figures/wakeup.png` |
| `make model-band` | runs the model bench at every corner and writes the block model's RMS phase and gain error over 13 to 15 GHz to `doc/model_band.md` and `doc/figures/model_band.png` (outside CI, about 3 minutes with two corners at once) |
| `make model-compression` | simulates each section in transient at eight input levels at every corner and writes the input 1 dB compression point of every state to `doc/model_compression.md` (outside CI, 40 minutes with the three corners at once) |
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
CI run of commit f4ea4b7. For its first 12 minutes the machine also carried
three ngspice runs of another job (the section transients of
`make model-compression`), so the states runs of that stretch took about
twice their time in the CI run of commit 550c3f3 (127 to 198 s), which had
the machine to itself and used 138 CPU-minutes. A 2-core machine therefore
needs at least 70 minutes. The bench times run from the first file of a run
folder to its last, with eight runs going at once.

| Run | Time |
|---|---|
| states bench, 128 states | 270 s at typical, 376 s at slow and cold, 274 s at fast and hot |
| one mismatch sample of the states bench, 14 GHz only | 84 to 225 s, median 107 s |
| function bench, one corner | 225 to 249 s |
| wakeup bench, one corner and temperature | 180 to 190 s |
| model bench, one corner | 116 to 172 s |
| flow bench (2 cores) | 145 s |
| whole CI (`.ci/run`) | 1,602 s (26.7 min), of which 1,199 s in the channel's spec check, 332 s in its four planted faults and about 40 s in `signoff/core.toml` |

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
| `doc/` | datasheet, review table, design notes, block notes, the model's band and compression records, crossing and mismatch-share records, figures |
