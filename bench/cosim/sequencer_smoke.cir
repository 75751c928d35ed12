Sequencer smoke test in d_cosim with kit output buffers
* =============================================================================
* sequencer_smoke.cir      sequencer wake-up and direction change
* =============================================================================
*
* Run it with `make sequencer-smoke` from the project root. The rule builds
* build/rtl/sequencer.vvp and runs this deck in build/cosim, where the
* d_cosim path below is resolved. ngspice lowers the case of that path, so it
* is kept relative.

.param vdd = 1.2

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../../blaps/code_table.spice

* -----------------------------------------------------------------------------
* Timing
* -----------------------------------------------------------------------------

* Clock edges start at 5 ns + k * 10 ns. The wake-up is released 0.1 ns after
* the edge at 65 ns and the first word is checked at t_woken. The second word
* arrives while the codes ramp down, with phase1 and phase0 3 ns behind the
* other bits.
.param edge     = 50p
.param t_reset  = 22n
.param t_wake   = 65.1n
.param t_dir    = 263.3n
.param t_word   = 301.7n
.param t_skew   = 3n
.param t_woken  = 250n
.param t_final  = 470n

* -----------------------------------------------------------------------------
* Supply and clock
* -----------------------------------------------------------------------------

Vdd     vdd     0       {vdd}
Vclk    clk_src 0       pulse(0 {vdd} 5n {edge} {edge} {5n - edge} 10n)
Rclk    clk_src clk     50

* -----------------------------------------------------------------------------
* Requests
* -----------------------------------------------------------------------------

* Phase word 39 (100111) first, then phase word 24 (011000), so every bit
* changes. The expected codes and signs are the table's.
.param expect_ci_wake  = {table_ci_39}
.param expect_cq_wake  = {table_cq_39}
.param expect_ci_final = {table_ci_24}
.param expect_cq_final = {table_cq_24}
.param expect_si_final = {table_si_24}
.param expect_sq_final = {table_sq_24}

Vrst    rst_n       0   pwl(0 0 {t_reset} 0 {t_reset + edge} {vdd})
Vpd     pd_req      0   pwl(0 {vdd} {t_wake} {vdd} {t_wake + edge} 0)
Vdir    dir_req     0   pwl(0 0 {t_dir} 0 {t_dir + edge} {vdd})

Vph5    phase5      0   pwl(0 {vdd} {t_word} {vdd} {t_word + edge} 0)
Vph4    phase4      0   pwl(0 0 {t_word} 0 {t_word + edge} {vdd})
Vph3    phase3      0   pwl(0 0 {t_word} 0 {t_word + edge} {vdd})
Vph2    phase2      0   pwl(0 {vdd} {t_word} {vdd} {t_word + edge} 0)
Vph1    phase1      0   pwl(0 {vdd} {t_word + t_skew} {vdd} {t_word + t_skew + edge} 0)
Vph0    phase0      0   pwl(0 {vdd} {t_word + t_skew} {vdd} {t_word + t_skew + edge} 0)

* -----------------------------------------------------------------------------
* Sequencer
* -----------------------------------------------------------------------------

* Port order follows the module, inputs then outputs, vectors MSB first
Ain [clk rst_n pd_req dir_req phase5 phase4 phase3 phase2 phase1 phase0]
+   [d_clk d_rst_n d_pd_req d_dir_req
+    d_phase5 d_phase4 d_phase3 d_phase2 d_phase1 d_phase0] input_bridge

Aseq [d_clk d_rst_n d_pd_req d_dir_req
+     d_phase5 d_phase4 d_phase3 d_phase2 d_phase1 d_phase0]
+    [d_pd d_dir d_code_i3 d_code_i2 d_code_i1 d_code_i0
+     d_code_q3 d_code_q2 d_code_q1 d_code_q0 d_sign_i d_sign_q d_ready] sequencer

Aout [d_pd d_dir d_code_i3 d_code_i2 d_code_i1 d_code_i0
+     d_code_q3 d_code_q2 d_code_q1 d_code_q0 d_sign_i d_sign_q d_ready]
+    [a_pd a_dir a_code_i3 a_code_i2 a_code_i1 a_code_i0
+     a_code_q3 a_code_q2 a_code_q1 a_code_q0 a_sign_i a_sign_q a_ready] output_bridge

* A single threshold at vdd/2 keeps the clock from passing through x, which
* Verilog would count as a second rising edge.
.model input_bridge  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p
.model sequencer     d_cosim    simulation="ivlng" sim_args=["../rtl/sequencer.vvp"] delay=100p
.model output_bridge dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* -----------------------------------------------------------------------------
* Output buffers and loads
* -----------------------------------------------------------------------------

.subckt output_pin in out vdd
Xbuf    out in vdd 0    sg13g2_buf_1
Xload   out 0           cap_cmim w=3.6u l=3.6u
.ends

Xpd     a_pd      pd      vdd   output_pin
Xdir    a_dir     dir     vdd   output_pin
Xci3    a_code_i3 code_i3 vdd   output_pin
Xci2    a_code_i2 code_i2 vdd   output_pin
Xci1    a_code_i1 code_i1 vdd   output_pin
Xci0    a_code_i0 code_i0 vdd   output_pin
Xcq3    a_code_q3 code_q3 vdd   output_pin
Xcq2    a_code_q2 code_q2 vdd   output_pin
Xcq1    a_code_q1 code_q1 vdd   output_pin
Xcq0    a_code_q0 code_q0 vdd   output_pin
Xsi     a_sign_i  sign_i  vdd   output_pin
Xsq     a_sign_q  sign_q  vdd   output_pin
Xready  a_ready   ready   vdd   output_pin

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------

.meas tran t_release  when v(pd_req)={vdd/2} fall=1
.meas tran t_ready    when v(ready)={vdd/2} rise=1
.meas tran t_request  when v(dir_req)={vdd/2} rise=1
.meas tran t_swapped  when v(ready)={vdd/2} rise=2
.meas tran wake_ns    param='(t_ready - t_release) * 1e9'
.meas tran swap_ns    param='(t_swapped - t_request) * 1e9'

.meas tran code_i_wake find par('(8*v(code_i3) + 4*v(code_i2) + 2*v(code_i1) + v(code_i0)) / vdd') at={t_woken}
.meas tran code_q_wake find par('(8*v(code_q3) + 4*v(code_q2) + 2*v(code_q1) + v(code_q0)) / vdd') at={t_woken}
.meas tran code_i_final find par('(8*v(code_i3) + 4*v(code_i2) + 2*v(code_i1) + v(code_i0)) / vdd') at={t_final}
.meas tran code_q_final find par('(8*v(code_q3) + 4*v(code_q2) + 2*v(code_q1) + v(code_q0)) / vdd') at={t_final}
.meas tran sign_i_final find par('v(sign_i) / vdd') at={t_final}
.meas tran sign_q_final find par('v(sign_q) / vdd') at={t_final}
.meas tran dir_final    find par('v(dir) / vdd') at={t_final}

.meas tran smoke_ok param='(wake_ns > 100) * (wake_ns < 200) * (swap_ns < 200)
+   * (abs(code_i_wake - expect_ci_wake) < 0.1) * (abs(code_q_wake - expect_cq_wake) < 0.1)
+   * (abs(code_i_final - expect_ci_final) < 0.1) * (abs(code_q_final - expect_cq_final) < 0.1)
+   * (abs(sign_i_final - expect_si_final) < 0.1) * (abs(sign_q_final - expect_sq_final) < 0.1)
+   * (dir_final > 0.9)'

.tran 50p {t_final + 10n}

.control
set num_threads=1
.endc

.end
