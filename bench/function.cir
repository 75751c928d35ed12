* function.cir: 14 GHz transient with the sequencer, four states each way
* ==============================================================================
* function.cir    channel, sequencer and kit buffers at 14 GHz
* ==============================================================================
*
* The sequencer runs in d_cosim and drives every channel pin through a kit
* buffer. A 50 ohm, 14 GHz source is switched on at rfa in the forward windows
* and at rfb in the backward ones, and the far port's voltage is correlated
* with the source over 2 ns (28 cycles). Within a direction, state 0 is the
* phase reference and the mean of the four gains is the gain reference. A
* state passes within 11.25 deg and 2 dB, and only if both of its measures
* ran and its gain is at least -14 dB, so a dead path or the wrong direction
* fails. A failed meas keeps its old value in ngspice, so each window clears
* its results first. Each state is given as its phase word, which the
* sequencer looks up in its own table. The first backward word is given
* while the codes ramp down for the direction change. Each window opens 90 ns
* after its word changes, once ready has risen.

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../circuit/core.spice
.include ../circuit/bias.spice
.include ../circuit/hybrid.spice
.include ../circuit/reflect.spice
.include ../circuit/match.spice
.include ../circuit/wilkinson.spice
.include ../circuit/blaps.spice
.param vdd=1.2

* ------------------------------------------------------------------------------
* States and timing
* ------------------------------------------------------------------------------

* slots 0 to 3 forward, 4 to 7 backward, each a phase word
.param slot0=0 slot1=11 slot2=27 slot3=46 slot4=0 slot5=19 slot6=38 slot7=57
.func bitv(word, bit) {vdd*(floor(word/pow(2, bit)) - 2*floor(word/pow(2, bit + 1)))}
.param edge=50p amplitude=0.1 frequency=14e9

* ------------------------------------------------------------------------------
* Supply, clock and requests
* ------------------------------------------------------------------------------

vvdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 5n {edge} {edge} {5n - edge} 10n)
rclk clk_src clk 50
vrst rst_n 0 pwl(0 0 22n 0 22.05n {vdd})
vpdr pd_req 0 pwl(0 {vdd} 65.1n {vdd} 65.15n 0)
vdirr dir_req 0 pwl(0 0 550.1n 0 550.15n {vdd})
vph5 phase5 0 pwl(0 {bitv(slot0,5)}
+ 250.1n {bitv(slot0,5)} 250.15n {bitv(slot1,5)}
+ 350.1n {bitv(slot1,5)} 350.15n {bitv(slot2,5)}
+ 450.1n {bitv(slot2,5)} 450.15n {bitv(slot3,5)}
+ 585.1n {bitv(slot3,5)} 585.15n {bitv(slot4,5)}
+ 810.1n {bitv(slot4,5)} 810.15n {bitv(slot5,5)}
+ 910.1n {bitv(slot5,5)} 910.15n {bitv(slot6,5)}
+ 1010.1n {bitv(slot6,5)} 1010.15n {bitv(slot7,5)})
vph4 phase4 0 pwl(0 {bitv(slot0,4)}
+ 250.1n {bitv(slot0,4)} 250.15n {bitv(slot1,4)}
+ 350.1n {bitv(slot1,4)} 350.15n {bitv(slot2,4)}
+ 450.1n {bitv(slot2,4)} 450.15n {bitv(slot3,4)}
+ 585.1n {bitv(slot3,4)} 585.15n {bitv(slot4,4)}
+ 810.1n {bitv(slot4,4)} 810.15n {bitv(slot5,4)}
+ 910.1n {bitv(slot5,4)} 910.15n {bitv(slot6,4)}
+ 1010.1n {bitv(slot6,4)} 1010.15n {bitv(slot7,4)})
vph3 phase3 0 pwl(0 {bitv(slot0,3)}
+ 250.1n {bitv(slot0,3)} 250.15n {bitv(slot1,3)}
+ 350.1n {bitv(slot1,3)} 350.15n {bitv(slot2,3)}
+ 450.1n {bitv(slot2,3)} 450.15n {bitv(slot3,3)}
+ 585.1n {bitv(slot3,3)} 585.15n {bitv(slot4,3)}
+ 810.1n {bitv(slot4,3)} 810.15n {bitv(slot5,3)}
+ 910.1n {bitv(slot5,3)} 910.15n {bitv(slot6,3)}
+ 1010.1n {bitv(slot6,3)} 1010.15n {bitv(slot7,3)})
vph2 phase2 0 pwl(0 {bitv(slot0,2)}
+ 250.1n {bitv(slot0,2)} 250.15n {bitv(slot1,2)}
+ 350.1n {bitv(slot1,2)} 350.15n {bitv(slot2,2)}
+ 450.1n {bitv(slot2,2)} 450.15n {bitv(slot3,2)}
+ 585.1n {bitv(slot3,2)} 585.15n {bitv(slot4,2)}
+ 810.1n {bitv(slot4,2)} 810.15n {bitv(slot5,2)}
+ 910.1n {bitv(slot5,2)} 910.15n {bitv(slot6,2)}
+ 1010.1n {bitv(slot6,2)} 1010.15n {bitv(slot7,2)})
vph1 phase1 0 pwl(0 {bitv(slot0,1)}
+ 250.1n {bitv(slot0,1)} 250.15n {bitv(slot1,1)}
+ 350.1n {bitv(slot1,1)} 350.15n {bitv(slot2,1)}
+ 450.1n {bitv(slot2,1)} 450.15n {bitv(slot3,1)}
+ 585.1n {bitv(slot3,1)} 585.15n {bitv(slot4,1)}
+ 810.1n {bitv(slot4,1)} 810.15n {bitv(slot5,1)}
+ 910.1n {bitv(slot5,1)} 910.15n {bitv(slot6,1)}
+ 1010.1n {bitv(slot6,1)} 1010.15n {bitv(slot7,1)})
vph0 phase0 0 pwl(0 {bitv(slot0,0)}
+ 250.1n {bitv(slot0,0)} 250.15n {bitv(slot1,0)}
+ 350.1n {bitv(slot1,0)} 350.15n {bitv(slot2,0)}
+ 450.1n {bitv(slot2,0)} 450.15n {bitv(slot3,0)}
+ 585.1n {bitv(slot3,0)} 585.15n {bitv(slot4,0)}
+ 810.1n {bitv(slot4,0)} 810.15n {bitv(slot5,0)}
+ 910.1n {bitv(slot5,0)} 910.15n {bitv(slot6,0)}
+ 1010.1n {bitv(slot6,0)} 1010.15n {bitv(slot7,0)})

* ------------------------------------------------------------------------------
* Sequencer and pin buffers
* ------------------------------------------------------------------------------

ain [clk rst_n pd_req dir_req phase5 phase4 phase3 phase2 phase1 phase0]
+ [d_clk d_rst_n d_pd_req d_dir_req d_phase5 d_phase4 d_phase3 d_phase2 d_phase1 d_phase0] input_bridge
aseq [d_clk d_rst_n d_pd_req d_dir_req d_phase5 d_phase4 d_phase3 d_phase2 d_phase1 d_phase0]
+ [d_pd d_dir d_ci3 d_ci2 d_ci1 d_ci0 d_cq3 d_cq2 d_cq1 d_cq0 d_si d_sq d_ready] sequencer
aout [d_pd d_dir d_ci3 d_ci2 d_ci1 d_ci0 d_cq3 d_cq2 d_cq1 d_cq0 d_si d_sq d_ready]
+ [a_pd a_dir a_ci3 a_ci2 a_ci1 a_ci0 a_cq3 a_cq2 a_cq1 a_cq0 a_si a_sq a_ready] output_bridge

* One threshold at vdd/2, so the clock never passes through x
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=100p
.model output_bridge dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

xbpd  pd      a_pd  vdd 0 sg13g2_buf_1
xbdir dir     a_dir vdd 0 sg13g2_buf_1
xbci3 code_i3 a_ci3 vdd 0 sg13g2_buf_1
xbci2 code_i2 a_ci2 vdd 0 sg13g2_buf_1
xbci1 code_i1 a_ci1 vdd 0 sg13g2_buf_1
xbci0 code_i0 a_ci0 vdd 0 sg13g2_buf_1
xbcq3 code_q3 a_cq3 vdd 0 sg13g2_buf_1
xbcq2 code_q2 a_cq2 vdd 0 sg13g2_buf_1
xbcq1 code_q1 a_cq1 vdd 0 sg13g2_buf_1
xbcq0 code_q0 a_cq0 vdd 0 sg13g2_buf_1
xbsi  sign_i  a_si  vdd 0 sg13g2_buf_1
xbsq  sign_q  a_sq  vdd 0 sg13g2_buf_1
xbrdy ready   a_ready vdd 0 sg13g2_buf_1
xlrdy ready 0 cap_cmim w=3.6u l=3.6u

* ------------------------------------------------------------------------------
* Channel and RF ports
* ------------------------------------------------------------------------------

xdut rfa rfb vdd 0 pd dir code_i3 code_i2 code_i1 code_i0
+ code_q3 code_q2 code_q1 code_q0 sign_i sign_q blaps

venvf envf 0 pwl(0 0 239.0n 0 239.3n 1 242.0n 1 242.3n 0 339.0n 0 339.3n 1 342.0n 1 342.3n 0
+ 439.0n 0 439.3n 1 442.0n 1 442.3n 0 539.0n 0 539.3n 1 542.0n 1 542.3n 0)
venvb envb 0 pwl(0 0 799.0n 0 799.3n 1 802.0n 1 802.3n 0 899.0n 0 899.3n 1 902.0n 1 902.3n 0
+ 999.0n 0 999.3n 1 1002.0n 1 1002.3n 0 1099.0n 0 1099.3n 1 1102.0n 1 1102.3n 0)
bsrca srca 0 v = amplitude*v(envf)*sin(2*pi*frequency*time)
bsrcb srcb 0 v = amplitude*v(envb)*sin(2*pi*frequency*time)
rsrca srca rfa 50
rsrcb srcb rfb 50

* correlation products, the far port against the source's sine and cosine
bfs fs 0 v = v(rfb)*sin(2*pi*frequency*time)
bfc fc 0 v = v(rfb)*cos(2*pi*frequency*time)
bbs bs 0 v = v(rfa)*sin(2*pi*frequency*time)
bbc bc 0 v = v(rfa)*cos(2*pi*frequency*time)

.control
set num_threads=1
tran 20p 1103n 0 20p
let window = 2n
let phases = vector(8)
let gains = vector(8)
let measured = vector(8)
compose starts values 240n 340n 440n 540n 800n 900n 1000n 1100n
let slot = 0
while slot lt 8
  let begin = starts[slot]
  let finish = begin + window
  let sine = 0
  let cosine = 0
  if slot lt 4
    meas tran sine integ v(fs) from=$&begin to=$&finish
    meas tran cosine integ v(fc) from=$&begin to=$&finish
  else
    meas tran sine integ v(bs) from=$&begin to=$&finish
    meas tran cosine integ v(bc) from=$&begin to=$&finish
  end
  let magnitude = sqrt(sine^2 + cosine^2)
  if magnitude gt 0
    let measured[slot] = 1
    let phases[slot] = 180 / pi * ph(sine + j(cosine))
    let gains[slot] = db(4 * magnitude / window / 0.1)
  else
    let gains[slot] = -200
  end
  let slot = slot + 1
end
compose states values 0 11 27 46 0 19 38 57
let states_ok = 0
let slot = 0
while slot lt 8
  let first = 4 * floor(slot / 4)
  let mean_gain = (gains[first] + gains[first + 1] + gains[first + 2] + gains[first + 3]) / 4
  let phase_error = phases[slot] - phases[first] - 5.625 * states[slot]
  let phase_error = phase_error - 360 * floor((phase_error + 180) / 360)
  let gain_error = gains[slot] - mean_gain
  let state_gain_db = gains[slot]
  print phase_error gain_error state_gain_db
  if measured[slot] eq 1 and abs(phase_error) le 11.25 and abs(gain_error) le 2 and gains[slot] ge -14
    let states_ok = states_ok + 1
  end
  let slot = slot + 1
end
print states_ok
.endc
.end
