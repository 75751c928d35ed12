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

* -----------------------------------------------------------------------------
* Timing
* -----------------------------------------------------------------------------

* Clock edges start at 5 ns + k * 10 ns. The wake-up is released 0.1 ns after
* the edge at 65 ns and the first word is checked at t_woken. The second word
* arrives while the codes ramp down, with code_q 3 ns behind the other bits.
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

* Word 1 is code_i 15, code_q 6, sign_q set. Word 2 is code_i 3, code_q 12,
* sign_i set.
Vrst    rst_n       0   pwl(0 0 {t_reset} 0 {t_reset + edge} {vdd})
Vpd     pd_req      0   pwl(0 {vdd} {t_wake} {vdd} {t_wake + edge} 0)
Vdir    dir_req     0   pwl(0 0 {t_dir} 0 {t_dir + edge} {vdd})

Vci3    code_i_req3 0   pwl(0 {vdd} {t_word} {vdd} {t_word + edge} 0)
Vci2    code_i_req2 0   pwl(0 {vdd} {t_word} {vdd} {t_word + edge} 0)
Vci1    code_i_req1 0   {vdd}
Vci0    code_i_req0 0   {vdd}
Vcq3    code_q_req3 0   pwl(0 0 {t_word + t_skew} 0 {t_word + t_skew + edge} {vdd})
Vcq2    code_q_req2 0   {vdd}
Vcq1    code_q_req1 0   pwl(0 {vdd} {t_word + t_skew} {vdd} {t_word + t_skew + edge} 0)
Vcq0    code_q_req0 0   0
Vsi     sign_i_req  0   pwl(0 0 {t_word} 0 {t_word + edge} {vdd})
Vsq     sign_q_req  0   pwl(0 {vdd} {t_word} {vdd} {t_word + edge} 0)

* -----------------------------------------------------------------------------
* Sequencer
* -----------------------------------------------------------------------------

* Port order follows the module, inputs then outputs, vectors MSB first
Ain [clk rst_n pd_req dir_req
+    code_i_req3 code_i_req2 code_i_req1 code_i_req0
+    code_q_req3 code_q_req2 code_q_req1 code_q_req0
+    sign_i_req sign_q_req]
+   [d_clk d_rst_n d_pd_req d_dir_req
+    d_code_i_req3 d_code_i_req2 d_code_i_req1 d_code_i_req0
+    d_code_q_req3 d_code_q_req2 d_code_q_req1 d_code_q_req0
+    d_sign_i_req d_sign_q_req] input_bridge

Aseq [d_clk d_rst_n d_pd_req d_dir_req
+     d_code_i_req3 d_code_i_req2 d_code_i_req1 d_code_i_req0
+     d_code_q_req3 d_code_q_req2 d_code_q_req1 d_code_q_req0
+     d_sign_i_req d_sign_q_req]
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
+   * (abs(code_i_wake - 15) < 0.1) * (abs(code_q_wake - 6) < 0.1)
+   * (abs(code_i_final - 3) < 0.1) * (abs(code_q_final - 12) < 0.1)
+   * (sign_i_final > 0.9) * (sign_q_final < 0.1) * (dir_final > 0.9)'

.tran 50p {t_final + 10n}

.control
set num_threads=1
.endc

.end
