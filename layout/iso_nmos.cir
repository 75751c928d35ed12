* iso_nmos.cir: isolated NMOS test cell at one bias
* ==============================================================================
* iso_nmos.cir    isolated NMOS, drain and ring currents
* ==============================================================================

.include ../tests/cases/iso_nmos.spice

vd  d  0 {vdd}
vg  g  0 0.75
vs  s  0 0.3
vnw nw 0 {vdd}
xdut d g s nw 0 iso_nmos

.control
set num_threads=1
op
let drain_ua = -1e6 * i(vd)
let ring_na = -1e9 * i(vnw)
print drain_ua ring_na
.endc
.end
