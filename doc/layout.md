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

The cells below are drawn, each a top cell of its own GDS.

| Cell | Contents | Size (um) |
|---|---|---|
| `core` | both pairs, both top-gate replicas, the input-gate replica, both DACs, four BM switches and their rppd gate resistors, every port of `.subckt core` labelled | 263.1 x 241.7 |
| `core_pair` | one staggered pair with its four bypass caps | 123.0 x 169.2 |
| `core_dac` | 15 PMOS units and one shorted dummy on a 4 x 4 grid, and the four bit switches. Bits 1 to 3 share the grid's centroid, and bit 0 and the dummy take the two central places on one diagonal, half a pitch off it | 66.5 x 53.0 |
| `iso_nmos` | one NMOS in the kit's isolbox, its p-well tied to its source (section 4) | 17.1 x 17.1 |

![Core layout](figures/core_layout.png)

## 2 Build and check

The commands below build and check the layout. `signoff/core.toml` is the
configuration that CI runs, and `layout/cells.toml` is a trial configuration
for the subcells, kept out of `signoff/`.

| Command | Result |
|---|---|
| `make layout` | `build/layout/core.gds` in 3.0 s |
| `make layout-cells` | the subcells and the test cell |
| `make layout-figure` | `doc/figures/core_layout.png` |
| `signoff run signoff/core.toml` | DRC, LVS, extraction and the similarity row on the extracted core |
| `signoff run layout/cells.toml --only drc,lvs` | DRC and LVS of every drawn cell |
| `signoff extract signoff/core.toml core` | `build/extracted/core.spice` in 3.0 s |

The table below gives the results of those runs on commit 17220e0, on the
8-core machine with at most two cores in use. The kit's DRC deck was also run
alone on one thread (`run_drc.py --mp=1 --no_density`, density being
meaningless on an unfilled block).

| Check | Result | Time |
|---|---|---|
| sign-off DRC, core | no violation | 9 s |
| sign-off LVS, core | 90 devices and 41 ports match | 3 s |
| sign-off extraction, core | 1525 fF of wiring capacitance | 2 s |
| whole `signoff run signoff/core.toml` | SIGNOFF OPEN (similarity row pending) | 15 s |
| kit DRC on one thread | no violation in core, core_pair, core_dac and iso_nmos | 19 to 21 s (core), 13 s (core_pair), 11 s (core_dac, iso_nmos) |
| LVS of the subcells | core_pair 10 devices, core_dac 27 devices, iso_nmos 1 device, all match | 1 to 2 s |

The drawing follows the size table. In a scratch copy with M1, M2 and R1 twice
as wide, M3 on 4 um fingers and the DAC unit at w = 6 um, l = 2 um, ng = 1,
checked against a schematic copy with the same changes, the core stayed free
of DRC violations and matched in LVS with no change to the code.

The extracted core holds every finger as a device: 891 NMOS and 80 PMOS
(971 MOS), 8 cap_cmim, 4 rppd and 420 wiring capacitors. The shorted DAC
dummies are extracted and dropped by LVS.

## 3 Extracted core

The locked similarity row is judged by `bench/core_ports.cir`, which is
fixture a of `bench/core.cir` without its device probes, because an extracted
netlist keeps no device names. It misses on the extracted core at every
corner, while the schematic meets it. The table below gives Re(Y22)/Re(Y11)
of the I pair at 14 GHz and full code, forward and backward, from
`signoff run signoff/core.toml` and from
`signoff sim signoff/core.toml core --corner CORNER --schematic`.

| Corner | Schematic | Extracted |
|---|---|---|
| typ | 0.818 | 0.444 / 0.445 |
| slow_cold | 0.760 | 0.400 / 0.400 |
| fast_hot | 0.916 | 0.534 / 0.535 |

The cause is the drain-to-source coupling of the drawn stacks. The PCell's
source and drain strips run the full finger height side by side, and Magic
extracts about 0.12 fF per um of width between them, 48 fF from M3's drain
(ib) to its source (n2) and 39 fF across M2. Hand runs of the typical deck
from signoff's run folder gave 0.752 with every wiring capacitor removed and
0.742 with only the twelve drain-to-source capacitors of the stacks removed.
A narrower drain bus (0.6 um against 2.0 um) lowered the coupling by 8 % only.
The I pair's port wires cross the Q pair, so ia carries 84 fF of wiring
capacitance against 75 fF on qa.

## 4 Isolated p-well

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

## 5 Not drawn yet

- M2 and M3 are not in isolated p-wells, and the sizes are those of the first
  channel.
- `signoff/blaps.toml` still simulates the core's schematic. The extracted core
  is used by `signoff/core.toml` alone.
- The planted layout fault is not written.
- Wire resistance, antennas, density fill and a LEF view are not checked.
- The replica room in each backward half is left empty, and the two DACs are
  each in their own centroid, not interleaved.
