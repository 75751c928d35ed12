* ==============================================================================
* match.spice     50 ohm to pair-port match with bypassed feed
* ==============================================================================
*
* A pair port looks like about 210 ohm in parallel with 500 fF at 14 GHz, the
* same going forward and backward. The shunt coil tunes out that capacitance
* and the series MIM capacitor brings the rest to 50 ohm. Both values were
* swept for the best pair gain at 14 GHz and a centred match.
* The series capacitor also blocks the port's DC, and the coil's cold end is
* the feed, bypassed to vss, which the bias switches between vdd and vg1.

.include coil.spice

.subckt match outer pair feed vss
xcs outer pair cap_cmim w=14u l=14u                       $ 294 fF, about -39 ohm at 14 GHz
xlp pair feed coil l=0.24n                                $ 47 mS, tunes the port capacitance out at 14 GHz
xcb1 feed vss cap_cmim w=38u l=38u                        $ feed bypass, 2 x 2.2 pF keeps it near 3 ohm at 13 GHz
xcb2 feed vss cap_cmim w=38u l=38u
.ends match
