* ==============================================================================
* hybrid.spice     lumped transformer quadrature hybrid, 50 ohm, 14 GHz
* ==============================================================================

.include coil.spice

* The fit starts from the lossless design equations (14) of "A Novel
* Switch-Less Active Bi-Directional Phase Shifter With In-Out Impedance
* Equalization via Staggered Structure for Ku-Band Applications", Section IV-B.
* At Q = 10 the odd mode is far lossier than the even mode, so every value was
* refit with the coil loss for equal split, 90 deg, match and isolation at
* 14 GHz. The two ends of the coupler then carry unequal caps.
* A square MIM plate of side w gives 1.5 fF/um2 times w^2 plus 0.04 fF/um of
* perimeter. Port cpl leads port thru by 90 deg.

.subckt hybrid in thru cpl iso vss

* ------------------------------------------------------------------------------
* Coupled coils
* ------------------------------------------------------------------------------

* k = 0.75 assumes a broadside pair on the two top metals and loses about
* 0.25 dB less than k = 0.707.
xcoils  in  thru  cpl  iso  coil_pair  l1=0.755n  l2=0.755n  k=0.75   $ 0.755 nH each, refit with the Q = 10 loss

* ------------------------------------------------------------------------------
* Shunt caps, in and cpl end
* ------------------------------------------------------------------------------

xcin    in    vss  cap_cmim  w=5.95u  l=5.95u   $ 54 fF, even-mode load at the in end
xccpl   cpl   vss  cap_cmim  w=5.95u  l=5.95u   $ 54 fF, the same at the cpl port

* ------------------------------------------------------------------------------
* Shunt caps, thru and iso end
* ------------------------------------------------------------------------------

xcthru  thru  vss  cap_cmim  w=5.24u  l=5.24u   $ 42 fF, lighter than the in end to balance the split with loss
xciso   iso   vss  cap_cmim  w=5.24u  l=5.24u   $ 42 fF, the same at the iso port

* ------------------------------------------------------------------------------
* Coupling caps
* ------------------------------------------------------------------------------

xcouplein   in    cpl  cap_cmim  w=8.97u   l=8.97u    $ 122 fF, odd-mode load at the in end
xcoupleout  thru  iso  cap_cmim  w=11.20u  l=11.20u   $ 190 fF, holds 90 deg and isolation with loss

.ends hybrid
