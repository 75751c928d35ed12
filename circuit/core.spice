* ==============================================================================
* core.spice      staggered pairs, replicas, DAC units, BM switches
* ==============================================================================
*
* Junction areas are left to the kit's MOS subcircuit, which computes as, ad,
* ps and pd from w and ng when they are given as zero.

* ------------------------------------------------------------------------------
* One staggered pair
* ------------------------------------------------------------------------------
* porta is the gate of m1 and the drain of m6, portb the drain of m3 and the
* gate of m4. Bias alone picks the direction: g2 and g3 on for forward, g5 and
* g6 on for backward.

.subckt core_pair porta portb g2 g3 g5 g6 vss
* forward stack
xm1 n1  porta vss vss sg13_lv_nmos w=200u l=0.13u ng=40   $ 5 um fingers, 4 mA at Vov near 0.13 V, slow and cold
xm2 n2  g2    n1  vss sg13_lv_nmos w=320u l=0.13u ng=64   $ wider than m1 to save top-gate headroom
xm3 portb g3  n2  vss sg13_lv_nmos w=400u l=0.13u ng=80   $ widest, its Vgs sets the top gate against vdd

* backward stack
xm4 n4  portb vss vss sg13_lv_nmos w=200u l=0.13u ng=40   $ mirror of m1, so Y11 and Y22 match
xm5 n5  g5    n4  vss sg13_lv_nmos w=320u l=0.13u ng=64   $ mirror of m2
xm6 porta g6  n5  vss sg13_lv_nmos w=400u l=0.13u ng=80   $ mirror of m3

* stacked-gate bypass
xc2 g2 vss cap_cmim w=26u l=26u     $ about 1 pF, a few ohms at 13 GHz
xc3 g3 vss cap_cmim w=26u l=26u
xc5 g5 vss cap_cmim w=26u l=26u
xc6 g6 vss cap_cmim w=26u l=26u

* port dampers
* At 0.1 to 2 GHz both ports reflect almost totally while S21 is near 4, so
* the bare pair is only conditionally stable there. A resistor to ground at
* each port, behind a DC block, gives the loss that mu >= 1 needs. It costs
* about 0.5 dB of pair gain at 14 GHz.
xrda porta da vss rppd w=1u l=4.0u                        $ 1.1 kohm, holds mu >= 1 at fast and hot with its 8 mA
xcda da vss cap_cmim w=26u l=26u                          $ 1 pF, well under the resistor above 0.1 GHz
xrdb portb db vss rppd w=1u l=4.0u
xcdb db vss cap_cmim w=26u l=26u
.ends core_pair

* ------------------------------------------------------------------------------
* Top-gate replica, 1:8
* ------------------------------------------------------------------------------
* The DAC drives vtop, the diode of the replica's top device. Its m1 and m2
* sit at the main stack's gate voltages, so the main stack carries eight
* times the DAC current.

.subckt core_replica vtop vg1 vcas vss
xr1 r1   vg1  vss vss sg13_lv_nmos w=25u l=0.13u ng=5     $ m1 / 8, same finger
xr2 r2   vcas r1  vss sg13_lv_nmos w=40u l=0.13u ng=8     $ m2 / 8
xr3 vtop vtop r2  vss sg13_lv_nmos w=50u l=0.13u ng=10    $ m3 / 8, diode
.ends core_replica

* ------------------------------------------------------------------------------
* Input-gate replica, 1:8
* ------------------------------------------------------------------------------
* The gate of w1 hangs from the drain of w2, so vg1 is the gate voltage that
* passes the fed current with m1 at the drain voltage that vcas gives it. This
* keeps m1 saturated at full code. vg1 also drives the feed bypass of each
* input port, so it is built as a low-impedance node.

.subckt core_vg1 vg1 vcas vss
xw1 w1  vg1  vss vss sg13_lv_nmos w=26u l=0.13u ng=5      $ m1 / 7.7: full code is capped 4 % under 15 units
xw2 vg1 vcas w1  vss sg13_lv_nmos w=40u l=0.13u ng=8      $ m2 / 8
.ends core_vg1

* ------------------------------------------------------------------------------
* 4-bit binary-weighted DAC
* ------------------------------------------------------------------------------
* Every unit is one PMOS source on gate line dline. A bit connects its units'
* gates to the line, or ties them to vdd. No switch is in series with the
* current, because vtop sits close to vdd at full code.

.subckt core_dac_unit out gate vdd
xu out gate vdd vdd sg13_lv_pmos w=32u l=0.5u ng=8        $ Vdsat 0.12 V, 16 um^2 for 1 % at gm/I of 17
.ends core_dac_unit

.subckt core_dac_bit gate dline on onb vdd vss
* gate switch
xtn dline on  gate vss sg13_lv_nmos w=8u l=0.13u ng=1          $ near threshold at slow and cold, wide for 8 unit gates
xtp dline onb gate vdd sg13_lv_pmos w=16u l=0.13u ng=1         $ twice the NMOS, passes the line near vdd
xoff gate on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1       $ unit off with its gate at vdd
.ends core_dac_bit

.subckt core_dac out dline b0 b1 b2 b3 b0b b1b b2b b3b vdd vss
* bit 0
xs0  g0 dline b0 b0b vdd vss core_dac_bit
xu0a out g0 vdd core_dac_unit

* bit 1
xs1  g1 dline b1 b1b vdd vss core_dac_bit
xu1a out g1 vdd core_dac_unit
xu1b out g1 vdd core_dac_unit

* bit 2
xs2  g2 dline b2 b2b vdd vss core_dac_bit
xu2a out g2 vdd core_dac_unit
xu2b out g2 vdd core_dac_unit
xu2c out g2 vdd core_dac_unit
xu2d out g2 vdd core_dac_unit

* bit 3
xs3  g3 dline b3 b3b vdd vss core_dac_bit
xu3a out g3 vdd core_dac_unit
xu3b out g3 vdd core_dac_unit
xu3c out g3 vdd core_dac_unit
xu3d out g3 vdd core_dac_unit
xu3e out g3 vdd core_dac_unit
xu3f out g3 vdd core_dac_unit
xu3g out g3 vdd core_dac_unit
xu3h out g3 vdd core_dac_unit
.ends core_dac

* ------------------------------------------------------------------------------
* Core
* ------------------------------------------------------------------------------

.subckt core
+ ia ib ig2 ig3 ig5 ig6 ivtop
+ qa qb qg2 qg3 qg5 qg6 qvtop
+ vg1 vcas dline
+ ci0 ci1 ci2 ci3 ci0b ci1b ci2b ci3b
+ cq0 cq1 cq2 cq3 cq0b cq1b cq2b cq3b
+ swia swib swqa swqb sign_i sign_q
+ vdd vss

* pairs
xpi ia ib ig2 ig3 ig5 ig6 vss core_pair
xpq qa qb qg2 qg3 qg5 qg6 vss core_pair

* replicas
xri ivtop vg1 vcas vss core_replica
xrq qvtop vg1 vcas vss core_replica
xvg vg1 vcas vss core_vg1

* DACs
xdi ivtop dline ci0 ci1 ci2 ci3 ci0b ci1b ci2b ci3b vdd vss core_dac
xdq qvtop dline cq0 cq1 cq2 cq3 cq0b cq1b cq2b cq3b vdd vss core_dac

* BM switches
* Each gate sits behind its own 10 kohm, so the gate does not load the
* switch's channel at 14 GHz and the off state keeps its phase.
xswia swia gia vss vss sg13_lv_nmos w=154u l=0.13u ng=22  $ sized with the reflect load for 180 deg at equal loss
xswib swib gib vss vss sg13_lv_nmos w=154u l=0.13u ng=22
xswqa swqa gqa vss vss sg13_lv_nmos w=154u l=0.13u ng=22
xswqb swqb gqb vss vss sg13_lv_nmos w=154u l=0.13u ng=22
xrgia sign_i gia vss rppd w=0.5u l=19.4u                  $ 10 kohm
xrgib sign_i gib vss rppd w=0.5u l=19.4u
xrgqa sign_q gqa vss rppd w=0.5u l=19.4u
xrgqb sign_q gqb vss rppd w=0.5u l=19.4u
.ends core
