# BLAPS design notes

Each note records one failure met while the first channel was designed, with
its cause and fix. Figures come from the named runs on the schematic.

## 1 DAC units stuck off

The first operating point gave 3 uA in the stacks at full code. The gate
switch of each DAC bit was declared with a port named `out` but wired to an
internal node `gate`, so no unit gate ever reached the gate line. The port was
renamed, and the stacks then carried about 4 mA (hand run of `dc` on bias and
core at typical).

## 2 Reference current three times too high

With a 5 um rppd leg the constant-gm reference gave about 100 uA and the
stacks 10 mA. The resistor was lengthened to 13 um, which gives 33 uA, one DAC
unit, at typical.

## 3 Input device in triode from a triode-drop cascode bias

A cascode bias built as a Vgs plus the drop of a triode device left M1 0.13 V
inside triode at all three corners, because the drop fell with the corner's
current. vcas now comes from a diode-connected device with a seventh of the
W/L of M2 at the same current density, which tracks the overdrive.

## 4 Full-code point on the edge of saturation

With an exact 1:8 top-gate replica and `vg1` set for exactly full-code
current, the replica's operating point settles wherever channel-length
modulation balances, and M2 landed 40 mV inside triode. The `vg1` replica is
now 4 % wide, so M1 limits the stack at full code, the top gate rises towards
vdd, and M2 gets its Vds back. Full code is capped 4 % under 15 units, which the
code table absorbs. M2 is still 17 mV short of PSP's Vdsat at typical
(`core.sat_margin_v`), which is listed as open.

## 5 Pair gain far below the budget

The core bench gave a pair gain of -2.0 dB between the matches at typical,
against +7.5 dB in the budget. Each port carries about 500 fF (M1's gate and
M6's drain, or M3's drain and M4's gate), so the Q = 10 feed coil that tunes it
out has only about 200 ohm of loss resistance, and the transadmittance of the
stack falls to 23 mS at 14 GHz. Narrower cascodes or a narrower pair did not
raise it. Retuning the match (0.24 nH, 294 fF) moved the response from 15 GHz
down to 14 GHz. The pair gain stays an open item.

## 6 BM sign error from the switch gates

The BM switches were first drawn at 108 um with their gates on the sign line
itself. The low-impedance gate turned the off-state capacitance into a lossy
branch and gave 21.6 deg of sign error. The switches are now 154 um, each
behind its own 10 kohm rppd gate resistor, which keeps the error under 0.7 deg
at the three corners (bench `bm`).

## 7 A start-up fault hidden by the supply ramp

With the start-up device disabled, the reference still started on both the
10 ns and the 1 us supply ramps, through junction leakage and coupling. Only a
start after power-down, where every node of the loop is held at its off rail,
showed the missing start-up (0 mA). The start-up bench therefore ends with a
power-down pulse, and the planted fault is judged on all three cases.

## 8 Function transient too slow at a 2 ps step

With a 2 ps maximum step the 913 ns function run was heading for about 50
minutes. The maximum step is now 20 ps, and the RF source is switched on only
inside the eight 2 ns windows, so the step control shortens the step only
there.

## 9 Saturation margin against full-code current

A wider `vg1` replica caps full code harder and gives M2 its Vds back, but it
costs stack current. In hand runs of the DC fixture on bias and core, 26 um
left M2 17 to 41 mV inside triode over the three corners at 3.80 mA (typical),
while 28 um gave +15 to +41 mV at 3.50 mA, with codes 13 to 15 within 2 % of
each other. The mean gain is already short at slow and cold, so 26 um was
kept, and the margin stays an open item.

## 10 Pair mu below 1 at the bottom of the sweep

The pair seen at its own ports, fed through the bench's ideal 1 uH chokes, has
mu of -0.36 at 0.1 GHz at full code, forward, and again backward. Its gate port
reflects with |S11| = 1.00016 there, a conductance of about -2 uS, while S21 is
3.7. Hand runs of the same fixture traced the negative conductance to the
cascode gate: at 0.1 GHz its 1 pF bypass and the vcas line leave M2's gate
about 1 kohm off ground, and M1's gate sees that through Cgd. An extra 4 pF on
the cascode gates brought |S11| under 1 (0.99985), but mu only rose to 0.32,
and 4 pF more on the top gates gave 0.39, because the bare gate port is nearly
lossless at 0.1 GHz while S21 stays high. The whole channel stays at mu 1.004
or more over 0.1 to 50 GHz in all 128 states (bench `stability`, all three
corners), and an impulse at every port and cascode node decays to under 1 %
of its first swing within 2 ns. The circuit is unchanged, and the stability row
stays open.

## 11 Crossing of slow transistors with low-resistance passives

The core bench, run by hand at ss, 1.08 V, -20 C with passives bcs, gave
3.0 mA in the stack, M2 70 mV inside triode and a pair gain of -2.6 dB. At
ff, 1.32 V, 85 C with passives wcs it gave 4.7 mA, every device saturated
(+24 mV least) and +0.9 dB. The low-resistance corner raises the reference
current as the headroom case predicted, and the top gate then cannot lift M2
out of triode. This case is kept open with the crossings.

## 12 Backward states measured before ready

The function bench at slow and cold passed only 4 of 8 states, all of them
forward. Saved waveforms showed that each window opened 60 ns after its word
changed, while the sequencer raises ready 8 clock edges (80 ns) after a word
arrives, and at slow and cold the backward top gates were still moving. The
windows now open 90 ns after each word, and the run passed 8 of 8 at slow and
cold.

## 13 Wider stacked-gate switches broke the operating point

Switches four times wider between vtop and the top gates settled the gates
faster, but at slow and cold ten of twelve operating points of the channel
needed ngspice's transient fallback, and the table bench ran out of its 10
minutes. A hand run of twelve states took 35 s against 7 s with the narrow
switches, which were restored. The wider switch from vg1 to each feed
(48 um PMOS) is kept, because it moves the feed bypass by 0.45 V in about
30 ns at slow and cold and did not disturb the operating point.

## 14 Bench slips

Five bench faults were met and mended before their figures were trusted.
The wakeup deck first printed no wake_ns, because ngspice's control language
reads `<` and `>` as redirection, so the comparisons were rewritten with `lt`
and `gt`. The stability bench expected four columns per vector from `wrdata`,
which writes three (frequency, real and imaginary part). Its first decay
figure, the late peak over the early peak of each node's deviation, read
0.92 on the inner node of the idle stack, which only holds its charge, so the
figure is now the late peak-to-peak swing over the early one. A global
`method=gear reltol=1e-4` in the sign-off configuration doubled the function
run's time and was removed, since no bench needed it. The function deck was
first committed with a 2 ps maximum step that had been changed only in a hand
copy, and it now carries the 20 ps step itself.

## 15 Headroom of the active stack at 1.08 V

The plan asks for every device of the active stack at Vds >= Vdsat + 50 mV
at full code, with the top gate at least the DAC's Vdsat + 50 mV under vdd.
The sum was written out first at ss, 1.08 V, -20 C and 3.4 mA, from single
PSP devices biased alone at that corner (hand runs, schematic):

| Term | First channel's sizes | With a 32u/0.5u DAC unit |
|---|---|---|
| M1 (200 um): Vdsat + 50 mV | 0.207 V | 0.207 V |
| M2 (320 um): Vdsat + 50 mV | 0.189 V | 0.189 V |
| M3 (400 um): Vgs at 0.4 V of source | 0.622 V | 0.622 V |
| Top gate needed | 1.018 V | 1.018 V |
| Top gate allowed, vdd - DAC Vdsat - 50 mV | 0.797 V (Vdsat 0.233 V) | 0.906 V (Vdsat 0.124 V) |
| Short by | 221 mV | 112 mV |

The sum does not close at 1.08 V with the gain kept. Four levers were tried
on the core bench at slow and cold (hand runs of bench/core.cir, schematic):

1. Every stack device twice as wide (M1 400 um, M2 640 um, M3 800 um) closes
   the sum to within 28 mV, but the port capacitance doubles and the best
   retuned match left a section gain of -8.7 dB against -1.5 dB. Rejected.
2. M3 and M6 in an isolated p-well with bulk on source take 36 mV off Vgs3,
   add 1 dB of section gain and halve the path phase spread against code, but
   Re(Y22)/Re(Y11) falls to 0.23, under the similarity row's 0.5, because the
   idle stack's drain junction now loads its port through the inner node. The
   sign-off LVS also cannot extract the well diode (pending row
   isolated_well). Rejected.
3. M2 alone twice as wide gains 29 mV of margin but loses 2.4 dB to the pole
   at the cascode node. Rejected.
4. A DAC unit of 32u/0.5u (8 fingers, 16 um^2, 0.9 % current sigma at gm/I of
   17) instead of 8u/1u lowers the DAC's Vdsat from 0.233 to 0.124 V and
   gives the top gate 109 mV. Taken.

With the DAC unit changed, the cascode diode xc2 was widened from 1.2 to
1.6 um so that M1 and M2 share what is left. The core bench then gives the
margins below (`signoff sim signoff/blaps.toml core`, schematic, and hand runs
of its operating point at the crossings). The plan's 50 mV is not met, and the
item stays open as sat_margin.

| Case | Stack current | M1 margin | M2 margin | DAC margin |
|---|---|---|---|---|
| typ | 4.98 mA | +3 mV | -5 mV | +92 mV |
| slow and cold, passives wcs | 3.51 mA | -1 mV | -36 mV | +49 mV |
| slow and cold, passives bcs | 5.04 mA | -3 mV | -83 mV | +20 mV |
| fast and hot, passives bcs | 6.96 mA | +12 mV | +4 mV | +148 mV |
| fast and hot, passives wcs | 4.91 mA | +2 mV | +53 mV | +196 mV |

## 16 Stack current against corner

The first channel's constant-gm reference on rppd gives I ~ 1/(mu R^2), so
the full-code current fell from 3.80 mA at typical to 2.34 mA at slow and
cold (-38 %). Four references were tried, each in hand runs of the reference
and of the core bench's operating point at every corner (schematic):

1. Constant-gm in weak inversion with rsil and short devices (80 um / 0.13 um,
   K = 4). The offset between the two NMOS from DIBL grows with temperature,
   and the current fell to 0.47 of typical at slow and cold. Rejected.
2. Vgs over R with its own start-up. It needs the NMOS Vgs, the PMOS diode
   and a Vds in series, about 1.15 V at slow and cold, and gave 7 uA instead
   of 27 uA there. Rejected.
3. Constant-gm in weak inversion with long devices (90 um / 1 um): the PMOS
   mirror left saturation at the larger current. Rejected.
4. Constant-gm in strong inversion with rsil (0.5 um x 215 um, 3 kohm).
   rsil's +3100 ppm/K cancels the mobility's drift (at tt and 1.2 V the
   reference moves +3.5 % at -20 C and -0.8 % at 85 C), and only rsil's
   +-14 % spread is left.
   Taken.

With the fourth, the reference current is about 0.77 of typical at slow and cold,
and the stack current 0.70 (3.51 mA against 4.98 mA), since the DAC units sit
at 0.18 V of Vds against the 0.55 V of their master diode, and channel-length
modulation takes another 9 %. The plan's bound of 15 % is not met. The
reference was set for 4.98 mA at typical so that slow and cold still carries
3.5 mA, and the stacks' current at typical is above the plan's 4 mA.

## 17 Port dampers on each pair

Each pair at its own ports had mu of -0.48 at 0.1 GHz (typical, full code,
forward, after the bias change), with |S11| at 1.0002 and S21 at 4.2. A
series rppd and 1 pF MIM from each port to ground gives the loss. In hand
runs of the stability bench's pair fixture (schematic) the resistor set the
least mu as below, with the section gain at typical from the core bench.

| Damper | Least mu, typ | Least mu, fast and hot | Section gain, typ |
|---|---|---|---|
| none | -0.48 at 0.1 GHz | | 1.59 dB |
| 20 kohm | 0.74 at 0.9 GHz | | |
| 10 kohm | 0.82 at 1.1 GHz | | 1.51 dB |
| 2.1 kohm | 0.98 at 1.7 GHz | 0.96 at 1.9 GHz | 1.27 dB |
| 1.7 kohm | 1.01 at 1.8 GHz | 0.995 at 2.1 GHz | 1.18 dB |
| 1.26 kohm | 1.02 | 1.02 | 1.05 dB |

Once the dip at 0.1 GHz is gone, a second one near 1.5 to 2 GHz remains,
where the ports still reflect 95 % and the reverse path carries 0.3 %. A
resistor that holds mu above 1 there costs 0.5 dB at 14 GHz, against the
0.2 dB the plan hoped for, because an RC damper's loss only rises with
frequency. The 1.26 kohm damper was taken.

The damper stalled the decay deck in its first picosecond (timestep too
small) with any of the kit's r3_cmc resistors, though not with an ideal one,
while the fixture's port blocks were 1 uF. The decay fixture now uses 1 nF
blocks, 1.6 ohm at 0.1 GHz. Its decay figure at typical is 0.00063 both
without the damper on 1 uF blocks and with it on 1 nF blocks.

## 18 Operating points that needed the transient fallback

At slow and cold, 8 of the 128 channel states, those with one path at code
0 to 3 and the other at 15, failed gmin stepping and needed source stepping,
and one needed the transient fallback. The cut-off stack leaves its inner
nodes floating. A 1 Tohm shunt on every node (`rshunt=1e12` in the sign-off
configuration, 1 pA at 1 V) lets every state converge directly, with the
supply current unchanged to six digits (hand runs of 3 states). The AC decks
now turn the transient fallback off (`optran 1 1 1 0 0 0`), so an operating
point that needs it fails the run, and the command benches fail on its note.
Dynamic gmin stepping is still taken in the core and bm decks, and completes.

At the crossing of slow transistors, -20 C and passives bcs, two backward
states (codes 11 and 14) still failed both gmin steppings and converged by
source stepping, which the command benches refuse. Raising the Newton limit
from 100 to 300 iterations (`itl1=300`) lets them converge directly (hand
runs of those states, supply current unchanged to five digits), and it went
into the same option line. Where dynamic gmin stepping is still taken, it is
for the same floating inner nodes of a stack at a low code, and it completes.

## 19 Code table searched on superposed path responses

The first code table was searched on the sum of two path responses, each
taken on the channel with the other path at code 0. It predicted 1.25 and
1.21 deg of RMS phase error at typical, while the channel gave 1.68 and
2.41 deg with it. The reflection at each port of a section changes with its
code (forward |S11| of the I section falls from 0.26 at code 0 to 0.08 at
code 15 in the typical block run), so one path's response through the hybrid
and the Wilkinson depends on the other path's code, which the sum leaves out.
The table is now searched on the block model's cascade of all 1024 code and
sign combinations, which holds these reflections, and is run on the channel
before it is written. With the table from `make table` the channel gives 1.15
and 1.03 deg at typical (doc/code_table.md).

## 20 Finger-split bias broke the operating point

The first finger-split netlist for the mismatch shares split every
multi-finger device, those of the bias block too. At slow and cold its states
run fell back to ngspice's transient operating point in two of five states
tried, after dynamic gmin, true gmin and source stepping had all failed, and
the whole run ran out of its 20 minutes. The bias block is not drawn, so its
devices keep one mismatch draw each in the judged row as well, and only the
core's devices are split now. With the core alone split, the same states
converged by dynamic gmin stepping (hand runs of the states deck).

## 21 A device split into fingers simulates with more capacitance

The drawn core is extracted one finger a device, so the mismatch shares run
on netlists whose core devices are split the same way. The splitter first
gave each finger the junctions of a lone single-finger device, which counts
every shared diffusion twice, and then 1/ng^2 of the whole device's totals,
on the belief that the PSP model divided given areas by ng twice. Hand runs
at tt, 27 C and 1 GHz, with the gate and source at 0 and 0.6 V on the drain,
settle it:

| Device | Drain capacitance | With junctions near zero | Junctions |
|---|---|---|---|
| 40u/0.13u, 8 fingers, kit's totals | 22.9 fF | 16.7 fF | 6.2 fF |
| 8 single fingers, 1/8 of the totals each | 29.9 fF | 23.7 fF | 6.2 fF |
| 8 single fingers, 1/64 of the totals each | 24.4 fF | 23.7 fF | 0.8 fF |
| 200u/0.13u, 40 fingers, kit's totals | 110.6 fF | 79.4 fF | 31.2 fF |
| 40 single fingers, 1/40 of the areas each | 149.2 fF | 118.3 fF | 30.9 fF |

A finger's share of the totals is 1/ng, and the splitter now gives it that.
The junctions then agree, and the remaining difference, 7 fF in 23 fF and
39 fF in 111 fF, is the model's overlap and fringe capacitance, which it
counts for every instance rather than for every finger. Sign-off's
extraction likewise simulates every finger as a device, with up to 20 %
more gate capacitance. The 14 GHz tuning of the matches and the code table
will therefore move when the extracted core replaces the schematic.

The reduced share run in doc/mismatch_shares.md was made with the 1/ng^2
split, so its nominal figures for the split stacks and BM switches (3.91 /
4.66 and 4.79 / 5.16 deg against 2.41 / 3.34 deg) hold too little junction
capacitance, and it is to be run again.

## 22 Time step of the function bench

The function bench runs with a 20 ps maximum step, 3.6 points per 14 GHz
cycle. It was run once at typical with a 5 ps step on the circuits and code
table of commit 8a875da (`signoff sim signoff/blaps.toml function --corner
typ` on a copy whose `tran` line alone was changed, 12 min 35 s against
5 min 0 s at 20 ps, both on a loaded machine). No state's phase error moved
by more than 0.0003 deg and no gain by more than 0.0001 dB, because the
step control already takes shorter steps while the source is on. The 20 ps
step is kept.

## 23 Wake-up slowed by the larger DAC units

With the 32u/0.5u DAC unit, the wakeup bench at slow and cold gave 253 to
260 ns against the 200 ns limit (148 ns before), and the function bench
passed 3 of 8 states there, because its first window opened before the
stacks had settled. Saved waveforms of the first wake-up (hand runs of the
wakeup deck) showed the gate line settled as before, in about 110 ns, while
each DAC unit's current was still rising 300 ns after the release. Every
bit switch passes the line to its unit gates with both of its devices near
threshold at slow and cold, and the unit gates now carry twice the area.
Switches four times wider brought the stack's settling to about 160 ns, and
eight times wider (8 um NMOS, 16 um PMOS) to about 141 ns, which was kept.
The wakeup bench then gave 141 ns and the function bench 8 of 8 at slow and
cold (`signoff sim`, schematic).

## 24 The extracted core in the channel

The channel was first run on sign-off's Magic netlist of the drawn core,
which holds each finger as a device: at slow and cold the states bench took
652 s against 126 s on the schematic and gave 9.8 deg (doc/layout.md section
6). `layout/fold.py` now folds the fingers that share gate, bulk and their
two diffusion nets into one instance, named after its schematic device, and
keeps all of Magic's capacitors and resistors; sign-off's LVS matches it to
the schematic. With no wiring capacitance at all, the folded netlist gives
the schematic's figures to five digits (2.107 / 1.147 deg at slow and cold),
so the folding itself moves nothing.

With Magic's wiring it gave 8.47 / 7.82 deg at slow and cold (`signoff sim
states`, folded extraction, the circuits of commit 5a42362 without the
estimated wire loads on the core's nets). The phase errors held
a term in the state angle of 11 deg, the mark of a sign that is not 180 deg.
Runs with parts of the wiring removed found the cause (states at slow and
cold, folded extraction):

| Wiring kept | RMS phase error (deg) | Mean gain (dB) |
|---|---|---|
| none | 2.11 / 1.15 | -11.30 |
| on the pair nets only | 3.11 / 2.14 | -12.35 |
| all but the BM switch drains | 3.66 / 2.70 | -12.36 |
| pair nets, BM switch drains and vss | 7.14 / 6.47 | -12.38 |
| all | 8.47 / 7.82 | -12.29 |

Each BM switch drain carries 16.8 fF of drawn wiring, and the reflect load
was sized for the schematic's switch alone: the bm bench, which now uses the
core's own switches, gave a sign error of 15.7 deg at typical. The MIM across
the switch went from 5.48 um to 4.06 um a side (46 to 25 fF), which gave
-0.03 deg at typical.

The pair ports carry about 60 fF more than on the schematic, most of it the
drain-to-source coupling of the finger strips (44 fF across M3 and M6, 36 fF
across M2 and M5). The match was swept again on the core bench's section at
typical: the shunt coil went from 0.24 to 0.225 nH and the series MIM from 14
to 18 um a side, which gave the section +0.25 dB against -0.29 dB with the old
match (schematic +1.04 dB). The I and Q port lines ran 2 um apart on Metal5
and coupled 3.9 fF; the table searched on the block cascade then predicted
0.98 / 1.00 deg and the channel gave 2.06 / 2.54 deg at typical. With 6 um
between them (0.9 fF) the table's channel check gave 0.96 / 1.27 deg
(`make table`). The table's mean-gain floor at typical was raised from -10.5
to -9.5 dB, since slow and cold lies about 2.3 dB below typical on the
extracted core. With -9.5 dB the states bench at slow and cold still gave
-12.015 / -11.92 dB, a miss of 0.015 dB (a run on the folded extraction
before commit 5173ef4), so the floor went to -9.0 dB, which gave -11.75 /
-11.85 dB in the CI run of commit 5173ef4.

## 25 Source stepping in one mismatch sample

With the channel on the extracted core, the first 40-sample states run at
slow and cold voided sample 40: in six states, dynamic and then true gmin
stepping failed, and ngspice went on to source stepping, which the benches
refuse. Every operating point of the channel, on the schematic as on the
extracted core, starts with dynamic gmin stepping, since Newton's method from
zero does not converge in 300 iterations; the cause of that was not traced.
Hand runs of that sample's deck: 1,000 iterations still needed source
stepping in six states, 500 as well, and 100 fixed gmin steps in all of them;
dynamic gmin steps of a factor of 3 or 2 in place of 10 (`gminfactor`)
converged in every state without source stepping. The RMS phase error of the
sample was 2.84916 / 1.86846 deg either way, so the solution is the same.
`gminfactor=3` is now one of the channel's options.

## 26 Longer top-gate replicas

The reduced mismatch-share run (doc/mismatch_shares.md) puts the top-gate
replicas first. The kit draws a threshold spread of 3.9 mV um over the root of
the gate area and a length spread of 2 nm for each instance, so a longer
replica cuts both. The replica was drawn longer in a working copy, with the
Q DAC's drop moved clear of the damper on the Q port spine, which the wider
replica had shorted to qvtop (LVS found it). DRC and LVS were clean after
that. The core bench at typical on the folded extraction gave the figures
below.

| Replica r1, r2, r3 | Stack current (mA) | vtop (V) | Least Vds - Vdsat (mV) | Section gain (dB) |
|---|---|---|---|---|
| 25, 40, 50 um at 0.13 um (drawn) | 4.98 | 0.951 | -5 | +0.26 |
| 50, 80, 100 um at 0.26 um | 1.76 | 0.480 | -285 | -14.86 |
| 25, 40, 50 um at 0.26 um | 3.70 | 0.618 | -230 | -5.86 |
| 18.5, 29.6, 37 um at 0.26 um | 4.73 | 0.777 | -138 | -1.57 |

At 0.26 um the sg13_lv NMOS passes far more current for its width and length
than at 0.13 um, so the replica's copies of M1 and M2 no longer sit at the
main stack's node voltages. With the full-code current brought back, vtop
still fell by 0.17 V, M2 went 138 mV into triode and the section lost 1.8 dB,
which slow and cold cannot spare (-11.85 dB against -12 dB). The replicas keep
the main stack's length, and the change was not kept. A larger ratio at the
same length (1:4) doubles the DAC current, which costs about 1.5 mW at
typical, and the channel already takes 14.29 mW there on the extracted core
against the plan's 14 mW.

## 27 Code table scored at slow and cold

With the table searched on the typical cascade alone, the CI run of commit
5173ef4 gave 2.52 / 1.95 deg at slow and cold against 1.36 / 1.12 deg at
typical, and 28 of 40 mismatch samples within 4 deg. The samples' saved
responses were recombined offline with `blaps/measure.py`, each sample's
per-state error taken as the nominal error plus its own offset from it. On
typical's nominal error the same offsets would have left 38 of 40 within 4
deg, and the offsets scaled by 0.7 on the slow and cold nominal error 36 of
40. The nominal error at slow and cold was therefore the larger lever, and it
costs no power.

The search now adds the slow and cold cascade's score, at twice the weight of
typical's, with its own mean-gain floor of -11.7 dB. The grid of rotation and
radius still runs on typical, and the refinement starts from the 8 best grid
points instead of 4, because 4 ended in a table of higher total score (36.7
against 34.3 on the same responses). `make table` first runs the table bench
at slow and cold and hands its combinations, with their netlist digest, to
the typical run, which refuses them if the circuits differ.

The runs below were made on the folded extraction with the new table: `make
table` for typical, and `signoff sim signoff/blaps.toml states --corner
slow_cold --samples 40 -j 8` for slow and cold (10 min 16 s on eight cores).

| Figure | Table at typical alone (CI, 5173ef4) | Table scored at both |
|---|---|---|
| Cascade, typical (deg) | 1.02 / 1.08 | 1.27 / 1.67 |
| Channel, typical (deg) | 1.36 / 1.12 | 1.14 / 1.30 |
| Cascade, slow and cold (deg) | 1.97 / 1.57 | 1.14 / 1.15 |
| Channel, slow and cold (deg) | 2.52 / 1.95 | 1.60 / 1.19 |
| Mean gain, slow and cold (dB) | -11.75 / -11.85 | -11.70 / -11.79 |
| Cascade, fast and hot (deg) | 1.64 / 1.83 | 2.46 / 2.67 |
| Mismatch samples within 4 deg | 28 of 40 | 36 of 40 |

The mismatch row is met with no sample to spare. The worst sample gave 5.56
deg, and four samples fail forward and two backward. The full share run with
this table (doc/mismatch_shares.md) puts the top-gate replicas at 1.26 / 1.22
deg and the input-gate replica at 0.82 / 0.79 deg, and with the core's
fingers apart 40 of 40 samples lie within 4 deg. The fast and hot cascade
now misses the project's stretch row of 2.2 deg. A fast and hot term at a
weight of 0.3 held it at 1.95 / 2.17 deg but raised the slow and cold cascade
to 1.52 / 1.27 deg, so it was left out.

## 28 Crossings on the extracted core

`make crossings` on the circuits of commit 550c3f3 (doc/crossings.md) gave
two failures that the schematic run of commit e8b439c did not have.

At ss, 1.08 V, -20 C with passives bcs, the states bench failed: 26 of its
operating points went through dynamic and true gmin stepping to source
stepping, which the bench refuses. Hand runs of the same deck with
`gminfactor=2` and `1.5` in place of 3 were stopped after 29 and 43 source
steps. The cause was not traced. The core, bm and startup benches converged
there, and the stack current is 5.04 mA with M2 83 mV inside triode.

At ss, 1.08 V, 85 C with passives wcs, the mean gain is -13.03 / -13.13 dB
against the row's -12 dB, and -12.42 / -12.57 dB on the schematic. The stack
current there is 3.54 mA and the section gain -3.29 dB. Slow devices at 85 C
with high-resistance passives give the least stack current of the crossings.
The schematic run was made on other circuits and another code table, so the
0.6 dB between them is not the wiring's alone.

Neither is mended. Both stand in `signoff/pending` under crossings, with the
other crossing figures.

## 29 Source stepping in a bias-mismatch sample

In the full mismatch-share run with the table scored at slow and cold,
sample 30 of the bias group (mismatch in the bias block alone) failed: its
operating point went through dynamic and true gmin stepping to source
stepping, which the sample bench refuses, as in design note 25. Sample 30
of the channel's own 40-sample run, with mismatch in every device, converged
in the CI run of commit 550c3f3. It is kept in doc/mismatch_shares.md as a failed sample that
counts outside 4 deg, and `bench/mismatch_shares.py` now records such a
sample and goes on to the next group instead of stopping the run. The cause
was not traced.

## 30 Sequencer power-down current from the ungated clock

The plan gave the gated sequencer 3 uA of the 10 uA power-down budget. The
flow's power report of commit e7f3423 (`make sequencer-pd`, routed layout,
slow Liberty at 1.08 V and 125 C) gave 94.1 uA with clk running at 100 MHz
and gclk stopped, of which 0.42 uA was leakage. The clock gate stopped only
the gated part. The clk tree in front of the gate (11 buffers, most of them
delay buffers that clock-tree synthesis added to balance clk against gclk),
the four flip-flops of the rst_n and pd_req synchronisers and the gate
itself still switched every cycle, and drew almost all of it.

The synchronisers now run on gclk too, and the gate stays open until both
hold 1 as well as pd_req and pd (Sequencer, section 8), which gives
1.66 uA in the same report on commit 8d0ff00. Two other forms were tried on
copies first. Gating the synchronisers with an enable of pd_req, pd and
the reset synchroniser alone left pd_meta holding a sampled low pulse of
pd_req while gclk was stopped, so a later wake-up began one edge early from
a stale sample. The logic bench counted 145 failures against its model. A second gate for the synchronisers alone met
the model, but clock-tree synthesis put four buffers in front of the two
gates, about 30 uW with both gates closed.

## 33 Phase error at the edges of the band

The block model over the band (`make model-band`, doc/model_band.md, runs of
commit 9ba70c9) gives an RMS phase error of 1.1 to 2.7 deg at 14 GHz but 3.7
to 4.8 deg at 13 GHz and 5.8 to 7.0 deg at 15 GHz over the three corners. The
specification binds the phase error at 14 GHz alone, so no row fails. With the
BMs held at their 14 GHz S-parameters the error at 15 GHz falls to 1.2 to 1.7
deg at every corner, and at 13 GHz to 1.4 to 3.3 deg at typical and at slow
and cold, while holding the hybrid, the sections or the Wilkinson moves it by
at most 1 deg. The BM's own change of phase across the band is therefore the
cause at 15 GHz and most of it at 13 GHz. At fast and hot the 13 GHz error
rises from 4.42 / 3.95 to 5.11 / 5.10 deg with the BMs held, so there the BM
partly offsets another block. The model's figures were not checked against
the transistor channel away from 14 GHz. The fix is a BM whose response
changes less across the band, which is not made yet.

## 34 Touchstone files lost in a folder with capitals

A clean-clone CI run in a temporary folder named with capitals (/tmp/ci2.uxJt)
lost every Touchstone file of the states and stability benches: the benches
stopped on `fwd_00.s2p: missing`, ten rows gave no figure, and the planted
hybrid fault could catch nothing. ngspice lowers the case of the path that
`wrs2p` is given, so an absolute path into such a folder names a folder that
does not exist, and the command writes nothing and reports no error. `wrdata`
keeps the case. The states, stability and mismatch-share sample benches now
give `wrs2p` a bare file name, which lands in the run folder because ngspice
runs there. Every earlier run had a folder in lower case.

## 38 Length draw of the folded top-gate replicas

The full share run (doc/mismatch_shares.md) put the 1:8 top-gate replicas
(25, 40 and 50 um at 0.13 um) first, at 1.26 / 1.22 deg, and with every core
finger apart 40 of 40 samples lay within 4 deg against 36 of 40 folded. The
replica group was run again on 40 samples at slow and cold with the same fixed
seeds, once with the kit's length and width mismatch held off and once with
its threshold and mobility mismatch held off (`python3 bench/mismatch_shares.py
--samples 40 -j 2 --only top_replicas_threshold,top_replicas_length`, netlists
of commit 119b8c6 with every core device folded, overrides as in design note
39). The shares are given below, forward and backward.

| Terms on | Share (deg) | Worst sample (deg) | Samples within 4 deg |
|---|---|---|---|
| all four (share run of 2026-12-22) | 1.26 / 1.22 | 5.21 / 4.30 | 36 of 40 |
| threshold and mobility | 0.59 / 0.60 | 3.26 / 2.40 | 40 of 40 |
| length and width | 0.82 / 0.69 | 3.77 / 3.16 | 40 of 40 |

The length term is the larger, about 66 % of the two terms' summed variance
forward and 57 % backward. The two do not add as independent spreads (root sum
of squares 1.01 / 0.92 deg against 1.26 / 1.22 deg together). A sample's
figure is the RMS error over 64 states, which both terms move, so no such sum
was expected. A folded replica is one instance, so the kit gives its 5, 8 or 10
fingers one length draw of 2 nm sigma, 1.5 % of 0.13 um, while sign-off's own
extraction holds one device and one draw a finger. `layout/fold.py` now keeps
the 46 replica fingers one device a finger in the judged netlist and folds
every other device (doc/layout.md section 6), which costs no power. The
replicas' share on that netlist has not been run yet.

The threshold term stays. Its sigma falls with the root of the gate area, and
the length must stay at 0.13 um (design note 26), so halving it needs four
times the width. With the current density kept, each replica then passes four
times the current, a ratio of 1:2. The DAC would have to supply it with larger
unit currents rather than more units (design note 23), which costs about 4.5 mW
at typical, scaled from the 1.5 mW of the 1:4 ratio in design note 26. The
channel takes 14.48 mW there, so this was not done.

## 39 A zero mismatch sigma moved the other term's draw

The first override that held the kit's length term off set
`sg13g2_lv_nmos_dl_mm` and `_dw_mm` to 0. On one replica device (25 um, 0.13 um,
5 fingers, `mm_ok=1`), run by hand through `signoff sim` at slow and cold, the
length then stayed at its drawn 0.13 um, but the threshold shift moved from
+2.39 to -2.47 mV at seed 1 and from +2.12 to -1.62 mV at seed 2. The agauss
of ngspice, which the kit's device subcircuit calls, makes no draw for a zero
sigma, so every later draw of the sample moves up by one, and a run with one
term off would have held other threshold draws than the run with both on. The override now sets the held-off
sigmas to 1e-20 (`bench/split_fingers.py`). The draw is then still made and
scaled to nothing, and the term that stays on draws exactly what it drew
before, which `make mismatch-shares` checks on the same device before the term
runs (doc/mismatch_shares.md, section 3).
