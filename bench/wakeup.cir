* wakeup.cir: wake-up from power-down in three states, and a direction change
* ==============================================================================
* wakeup.cir      wake-up, power-down current and direction change
* ==============================================================================
*
* pd_req is released 0.1 ns after a rising clock edge three times, each with
* a phase word of blaps/code_table.csv: phase 12 (codes 15 and 13), phase 21
* (code_i 1) and phase 20 (code_i 0). Wake-up ends when both stacks' currents
* stay within 2 % of their final values, the final value being the current
* 300 ns after the release. A stack at code 0 counts as settled below 2 % of
* its code-1 current, so the I stack of phase 20 is held to the final I
* current of phase 21; the run stops with no wake-up figure if the table no
* longer gives those two words codes 1 and 0 on I. A direction change to phase
* 12 backward follows, and a last power-down closes the run. Its supply
* current is read at the first 100 ns step where it moved less than 5 % over
* the 100 ns before, since the feed bypasses and gate lines discharge slowly
* at low temperature.
*
* pd_ua adds the sequencer's power-down current to the channel's. The
* sequencer's part is the flow's power estimate from the kit's Liberty
* (bench/sequencer_pd.spice, written by `make sequencer-pd`), not a transistor
* simulation, because d_cosim draws no supply current.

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
.include ../blaps/code_table.spice
.include sequencer_pd.spice
.param vdd=1.2
.param edge=50p
.param word0=12 word1=21 word2=20 word3=12
.func bitv(word, bit) {vdd*(floor(word/pow(2, bit)) - 2*floor(word/pow(2, bit + 1)))}

* Codes of the I path that the code-0 rule relies on
.csparam code1_check={table_ci_21}
.csparam code0_check={table_ci_20}
.csparam pd_sequencer_ua={sequencer_pd_ua}

* ------------------------------------------------------------------------------
* Supply, clock and requests
* ------------------------------------------------------------------------------

* phase words: 12 until 520 ns, 21 until 1020 ns, 20 until 1510 ns, then 12
* backward
vvdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 5n {edge} {edge} {5n - edge} 10n)
rclk clk_src clk 50
vrst rst_n 0 pwl(0 0 22n 0 22.05n {vdd})
vpdr pd_req 0 pwl(0 {vdd} 65.1n {vdd} 65.15n 0 500.1n 0 500.15n {vdd} 605.1n {vdd} 605.15n 0
+ 1000.1n 0 1000.15n {vdd} 1105.1n {vdd} 1105.15n 0 1800.1n 0 1800.15n {vdd})
vdirr dir_req 0 pwl(0 0 1500.1n 0 1500.15n {vdd})
vph5 phase5 0 pwl(0 {bitv(word0,5)} 520.1n {bitv(word0,5)} 520.15n {bitv(word1,5)}
+ 1020.1n {bitv(word1,5)} 1020.15n {bitv(word2,5)} 1510.1n {bitv(word2,5)} 1510.15n {bitv(word3,5)})
vph4 phase4 0 pwl(0 {bitv(word0,4)} 520.1n {bitv(word0,4)} 520.15n {bitv(word1,4)}
+ 1020.1n {bitv(word1,4)} 1020.15n {bitv(word2,4)} 1510.1n {bitv(word2,4)} 1510.15n {bitv(word3,4)})
vph3 phase3 0 pwl(0 {bitv(word0,3)} 520.1n {bitv(word0,3)} 520.15n {bitv(word1,3)}
+ 1020.1n {bitv(word1,3)} 1020.15n {bitv(word2,3)} 1510.1n {bitv(word2,3)} 1510.15n {bitv(word3,3)})
vph2 phase2 0 pwl(0 {bitv(word0,2)} 520.1n {bitv(word0,2)} 520.15n {bitv(word1,2)}
+ 1020.1n {bitv(word1,2)} 1020.15n {bitv(word2,2)} 1510.1n {bitv(word2,2)} 1510.15n {bitv(word3,2)})
vph1 phase1 0 pwl(0 {bitv(word0,1)} 520.1n {bitv(word0,1)} 520.15n {bitv(word1,1)}
+ 1020.1n {bitv(word1,1)} 1020.15n {bitv(word2,1)} 1510.1n {bitv(word2,1)} 1510.15n {bitv(word3,1)})
vph0 phase0 0 pwl(0 {bitv(word0,0)} 520.1n {bitv(word0,0)} 520.15n {bitv(word1,0)}
+ 1020.1n {bitv(word1,0)} 1020.15n {bitv(word2,0)} 1510.1n {bitv(word2,0)} 1510.15n {bitv(word3,0)})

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
* Channel
* ------------------------------------------------------------------------------

xdut rfa rfb vdd 0 pd dir code_i3 code_i2 code_i1 code_i0
+ code_q3 code_q2 code_q1 code_q0 sign_i sign_q blaps
rporta rfa 0 50
rportb rfb 0 50

.control
set num_threads=1
save v(vdd) v(xdut.dline) v(pd_req) v(ready) i(vvdd) @n.xdut.xcore.xpi_xm1.nsg13_lv_nmos[ids] @n.xdut.xcore.xpq_xm1.nsg13_lv_nmos[ids]
+ @n.xdut.xcore.xpi_xm4.nsg13_lv_nmos[ids] @n.xdut.xcore.xpq_xm4.nsg13_lv_nmos[ids]
tran 50p 2800n 0 50p
let stack_i = @n.xdut.xcore.xpi_xm1.nsg13_lv_nmos[ids]
let stack_q = @n.xdut.xcore.xpq_xm1.nsg13_lv_nmos[ids]
let line = v(xdut.dline)
let vdd_level = vecmax(v(vdd))

* waveforms for the wake-up plot, in the run folder
set wr_singlescale
set wr_vecnames
wrdata wakeup_waveforms.txt i(vvdd) stack_i stack_q v(pd_req) v(ready)

* power-down current, once settled
let check = 1900n
let settled = 0
while check le 2800n
  if settled = 0
    let begin = check - 100n
    meas tran pd_high max i(vvdd) from=$&begin to=$&check
    meas tran pd_low min i(vvdd) from=$&begin to=$&check
    meas tran pd_now find i(vvdd) at=$&check
    if abs(pd_high - pd_low) lt 0.05 * abs(pd_now)
      let settled = 1
      let pd_channel_ua = -1e6 * pd_now
      let pd_ua = pd_channel_ua + pd_sequencer_ua
      let pd_settle_ns = 1e9 * (check - 1800n)
      print pd_ua pd_channel_ua pd_sequencer_ua pd_settle_ns
    end
  end
  let check = check + 100n
end
if settled = 0
  echo power-down current not settled by 2800 ns
end

* wake-up events: release time, end of window
compose releases values 65.1n 605.1n 1105.1n
let code1_i = 0
let event = 0
if code1_check ne 1 or code0_check ne 0
  echo phase words 21 and 20 do not give code_i 1 and 0, so the code-0 rule has no code-1 stack
  let event = 3
end
while event lt 3
  let start = releases[event]
  let finish = start + 300n
  let window = (time gt start) * (time lt finish)
  meas tran final_i find @n.xdut.xcore.xpi_xm1.nsg13_lv_nmos[ids] at=$&finish
  meas tran final_q find @n.xdut.xcore.xpq_xm1.nsg13_lv_nmos[ids] at=$&finish
  meas tran final_line find v(xdut.dline) at=$&finish
  if event = 1
    let code1_i = final_i
  end
  let band_i = 0.02 * final_i
  if event = 2
    let band_i = 0.02 * code1_i
  end
  let band_q = 0.02 * final_q
  let late_i = vecmax(window * time * (abs(stack_i - final_i) gt band_i))
  let late_q = vecmax(window * time * (abs(stack_q - final_q) gt band_q))
  let late_line = vecmax(window * time * (abs(line - final_line) gt 0.02 * abs(vdd_level - final_line)))
  let wake_ns = 1e9 * (vecmax(late_i) - start)
  if late_q gt late_i
    let wake_ns = 1e9 * (late_q - start)
  end
  let line_settle_ns = 1e9 * (late_line - start)
  let stack_i_ma = 1000 * final_i
  let stack_q_ma = 1000 * final_q
  print wake_ns line_settle_ns stack_i_ma stack_q_ma
  let event = event + 1
end

* direction change: new stacks' peak against their final current
meas tran peak_i max @n.xdut.xcore.xpi_xm4.nsg13_lv_nmos[ids] from=1500n to=1790n
meas tran peak_q max @n.xdut.xcore.xpq_xm4.nsg13_lv_nmos[ids] from=1500n to=1790n
meas tran end_i find @n.xdut.xcore.xpi_xm4.nsg13_lv_nmos[ids] at=1790n
meas tran end_q find @n.xdut.xcore.xpq_xm4.nsg13_lv_nmos[ids] at=1790n
let swap_peak_ratio = peak_i / end_i
if peak_q / end_q gt swap_peak_ratio
  let swap_peak_ratio = peak_q / end_q
end
let swap_peak_ma = 1000 * peak_i
print swap_peak_ratio swap_peak_ma
.endc
.end
