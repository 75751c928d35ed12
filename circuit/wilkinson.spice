* ==============================================================================
* wilkinson.spice     lumped Wilkinson combiner, 50 ohm, 14 GHz
* ==============================================================================

.include coil.spice

* Each branch is one C-L-C quarter-wave section of 70.7 ohm. The two
* sum-side caps are merged into one plate. Values were refit with the coil
* loss at Q = 10 for match and isolation over 13 to 15 GHz.

.subckt wilkinson sum a b vss

* ------------------------------------------------------------------------------
* Quarter-wave branches
* ------------------------------------------------------------------------------

xbrancha  sum  a  coil  l=0.80n                      $ 70.7 ohm at 14 GHz
xbranchb  sum  b  coil  l=0.80n                      $ the same, second branch

* ------------------------------------------------------------------------------
* Shunt caps
* ------------------------------------------------------------------------------

xcsum  sum  vss  cap_cmim  w=13.88u  l=13.88u       $ 291 fF, both branch ends at the sum node
xca    a    vss  cap_cmim  w=10.00u  l=10.00u       $ 152 fF, branch end
xcb    b    vss  cap_cmim  w=10.00u  l=10.00u       $ 152 fF, branch end

* ------------------------------------------------------------------------------
* Isolation resistor
* ------------------------------------------------------------------------------

xriso  a  b  vss  rppd  w=3u  l=0.9u                $ 100 ohm, 0.3 squares of rppd plus its two heads

.ends wilkinson
