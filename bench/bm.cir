BM biphase modulator, both sign states, 12 to 16 GHz
* ==============================================================================
* bm.cir     biphase modulator S-parameters in both signs
* ==============================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.include ../circuit/hybrid.spice
.include ../circuit/reflect.spice
.include ../circuit/core.spice

.param vdd=1.2

* ------------------------------------------------------------------------------
* Sign lines
* ------------------------------------------------------------------------------

vsign1  sign1  0  {vdd}
vsign0  sign0  0  0

* ------------------------------------------------------------------------------
* Sign 0, switches off
* ------------------------------------------------------------------------------

xhybrid0   in0    thru0  cpl0  out0  0  hybrid
xloadthru0 thru0  sw0t   0     reflect
xloadcpl0  cpl0   sw0c   0     reflect
* The switches are the core's own BM switches, each with its 10 kohm gate
* feed and, on the extracted core, the drawn wiring of its drain. Every other
* pin of the core, its supply too, is tied to ground, so that only the
* switches of the I half act.
xcore0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ sw0t sw0c 0 0 sign0 0 0 0 core

* ------------------------------------------------------------------------------
* Sign 1, switches on
* ------------------------------------------------------------------------------

xhybrid1   in1    thru1  cpl1  out1  0  hybrid
xloadthru1 thru1  sw1t   0     reflect
xloadcpl1  cpl1   sw1c   0     reflect
* The switches are the core's own BM switches, each with its 10 kohm gate
* feed and, on the extracted core, the drawn wiring of its drain. Every other
* pin of the core, its supply too, is tied to ground, so that only the
* switches of the I half act.
xcore1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ sw1t sw1c 0 0 sign1 0 0 0 core

* ------------------------------------------------------------------------------
* Ports
* ------------------------------------------------------------------------------

vport1  in0   0  dc 0  ac 1  portnum 1  z0 50
vport2  out0  0  dc 0  ac 1  portnum 2  z0 50
vport3  in1   0  dc 0  ac 1  portnum 3  z0 50
vport4  out1  0  dc 0  ac 1  portnum 4  z0 50

.control
set num_threads=1

* An operating point that only the transient fallback finds fails the run.
optran 1 1 1 0 0 0

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------

* The off gate must sit at 0 and the on gate at the supply, and every switch
* drain at vss, or the S-parameters below describe no real state.
op
let gate_on_error  = abs(v(xcore1.gia) - v(sign1)) + abs(v(xcore1.gib) - v(sign1))
let gate_off_error = abs(v(xcore0.gia)) + abs(v(xcore0.gib))
let drain_error    = abs(v(sw0t)) + abs(v(sw0c)) + abs(v(sw1t)) + abs(v(sw1c))
let bm_op_ok = (v(sign1) gt 1.0) * (gate_on_error lt 10e-3) * (gate_off_error lt 10e-3) * (drain_error lt 1e-3)
print bm_op_ok
if bm_op_ok lt 0.5
  echo "bm: operating point is not the intended one"
  quit 1
end

* ------------------------------------------------------------------------------
* S-parameters
* ------------------------------------------------------------------------------

sp lin 81 12g 16g

let s21_off_db = db(S_2_1)
let s21_on_db  = db(S_4_3)
let s11_off_db = db(S_1_1)
let s11_on_db  = db(S_3_3)
* The offset from 180 deg is taken as the phase of -S43/S21, which stays clear
* of the wrap at 180 deg, so the value at 14 GHz needs no unwrapping.
let sign_offset = 180/pi*ph(-S_4_3/S_2_1)
let sign_error  = abs(sign_offset)
let s11_db     = max(s11_off_db, s11_on_db)

meas sp bm_s21_off_db  find s21_off_db at=14e9
meas sp bm_s21_on_db   find s21_on_db  at=14e9
meas sp bm_s11_off_db  find s11_off_db at=14e9
meas sp bm_s11_on_db   find s11_on_db  at=14e9
meas sp bm_sign_offset_deg find sign_offset at=14e9

* ------------------------------------------------------------------------------
* Figures at 14 GHz
* ------------------------------------------------------------------------------

let bm_sign_error_deg = abs(bm_sign_offset_deg)
let bm_loss_db        = min(bm_s21_off_db, bm_s21_on_db)
let bm_loss_diff_db   = abs(bm_s21_off_db - bm_s21_on_db)
let bm_s11_db         = max(bm_s11_off_db, bm_s11_on_db)
print bm_sign_error_deg
print bm_loss_db
print bm_loss_diff_db
print bm_s11_db

* ------------------------------------------------------------------------------
* Worst over 13 to 15 GHz
* ------------------------------------------------------------------------------

meas sp bm_sign_error_band_deg max sign_error from=13e9 to=15e9
meas sp bm_s11_band_db         max s11_db     from=13e9 to=15e9
.endc

.end
