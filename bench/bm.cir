BM biphase modulator, both sign states and its coupler, 12 to 16 GHz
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
* Coupler alone
* ------------------------------------------------------------------------------

* The BM's own coupler between four 50 ohm ports, for its isolation and
* port match, which add sign error wherever they are poor.
xcoupler  cin  cthru  ccpl  ciso  0  hybrid

* ------------------------------------------------------------------------------
* Ports
* ------------------------------------------------------------------------------

vport1  in0    0  dc 0  ac 1  portnum 1  z0 50
vport2  out0   0  dc 0  ac 1  portnum 2  z0 50
vport3  in1    0  dc 0  ac 1  portnum 3  z0 50
vport4  out1   0  dc 0  ac 1  portnum 4  z0 50
vport5  cin    0  dc 0  ac 1  portnum 5  z0 50
vport6  cthru  0  dc 0  ac 1  portnum 6  z0 50
vport7  ccpl   0  dc 0  ac 1  portnum 7  z0 50
vport8  ciso   0  dc 0  ac 1  portnum 8  z0 50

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
let loss_step  = abs(s21_off_db - s21_on_db)
* Isolation is the in to iso leakage and the match the worst of the four
* ports' reflections.
let isolation_db     = db(S_8_5)
let coupler_match_db = max(max(db(S_5_5), db(S_6_6)), max(db(S_7_7), db(S_8_8)))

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
meas sp bm_loss_off_band_db    min s21_off_db from=13e9 to=15e9
meas sp bm_loss_on_band_db     min s21_on_db  from=13e9 to=15e9
meas sp bm_loss_step_band_db   max loss_step  from=13e9 to=15e9
meas sp coupler_isolation_band_db max isolation_db     from=13e9 to=15e9
meas sp coupler_match_band_db     max coupler_match_db from=13e9 to=15e9
let bm_loss_band_db = min(bm_loss_off_band_db, bm_loss_on_band_db)
print bm_loss_band_db

* ------------------------------------------------------------------------------
* Across the band
* ------------------------------------------------------------------------------

* The sweep steps 50 MHz from 12 GHz, so points 20, 30, 40, 50 and 60 are
* 13, 13.5, 14, 14.5 and 15 GHz.
let frequency_check = abs(frequency[20] - 13e9) + abs(frequency[60] - 15e9)
if frequency_check gt 1e3
  echo "bm: the sweep no longer holds 13 and 15 GHz at points 20 and 60"
  quit 1
end

let bm_sign_offset_13ghz_deg    = sign_offset[20]
let bm_loss_off_13ghz_db       = s21_off_db[20]
let bm_loss_on_13ghz_db        = s21_on_db[20]
let coupler_isolation_13ghz_db    = isolation_db[20]
let coupler_match_13ghz_db        = coupler_match_db[20]
print bm_sign_offset_13ghz_deg bm_loss_off_13ghz_db bm_loss_on_13ghz_db coupler_isolation_13ghz_db coupler_match_13ghz_db

let bm_sign_offset_13p5ghz_deg  = sign_offset[30]
let bm_loss_off_13p5ghz_db     = s21_off_db[30]
let bm_loss_on_13p5ghz_db      = s21_on_db[30]
let coupler_isolation_13p5ghz_db  = isolation_db[30]
let coupler_match_13p5ghz_db      = coupler_match_db[30]
print bm_sign_offset_13p5ghz_deg bm_loss_off_13p5ghz_db bm_loss_on_13p5ghz_db coupler_isolation_13p5ghz_db coupler_match_13p5ghz_db

let bm_sign_offset_14ghz_deg    = sign_offset[40]
let bm_loss_off_14ghz_db       = s21_off_db[40]
let bm_loss_on_14ghz_db        = s21_on_db[40]
let coupler_isolation_14ghz_db    = isolation_db[40]
let coupler_match_14ghz_db        = coupler_match_db[40]
print bm_sign_offset_14ghz_deg bm_loss_off_14ghz_db bm_loss_on_14ghz_db coupler_isolation_14ghz_db coupler_match_14ghz_db

let bm_sign_offset_14p5ghz_deg  = sign_offset[50]
let bm_loss_off_14p5ghz_db     = s21_off_db[50]
let bm_loss_on_14p5ghz_db      = s21_on_db[50]
let coupler_isolation_14p5ghz_db  = isolation_db[50]
let coupler_match_14p5ghz_db      = coupler_match_db[50]
print bm_sign_offset_14p5ghz_deg bm_loss_off_14p5ghz_db bm_loss_on_14p5ghz_db coupler_isolation_14p5ghz_db coupler_match_14p5ghz_db

let bm_sign_offset_15ghz_deg    = sign_offset[60]
let bm_loss_off_15ghz_db       = s21_off_db[60]
let bm_loss_on_15ghz_db        = s21_on_db[60]
let coupler_isolation_15ghz_db    = isolation_db[60]
let coupler_match_15ghz_db        = coupler_match_db[60]
print bm_sign_offset_15ghz_deg bm_loss_off_15ghz_db bm_loss_on_15ghz_db coupler_isolation_15ghz_db coupler_match_15ghz_db

.endc

.end
