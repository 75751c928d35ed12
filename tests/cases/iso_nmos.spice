* ==============================================================================
* iso_nmos.spice  one NMOS in an isolated p-well, test cell
* ==============================================================================
*
* The well junction (the kit's isolbox, or its dpwdnw diode) is left out on
* purpose. Sign-off's LVS refuses an isolbox or dpwdnw instance in the
* schematic, and its extraction gives no well diode, so this is the form that
* matches the drawn cell.

.subckt iso_nmos d g s nw vss
xm d g s s sg13_lv_nmos w=4u l=0.13u ng=2     $ two 2 um fingers, enough to probe the well
.ends iso_nmos
