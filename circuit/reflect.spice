* ==============================================================================
* reflect.spice     reflective load of one biphase modulator arm
* ==============================================================================

.include coil.spice

* The switch sits outside this cell, drain on sw and source on vss. It is an
* sg13_lv_nmos of w=108u l=0.13u ng=20 with its gate at vdd or 0, and the values
* below hold only for that size. The load gives two reflections 180 deg apart
* at equal magnitude at 14 GHz, as in the reference paper (Section IV-C).

.subckt reflect port sw vss

* ------------------------------------------------------------------------------
* Series coil
* ------------------------------------------------------------------------------

* 0.46 nH, sets the on-state reactance near +j40 ohm and tunes out the switch
* capacitance so that the off state lands 180 deg away
xls  port  sw  coil  l=0.46n

* ------------------------------------------------------------------------------
* Across the switch
* ------------------------------------------------------------------------------

* 49 fF MIM cap. About 40 % of the off-state capacitance is placed as MIM so
* that the load follows the MIM corner of the hybrid. With the switch alone the
* sign error moves by about 4 deg between the wcs and bcs capacitor corners.
xcp  sw  vss  cap_cmim  w=5.65u  l=5.65u

* 4.4 kohm Rp, holds the drain at vss when the switch is off and trims the
* off-state magnitude to that of the on state
xrp  sw  vss  vss  rppd  w=0.5u  l=8.4u

.ends reflect
