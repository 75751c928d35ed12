* startup.cir: supply ramps and a power-down pulse
* ==============================================================================
* startup.cir     reference start-up after supply ramps and power-down
* ==============================================================================
*
* Three copies of bias and core share one transient. Copy f sees a 10 ns
* supply ramp, copy s a 1 us ramp, and copy p a 10 ns ramp followed by a
* 500 ns power-down pulse. Each copy runs forward at full code, and its
* I-stack current is read through a 0 V source in the port-b feed.

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuit/core.spice
.include ../circuit/bias.spice
.include ../circuit/match.spice
.param vdd=1.2

* ------------------------------------------------------------------------------
* One copy
* ------------------------------------------------------------------------------

.subckt startup_copy vdd pd
bcode code 0 v = v(vdd)
rcode code codein 100
xbias pd 0 codein codein codein codein 0 0 0 0 0 0
+ ci0 ci1 ci2 ci3 ci0b ci1b ci2b ci3b cq0 cq1 cq2 cq3 cq0b cq1b cq2b cq3b sgi sgq
+ ig2 ig3 ig5 ig6 ivtop qg2 qg3 qg5 qg6 qvtop vg1 vcas dline fia fib fqa fqb vdd 0 bias
xcore ia ib ig2 ig3 ig5 ig6 ivtop qa qb qg2 qg3 qg5 qg6 qvtop vg1 vcas dline
+ ci0 ci1 ci2 ci3 ci0b ci1b ci2b ci3b cq0 cq1 cq2 cq3 cq0b cq1b cq2b cq3b
+ swia swib swqa swqb sgi sgq vdd 0 core
xmatchia pia ia fia 0 match
xmatchib pib ib fibs 0 match
xmatchqa pqa qa fqa 0 match
xmatchqb pqb qb fqb 0 match
vsense fib fibs 0
rpia pia 0 50
rpib pib 0 50
rpqa pqa 0 50
rpqb pqb 0 50
rswia swia 0 1k
rswib swib 0 1k
rswqa swqa 0 1k
rswqb swqb 0 1k
.ends startup_copy

* ------------------------------------------------------------------------------
* Supplies and power-down
* ------------------------------------------------------------------------------

vddf vddf 0 pwl(0 0 10n {vdd})
vdds vdds 0 pwl(0 0 1u {vdd})
vddp vddp 0 pwl(0 0 10n {vdd})
vpdf pdf 0 0
vpds pds 0 0
bpdp pdp_s 0 v = v(vddp) * (time > 1u && time < 1.5u ? 1 : 0)
rpdp pdp_s pdp 100
cpdp pdp 0 10f

xf vddf pdf startup_copy
xs vdds pds startup_copy
xp vddp pdp startup_copy

.control
set num_threads=1
tran 1n 2.5u
meas tran fast find i(v.xf.vsense) at=1u
meas tran slow find i(v.xs.vsense) at=2u
meas tran pulse find i(v.xp.vsense) at=2.5u
let icore_ma = 1000 * fast
print icore_ma
let icore_ma = 1000 * slow
print icore_ma
let icore_ma = 1000 * pulse
print icore_ma
.endc
.end
