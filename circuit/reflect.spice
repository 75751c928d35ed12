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

* 0.416 nH, on-state reactance near +j37 ohm, and tunes out the off-state
* capacitance to place that state 180 deg away. About 0.5 deg per 10 pH.
xls  port  sw  coil  l=0.416n

* ------------------------------------------------------------------------------
* Across the switch
* ------------------------------------------------------------------------------

* 46 fF MIM cap, 40 % of the off-state capacitance. It makes the load follow
* the MIM corner of the hybrid. With the switch alone the sign error moves by
* about 4 deg between the wcs and bcs capacitor corners.
xcp  sw  vss  cap_cmim  w=5.48u  l=5.48u

* 4.2 kohm Rp, holds the drain at vss when the switch is off and trims the
* off-state magnitude to that of the on state
xrp  sw  vss  vss  rppd  w=0.5u  l=8.0u

.ends reflect
