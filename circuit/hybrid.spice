* ==============================================================================
* hybrid.spice     lumped transformer quadrature hybrid, 50 ohm, 14 GHz
* ==============================================================================

.include coil.spice

* The start values follow the lossless design of the reference paper (Section
* IV-B, equation 14) at k = 0.75. The coil loss at Q = 10 unbalances the two
* modes, so the caps at the thru and iso end differ from those at the in and
* cpl end. The set was refit for equal split, 90 deg and match with the loss.
* MIM cap of a w x w plate is 1.5 fF/um2 area plus 0.08 fF/um of perimeter.

.subckt hybrid in thru cpl iso vss

* ------------------------------------------------------------------------------
* Coupled coils
* ------------------------------------------------------------------------------

* k = 0.75 is a broadside pair on the two top metals
xcoils  in thru cpl iso  coil_pair  l1=0.755n l2=0.755n k=0.75

* ------------------------------------------------------------------------------
* Shunt caps, in and cpl end
* ------------------------------------------------------------------------------

* 54 fF each, even-mode resonance with the coil
xcin     in   vss  cap_cmim  w=5.95u  l=5.95u
xccpl    cpl  vss  cap_cmim  w=5.95u  l=5.95u

* ------------------------------------------------------------------------------
* Shunt caps, thru and iso end
* ------------------------------------------------------------------------------

* 42 fF each, trimmed down from the in end for the coil loss
xcthru   thru  vss  cap_cmim  w=5.24u  l=5.24u
xciso    iso   vss  cap_cmim  w=5.24u  l=5.24u

* ------------------------------------------------------------------------------
* Coupling caps
* ------------------------------------------------------------------------------

* 122 fF, odd-mode resonance at the in end
xcouplein   in    cpl  cap_cmim  w=8.97u   l=8.97u
* 190 fF, larger at the thru end to restore the quadrature with loss
xcoupleout  thru  iso  cap_cmim  w=11.20u  l=11.20u

.ends hybrid
