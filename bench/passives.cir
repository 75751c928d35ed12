Quadrature hybrid and Wilkinson combiner, 12 to 16 GHz
* ==============================================================================
* passives.cir     hybrid and Wilkinson S-parameters at 14 GHz
* ==============================================================================

.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.include ../circuit/hybrid.spice
.include ../circuit/wilkinson.spice

* ------------------------------------------------------------------------------
* Hybrid, ports 1 to 4
* ------------------------------------------------------------------------------

xhybrid  hin  hthru  hcpl  hiso  0  hybrid

vport1  hin    0  dc 0  ac 1  portnum 1  z0 50
vport2  hthru  0  dc 0  ac 1  portnum 2  z0 50
vport3  hcpl   0  dc 0  ac 1  portnum 3  z0 50
vport4  hiso   0  dc 0  ac 1  portnum 4  z0 50

* ------------------------------------------------------------------------------
* Wilkinson, ports 5 to 7
* ------------------------------------------------------------------------------

xwilkinson  wsum  wa  wb  0  wilkinson

vport5  wsum  0  dc 0  ac 1  portnum 5  z0 50
vport6  wa    0  dc 0  ac 1  portnum 6  z0 50
vport7  wb    0  dc 0  ac 1  portnum 7  z0 50

.control
set num_threads=1

sp lin 81 12g 16g

* ------------------------------------------------------------------------------
* Hybrid at 14 GHz
* ------------------------------------------------------------------------------

* The coupled port must lead the thru port by 90 deg. A lag reads as a
* 180 deg error, which catches swapped ports.
let hybrid_thru_db  = db(S_2_1)
let hybrid_cpl_db   = db(S_3_1)
let hybrid_split    = mag(S_2_1)^2 + mag(S_3_1)^2
let hybrid_quad_deg = 180/pi*ph(S_3_1/S_2_1)
let hybrid_match_db = max(max(db(S_1_1), db(S_2_2)), max(db(S_3_3), db(S_4_4)))
let hybrid_iso_db   = max(db(S_4_1), db(S_3_2))

meas sp hybrid_thru_at  find hybrid_thru_db  at=14e9
meas sp hybrid_cpl_at   find hybrid_cpl_db   at=14e9
meas sp hybrid_split_at find hybrid_split    at=14e9
meas sp hybrid_quad_at  find hybrid_quad_deg at=14e9
meas sp hybrid_s11_db   find hybrid_match_db at=14e9
meas sp hybrid_isolation_db find hybrid_iso_db at=14e9

let hybrid_amp_imbalance_db = abs(hybrid_thru_at - hybrid_cpl_at)
let hybrid_phase_error_deg  = abs(hybrid_quad_at - 90)
let hybrid_loss_db          = min(hybrid_thru_at, hybrid_cpl_at)
let hybrid_excess_loss_db   = 10*log10(hybrid_split_at)
print hybrid_amp_imbalance_db
print hybrid_phase_error_deg
print hybrid_loss_db
print hybrid_excess_loss_db

* ------------------------------------------------------------------------------
* Wilkinson, 14 GHz and worst over 13 to 15 GHz
* ------------------------------------------------------------------------------

let wilkinson_a_db     = db(S_6_5)
let wilkinson_b_db     = db(S_7_5)
let wilkinson_match_db = max(db(S_5_5), max(db(S_6_6), db(S_7_7)))
let wilkinson_iso_db   = db(S_7_6)

meas sp wilkinson_a_at find wilkinson_a_db at=14e9
meas sp wilkinson_b_at find wilkinson_b_db at=14e9
meas sp wilkinson_s11_db       max wilkinson_match_db from=13e9 to=15e9
meas sp wilkinson_isolation_db max wilkinson_iso_db   from=13e9 to=15e9

let wilkinson_loss_db        = min(wilkinson_a_at, wilkinson_b_at)
let wilkinson_excess_loss_db = wilkinson_loss_db + 10*log10(2)
print wilkinson_loss_db
print wilkinson_excess_loss_db
.endc

.end
