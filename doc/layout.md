# BLAPS core layout

The core is drawn by `layout/core.py` with KLayout and the kit's PCells. Every
device size comes from one table at the top of the script, which follows
`circuit/core.spice`, and the placement and wiring are computed from it. The
four stack halves stand in one row in the order I, Q, Q, I. Each backward half
is its forward half turned by 180 deg about the centre of the row, so both
pairs share one centroid and porta and portb of a pair see the same wiring.

## 1 Drawing

Each half holds a three-device stack in its own substrate ring, with the gate
spines on the left, room for the top-gate replica on the right, and its two
1 pF bypass caps stacked above (forward) or below (backward). A channel of
Metal2 lines above the forward halves carries vg1, vcas, ivtop and qvtop. The
DACs sit over the caps, the input-gate replica at the right end of the row and
the BM switches with their gate resistors under the left half. The GDS is
written to `build/layout/` and never committed.

Each half also carries the damper of the port on its top drain. The rppd
stands on the drain's Metal4 spine, just past the port wire, and its MIM sits
beside the first bypass cap, whose bottom plate it shares through Metal5. The
turned half draws the other port's damper the same way, so both ports of a
pair carry the same damper wiring.

The cells below are drawn, each a top cell of its own GDS.

| Cell | Contents | Size (um) |
|---|---|---|
| `core` | both pairs, both top-gate replicas, the input-gate replica, both DACs, four BM switches and their rppd gate resistors, every port of `.subckt core` labelled | 270.4 x 279.7 |
| `core_pair` | one staggered pair with its four bypass caps and two port dampers | 123.0 x 177.2 |
| `core_dac` | 15 PMOS units of eight 4 um fingers and one shorted dummy on a 4 x 4 grid, and the four bit switches. Bits 1 to 3 share the grid's centroid, and bit 0 and the dummy take the two central places on one diagonal, half a pitch off it | 83.7 x 67.0 |
| `iso_nmos` | one NMOS in the kit's isolbox, its p-well tied to its source (section 4) | 17.1 x 17.1 |

![Core layout](figures/core_layout.png)

## 2 Build and check

The commands below build and check the layout. `signoff/core.toml` is the
configuration that CI runs, and `layout/cells.toml` is a trial configuration
for the subcells, kept out of `signoff/`.

| Command | Result |
|---|---|
| `make layout` | `build/layout/core.gds` in 3.1 s |
| `make layout-cells` | the subcells and the test cell |
| `make layout-figure` | `doc/figures/core_layout.png` |
| `signoff run signoff/core.toml` | DRC, LVS, extraction and the similarity row on the extracted core |
| `signoff run layout/cells.toml --only drc,lvs` | DRC and LVS of every drawn cell |
| `signoff extract signoff/core.toml core` | `build/extracted/core.spice` in 3.3 s |

The table below gives the results of those runs on commit fb3257a, on the
shared 8-core machine. The kit's DRC deck was also run alone on one thread
(`run_drc.py --mp=1 --no_density`, density being meaningless on an unfilled
block). The test cell iso_nmos is unchanged and was not run through the kit's
deck again.

| Check | Result | Time |
|---|---|---|
| sign-off DRC, core | no violation | 13 s |
| sign-off LVS, core | 98 devices and 41 ports match | 4 s |
| sign-off extraction, core | 1726 fF of wiring capacitance | 3 s |
| whole `signoff run signoff/core.toml` | SIGNOFF PASS | 24 s |
| kit DRC on one thread | no violation in core, core_pair and core_dac | 34.6 s (core), 25.1 s (core_pair), 22.2 s (core_dac) |
| LVS of the subcells | core_pair 14 devices, core_dac 27 devices, iso_nmos 1 device, all match | 3 s for all four cells |

The drawing follows the size table. In a scratch copy with M1, M2 and R1 twice
as wide, M3 on 4 um fingers and the DAC unit at w = 6 um, l = 2 um, ng = 1,
checked against a schematic copy with the same changes, the core stayed free
of DRC violations and matched in LVS with no change to the code.

The extracted core holds every finger as a device: 891 NMOS and 272 PMOS
(1163 MOS), 12 cap_cmim, 8 rppd and 447 wiring capacitors. The shorted DAC
dummies are extracted and dropped by LVS.

## 3 Extracted core

The locked similarity row is judged by `bench/core_ports.cir`, which is
fixture a of `bench/core.cir` without its device probes, because an extracted
netlist keeps no device names. The table below gives Re(Y22)/Re(Y11) of the
I pair at 14 GHz and full code, forward and backward, from
`signoff run signoff/core.toml` (SIGNOFF PASS) and from
`signoff sim signoff/core.toml core --corner CORNER --schematic`, both on
commit fb3257a. The row asks for 0.5 to 2.

| Corner | Schematic | Extracted |
|---|---|---|
| typ | 0.863 | 0.551 / 0.551 |
| slow_cold | 0.830 | 0.519 / 0.519 |
| fast_hot | 0.926 | 0.617 / 0.617 |

The extracted figure lies far under the schematic one because of the
drain-to-source coupling of the drawn stacks. The PCell's source and drain
strips run the full finger height side by side, and Magic extracts about
0.11 fF per um of width between them, 44 fF from M3's drain (ib) to its source
(n2) and 36 fF across M2. On the first drawn core, hand runs of the typical
deck from signoff's run folder gave 0.752 with every wiring capacitor removed
and 0.742 with only the twelve drain-to-source capacitors of the stacks
removed. The first drawn core, without dampers, gave 0.444 at typ, 0.400 at
slow_cold and 0.534 at fast_hot.
Each damper adds about 0.8 mS of the same conductance at both ports, which
pulls the ratio towards 1.

The drawing changes below were tried on scratch copies of the script of
commit 7954420, each extracted and run at slow_cold with `signoff sim` on a
copy of `signoff/core.toml` that points at the scratch GDS. The 0.6 um bus on
Metal2 is kept. It passes the kit's DRC, and it adds about 6 ohm end to end
along M3's 41 um bus, which the capacitance-only extraction leaves out.

| Drawing | M3 drain to source (fF) | slow_cold |
|---|---|---|
| drain bus 2.0 um on Metal2 (commit 7954420) | 48.0 | 0.500 |
| drain bus 2.0 um on Metal3 for the six stack devices | 47.2 | 0.505 |
| drain bus 0.6 um on Metal2 for every device | 44.4 | 0.519 |
| drain bus 0.6 um on Metal3 for the six stack devices | 44.0 | 0.521 |

The rest of the coupling lies between the PCell's own Metal1 strips, which
the script cannot move. Fewer and wider fingers keep the same strip length
facing each other, so they were not tried. The I pair's port wires cross the
Q pair, so ia carries 81 fF of wiring capacitance against 72 fF on qa.

The operating point of the extracted core at slow_cold failed gmin stepping,
source stepping and the transient fallback, because the idle stack of each
pair leaves its inner nodes floating. `signoff/core.toml` therefore sets the
same 1 Tohm node shunt as the channel's configuration.

## 4 Isolated p-well

The core uses no isolated p-well, and M2 and M3 stand in the substrate. The
test cell `iso_nmos` is kept because it shows what sign-off can judge of one.
The kit models the isolated p-well in `diodes.lib` as `.subckt isolbox isosub
NWell bn`, which holds `dpwdnw` (p-well to NWell) and `ddnwpsub` (NWell to
substrate). The kit's KLayout LVS deck extracts a three-terminal isolbox where
nBuLay lies under the Recog.diode marker with an `isolbox` text, and reads it
from a schematic D or Q element. Sign-off's LVS is Magic, whose extraction reads
nBuLay as a deep n-well, makes the p-well inside it a node of its own, and
extracts no well diode.

The test cell `iso_nmos` was run through sign-off's LVS with the schematic
forms below, each added to the NMOS of `tests/cases/iso_nmos.spice`.

| Schematic form | Sign-off LVS |
|---|---|
| NMOS alone, bulk on its source, `nw` unconnected | match, with and without the Recog.diode marker |
| `xd s nw dpwdnw w=12u l=12u` | error: the schematic has no `.subckt dpwdnw` |
| `xi s nw vss isolbox w=12u l=12u` | fail: isolbox is neither a defined subcircuit nor a device of the kit |
| `d1 s nw vss isolbox w=12u l=12u` | the same failure |
| isolbox with the kit's `diodes.lib` in `spice.include` | the same failure |

Only the bare form matches, and it is the one in `tests/cases/iso_nmos.spice`.
LVS still checks the well tie. With the tie cut from the source in a scratch
copy of the script, it reported the p-well as an extra net on the device's
body. The extracted netlist simulates in ngspice:
`signoff sim layout/cells.toml iso --corner typ` gives 14.73 uA of drain
current and no ring current, the same as the schematic. The well junction is
absent from it, about 110 fF at zero bias for this 12 um box from the kit's
`dincaparea_mod`, and the same would hold for M2 and M3 in the core.

## 5 Planted fault

`signoff/core.toml` plants one layout fault, `tests/faults/dac_plan.patch`.
It types one bit-3 place of the DAC plan as bit 2, so each DAC is drawn with
five units on bit 2 and seven on bit 3. The fault's build redraws the GDS with
`make -B layout`, and LVS must fail. In the whole `signoff run
signoff/core.toml` on commit fb3257a it was caught by LVS in 7 s, which
reported bit 2 at W = 160 um against 128 um and bit 3 at 224 um against
256 um in both DACs.

## 6 Extracted core in the channel

`signoff/blaps.toml` gives the core its layout key, so every bench of the
channel simulates the drawn core, and bias, hybrid, reflect, match and
wilkinson stay schematics. The netlist that it simulates is
`build/layout/core.folded.spice`, which `make folded` builds in two steps.
`signoff extract signoff/core.toml core` writes Magic's capacitance-only
extraction, which holds every finger as a device (1,163 MOS). `layout/fold.py`
then folds the fingers that share gate, bulk and both diffusion nets into one
instance, named after its schematic device (`xpi_xm1`, `xdi_xu3a_xu`, and
`xdummyN` for the shorted DAC dummies). It keeps every capacitor and resistor
that Magic extracted. The CI run of commit 5173ef4 folded the core into 57
devices and kept 468 other elements. `tests/test_fold.py` checks the folding
on a small case of its own, and that it fails on a finger of no schematic
device, on a missing finger and on a schematic device without fingers. With `--fingers`, the script keeps the fingers
apart under the same names, which the mismatch-share run uses.

The top-gate replicas are the exception. The script keeps the devices named
in its `APART` (`xri_` and `xrq_`) one instance a finger, so each of their 46
fingers stays a single-finger device with the junctions that Magic gave it
(`xri_xr1_f0` to `xrq_xr3_f9`), and every other device is folded. `make
folded` on commit 4026661 wrote 97 devices in place of 57, and the same 468
other elements. The kit draws dl and dw once for each instance, so a folded
replica carried one length draw for all its fingers, and that draw was the
larger part of the replicas' share of the phase error in mismatch (design note
38). The
mismatch-share runs take their core from the same netlist.

Against the schematic, folding moves nothing: with the wiring capacitors
removed, the folded netlist gave the schematic's figures to five digits at
slow and cold (design note 24). Sign-off's netlist of the same layout holds
every finger as a device with ng = 1 and pre_layout = 0, and the kit's model
applies its outer fringe once an instance, so that netlist carries more gate
capacitance (design note 21). On it the channel's mean gain at slow_cold
falls under -12 dB and its RMS phase error at ff, 1.32 V, -20 C with passives
bcs rises over 4 deg, both failing. The folded netlist, whose instances take
the kit's default pre_layout, meets both, and every figure of the channel's
documents holds for it. The drawn wiring did move the channel, and three changes
were made for it (design note 24). The reflect MIM across each BM switch went
from 5.48 to 4.06 um a side, the match to 0.225 nH and an 18 um MIM, and the I
and Q port lines to 6 um apart. The estimated wire loads on the core's nets
left `circuit/blaps.spice`.

Sign-off renames the inner nets of a deck to the flat names of the
extraction (`xcorea.xpi.n1` becomes `xcorea.xpi_n1`), but leaves device
probes and the decks that a command bench writes itself. The benches read
the folded names. `bench/core.cir` probes `@n.xcorea.xpi_xm1.nsg13_lv_nmos`
and the DAC unit `xdi_xu3a_xu`, `bench/wakeup.cir` the M1 and M4 of both
pairs, and `bench/stability.py` kicks the flat inner nodes and exits with an
error when one of them is missing from the netlist.

The run times below come from the run folders of the CI run of commit
5173ef4, on eight cores with eight runs at a time, each from its first file to
its last. The schematic times were measured by hand on commit fb3257a.

| Run | Schematic | Folded extraction |
|---|---|---|
| states bench, slow_cold, 128 states | 126 s | 199 s |
| function bench, slow_cold | 213 s | 194 s |
| one mismatch sample of the states bench, 14 GHz only | | 111 s |

With the replica fingers apart, one mismatch sample of the states bench at
slow and cold took 97 to 107 s on average over three seed bases of two
samples, two runs at a time (`make mismatch-yield SAMPLES=2 JOBS=2`, commit
620b17f, doc/mismatch_yield.md). The folded samples of the replica share runs,
14 GHz alone like the states bench's samples, took 112 and 134 s on average
an hour earlier on the same machine under a heavier load (doc/mismatch_shares.md,
section 4), so keeping the replicas apart made no slowdown that these runs can
show. The two were not timed side by side.

Magic's netlist with one device a finger took 652 s in the states bench and
1,335 s in the function bench at slow and cold (commit fb3257a), which is why
the channel uses the folded one.

## 7 Not drawn yet

- Wire resistance, antennas, density fill and a LEF view are not checked.
- The replica room in each backward half is left empty, and the two DACs are
  each in their own centroid, not interleaved.
- The bias block is not drawn, so its devices keep their schematic instances
  in the channel.
