# BLAPS block model

## 1 Design

The block model builds the 64 states of the channel from the S-parameters of its blocks, each simulated on its own at one corner, and compares them with the transistor channel at the same corner. A phase error that the cascade does not reproduce comes from coupling between blocks outside their RF ports, so the comparison shows how far the channel is the sum of its parts. The model is `blaps/model.py`, the block and channel decks are in `blaps/blocks.py`, and the bench that runs both sides is `bench/model.py`. The code table is searched on the same cascade (doc/code_table.md).

Each path is a section (match, staggered pair, match) followed by its biphase modulator (BM). For state k with the row (code_i, code_q, sign_i, sign_q) of `blaps/code_table.csv` and direction d, the model joins the blocks below with scikit-rf.

| Step | Network | Result ports |
|---|---|---|
| I path | section_i(d, code_i) cascaded with bm_i(d, sign_i) | hybrid side, combiner side |
| Q path | section_q(d, code_q) cascaded with bm_q(d, sign_q) | hybrid side, combiner side |
| Front | hybrid thru to I path, hybrid cpl to Q path | rfa, I out, Q out |
| Channel | I out and Q out to the Wilkinson branch ports | rfa, rfb |

Whole S-matrices are joined, so every reflection between blocks is kept. Port 1 is rfa and port 2 is rfb, as in the states bench. The forward gain is S21 of the d = 0 network and the backward gain is S12 of the d = 1 network.

## 2 Block simulations

Every block is simulated inside the whole channel netlist of `circuit/blaps.spice`. Its instances are moved onto port nets, and every net it was cut from is terminated in 50 Ω. Core and bias stay whole in every deck, so each pair, BM switch and gate resistor is biased exactly as in the channel, and the pair under test sits between its own matches. The bench refuses to run when `blaps.spice` holds an instance that is placed in no block, or in two.

The blocks, their ports and their runs are listed below. All files hold 9 points from 13 to 15 GHz (lin, including 14 GHz) at 50 Ω.

| Block | Instances | Ports 1, 2, 3 | Runs | File |
|---|---|---|---|---|
| Input hybrid | xhybrid, xload, xwhi, xwhq | rfa, hi, hq | 1 | `hybrid.s3p` |
| I section | xmatchia, I pair in xcore, xmatchib, xwbmi | hi, bmi | 16 codes, 2 directions | `section_i_<dir>_<code>.s2p` |
| Q section | xmatchqa, Q pair in xcore, xmatchqb, xwbmq | hq, bmq | 16 codes, 2 directions | `section_q_<dir>_<code>.s2p` |
| I BM | xbmi, xreflectit, xreflectic, xwbmio | bmi, bmio | 2 signs, 2 directions | `bm_i_<dir>_<sign>.s2p` |
| Q BM | xbmq, xreflectqt, xreflectqc, xwbmqo | bmq, bmqo | 2 signs, 2 directions | `bm_q_<dir>_<sign>.s2p` |
| Wilkinson | xwilkinson | rfb, bmio, bmqo | 1 | `wilkinson.s3p` |

The isolated port of the input hybrid stays on its rppd load, so the hybrid is a 3-port. A wire load on a net between two blocks goes with the block named in the table. A section runs with the other path at code 0 and both signs at 0. A BM runs with both paths at code 0. The I pair and the Q pair both sit in xcore, so they are cut at the outer ports of their matches.

## 3 What the model neglects

The I and Q sections are simulated apart, each with the other at code 0, and the model joins them only through their RF ports. It therefore leaves out every coupling between the two paths that runs outside those ports while both pairs carry signal. In the schematic this is RF coupling through the shared bias lines vg1, vcas and dline, with their feed bypass and the gates of both replicas. The DC bias of one path does not depend on the other path's code, because these lines carry no code-dependent current. The BM is simulated with both paths at code 0, so any effect of the pair codes on the BM is left out too.

The difference between model and transistors follows whether sign_i equals sign_q, even in states where one path is at code 0 or 1. This points to a small part of the signal that crosses into the other path outside its ports and leaves through that path's BM, which is the coupling described above.

The schematic has no substrate coupling and no mutual inductance between coils of different blocks, so neither the model nor the channel holds them. A layout will add both.

## 4 Bench

The bench prints the figures below, each forward then backward, at 14 GHz. The specification row model_agreement judges agreement_deg, and the project's rows model_agreement_13ghz and model_agreement_15ghz judge the same figure at the band's edges.

| Figure | Meaning | Limit |
|---|---|---|
| agreement_deg | magnitude of model minus transistor RMS phase error | 1.0 deg |
| model_phase_rms_deg | RMS phase error of the model | |
| model_gain_mean_db | mean gain of the model | |
| transistor_phase_rms_deg | RMS phase error of the transistor channel | |
| transistor_gain_mean_db | mean gain of the transistor channel | |
| state_phase_difference_deg | RMS over states of model minus transistor phase, each against its own state 0 | |
| hybrid_gain_db | input hybrid, in to the weaker of thru and cpl | |
| section_gain_db | section at code 15, the weaker of I and Q | |
| bm_gain_db | BM, the weakest of both paths and both signs | |
| wilkinson_gain_db | Wilkinson, the weaker branch to the sum port | |
| agreement_13ghz_deg, agreement_15ghz_deg | agreement_deg at 13 and at 15 GHz, each state against state 0 there | 1.0 deg |
| model_phase_rms_13ghz_deg, transistor_phase_rms_13ghz_deg and the same at 15 GHz | the two RMS phase errors at the band's edges | |
| hybrid_gain_13ghz_db and the other block gains at 13 and 15 GHz | the block gains at the band's edges, for the gain ledger (design note 46) | |

The four block gains itemise the loss along one path from the block files of the same run, each between 50 Ω ports in the signal's direction (forward S21, backward S12 of a two-port), so a block's own mismatch loss is counted in it. The weaker path or sign is kept because it limits the radius of the code table. They are printed for the loss budget and judged by no row.

The transistor channel runs every row of the code table in both directions at 13, 14 and 15 GHz, in one S-parameter analysis a state. The file gains.npy keeps the 14 GHz gains alone. Every block deck and the channel deck read the reference and the stack currents after each analysis, and a deck fails when one of them leaves its band (design note 32), since the operating points are found by gmin or source stepping. The bench exits with an error and prints no figure when a deck fails, when a table or block file is missing or malformed, or when the partition of Section 2 does not cover `blaps.spice`.

The decks run one at a time, one ngspice thread each. The times below were measured at typical during development, with two decks at a time, on the shared 8-core machine while it carried other runs.

| Deck | Runs | Time |
|---|---|---|
| model_channel | 128 states at 14 GHz (before the band's edges were added) | 89 s |
| model_section_i, model_section_q | 32 each | 23 s, 31 s |
| model_bm_i, model_bm_q | 4 each | 4 s, 3 s |
| model_hybrid, model_wilkinson | 1 each | 2 s each |
| whole bench | | 1 min 31 s elapsed, 2 min 36 s of CPU |

## 5 Results

The figures below come from the model bench in the whole sign-off run of `.ci/run` on a clean clone of commit 1d8c23b, with the core as drawn and extracted (folded, the top-gate replica fingers apart) in both the block decks and the transistor channel, and the committed code table.

| Figure | typ | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| agreement, fwd / bwd (deg) | 0.15 / 0.36 | 0.50 / 0.16 | 0.60 / 0.50 | 0.34 / 0.42 |
| model RMS phase error, fwd / bwd (deg) | 1.43 / 1.79 | 1.21 / 1.09 | 2.20 / 1.67 | 2.78 / 3.06 |
| transistor RMS phase error, fwd / bwd (deg) | 1.28 / 1.43 | 1.72 / 1.24 | 2.80 / 2.17 | 2.45 / 2.64 |
| model mean gain, fwd / bwd (dB) | -8.75 / -8.87 | -11.73 / -11.82 | -11.58 / -11.67 | -6.76 / -6.95 |
| transistor mean gain, fwd / bwd (dB) | -8.75 / -8.87 | -11.73 / -11.82 | -11.58 / -11.67 | -6.76 / -6.95 |
| state phase difference, fwd / bwd (deg) | 0.66 / 0.75 | 0.73 / 0.78 | 0.75 / 0.79 | 0.55 / 0.68 |
| hybrid gain (dB) | -3.76 | -3.89 | -3.89 | -3.87 |
| section gain at code 15, fwd / bwd (dB) | +0.84 / +0.87 | -1.97 / -1.94 | -1.76 / -1.73 | +2.69 / +2.73 |
| BM gain, worse sign (dB) | -2.61 | -2.80 | -2.98 | -2.59 |
| Wilkinson branch gain (dB) | -3.84 | -3.90 | -3.90 | -3.78 |

The model and the transistors differ by 0.60 deg of RMS phase error at most (slow_hot), and their mean gains agree within 0.002 dB, so the agreement limit of 1.0 deg is met with 0.40 deg to spare. In the earlier CI run of commit 550c3f3, on the rsil reference, the model and the transistors differed by 0.46 deg at most, with a state phase difference of 0.57 to 0.79 deg. On the schematic (CI run of commit 4bda395) the largest difference was 0.15 deg and the state phase difference 0.10 to 0.24 deg. The larger state phase difference on the extracted core comes from the capacitance that the drawn core puts between the I and Q paths, which the model leaves out (section 3). The runs below moved such capacitors of the folded extraction to ground, each as two capacitors of the same value from its two nets to vss, so that every net keeps its load. Each was one model bench at typical (`signoff sim signoff/blaps.toml model --corner typ`) in a worktree of commit 9aefbcd, whose circuits are those of the CI run of commit 550c3f3, after `python3 bench/path_coupling.py` had rewritten build/layout/core.folded.spice with the options given. The BM row was made with an earlier form of the script, whose `--bm-only` option held the same pattern as the `--nets` given here.

| Capacitors moved | Options | Count | State phase difference, fwd / bwd (deg) | Agreement, fwd / bwd (deg) |
|---|---|---|---|---|
| none (CI run of 550c3f3) | | 0 | 0.68 / 0.76 | 0.12 / 0.36 |
| every one between an I net and a Q net | none | 33 | 0.18 / 0.29 | 0.06 / 0.11 |
| between the pair ports, top gates and stack gates | `--nets '^(i[ab]\|q[ab]\|ivtop\|qvtop\|ig[2356]\|qg[2356])$'` | 12 | 0.26 / 0.37 | 0.10 / 0.18 |
| between the BM switch gates, sign lines and drains | `--nets '^(g[iq][ab]\|sign_[iq]\|sw[iq][ab])$'` | 13 | 0.62 / 0.69 | 0.10 / 0.32 |

With every coupling capacitor moved, the difference falls to that of the schematic. Most of it comes from 12 capacitors between the two pairs' ports and gate lines (0.92 fF from ia to qa and from ib to qb, 4.45 fF from ivtop to qvtop), and little from the BM's switch lines. The model is therefore right about each path, and the 0.4 to 0.5 deg between the two is signal that crosses between the pairs inside the drawn core.

## 6 Use

| Command | What it does |
|---|---|
| `signoff sim signoff/blaps.toml model --corner typ` | runs the bench at one corner |
| `python3 -m pytest tests/test_model.py` | checks the cascade and the block gains on ideal blocks with known answers, and the refusal of damaged files |
| `make model-band` | runs the bench at every corner and writes the band record (section 7) |
| `make model-compression` | runs the bench and the section transients at every corner and writes the compression record (section 7) |
| `python3 -m pytest tests/test_compression.py` | checks the section gain reading, the wave solution and the compression point on known answers, and the refusal of damaged input |

The block files of the last run are kept in the `blocks` folder of the bench's run folder, and can be read with `blaps.model.read_blocks`. The 14 GHz gains of both sides are kept beside it in `gains.npy`, indexed by side (model, transistor), direction and state.

## 7 Records outside CI

Two records are made from the model outside CI, since their runs are too long for it. Each is a make target that runs the model bench at every corner of `signoff/blaps.toml` and writes a generated document, which names its commands, its commit and the corner of every figure, and lists every failed run with its reason. Every figure of both records comes from the model, on the folded extraction of the core and the schematics of the other blocks, with no mismatch.

### 7.1 Band

`make model-band` writes doc/model_band.md and `doc/figures/model_band.png`. The 64 states of the code table are cascaded at each of the 9 frequencies of the block files, as in section 1. At each frequency the phase error of state k is its phase against state 0 at that frequency less k × 5.625°, and the gain error is its gain against the mean of the 64 gains there. The record also gives the error at 13 and 15 GHz with one kind of block held at its 14 GHz S-parameters, which names the block that sets it. The transistor channel is not run away from 14 GHz, so what section 3 neglects is neglected at every frequency, and the agreement of section 5 is shown at 14 GHz alone.

The model gives 3.7 to 4.8° at 13 GHz and 5.8 to 7.0° at 15 GHz over the corners, against 1.1 to 2.7° at 14 GHz, and the BMs set most of it (design note 33). The RMS gain error stays within 0.38 to 0.71 dB over the band.

### 7.2 Compression

`make model-compression` writes doc/model_compression.md, the input 1 dB compression point of each state at 14 GHz in both directions. The pairs of the sections are the only devices that amplify the signal, and they are the only part taken as nonlinear. The hybrid and the Wilkinson are passive, and the BM switches are either fully on or off with their gates behind 10 kΩ, so the BM switches, the hybrid and the Wilkinson are taken as linear, with the S-parameters of their block files.

Each section (match, pair, match) is simulated in transient at 14 GHz by `bench/compression.py`, a command bench of `bench/records.toml`, in the same cut of the channel as its block deck. Both ports sit behind 50 Ω, and the input port is driven by a sine that rises over 0.3 ns. One ngspice process a section runs every code of the table, in both directions, at 8 levels of available power from -30 to +3 dBm, changing codes and levels with `alter`. The gain is the fundamental of the output wave over the incident wave, taken over the last 0.5 ns (7 cycles) of a 1.5 ns run with a 1 ps step and Gear integration. A path at code 0 carries no current and is taken as linear.

The state is then composed at one input level at a time. Each section's transmission in the driven direction (S21 forward, S12 backward) is multiplied by the ratio of its large-signal gain to its gain at -30 dBm, interpolated in dB and in phase against the section's drive. The drive is the incident wave at the section's input in a wave solution of the whole state (hybrid, both paths, BMs and Wilkinson, every reflection kept), iterated until both drives settle. The input level rises in steps of 0.1 dB from -40 dBm, and the compression point is the level where the state's gain has fallen 1 dB under its value at -40 dBm, interpolated between steps. When a section is driven past +3 dBm first, the state is recorded as a bound. The transient gain at -30 dBm differs from the block file's S21 or S12 by up to 0.04 dB and 1.5°, which cancels in the ratio. A transient that ran from another operating point than the AC block run would differ by much more, so the record refuses a corner whose sections differ by over 0.5 dB or 5° and lists it as a failure. That check was added after the committed record was made, and its figures lie within it. At full code the section has lost about 0.01 dB at -30 dBm, judged from the 0.1 dB it loses at -18 dBm.

The channel_compression bench of `bench/records.toml` checks the composition. It runs the transistor channel itself in four states: 0 (codes 14 and 9, signs unequal), 4 (the I path alone), 9 (codes 15 and 9, signs equal) and 24 (codes 7 and 15) in the same way, at the same levels, and the record compares its compression points with the model's. At the same levels they agree within 0.3 dB at every corner, and the spread of about 2 dB between states 0 and 9, which differ mainly in their signs, is the same on the transistors.

The composition neglects the harmonics that a section sends into its BM and the Wilkinson, any change of the section's port reflections and reverse gain with level, and every coupling between the paths outside their RF ports, as in section 3. Each section was simulated with the other path at code 0 and undriven, so a shift of the shared bias lines with the other path's drive is left out too.

The compression points lie from -6.8 to -3.0 dBm forward and from -3.9 to -0.2 dBm backward over the states and corners, with no state left as a bound. Going backward the signal passes a BM, with its loss of 2.5 to 2.8 dB at 14 GHz (block files of the band run), before it reaches a section, which puts the backward points about 2.8 dB higher. Among states of similar codes the point spreads by about 2 dB with the signs. A section's phase moves with its drive by its own amount at each code, at +3 dBm by about +17° at full code and -23° at code 1 at typical, and whether this turns the I and Q contributions towards or away from each other depends on sign_i and sign_q.

The band run of 2026-12-22 took 187 s with two cores. The compression run, started the same day with three cores, took 2,358 s: the model bench about 2 minutes, the section transients 31 to 34 minutes a corner for 416 runs (4.5 to 4.9 s each), and the channel check 5 to 6 minutes a corner for 64 runs.

## 8 Planted fault

`tests/faults/feed_bypass.patch` types both feed bypass capacitors of the match a thousand times too small (w=1.2u l=1.2u in place of 38u, about 2 fF in place of 2.2 pF). The input feeds of the I and Q pairs then meet at vg1 through their feed switches with no bypass at either feed, so the paths couple outside their RF ports, which the model does not hold (section 3). It is a `[[fault]]` entry of `signoff/blaps.toml` that must fail model_agreement.

The table below gives the bench's figures with and without the fault, forward / backward, on the folded extraction of the core. Those without the fault come from the model bench runs of the band record (commit 9ba70c9). Those with it come from `signoff sim signoff/blaps.toml model --corner C`, one corner at a time, on a copy of commit 73a4455 with the patch applied by `patch -p1`. The circuits are the same in both commits.

| Figure | Typical | Slow and cold | Fast and hot |
|---|---|---|---|
| agreement, no fault (deg) | 0.12 / 0.36 | 0.46 / 0.04 | 0.36 / 0.43 |
| agreement, fault (deg) | **1.97** / 0.19 | 0.21 / 0.23 | **2.55** / 0.99 |
| state phase difference, no fault (deg) | 0.68 / 0.76 | 0.73 / 0.79 | 0.57 / 0.69 |
| state phase difference, fault (deg) | 3.78 / 0.32 | 4.21 / 0.46 | 2.91 / 1.49 |
| transistor RMS phase error, fault (deg) | 4.99 / 2.27 | 3.91 / 2.43 | 6.07 / 3.09 |
| transistor mean gain, fault (dB) | -22.57 / -22.55 | -26.01 / -26.06 | -20.10 / -19.96 |

A capacitor a thousand times too small on vcas (xcc of the bias, w=0.63u l=0.63u in place of 20u) was also tried in the same way. vcas reaches the pairs only through the stacked-gate switches and their 1 pF bypasses, and agreement stayed at 0.13 / 0.36° at typical, so it was not kept.

With the feed bypass fault the row fails at typical and at fast and hot. The bench completed at every corner, in 93 to 133 s a corner with the fault. At slow and cold the states differ by 4.21° RMS forward, but the model's and the transistors' RMS errors happen to lie within 0.21° of each other, so agreement_deg, a difference of two RMS values, does not show it there. The fault also takes 12 to 14 dB off the transistor channel's mean gain in this bench, far under the specification's -12 dB, but the states bench was not run with the fault.
