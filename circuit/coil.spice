* ==============================================================================
* coil.spice     lumped coil models, Q = 10 at 14 GHz
* ==============================================================================

* The PDK has no inductor model. Each coil is an ideal L with a fixed series R
* that gives Q = 10 at 14 GHz, so Q rises with frequency as for a drawn spiral.
* pi is written out because ngspice parameter expressions do not define it.

* ------------------------------------------------------------------------------
* Single coil
* ------------------------------------------------------------------------------

.subckt coil a b params: l=1n
lcoil  a  mid  {l}
rloss  mid  b  {2*3.14159265*14e9*l/10}
.ends coil

* ------------------------------------------------------------------------------
* Coupled pair, dots at p1 and s1
* ------------------------------------------------------------------------------

.subckt coil_pair p1 p2 s1 s2 params: l1=1n l2=1n k=0.7
lprimary    p1  mid1  {l1}
rprimary    mid1  p2  {2*3.14159265*14e9*l1/10}
lsecondary  s1  mid2  {l2}
rsecondary  mid2  s2  {2*3.14159265*14e9*l2/10}
kpair  lprimary  lsecondary  {k}
.ends coil_pair
