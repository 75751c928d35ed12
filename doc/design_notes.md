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
so the folding moves nothing against the schematic (against sign-off's
netlist it does, doc/layout.md section 6).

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

## 31 Newton's method fails from zero in every state

Every operating point of the channel starts with dynamic gmin stepping,
because Newton's method from zero does not converge (design note 25). Hand
runs of one state of the states deck with Newton's method alone (`optran 1 0
0 0 0 0`), at typical and at ss, 1.08 V, -20 C with passives bcs, ended with
every node voltage in ngspice's last-node table not a number (NaN). An
operating point solved by gmin stepping and followed by Newton's method alone
in the same state gave NaN as well, so Newton's method does not start from
the last solution.

The kit's PSP 103 and r3_cmc models run through OSDI, and their Verilog-A
sources in the PDK hold no voltage limiting (`$limit`). From zero every
transistor is off, its conductances are many decades below those at the
solution, and nothing holds the first Newton steps inside the supply. The
runs show such steps: the r3_cmc warning "V(i1,c) voltage is greater than
specified by vmax", whose vmax the kit leaves at its default of 9.9e9 V, was
printed for the reference's rsil and for the port dampers' rppd in the
states run at ss, 1.08 V, -20 C with passives bcs and in the op-only run
below.

No block or loop of the circuit carries the fault alone. The bias block on
its own, with its pins driven, also gave NaN. Built up device by device from
its control logic, it first failed with the reference, whose pdb comes from
an inverter. The reference with an ideal pdb, or without its power-down
pull-up xpdp, converged, and so did the reference with its inverter at
typical. But the whole bias block without xpdp still failed, no single
device's removal made it converge, and as devices were added in order the
NaN came and went at unrelated devices. A nodeset on any one node of the
small reference deck, even on the start-up node, made it converge. In the
channel, nodesets on pgate and ngate, on the start-up node or on hiso did
not.

Gmin stepping fails in the same way where it fails. An op-only deck of the
128 states at ss, 1.08 V, -20 C with passives bcs had 17 points fail both
gmin steppings, and the last-node table of such a failure held NaN too. The
first 16 of these states run alone, in order, failed in 7. In one of them a
test resistor to ground of 1 Gohm made gmin stepping complete when it sat on
the inner node of the idle stacks, on the inner nodes of the NOR gates or on
vg1, and not when it sat on dline, pgate or hiso, nor at 100 Gohm on ia. The
outcome follows the states run before and small changes of the circuit, and
points to no node.

No circuit change was made, because neither a size nor a loop of the bias
block is the cause, and `circuit/bias.spice` is unchanged. Source stepping,
which ngspice tries after both gmin steppings, found every point in these
runs, and the benches now accept it with a check of the bias (design note
32). No nodeset was added to any bench.

## 32 Operating points found by stepping

Source stepping gives an operating point like any other, but the benches
refused it (design notes 18, 25, 28 and 29). The states bench failed at ss,
1.08 V, -20 C with passives bcs, where 26 points needed it, a sample of a
second seed base at slow and cold was void, and sample 30 of the bias group
of the mismatch-share run counted as outside 4 deg. The reference loop has a
zero-current solution besides the intended one, so a stepped point is
trusted only when its currents are shown.

Every command bench now reads the bias after each analysis, and
`blaps/spice.py` refuses the run unless every operating point carries the
currents below (`BiasCheck`). The reference is read on xn2, its resistor
branch. A port's current is that of its vdd feed plus its switch to vg1,
which is the whole DC current of the stack whose drain sits at that port,
whatever names the core's netlist gives its devices. The DAC unit mirrors
the reference branch and the stack carries 8 times its top-gate replica, so
the design current of an active stack is 8 x code x the reference current.

| Current | Accepted |
|---|---|
| Reference branch | 0.5 to 1.6 times 45 uA, its value at typical |
| Active stack at code 1 to 15 | 0.5 to 3 times 8 x code x the reference of the same point |
| Idle stack, and a stack at code 0 | at most 1 % of the full-code 8 x 15 x the reference |

The bands hold the spread of the design, not of one corner. Hand runs of
op-only decks of every code in both directions, on headers edited from
sign-off's, gave 31.2 to 57.1 uA of reference current and 0.87 to 2.37 times
the design current in the active stacks, highest at code 1, over typical,
slow and cold, slow and hot, fast and hot, ss, 1.08 V, -20 C with passives
bcs and ff, 1.32 V, -20 C with passives bcs, and at most 0.2 uA in an idle
stack (fast and hot). The highest reference current, at ff, 1.32 V, -20 C
with passives bcs, lay 7 % under the top of its band. These runs were made on
the rsil reference, whose current was 41 uA at typical. With the reference
of note 42, whose current rises when hot, fast and hot gave 64.3 uA, past the
first band of 0.5 to 1.5 times 41 uA, and the states bench there was refused
in every point. The band is now set on that reference (45.2 uA at typical),
and fast and hot lies 11 % under its top. A reference left off
or at twice its design current, a stack that is off when it should carry
current, and both stacks of a pair on fall outside the bands. A run whose
log shows gmin or source stepping and holds no bias reads is refused, and
the transient fallback ("transient op") stays refused whatever the currents.
The summary of the check goes to each bench's error stream, and a failure
names the first four points that missed. A hand run of two states at ss,
1.08 V, -20 C with passives bcs and pd asserted, where the reference is held
at 0.08 nA, was refused by the check. The same check on eight states with
the start-up device's gate tied to vss, as in the planted no_startup fault,
passed: gmin and source stepping found the intended 48.04 uA without the
start-up path.

The benches check the operating points below.

| Bench | Deck | Points read |
|---|---|---|
| states | states | the op and the S-parameter analysis of every state, each direction |
| states, mismatch sample | states | the S-parameter analysis of every state |
| shares_sample | states14 | the S-parameter analysis of every state |
| stability | channel | every state |
| stability | pairs, decay | each code and direction; the decay deck at the end of each transient, 3 ns after the kick |
| model, table | model_channel, model_* blocks | every state, every block setting |
| compression, channel_compression | compression_i, compression_q, compression_channel | an op of each code or state and direction ahead of its transients |

With the check, `signoff sim bench/crossings.toml states --corner
ss_cold_bcs --samples 0` on commit 4fb81ca (the core extracted and folded)
passed in 6 min 14 s. 26 of its 256 points were found by source stepping,
and all 256 carried 48.04 uA of reference current, 0.87
to 1.57 times the design current in the active stacks and at most 1.3 nA in
the idle ones. It gave 2.46 / 2.65 deg of RMS phase error, 0.51 / 0.52 dB of
RMS gain error, -9.26 / -9.41 dB of mean gain, -17.22 dB of worst S11,
-10.10 dB of worst S22 and 13.22 mW.

`signoff sim signoff/blaps.toml states --corner slow_cold --samples 4 -j 2`
with the same benches took 8 min 31 s. Its nominal run gave 1.60 / 1.19 deg,
-11.70 / -11.79 dB and 9.22 mW, as in CI, and the four samples gave 2.63 /
1.73, 2.28 / 1.83, 2.06 / 2.94 and 2.59 / 2.34 deg. None of their points
needed source stepping, and every one passed the check. The bias group of
the mismatch-share run, `signoff sim bench/shares.toml states --corner
slow_cold --samples 30 -j 2 -D group=bias --out build/shares/bias` (32 min),
simulated all 30 samples within 4 deg. Sample 30 found 2 of its 128 points
by source stepping, passed the check with 32.04 uA of reference current and
0.90 to 1.67 times the design current in the active stacks, and gave 1.73 /
1.29 deg. Samples 31 to 40 of that group were not rerun.

At typical, `signoff sim signoff/blaps.toml stability --corner typ` (2 min
16 s), `signoff sim signoff/blaps.toml model --corner typ` (2 min 50 s) and
`signoff sim bench/records.toml channel_compression --corner typ` (5 min
58 s) passed the check in every deck and gave mu of 1.004, 1.013 and 1.013,
an agreement of 0.13 / 0.36 deg and drops of 2.14 to 5.03 dB. The table
bench and the section transients of the compression bench were not run
with the check.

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

## 35 Loss along the path at slow and hot

At ss, 1.08 V, 85 C with passives wcs the mean gain was -13.03 / -13.13 dB
against the row's -12 dB. The block files of the model bench there
(`signoff sim signoff/blaps.toml model --corner slow_hot`, commit b92786b,
block model on the folded extraction) give the gains below at 14 GHz,
forward, each between 50 ohm ports.

| Block | Gain (dB) | Loss beyond an ideal block (dB) |
|---|---|---|
| Hybrid, in to thru / cpl | -3.89 / -3.69 | 0.78 |
| Section at code 15 (match, pair, match) | -3.30 | 3.30 |
| BM, sign 0 / sign 1 | -2.77 / -2.98 | 2.98 |
| Wilkinson, each branch | -3.90 | 0.89 |

The section's loss costs current or headroom to mend, so the passive blocks
were taken first. The BM was fitted again on a numerical model of its
coupler and loads, with the impedance of the drawn switch in each state taken
from the extracted core at every corner (hand runs outside the project). With
the switch as drawn no set of coupler and load values lowered the worse sign's
loss by more than 0.05 dB, because the on-state loss is set by the switch's
channel resistance and the coil's 3.7 ohm at +j37 ohm. The hybrid, however,
is passed three times along each path (once at the input and twice inside
each BM), and the Wilkinson once. Both had been fitted for 25 dB of match and
isolation. Fitted instead for the least loss with 22 dB at every port of the
hybrid (coils 0.698 nH, caps 45, 10, 164 and 128 fF) and about 18 dB at the
Wilkinson (coils 0.744 nH, caps 254 and 71 fF), the hybrid loses 0.49 dB at
typical against 0.73 dB and the Wilkinson 0.62 dB against 0.83 dB (block
files of the model bench). The reflect loads were tuned again for 180 deg on
the new coupler (Ls 0.432 nH, Cp 32 fF, Rp 10 kohm), which took the BM's
worse sign from -2.98 to -2.68 dB at slow and hot. The BM's sign error
over 13 to 15 GHz rose from 8.1 to 9.7 deg to 9.2 to 10.9 deg over the four
corners (bm bench).

The model bench at slow and hot, with the code table of commit b92786b, then
gave a mean gain of -12.68 / -12.52 dB (transistor channel), 0.45 dB better.
The blocks gained 0.75 dB between them, but the I path alone at code 15 moved
by -0.2 and +0.2 dB with its two signs in the cascade, because the reflections
between the sections, the BMs and the Wilkinson now favour the Q path. The
change was carried into note 36 and then given up (note 41).

## 36 Match and hybrid balance for the I path

The cascade of note 35 at slow and hot gave the I path alone at code 15
-14.17 / -13.64 dB (signs 0 and 1) against -12.52 / -12.81 dB for the Q path,
and the table's radius is set by the weaker path. The hybrid was fitted again
with its thru port 0.3 dB above its cpl port at typical, which leaves the two
within 0.1 dB at the wcs capacitor corner, and the reflect coil went to
0.442 nH to centre the sign error again. The match was swept on the core
bench's section at typical and at slow and hot (hand runs of bench/core.cir
on the circuits of commit b92786b with the match changed, folded extraction).

| Series MIM side, shunt coil | Section, typ (dB) | Section, slow and hot (dB) |
|---|---|---|
| 18 um, 0.225 nH (drawn) | +0.26 | -3.29 |
| 16 um, 0.225 nH | +0.22 | -3.24 |
| 18 um, 0.235 nH | +0.26 | -3.21 |
| 20 um, 0.235 nH | +0.32 | -3.21 |
| 20 um, 0.215 nH | +0.05 | -3.66 |

The match is flat within 0.1 dB near its drawn values, and 20 um with
0.235 nH was tried. With both changes the model bench at slow and hot, still
with the table of commit b92786b, gave -12.57 / -12.42 dB, and the I path
alone -13.89 / -13.34 dB. These circuits broke the S22 row once the table was
searched on them, and were not kept (note 41).

## 37 Full-code point and headroom at slow corners

Full code is capped under M1's saturated current (note 4). The input-gate
replica is 4 % wider than M1 / 8, so M1 limits the stack at 96 % of the
current that 15 DAC units ask for, and the top gate rises until the stack
carries it. The core bench now prints the stack current at codes 14 and 13
against code 15. The step from 14 to 15 is 2.4 to 3.1 % of full code at the
four corners and the step from 13 to 14 is 4.3 to 4.4 %, against one unit's
6.7 % (`signoff sim signoff/blaps.toml core`, every corner, folded
extraction, circuits of commit b92786b). Codes 14 and 15 are bunched by the
cap, and the cause of the short step from 13 to 14 was not traced.

The headroom sum at full code was read from the same operating point (hand
run of the core bench with its device voltages printed).

| Term | Slow and cold, 3.51 mA | Slow and hot, 3.54 mA |
|---|---|---|
| M1 Vdsat + 50 mV | 0.224 V | 0.248 V |
| M2 Vdsat + 50 mV | 0.208 V | 0.232 V |
| M3 Vgs | 0.608 V | 0.557 V |
| Top gate needed | 1.039 V | 1.037 V |
| Top gate allowed, vdd - DAC Vdsat - 50 mV | 0.902 V (Vdsat 0.128 V) | 0.863 V (Vdsat 0.167 V) |
| Short by | 137 mV | 174 mV |
| Top gate as simulated | 0.902 V | 0.904 V |

Without the 50 mV margins the stack needs 0.939 V at slow and cold, 13 mV
under the DAC's edge, and 0.937 V at slow and hot, 24 mV over it. When cold
the top gate settles where the replica carries the capped current with M1 at
its edge (-1 mV) and M2 36 mV inside triode. When hot the DAC's own Vdsat
rises by 39 mV and leaves it 9 mV of margin, so any more stack current at
slow and hot takes the DAC to its edge (note 40).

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

## 40 More stack current at slow and hot

The core bench at ss, 1.08 V, 85 C with passives bcs, a crossing added to
`bench/crossings.toml` as ss_hot_bcs (`signoff sim bench/crossings.toml core
--corner ss_hot_bcs`, folded extraction, circuits of commit b92786b), gave
4.94 mA, M2 87 mV inside triode, the top gate 11 mV past the DAC's edge and a
section gain of -1.32 dB, against 3.54 mA and -3.29 dB with passives wcs.
The low-resistance passives alone raise the reference current there, and
the section gains 2 dB although M2 sits deeper in triode.

To see what current alone buys with the wcs passives, the reference's rsil
was shortened from 215 um to 182 um in a copy (hand runs of the core bench,
folded extraction). This raises the reference by 40 % at every temperature.

| Corner | Stack current (mA) | M2 margin (mV) | DAC margin (mV) | Section gain (dB) |
|---|---|---|---|---|
| Slow and hot | 4.34 (3.54) | -64 (-31) | -2 (+9) | -1.53 (-3.29) |
| Slow and cold | 4.35 (3.51) | -63 (-36) | +32 (+49) | -0.21 (-1.97) |
| Typical | 6.15 (4.98) | -38 (-5) | +72 (+92) | +1.96 (+0.26) |
| Fast and hot | 8.60 (6.96) | -32 (+4) | +116 (+148) | +3.29 (+1.73) |

Figures in brackets are those of the drawn reference. The stack took 23 to
24 % more current at every corner, not the 40 % of a square law, and at slow
and hot the section gained 1.76 dB, about what the mean gain misses by,
with the DAC 2 mV past its edge. The same change at every temperature would
put about 3 mW more into the typical channel (estimated from the stack
currents, not simulated), past the 16 mW that power is held to, and takes
fast and hot to 8.6 mA, where the port dampers were not sized (note 17). It
was not kept. The current has to rise with temperature alone, from its
present value at 27 C, and at slow and hot the DAC's compliance has to be
raised before more current is asked there. Neither the replica loop nor such
a reference is built yet, and the mean gain at slow and hot stays open.

## 41 Code table radius against slow and hot

The code table holds the mean gain with two floors, -9.0 dB at typical and
-11.7 dB at slow and cold (note 27), and slow and hot lies about 1.3 dB under
slow and cold. A third floor can only act through these two, because `make
table` hands the search the slow and cold cascade alone. The search was run
by hand on the block cascades of commit b92786b (typical and slow and cold
from model bench runs on a copy, slow and hot from the model bench run of
note 35) with both floors raised.

| Floors, typ / slow and cold (dB) | Mean gain, slow and hot (dB) | Phase error, slow and cold (deg) | Gain error, slow and hot (dB) |
|---|---|---|---|
| -9.0 / -11.7 (committed) | -13.03 / -13.13 | 1.14 / 1.15 | 0.54 |
| -8.7 / -11.2 | -12.68 / -12.79 | 1.71 / 1.49 | 0.88 |
| -8.6 / -11.0 | -12.57 / -12.68 | 2.18 / 2.00 | 0.98 |

All figures are from the block model. Floors 0.5 dB higher moved slow and
hot by 0.35 dB and cost 0.3 to 0.6 deg at slow and cold, where the mismatch
row has no sample to spare (note 27). Floors 0.7 dB higher brought the RMS
gain error at slow and hot to within 0.02 dB of its 1.0 dB row. The floors
were left as they are.

The circuits of notes 35 and 36 give the table more room. On their cascades
the same searches gave -12.93 / -12.79 dB at slow and hot with the committed
floors and -12.55 / -12.40 dB with -8.7 / -11.2 dB, but 1.54 / 1.20 and 2.13 /
1.38 deg at slow and cold. `make table` on those circuits, followed by the
states bench at typical, slow and cold and slow and hot
(`signoff sim signoff/blaps.toml states --samples 0`, folded extraction,
circuits of notes 35 and 36 on commit b92786b), gave the figures below.

| Figure | Typical | Slow and cold | Slow and hot |
|---|---|---|---|
| Mean gain (dB) | -9.28 / -9.16 | -11.68 / -11.55 | -12.93 / -12.78 |
| RMS phase error (deg) | 1.46 / 1.93 | 2.11 / 1.07 | 2.46 / 1.42 |
| Phase consistency (deg) | 1.65 | 1.85 | 2.24 |
| Worst S22 (dB) | -6.30 | -5.82 | -5.98 |

S22 missed its -7 dB row at all three corners, since the new BM and
Wilkinson reflect more at rfb, and the phase consistency rose from about 0.6
to 0.9 deg to 1.7 to 2.2 deg. The mean gain at slow and hot moved by 0.2 dB.
The circuits of notes 35 and 36 were therefore not kept, and the circuits,
the code table and the phase table are those of commit b92786b.

## 42 Reference current rising with temperature

Note 40 showed that about 23 % more stack current at slow and hot closes its
mean gain, and that the same rise at every temperature costs too much power at
typical. The reference's current goes as 1/(mu R^2). With rsil alone
(+3100 ppm/K) the resistor's drift cancelled the mobility's, so the current was
flat with temperature. Half of the resistance is now rppd (+170 ppm/K) in
series with rsil, so the mobility's drift is only partly cancelled and the
current rises when hot. The total was set so that slow and cold keeps its
current. The rsil share was first 66 % (a rise of 14 % at slow and hot, not
enough) and then 50 %.

Hand runs on the folded extraction (`signoff sim signoff/blaps.toml` and
`bench/crossings.toml` with the core, startup, stability and states benches,
circuits of commit f6e6bc4 with the table of commit b92786b) gave the figures
below. Brackets hold those of the rsil reference.

| Corner | Stack current (mA) | M2 margin (mV) | DAC margin (mV) | Section gain (dB) |
|---|---|---|---|---|
| Typical | 5.41 (4.98) | -18 (-5) | +85 (+92) | +0.86 (+0.26) |
| Slow and cold | 3.55 (3.51) | -37 (-36) | +48 (+49) | -1.96 (-1.97) |
| Slow and hot | 4.29 (3.54) | -62 (-31) | -1 (+9) | -1.76 (-3.29) |
| Fast and hot | 8.07 (6.96) | -21 (+4) | +126 (+148) | +2.73 (+1.73) |
| ss, 1.08 V, 85 C, passives bcs | 5.50 (4.94) | -105 (-87) | -19 (-11) | -0.69 (-1.32) |

With the 1.26 kohm port dampers the pair's mu at fast and hot fell to 0.9997
at 8.2 mA, so the dampers were cut to 1.1 kohm, which brought it back to
1.012 and the channel's to 1.005. The states bench at slow and hot then gave a
mean gain of -11.63 / -11.53 dB (-13.03 / -13.13 dB before) and 2.08 / 2.67 deg,
and at typical 15.71 mW in the worst state against the 16 mW that power is
held to. M2 sits further inside triode when hot and the DAC reaches its edge
at slow and hot, but the codes still space out there: the step from code 14
to 15 is 2.5 % of full code at slow and hot and at ss, 1.08 V, 85 C with
passives bcs, and from 13 to 14 it is 4.4 and 4.3 % (`core.step_14_15`,
`core.step_13_14`, the same as in note 37). No replica loop was built. The code table was searched again on these circuits.

## 43 Port conductance ratio at 1.32 V with slow devices

At ss, 1.32 V, -20 C with passives wcs (crossing ss_high_cold_wcs) the core
bench gives Re(Y22)/Re(Y11) of 0.443 against the row's 0.5, where slow and
cold gives 0.530 (circuits of commit e68ba88). The extraction puts 44 fF
between the drain and the source of each top device (ib to xpi_n2, and the
same for m6 and the Q pair), from the PCell's Metal1 strips, which alternate
drain and source along all 80 fingers. The current that this capacitance
takes from the output port into the cascode node comes back out of the top
device's drain, so it leaves a negative conductance of about
omega^2 C_ds C_n2 / gm3 at the port, and at 1.32 V the top device's own
output conductance is smallest. The hand runs below were made with the core
bench (`signoff sim bench/crossings.toml core`) in a copy of the project.

| Change | Circuits | Ratio, ss_high_cold_wcs | Ratio, slow and cold | Pair gain, slow and cold (dB) |
|---|---|---|---|---|
| none | e68ba88 | 0.443 | 0.530 | -1.97 |
| port dampers 1.26 to 1.0 kohm | e68ba88 | 0.461 | 0.546 | -2.09 |
| drain-to-source capacitors of m3 and m6 halved in the extracted netlist (a what-if, not a layout) | e68ba88 | 0.585 | 0.669 | -2.01 |
| m3 and m6 narrowed to 320 um | e68ba88 | none, the layout script then shorts the dampers (LVS fails) | | |
| reference of note 42, dampers 1.1 kohm | f6e6bc4 | 0.454 | 0.541 | -1.96 |

The dampers move the ratio by 0.02 for each 0.1 dB of pair gain, so 0.5
would cost about 0.35 dB at every corner, more than slow and cold can spare.
The capacitance is the lever, and halving it gains 0.14 with no loss of
gain, but the PCell's strips are fixed by the device's width and not by its
fingers. A narrower top device, or a top device and cascode drawn on shared
diffusion to shrink the cascode node, needs a new layout of the pair. Neither
was done, and the crossing stays listed.

## 44 Code table weight and the mismatch row

On the circuits of note 42, with the top-gate replica fingers kept apart
(note 38), the table searched as before (slow and cold at twice typical's
weight) gave 1.44 / 1.96 deg nominal at slow and cold on the channel, and
35 of the 40 samples of CI's draw within 4 deg, one short of the row
(`make mismatch-yield SAMPLES=40 JOBS=7`, base 0, commit b4250e6, stopped
after that base). Note 27 found the nominal error at slow and cold to be the
larger lever, so the slow and cold score now counts four times. The search
then gave 1.21 / 1.09 deg on the slow and cold cascade and 1.28 / 1.43 deg on
the typical channel (1.11 / 1.18 deg before), and
`signoff sim signoff/blaps.toml states --corner slow_cold --samples 40 -j 7`
gave 1.72 / 1.24 deg nominal and 36 of 40 samples within 4 deg (worst 4.74,
4.30, 4.09 and 4.01 deg). The row is met with no sample to spare, short of
the 38 of 40 aimed at. The channel's nominal error at slow and cold lies 0.2
to 0.9 deg above the cascade's, from the coupling between the pairs that the
model leaves out (doc/model.md section 4).

## 45 BM sign error across the band

The BM bench gives a sign error within 2.3 deg of 180 at 14 GHz at every
corner but 8.1 to 9.7 deg at the band's edges, rising about 7 deg/GHz
(circuits of commit cadbd60). The series coil sits in both states, so the off
state's reactance, that of the coil less the off capacitance, is steeper
than the on state's. The coupler's isolation (-22 to -27 dB) and port match
(-23 to -25 dB) add about 2 deg/GHz more, and their phase moves with the
MIM corner. A BM within 3 deg needs both slopes removed and the corner
spread held.

A coupler with equal loads of reflection Gamma = (Z - Z0)/(Z + Z0) gives an
output (A + B Gamma)/(1 - C Gamma), where A is its leakage to the output
(isolation), B the product of through and coupled transmission and C its port
mismatch. Only Gamma changes sign with the state, so the sign error is
arg(Gamma_on/Gamma_off) - 180 deg plus about 2|A/(B Gamma)| + 2|C Gamma|
radians from the coupler. Two loads whose impedances multiply to Z0^2 at
every frequency give Gamma_on = -Gamma_off everywhere, an inductance L
against a capacitance L/Z0^2. With the series coil a = omega Ls present in
both states that duality holds at one frequency only, and the off state's
phase slope d(phi)/d(omega) is steeper by about 4a^3/(omega Z0 (a^2 + Z0^2)),
which is about 4 deg at the band's edges for 0.416 nH.

`bench/bm_fit.py` fits the BM on a numerical model of the coupler and its
loads. It takes the drawn switch's impedance in both states, the MIM scale
and the rppd resistance at each corner from ngspice runs of the folded
extraction, and reproduces the bm bench's sign error within 0.7 deg. Each
attempt below minimises the worst sign error over 13 to 15 GHz and the four
corners, with penalties for a loss step over 0.3 dB, a match over -15 dB and
a worse sign's loss over 3.0 dB at slow and hot. The runs were
`python3 bench/bm_fit.py ATTEMPT --seed 1` on commit 1857d00, and the table
gives the fit's own figures.

| Attempt | Free values | Worst sign error (deg) | Worst loss, slow and hot (dB) | Worst step (dB) |
|---|---|---|---|---|
| drawn | none | 9.07 | 3.23 | 0.68 |
| loads | Ls, shunt MIM, Rp, MIM at the port | 8.05 | 3.29 | 0.74 |
| coupler and loads | the coupler's coil and four caps as well | 8.49 | 3.04 | 0.53 |
| switch, coupler and loads | the switch width as well (1.48 times) | 7.27 | 3.03 | 0.45 |

A MIM from the port to ground makes the on state a parallel resonance, which
steepens it against the off state, and a wider switch lets the off state
carry less MIM. Together they flatten the sign within each corner to about
2.5 deg over the band (the last attempt gives -1.5 to +0.8 deg at typical).
What remains is a spread between corners of 12 deg (-6.1 deg at slow and
cold, +5.8 deg at fast and hot, at 14 GHz). With the MIM and rppd held at
typical at every corner (`--passives-typical`), the same values give -1.9 to
+3.1 deg over the band at all four corners, so the spread comes from the
passives' corners and not from the switch. Every capacitor of the coupler
and of the loads moves by 10 % between the wcs and bcs corners, while the
coils and most of the switch's off capacitance do not, so the BM's centre
moves by about 5 % and its sign by about 6 deg. The drawn BM holds that
spread to 3.7 deg at 14 GHz only because its loads' MIM tracks the
coupler's, at the price of the slope.

None of the three fits meets the budget, so no circuit was changed and the
table was not searched again. The lever left is a BM whose sign does not
depend on the LC products that the MIM corner moves, for example a coupler
and loads that use the switch's own capacitance and drawn metal in place of
MIM, or a load whose two states share every MIM so that a corner moves both
by the same phase. The wider switch also changes the drawn core. The band
rows and the BM's budget stand in signoff/pending.

## 46 Gain ledger at slow corners over the band

Every later margin draws on the same few tenths of a dB, so the gain is
booked in one ledger. The model bench prints each block's gain between
50 ohm ports at 13, 14 and 15 GHz, the worse path, sign and direction kept,
with the section at full code (`signoff sim signoff/blaps.toml model
--corner slow_cold` and `--corner slow_hot`, commit c9f76d6, circuits of
commit cadbd60). The channel's mean gain comes from the states bench of the
same circuits (`signoff sim signoff/blaps.toml states --corner CORNER
--samples 0`).

| Block (dB) | slow_cold 13 | slow_cold 14 | slow_cold 15 | slow_hot 13 | slow_hot 14 | slow_hot 15 |
|---|---|---|---|---|---|---|
| Hybrid | -3.87 | -3.89 | -4.13 | -3.87 | -3.89 | -4.13 |
| Section (match, pair, match), code 15 | -2.46 | -1.97 | -2.98 | -2.39 | -1.76 | -2.66 |
| BM | -2.93 | -2.79 | -3.22 | -3.13 | -2.98 | -3.26 |
| Wilkinson | -3.87 | -3.90 | -3.99 | -3.87 | -3.90 | -3.99 |
| Sum at full code | -13.13 | -12.55 | -14.32 | -13.26 | -12.53 | -14.04 |
| Channel mean gain, worse direction | -12.41 | -11.82 | -12.92 | -12.37 | -11.67 | -12.65 |
| Margin to the -12 dB rows | -0.41 | +0.18 | -0.92 | -0.37 | +0.33 | -0.65 |

The demands are served in this order.

| Demand | Needs at slow_cold (dB) | Status |
|---|---|---|
| Locked rows at 14 GHz with the table built at typical, the law straightened (R17) | 0.4 to 0.6 against 0.18 of margin | open |
| Mean gain at 13 and 15 GHz | 0.41 and 0.92 | open |
| Aim of -11.5 dB at 14 GHz | 0.32 | open |

A saving is booked only once a channel run shows it, and none has yet.

| Lever | Shown by | Saving | Booked |
|---|---|---|---|
| Hybrid and Wilkinson fitted for loss at 22 and 18 dB of match (note 35) | block files at typ | 0.24 and 0.21 dB | no, the table searched on them broke the S22 row (note 41) |
| BM coupler and loads fitted for the band (note 45, second attempt) | bm_fit.py, no channel run | 0.19 dB of the worse sign's loss at slow_hot over the band | no |
| Section match widened over the band | not tried | | no |

The section is the largest item of the band: it loses 0.5 dB more at 13 GHz
and 1.0 dB more at 15 GHz than at 14 GHz at slow and cold, where the BM loses
0.4 dB more at 15 GHz and the hybrid 0.2 dB. The match between each pair port
and its neighbour is tuned at 14 GHz, and its Q = 10 coil resonates the pair
port's 0.5 pF, so the band's gain is first a question of the section's
bandwidth, then of the BM.

## 47 Operating points stepped at once

Each operating point of the states bench cost about 1,400 Newton iterations,
and most of the CI time went into them. The nominal run solved every state
twice, once in its `op` and again in the S-parameter analysis, and each
solution first ran Newton's method from zero, up to the 300 iterations that
sign-off's `itl1` allows, before dynamic gmin stepping began (design note 31).
Hand runs of two states at slow and cold with `rusage` counted 1,404
iterations a state as the bench stood, 752 with `option noopiter`, and 376
with `option noopiter` and the S-parameter analysis alone.

Every `op`, `sp` or `tran` command of a control section is a separate ngspice
job, which sets the circuit up anew with its node voltages at zero, so no
state can start from the solution of the state before it. A `.op` and a `.sp`
card run by one `run` command did share one solution (the S-parameter
analysis converged on the op's point without stepping), but `noopiter` sends
that second point to gmin stepping, which clears the node voltages first, and
batch mode ran the two cards once more after the control section. Nodesets
are read with the netlist and cannot be set from the control section, so they
were not tried. Source stepping first (`option gminsteps=0`) took 144
iterations a state in the same two states and gave the same supply current,
but it leaves no gmin fallback and was tried in those two states only, so no
bench uses it.

The benches now set `option noopiter` in the control section of the states
deck, of the stability bench's channel, pair and decay decks and of the model
bench's channel deck. The nominal states run also sets `option keepopinfo`,
reads the supply current from plot op1, which holds the S-parameter
analysis's own operating point, and runs no separate `op`. Its bias check
therefore covers 128 points, the S-parameter analysis of every state. The
block decks of the model bench were left as they were.

The CPU seconds (user and system of `signoff sim` and its children, from
`/usr/bin/time -v`) are given below, before on the benches of commit 23d44e7
and after on commit 77de16f, on the otherwise idle 8-core machine. The
mismatch sample is half of the difference between
`signoff sim signoff/blaps.toml states --corner slow_cold --samples 2 -j 1`
and the nominal run, because sign-off takes no single sample.

| Run | Command | Before | After |
|---|---|---|---|
| states, nominal | `signoff sim signoff/blaps.toml states --corner slow_cold --samples 0` | 161.7 s | 51.2 s |
| states, one mismatch sample | as above with `--samples 2 -j 1` | 83.7 s | 53.5 s |
| stability | `signoff sim signoff/blaps.toml stability --corner slow_cold --samples 0` | 125.1 s | 105.0 s |
| model | `signoff sim signoff/blaps.toml model --corner slow_cold --samples 0` | 130.2 s | 101.9 s |

Every printed figure of these runs matched its former value to the last
digit, and the bias summaries gave the same currents. The Touchstone files differed by at
most 1e-7 in any S-parameter (4e-6 dB and 3e-5 deg), the pair data of the
stability bench by 4e-9, the decay ratios by 6e-5 of their value and the
supply currents by 1e-9 of theirs. No point in these runs needed source
stepping. The whole CI was not run with the change.

## 48 Failures met with the band's rows

Two failures came with the rows and figures of the band's edges.

The model bench's channel deck read its gains as `s_2_1[0]`. With a single
point, as in the 14 GHz deck that `bench/code_table.py --write` uses, ngspice
holds the result as a scalar and refuses the index ("indexing a scalar"). The
deck now indexes only when it solves more than one point. That path was
checked in a hand run of two states, and the gains matched those of the
three-point deck within 4e-8. `make table` was not run since.

Once the band's rows were binding, `signoff sim` exited 1 at typical because
they miss there, and `make sweep` stopped before its plots although every
Touchstone file was written. The target now accepts that exit only when the
last file of the set exists. Sign-off empties the run folder first, so a
failed run still fails the target.
