* core_ports.cir: one staggered pair of the core at its own ports, both directions
* ==============================================================================
* core_ports.cir  pair admittance ratios on the drawn core
* ==============================================================================
*
* The same fixture as fixture a of core.cir, without the device probes, which
* an extracted netlist does not keep.

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuit/core.spice
.include ../circuit/bias.spice
.param vdd=1.2

* ------------------------------------------------------------------------------
* Supply and pins
* ------------------------------------------------------------------------------

vvdd vdd 0 {vdd}
vldir ldir 0 dc 0
bdir dir_s 0 v = v(vdd)*v(ldir)
rdir dir_s dir 100
rpd  0 pd 100
rc0  vdd c0 100
rc1  vdd c1 100
rc2  vdd c2 100
rc3  vdd c3 100

* ------------------------------------------------------------------------------
* Pair ports
* ------------------------------------------------------------------------------

xbias pd dir c0 c1 c2 c3 0 0 0 0 0 0
+ i0 i1 i2 i3 i0b i1b i2b i3b q0 q1 q2 q3 q0b q1b q2b q3b sgi sgq
+ ig2 ig3 ig5 ig6 ivtop qg2 qg3 qg5 qg6 qvtop vg1 vcas dline fia fib fqa fqb vdd 0 bias
xcore ia ib ig2 ig3 ig5 ig6 ivtop qa qb qg2 qg3 qg5 qg6 qvtop vg1 vcas dline
+ i0 i1 i2 i3 i0b i1b i2b i3b q0 q1 q2 q3 q0b q1b q2b q3b
+ swia swib swqa swqb sgi sgq vdd 0 core
lchokea fia ia 1u
lchokeb fib ib 1u
cbypa fia 0 1u
cbypb fib 0 1u
lchokeqa fqa qa 1u
lchokeqb fqb qb 1u
cbypqa fqa 0 1u
cbypqb fqb 0 1u
cblocka ia pa 1u
cblockb ib pb 1u
rswa swia 0 1k
rswb swib 0 1k
rswc swqa 0 1k
rswd swqb 0 1k
vpa pa 0 dc 0 ac 1 portnum 1 z0 50
vpb pb 0 dc 0 ac 1 portnum 2 z0 50

.control
set num_threads=1

* An operating point that only the transient fallback finds fails the run.
optran 1 1 1 0 0 0

* operating point at full code, forward
op
let supply_ma = -1000 * i(vvdd)
print supply_ma

* admittance ratios, both directions
foreach direction 0 1
  alter vldir dc = $direction
  sp lin 1 14e9 14e9 0
  let den = (1+s_1_1)*(1+s_2_2) - s_1_2*s_2_1
  let yaa = ((1-s_1_1)*(1+s_2_2) + s_1_2*s_2_1)/den/50
  let ybb = ((1+s_1_1)*(1-s_2_2) + s_1_2*s_2_1)/den/50
  if $direction = 0
    let is_real = real(ybb)/real(yaa)
    let is_imag = imag(ybb)/imag(yaa)
  else
    let is_real = real(yaa)/real(ybb)
    let is_imag = imag(yaa)/imag(ybb)
  end
  print is_real is_imag
  destroy all
end
.endc
.end
