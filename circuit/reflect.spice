* ==============================================================================
* reflect.spice     reflective load of one biphase modulator arm
* ==============================================================================

.include coil.spice

* The switch sits outside this cell, drain on sw and source and bulk on vss.
* The values below hold only for an sg13_lv_nmos of w=154u l=0.13u ng=22 whose
* gate is fed through its own 10 kohm resistor from a line at vdd or 0. The
* resistor lets the gate float at 14 GHz, which lowers the off-state
* capacitance. A shared or low-impedance gate feed moves the sign by over 10 deg.

.subckt reflect port sw vss

* ------------------------------------------------------------------------------
* Series coil
* ------------------------------------------------------------------------------

* The coil also tunes out the off-state capacitance to place that state
* 180 deg away, about 0.5 deg per 10 pH.
xls  port  sw  coil  l=0.416n                     $ on-state reactance near +j37 ohm

* ------------------------------------------------------------------------------
* Across the switch
* ------------------------------------------------------------------------------

* With the switch alone the sign error moves by about 4 deg between the wcs
* and bcs capacitor corners, so part of the off-state capacitance is MIM and
* follows the hybrid's MIM corner.
xcp  sw  vss  cap_cmim  w=4.06u  l=4.06u          $ 25 fF; with the drawn switch drain's 17 fF of wiring, 37 % of the off-state capacitance

xrp  sw  vss  vss  rppd  w=0.5u  l=8.0u          $ 4.2 kohm Rp, holds the drain at vss off, equal loss both states

.ends reflect
