* ==============================================================================
* bias.spice      reference, gate biases, direction and power-down switching
* ==============================================================================
*
* Junction areas are left to the kit's MOS subcircuit, which computes them
* from w and ng.

* ------------------------------------------------------------------------------
* Logic cells
* ------------------------------------------------------------------------------

.subckt bias_inv out in vdd vss
xn out in vss vss sg13_lv_nmos w=1u l=0.13u ng=1          $ drives gate loads of a few fF only
xp out in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1          $ twice the NMOS for mobility
.ends bias_inv

.subckt bias_inv_big out in vdd vss
xn out in vss vss sg13_lv_nmos w=8u l=0.13u ng=4          $ drives a 400 um feed switch in about 1 ns
xp out in vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
.ends bias_inv_big

.subckt bias_nor2 out a b vdd vss
xna out a vss vss sg13_lv_nmos w=1u l=0.13u ng=1          $ minimum, parallel pull-down
xnb out b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xpa mid a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1          $ two in series
xpb out b mid vdd sg13_lv_pmos w=4u l=0.13u ng=1
.ends bias_nor2

.subckt bias_nor4 out a b c d vdd vss
xna out a vss vss sg13_lv_nmos w=1u l=0.13u ng=1          $ minimum, parallel pull-down
xnb out b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xnc out c vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xnd out d vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xpa m1 a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1           $ four in series, slow edges are fine here
xpb m2 b m1  vdd sg13_lv_pmos w=4u l=0.13u ng=1
xpc m3 c m2  vdd sg13_lv_pmos w=4u l=0.13u ng=1
xpd out d m3 vdd sg13_lv_pmos w=4u l=0.13u ng=1
.ends bias_nor4

* Stacked-gate switch. Four times these widths settled the top gate faster at
* slow and cold, but broke the operating-point search there.
.subckt bias_tg a b on onb vdd vss
xn a on  b vss sg13_lv_nmos w=4u l=0.13u ng=1             $ passes the low end of the range
xp a onb b vdd sg13_lv_pmos w=8u l=0.13u ng=2             $ passes vtop close to vdd
.ends bias_tg

* Feed switch to vg1. Near vg1 the NMOS is off at slow and cold and the PMOS
* has about 0.1 V of overdrive, so the PMOS is wide enough to move the 4.4 pF
* feed bypass by 0.45 V in about 30 ns.
.subckt bias_tg_feed a b on onb vdd vss
xn a on  b vss sg13_lv_nmos w=8u l=0.13u ng=2             $ helps only while the feed is still near vdd
xp a onb b vdd sg13_lv_pmos w=48u l=0.13u ng=12           $ about 1.5 kohm near vg1, slow and cold
.ends bias_tg_feed

* ------------------------------------------------------------------------------
* Constant-gm reference
* ------------------------------------------------------------------------------
* pgate is the PMOS gate of the loop and ngate the NMOS diode. With pd high both are
* pulled to their off rail and the start-up is held off. The current goes as
* 1/(mu R^2). An rsil resistor alone (+3100 ppm/K) cancels the mobility's
* drift and held the current flat, so slow devices at 85 C carried the least
* current at the lowest mobility and missed the mean gain there. Half of the
* resistance is rppd (+170 ppm/K), so the current rises about 20 % from -20 C
* to 85 C and the slow and cold current stays where it was.

.subckt bias_reference pgate ngate pd pdb vdd vss
* loop
xp1 pgate pgate vdd vdd sg13_lv_pmos w=8u l=1u ng=2             $ long, so the loop's branch currents match
xp2 ngate pgate vdd vdd sg13_lv_pmos w=8u l=1u ng=2             $ equal to xp1, equal branch currents
xn1 ngate ngate vss vss sg13_lv_nmos w=4u l=1u ng=1             $ unit
xn2 pgate ngate rs  vss sg13_lv_nmos w=16u l=1u ng=4            $ four units, K = 4
xr  rs mid vss rsil w=0.5u l=101.5u                        $ 1.4 kohm of the 2.9 kohm, sets the rise with temperature
xrp mid vss vss rppd w=2u l=10.15u                         $ the other 1.4 kohm, wide for its spread

* start-up
xsp su ngate vdd vdd sg13_lv_pmos w=0.3u l=8u ng=1           $ weak pull-up, loses to xsn once ngate is up
xsn su ngate vss vss sg13_lv_nmos w=2u l=0.13u ng=1            $ overpowers xsp once ngate passes Vth
xsk pgate su sk vss sg13_lv_nmos w=2u l=0.13u ng=1           $ pulls pgate down while ngate is low
xse sk pdb vss vss sg13_lv_nmos w=2u l=0.13u ng=1         $ no start-up in power-down

* power-down
xpdp pgate pdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1           $ holds the loop off, no current to carry
xpdn ngate pd vss vss sg13_lv_nmos w=2u l=0.13u ng=1
.ends bias_reference

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

.subckt bias
+ pd dir
+ code_i0 code_i1 code_i2 code_i3 code_q0 code_q1 code_q2 code_q3 sign_i sign_q
+ ci0 ci1 ci2 ci3 ci0b ci1b ci2b ci3b
+ cq0 cq1 cq2 cq3 cq0b cq1b cq2b cq3b
+ sgi sgq
+ ig2 ig3 ig5 ig6 ivtop
+ qg2 qg3 qg5 qg6 qvtop
+ vg1 vcas dline
+ fia fib fqa fqb
+ vdd vss

* control
xipd  pdb  pd  vdd vss bias_inv
xidir dirb dir vdd vss bias_inv
xnf   fwd  dir  pd vdd vss bias_nor2                      $ forward and awake
xnb   bwd  dirb pd vdd vss bias_nor2                      $ backward and awake
xif   fwdb fwd vdd vss bias_inv
xib   bwdb bwd vdd vss bias_inv

* reference
xref pgate ngate pd pdb vdd vss bias_reference

* DAC gate line
xgl  dline ngate vss vss sg13_lv_nmos w=32u l=1u ng=8        $ 8 units: 0.27 mA keeps the line fast
xgm  dline dline vdd vdd sg13_lv_pmos w=256u l=0.5u ng=64 $ 8 DAC units as the master diode
xgpd dline pdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* input-gate bias feed, full-code current of a 1:8 replica
xv1 vg1 dline vdd vdd sg13_lv_pmos w=480u l=0.5u ng=120   $ 15 DAC units
xv1pd vg1 pd vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* cascode bias
* xc2 has a fifth of the W/L of m2 at the same current density, which
* splits the headroom under the top gate evenly between m1 and m2.
xcs vcas dline vdd vdd sg13_lv_pmos w=128u l=0.5u ng=32   $ 4 DAC units, m2 / 32 at full-code density
xc2 vcas vcas vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1    $ m2 / 32 / 5, equal margins on m1 and m2
xcpd vcas pd vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xcc vcas vss cap_cmim w=20u l=20u                         $ holds vcas while gates switch

* code bits
xci0 ci0b code_i0 vdd vss bias_inv
xci1 ci1b code_i1 vdd vss bias_inv
xci2 ci2b code_i2 vdd vss bias_inv
xci3 ci3b code_i3 vdd vss bias_inv
xcq0 cq0b code_q0 vdd vss bias_inv
xcq1 cq1b code_q1 vdd vss bias_inv
xcq2 cq2b code_q2 vdd vss bias_inv
xcq3 cq3b code_q3 vdd vss bias_inv
xbi0 ci0 ci0b vdd vss bias_inv
xbi1 ci1 ci1b vdd vss bias_inv
xbi2 ci2 ci2b vdd vss bias_inv
xbi3 ci3 ci3b vdd vss bias_inv
xbq0 cq0 cq0b vdd vss bias_inv
xbq1 cq1 cq1b vdd vss bias_inv
xbq2 cq2 cq2b vdd vss bias_inv
xbq3 cq3 cq3b vdd vss bias_inv

* code 0 pulls the top gate to ground
xzi zi code_i0 code_i1 code_i2 code_i3 vdd vss bias_nor4
xzq zq code_q0 code_q1 code_q2 code_q3 vdd vss bias_nor4
xzin ivtop zi vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xzqn qvtop zq vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xzip ivtop pd vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xzqp qvtop pd vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* BM gate drivers
xsi1 sgib sign_i vdd vss bias_inv
xsi2 sgi  sgib   vdd vss bias_inv
xsq1 sgqb sign_q vdd vss bias_inv
xsq2 sgq  sgqb   vdd vss bias_inv

* stacked gates, I pair
xti3 ivtop ig3 fwd fwdb vdd vss bias_tg
xti6 ivtop ig6 bwd bwdb vdd vss bias_tg
xti2 vcas  ig2 fwd fwdb vdd vss bias_tg
xti5 vcas  ig5 bwd bwdb vdd vss bias_tg
xli3 ig3 fwdb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xli6 ig6 bwdb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xli2 ig2 fwdb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xli5 ig5 bwdb vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* stacked gates, Q pair
xtq3 qvtop qg3 fwd fwdb vdd vss bias_tg
xtq6 qvtop qg6 bwd bwdb vdd vss bias_tg
xtq2 vcas  qg2 fwd fwdb vdd vss bias_tg
xtq5 vcas  qg5 bwd bwdb vdd vss bias_tg
xlq3 qg3 fwdb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xlq6 qg6 bwdb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xlq2 qg2 fwdb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xlq5 qg5 bwdb vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* feeds
* Port a is the input going forward and the output going backward, so its
* vdd switch is off only while fwd is high. Both feeds are at vdd in pd.
xdfa fwdd fwdb vdd vss bias_inv_big
xdba bwdd bwdb vdd vss bias_inv_big
xfia fia fwdd vdd vdd sg13_lv_pmos w=400u l=0.13u ng=80   $ 20 mV at 4 mA, slow and cold
xfib fib bwdd vdd vdd sg13_lv_pmos w=400u l=0.13u ng=80
xfqa fqa fwdd vdd vdd sg13_lv_pmos w=400u l=0.13u ng=80
xfqb fqb bwdd vdd vdd sg13_lv_pmos w=400u l=0.13u ng=80
xgia vg1 fia fwd fwdb vdd vss bias_tg_feed
xgib vg1 fib bwd bwdb vdd vss bias_tg_feed
xgqa vg1 fqa fwd fwdb vdd vss bias_tg_feed
xgqb vg1 fqb bwd bwdb vdd vss bias_tg_feed
.ends bias
