* ==============================================================================
* blaps.spice     channel top level
* ==============================================================================
*
* Forward is rfa to rfb. The leaf blocks (core, bias, hybrid, reflect, match,
* wilkinson) are included by the deck, so that the sign-off tool can put its
* own copies in their place. The channel is simulated with the drawn core's
* extraction, which holds the wiring of the core's nets. The other wire loads
* are estimates with the kit's cparasitic, 10 fF on each RF net between blocks
* that are not drawn yet.

.subckt blaps rfa rfb vdd vss pd dir
+ code_i3 code_i2 code_i1 code_i0 code_q3 code_q2 code_q1 code_q0 sign_i sign_q

* ------------------------------------------------------------------------------
* Input hybrid
* ------------------------------------------------------------------------------

xhybrid rfa hi hq hiso vss hybrid
xload hiso vss vss rppd w=6u l=0.9u                       $ 50 ohm on the isolated port

* ------------------------------------------------------------------------------
* I path
* ------------------------------------------------------------------------------

xmatchia hi  ia fia vss match
xmatchib bmi ib fib vss match
xbmi bmi bmit bmic bmio vss hybrid
xreflectit bmit swia vss reflect
xreflectic bmic swib vss reflect

* ------------------------------------------------------------------------------
* Q path
* ------------------------------------------------------------------------------

xmatchqa hq  qa fqa vss match
xmatchqb bmq qb fqb vss match
xbmq bmq bmqt bmqc bmqo vss hybrid
xreflectqt bmqt swqa vss reflect
xreflectqc bmqc swqb vss reflect

* ------------------------------------------------------------------------------
* Combiner
* ------------------------------------------------------------------------------

xwilkinson rfb bmio bmqo vss wilkinson

* ------------------------------------------------------------------------------
* Core and bias
* ------------------------------------------------------------------------------

xcore ia ib ig2 ig3 ig5 ig6 ivtop qa qb qg2 qg3 qg5 qg6 qvtop vg1 vcas dline
+ ci0 ci1 ci2 ci3 ci0b ci1b ci2b ci3b cq0 cq1 cq2 cq3 cq0b cq1b cq2b cq3b
+ swia swib swqa swqb sgi sgq vdd vss core

xbias pd dir code_i0 code_i1 code_i2 code_i3 code_q0 code_q1 code_q2 code_q3 sign_i sign_q
+ ci0 ci1 ci2 ci3 ci0b ci1b ci2b ci3b cq0 cq1 cq2 cq3 cq0b cq1b cq2b cq3b sgi sgq
+ ig2 ig3 ig5 ig6 ivtop qg2 qg3 qg5 qg6 qvtop vg1 vcas dline fia fib fqa fqb vdd vss bias

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

xwhi   hi   vss cparasitic c=10f
xwhq   hq   vss cparasitic c=10f
xwbmi  bmi  vss cparasitic c=10f
xwbmq  bmq  vss cparasitic c=10f
xwbmio bmio vss cparasitic c=10f
xwbmqo bmqo vss cparasitic c=10f
.ends blaps
