# BLAPS passive blocks

## 1 Design

The passive blocks of the channel are a transformer quadrature hybrid, a lumped Wilkinson combiner and the reflective load of the biphase modulator (BM). All are single-ended, for 50 Ω at 14 GHz, and built from the project's coil model and the PDK's cap_cmim and rppd devices. The BM is a second hybrid whose thru and cpl ports each end in a reflective load with its switch transistor. The switches are in the core block, so the BM has no file of its own and is assembled in its testbench.

Every coil is an ideal inductor with a fixed series resistance that gives Q = 10 at 14 GHz, because the PDK has no inductor model. At Q = 10 the ideal element values no longer hold, so each block was fitted with its coil loss. The fits were made with a numerical search on a linear nodal model (coil model and ideal capacitors), then set to MIM plate sizes and checked in ngspice with the PDK devices. The BM load was tuned in ngspice at the three corners at once. The search itself is not part of the project, and the testbenches of Section 6 check its result.

## 2 Coil model

The file circuit/coil.spice contains the two models below. Every block that uses a coil includes it by relative path.

| Subcircuit | Ports | Parameters | Content |
|---|---|---|---|
| coil | a b | l (default 1 nH) | L in series with R = 2π · 14 GHz · l / 10 |
| coil_pair | p1 p2 s1 s2 | l1, l2 (1 nH), k (0.7) | two such coils coupled by k, dots at p1 and s1 |

The resistance is fixed, so Q rises in proportion to frequency.

## 3 Quadrature hybrid

The hybrid is a coupled-coil pair with MIM caps to vss at the four ports and a coupling cap across the pair at each end, after "A Novel Switch-Less Active Bi-Directional Phase Shifter With In-Out Impedance Equalization via Staggered Structure for Ku-Band Applications", Section IV-B, equation (14). It has the ports below.

| Port | Function |
|---|---|
| in | input, dotted end of the primary |
| thru | direct output, 90° behind cpl |
| cpl | coupled output, dotted end of the secondary |
| iso | isolated port, 50 Ω load at the channel input, BM output |
| vss | ground of the caps |

With Q = 10 coils the odd mode (L(1 − k)) is far lossier than the even mode, so an equal-cap design cannot hold the split, quadrature and isolation together. The fitted set gives up the end-to-end symmetry. Its values are listed below.

| Element | Value | Device |
|---|---|---|
| Coils, each | 0.755 nH, k = 0.75 | coil_pair |
| Shunt caps at in and cpl | 54 fF each | cap_cmim 5.95 × 5.95 µm |
| Shunt caps at thru and iso | 42 fF each | cap_cmim 5.24 × 5.24 µm |
| Coupling cap, in to cpl | 122 fF | cap_cmim 8.97 × 8.97 µm |
| Coupling cap, thru to iso | 190 fF | cap_cmim 11.20 × 11.20 µm |

k = 0.75 assumes a broadside pair on the two top metals. It loses about 0.25 dB less than a fit at k = 0.707. The split is equal and in quadrature seen from in (and, by reciprocity, into in). Seen from iso it is 0.43 dB unequal and 98° apart (ngspice, typical), which sets the output match of the BM (Section 5.4). A fit that treats all four ports alike reaches only 15 dB of isolation at Q = 10.

## 4 Wilkinson combiner

Each branch is one C-L-C quarter-wave section of 70.7 Ω, and the two sum-side caps are merged into one plate. Its ports are sum (the 50 Ω common port), a and b (the branch ports) and vss. The values are listed below.

| Element | Value | Device |
|---|---|---|
| Branch coils | 0.80 nH each | coil |
| Cap at sum | 291 fF | cap_cmim 13.88 × 13.88 µm |
| Caps at a and b | 152 fF each | cap_cmim 10.00 × 10.00 µm |
| Isolation resistor | 100 Ω | rppd w = 3 µm, l = 0.9 µm |

The caps sit 6 to 10 % below their lossless values. A fitted isolation resistor of 113 Ω moved match and isolation by under 1 dB, so 100 Ω was kept. The rppd heads carry about a quarter of the 100 Ω, and their resistance does not follow the sheet corner.

## 5 Biphase modulator

### 5.1 Structure

The BM input is the hybrid port in and its output is iso. Each of thru and cpl drives one reflect cell (ports port, sw, vss), whose sw node is the drain of a switch transistor with source and bulk at vss. Turning both switches on inverts the path, as described in "A Novel Switch-Less Active Bi-Directional Phase Shifter With In-Out Impedance Equalization via Staggered Structure for Ku-Band Applications", Section IV-C. Sign 0 has the switches off and sign 1 has them on.

### 5.2 Reflective load

The load is a series coil Ls from port to sw, with Rp and a MIM cap Cp from sw to vss. Its values are listed below.

| Element | Value | Device | Purpose |
|---|---|---|---|
| Ls | 0.416 nH | coil | on-state reactance near +j37 Ω, tunes out the off-state capacitance |
| Cp | 46 fF | cap_cmim 5.48 × 5.48 µm | 40 % of the off-state capacitance as MIM |
| Rp | 4.2 kΩ | rppd w = 0.5 µm, l = 8.0 µm | holds the drain at vss when off, trims the off-state magnitude |

Cp is an addition to the Ls and Rp load of Section IV-C. The lossy hybrid turns a ±10 % MIM corner into a sign error of about ±4° when the off state rests on the switch capacitance alone. With 40 % of that capacitance in MIM, the load follows the hybrid over the capacitor corners. Ls moves the sign by about 0.5° per 10 pH, so a drawn coil within 20 pH of its value keeps the sign within about 1°.

### 5.3 Switch

The values of Section 5.2 hold only for the switch and gate feed below, which belong to the core block.

| Item | Value |
|---|---|
| Device | sg13_lv_nmos, w = 154 µm, l = 0.13 µm, ng = 22 |
| Drain, source, bulk | sw of one reflect cell, vss, vss |
| Gate feed | own 10 kΩ resistor per switch (rppd w = 0.5 µm, l = 19.4 µm) from a sign line |
| Sign line | vdd for sign 1, 0 for sign 0 |
| On resistance, off capacitance | 3.95 Ω, 69 fF at 14 GHz (typical, gate floating through its feed) |

The feed resistor lets the gate float at 14 GHz, which lowers the off-state capacitance from about 0.64 to 0.45 fF per µm of width. A feed of 2.5 to 20 kΩ kept the sign error under 0.3° and the loss difference under 0.13 dB at typical. A shared 10 kΩ feed for the two switches of one BM gave a sign error of 11.6°, and a gate held at 14 GHz by a low impedance gave 21.6° (both at typical). Gate leakage through the feed left the gates within 10 mV of their lines at every corner and crossing that was run.

The hybrid coils and Ls give DC paths from in and iso to the switch drains, so in sign 1 both BM ports are tied to vss through the coils and the switches. The neighbouring blocks must block DC. The same holds for the input hybrid (in to thru, cpl to iso) and the Wilkinson (sum, a and b).

### 5.4 Simulated figures

The figures below are from the testbench bench/bm.cir at 14 GHz. For each hand run of ngspice 45 the corner lines and the temperature were set in a copy of the deck. The sign line of sign 1 is the parameter vdd.

| Figure | Typical (tt, 1.2 V, 27 °C) | Slow and cold (ss, 1.08 V, −20 °C, wcs) | Fast and hot (ff, 1.32 V, 85 °C, bcs) |
|---|---|---|---|
| bm_sign_error_deg | 0.10 | 0.08 | 0.62 |
| bm_loss_db | −2.62 | −2.79 | −2.57 |
| bm_loss_diff_db | 0.04 | 0.02 | 0.09 |
| bm_s11_db | −32.8 | −32.0 | −22.9 |
| bm_sign_error_band_deg (13 to 15 GHz) | 8.0 | 9.1 | 7.9 |
| bm_s11_band_db (13 to 15 GHz) | −23.6 | −22.3 | −20.1 |

The loss is about 1.9 dB better than the BM budget of −4.5 dB, and the sign error is well inside the 1.5° budget for hybrid quadrature and BM sign error. In a further hand run the output match at iso, worse state, was −17.1, −16.0 and −17.7 dB at 14 GHz, and −16.1, −14.9 and −17.3 dB over 13 to 15 GHz at the three corners.

The sign error grows to 8 to 9° at 15 GHz, because the off state's series resonance has a steeper reactance slope than the on state's coil. The phase rows of the specification are at 14 GHz, so this spread only shows in band-edge figures.

The same testbench was run once at the crossings below. The sign error stays under 1.6° in every case.

| Case | MOS | res, cap | vdd (V) | Temp. (°C) | Sign error (°) | Loss (dB) | Loss diff. (dB) | S11 (dB) |
|---|---|---|---|---|---|---|---|---|
| Slow and hot | ss | wcs, wcs | 1.08 | 85 | 1.25 | −2.97 | 0.14 | −31.6 |
| Fast and cold | ff | bcs, bcs | 1.32 | −20 | 0.39 | −2.45 | 0.06 | −22.9 |
| Fast and hot, low supply | ff | bcs, bcs | 1.08 | 85 | 0.42 | −2.77 | 0.29 | −22.9 |
| Slow MOS, bcs caps | ss | wcs, bcs | 1.08 | −20 | 1.60 | −2.67 | 0.24 | −22.9 |
| Fast MOS, wcs caps | ff | bcs, wcs | 1.32 | 85 | 1.03 | −2.83 | 0.16 | −32.1 |
| Typical MOS, wcs caps | tt | typ, wcs | 1.2 | 27 | 0.57 | −2.81 | 0.16 | −32.0 |
| Typical MOS, bcs caps | tt | typ, bcs | 1.2 | 27 | 1.08 | −2.54 | 0.09 | −22.9 |
| sf | sf | typ, typ | 1.2 | 27 | 0.46 | −2.64 | 0.05 | −32.8 |
| fs | fs | typ, typ | 1.2 | 27 | 0.69 | −2.61 | 0.03 | −32.8 |

## 6 Testbenches

Both testbenches are plain ngspice decks that run an S-parameter analysis from 12 to 16 GHz with 50 Ω ports. They set no temperature, and their kit .lib lines serve hand runs only. The printed figures are defined below.

| Figure | Testbench | Definition |
|---|---|---|
| bm_op_ok | bm | 1 when the on gates sit within 10 mV of their line (above 1.0 V), the off gates within 10 mV of 0 and every switch drain within 1 mV of vss. Otherwise the deck stops with exit code 1 before the S-parameters. |
| bm_sign_offset_deg | bm | phase of −S21(sign 1) / S21(sign 0), the signed offset from 180° |
| bm_sign_error_deg | bm | magnitude of bm_sign_offset_deg |
| bm_loss_db | bm | weaker \|S21\| of the two signs |
| bm_loss_diff_db | bm | difference of the two \|S21\| |
| bm_s11_db | bm | worse S11 of the two signs |
| bm_sign_error_band_deg, bm_s11_band_db | bm | worst of the two figures above over 13 to 15 GHz |
| hybrid_amp_imbalance_db | passives | difference of \|S21\| (thru) and \|S31\| (cpl) |
| hybrid_phase_error_deg | passives | deviation of the phase of S31 / S21 from +90°, so a lagging cpl reads as 180° |
| hybrid_loss_db | passives | weaker of \|S21\| and \|S31\|, 3 dB split included |
| hybrid_excess_loss_db | passives | \|S21\|² + \|S31\|² in dB |
| hybrid_s11_db | passives | worst return of the four ports |
| hybrid_isolation_db | passives | worse of S41 and S32 |
| wilkinson_loss_db | passives | weaker of the sum-to-branch transmissions, 3 dB split included |
| wilkinson_excess_loss_db | passives | wilkinson_loss_db plus 3.01 dB |
| wilkinson_s11_db | passives | worst return of the three ports over 13 to 15 GHz |
| wilkinson_isolation_db | passives | worst branch-to-branch transmission over 13 to 15 GHz |

The testbench bench/passives.cir gave the figures below, at 14 GHz unless the definition says otherwise, in hand runs at the same three corners.

| Figure | Typical | Slow and cold | Fast and hot |
|---|---|---|---|
| hybrid_amp_imbalance_db | 0.01 | 0.25 | 0.32 |
| hybrid_phase_error_deg | 0.11 | 0.06 | 0.16 |
| hybrid_loss_db | −3.74 | −3.91 | −3.86 |
| hybrid_excess_loss_db | −0.72 | −0.77 | −0.68 |
| hybrid_s11_db | −26.1 | −27.2 | −24.2 |
| hybrid_isolation_db | −24.4 | −22.5 | −27.1 |
| wilkinson_loss_db | −3.84 | −3.90 | −3.78 |
| wilkinson_excess_loss_db | −0.83 | −0.89 | −0.77 |
| wilkinson_s11_db | −20.9 | −17.7 | −23.6 |
| wilkinson_isolation_db | −18.7 | −20.7 | −16.8 |

The hybrid meets its −4.0 dB budget at typical and the −4.3 dB budget at slow and cold. The Wilkinson meets −3.9 dB at typical and comes to −3.90 dB at slow and cold, inside its −4.1 dB budget.
