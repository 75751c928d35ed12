* core.cir: one staggered pair at full code, both directions
* ==============================================================================
* core.cir        pair admittances, pair gain, fT and path phase
* ==============================================================================
*
* Fixture a measures the I pair at its own ports, fed through ideal chokes.
* Fixture b measures the same pair between its two matches. The digital pins
* are set by level sources (0 or 1) scaled to vdd, so that the control loop
* changes them with alter.

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuit/core.spice
.include ../circuit/bias.spice
.include ../circuit/match.spice
.param vdd=1.2

* ------------------------------------------------------------------------------
* Supply and pins
* ------------------------------------------------------------------------------

vvdd vdd 0 {vdd}
vlpd  lpd  0 dc 0
vldir ldir 0 dc 0
vlc0  lc0  0 dc 1
vlc1  lc1  0 dc 1
vlc2  lc2  0 dc 1
vlc3  lc3  0 dc 1
bpd  pd_s   0 v = v(vdd)*v(lpd)
bdir dir_s  0 v = v(vdd)*v(ldir)
bc0  c0_s   0 v = v(vdd)*v(lc0)
bc1  c1_s   0 v = v(vdd)*v(lc1)
bc2  c2_s   0 v = v(vdd)*v(lc2)
bc3  c3_s   0 v = v(vdd)*v(lc3)
rpd  pd_s  pd  100
rdir dir_s dir 100
rc0  c0_s  c0  100
rc1  c1_s  c1  100
rc2  c2_s  c2  100
rc3  c3_s  c3  100

* ------------------------------------------------------------------------------
* Fixture a: pair ports
* ------------------------------------------------------------------------------

xbiasa pd dir c0 c1 c2 c3 0 0 0 0 0 0
+ ai0 ai1 ai2 ai3 ai0b ai1b ai2b ai3b aq0 aq1 aq2 aq3 aq0b aq1b aq2b aq3b asgi asgq
+ aig2 aig3 aig5 aig6 aivtop aqg2 aqg3 aqg5 aqg6 aqvtop avg1 avcas adline afia afib afqa afqb vdd 0 bias
xcorea aia aib aig2 aig3 aig5 aig6 aivtop aqa aqb aqg2 aqg3 aqg5 aqg6 aqvtop avg1 avcas adline
+ ai0 ai1 ai2 ai3 ai0b ai1b ai2b ai3b aq0 aq1 aq2 aq3 aq0b aq1b aq2b aq3b
+ aswia aswib aswqa aswqb asgi asgq vdd 0 core
lchokea afia aia 1u
lchokeb afib aib 1u
cbypa afia 0 1u
cbypb afib 0 1u
lchokeqa afqa aqa 1u
lchokeqb afqb aqb 1u
cbypqa afqa 0 1u
cbypqb afqb 0 1u
cblocka aia pa 1u
cblockb aib pb 1u
rswa aswia 0 1k
rswb aswib 0 1k
rswc aswqa 0 1k
rswd aswqb 0 1k
vpa pa 0 dc 0 ac 1 portnum 1 z0 50
vpb pb 0 dc 0 ac 1 portnum 2 z0 50

* ------------------------------------------------------------------------------
* Fixture b: between matches
* ------------------------------------------------------------------------------

xbiasb pd dir c0 c1 c2 c3 0 0 0 0 0 0
+ bi0 bi1 bi2 bi3 bi0b bi1b bi2b bi3b bq0 bq1 bq2 bq3 bq0b bq1b bq2b bq3b bsgi bsgq
+ big2 big3 big5 big6 bivtop bqg2 bqg3 bqg5 bqg6 bqvtop bvg1 bvcas bdline bfia bfib bfqa bfqb vdd 0 bias
xcoreb bia bib big2 big3 big5 big6 bivtop bqa bqb bqg2 bqg3 bqg5 bqg6 bqvtop bvg1 bvcas bdline
+ bi0 bi1 bi2 bi3 bi0b bi1b bi2b bi3b bq0 bq1 bq2 bq3 bq0b bq1b bq2b bq3b
+ bswia bswib bswqa bswqb bsgi bsgq vdd 0 core
xmatcha ma bia bfia 0 match
xmatchb mb bib bfib 0 match
xmatchqa mqa bqa bfqa 0 match
xmatchqb mqb bqb bfqb 0 match
rqa mqa 0 50
rqb mqb 0 50
rswe bswia 0 1k
rswf bswib 0 1k
rswg bswqa 0 1k
rswh bswqb 0 1k
vma ma 0 dc 0 ac 1 portnum 3 z0 50
vmb mb 0 dc 0 ac 1 portnum 4 z0 50

.control
set num_threads=1

* An operating point that only the transient fallback finds fails the run.
optran 1 1 1 0 0 0

* operating point at full code, forward
op
let vds1 = v(xcorea.xpi.n1)
let vds2 = v(xcorea.xpi.n2) - v(xcorea.xpi.n1)
let vds3 = v(aib) - v(xcorea.xpi.n2)
let margin1 = vds1 - @n.xcorea.xpi_xm1.nsg13_lv_nmos[vdss]
let margin2 = vds2 - @n.xcorea.xpi_xm2.nsg13_lv_nmos[vdss]
let margin3 = vds3 - @n.xcorea.xpi_xm3.nsg13_lv_nmos[vdss]
let sat_margin_v = vecmin(margin1)
if margin2 < sat_margin_v
  let sat_margin_v = margin2
end
if margin3 < sat_margin_v
  let sat_margin_v = margin3
end
let top_margin_v = v(vdd) - v(aivtop) - @n.xcorea.xdi_xu3a_xu.nsg13_lv_pmos[vdss]
let stack_ma = 1000 * @n.xcorea.xpi_xm1.nsg13_lv_nmos[ids]
let m1_ft_ghz = 1e-9 * @n.xcorea.xpi_xm1.nsg13_lv_nmos[fug]
let vtop_v = v(aig3)
print sat_margin_v margin1 margin2 margin3 top_margin_v stack_ma m1_ft_ghz vtop_v

* stack current at codes 14 and 13 against full code
* Full code is capped under M1's saturated current, so the step from 14 to
* 15 is narrower than one unit's 1/15 wherever the cap binds.
set full_code = $curplot
alter vlc0 dc = 0
op
let stack_14_ma = 1000 * @n.xcorea.xpi_xm1.nsg13_lv_nmos[ids]
set stack_14 = $curplot
alter vlc1 dc = 0
alter vlc0 dc = 1
op
let stack_13_ma = 1000 * @n.xcorea.xpi_xm1.nsg13_lv_nmos[ids]
alter vlc1 dc = 1
let stack_15_ma = {$full_code}.stack_ma
let step_14_15 = (stack_15_ma - {$stack_14}.stack_14_ma) / stack_15_ma
let step_13_14 = ({$stack_14}.stack_14_ma - stack_13_ma) / stack_15_ma
print step_14_15 step_13_14

* A failed operating point leaves the device values of the one before, and
* so a step of exactly zero, which must not pass as a cap.
if step_14_15 le 0
  echo "core: code 14 carries no less current than code 15"
  quit 1
end
if step_13_14 le 0
  echo "core: code 13 carries no less current than code 14"
  quit 1
end

* admittances and gain, both directions
foreach direction 0 1
  alter vldir dc = $direction
  sp lin 1 14e9 14e9 0
  let den = (1+s_1_1)*(1+s_2_2) - s_1_2*s_2_1
  let yaa = ((1-s_1_1)*(1+s_2_2) + s_1_2*s_2_1)/den/50
  let ybb = ((1+s_1_1)*(1-s_2_2) + s_1_2*s_2_1)/den/50
  if $direction = 0
    let is_real = real(ybb)/real(yaa)
    let is_imag = imag(ybb)/imag(yaa)
    let pair_gain_db = db(s_4_3)
  else
    let is_real = real(yaa)/real(ybb)
    let is_imag = imag(yaa)/imag(ybb)
    let pair_gain_db = db(s_3_4)
  end
  print is_real is_imag pair_gain_db
  destroy all
end

* path phase against code, forward
alter vldir dc = 0
let low = 0
let high = 0
let reference = 0
foreach code 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1
  let bit0 = $code % 2
  let bit1 = floor($code / 2) % 2
  let bit2 = floor($code / 4) % 2
  let bit3 = floor($code / 8) % 2
  alter vlc0 dc = $&bit0
  alter vlc1 dc = $&bit1
  alter vlc2 dc = $&bit2
  alter vlc3 dc = $&bit3
  sp lin 1 14e9 14e9 0
  let phase_now = 180 / pi * ph(s_4_3)
  if $code = 15
    let reference = phase_now
  end
  let delta = phase_now - reference
  let delta = delta - 360 * floor((delta + 180) / 360)
  if delta < low
    let low = delta
  end
  if delta > high
    let high = delta
  end
  destroy all
end
let path_phase_spread_deg = high - low
print path_phase_spread_deg
.endc
.end
