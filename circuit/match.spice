* ==============================================================================
* match.spice     50 ohm to pair-port match with bypassed feed
* ==============================================================================
*
* A pair port of the extracted core looks like 175 to 310 ohm in parallel with
* about 600 fF at 14 GHz at typical, nearly the same going forward and
* backward; the drawn wiring and the finger strips add about 60 fF to the
* schematic's 500 fF. The shunt coil tunes out that capacitance and the series
* MIM capacitor brings the rest to 50 ohm. Both values were swept on the
* extracted core for the pair gain at 14 GHz, which is flat within 0.1 dB
* from 18u to 22u of series MIM, and the smaller was kept.
* The series capacitor also blocks the port's DC, and the coil's cold end is
* the feed, bypassed to vss, which the bias switches between vdd and vg1.

.include coil.spice

.subckt match outer pair feed vss
xcs outer pair cap_cmim w=18u l=18u                       $ 485 fF, about -23 ohm at 14 GHz
xlp pair feed coil l=0.225n                               $ 51 mS, tunes the port capacitance out at 14 GHz
xcb1 feed vss cap_cmim w=38u l=38u                        $ feed bypass, 2 x 2.2 pF keeps it near 3 ohm at 13 GHz
xcb2 feed vss cap_cmim w=38u l=38u
.ends match
