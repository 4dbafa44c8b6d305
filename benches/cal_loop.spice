* cal_loop: kw_cal through d_cosim around the DCO model, with its reference, reset and start
*
* The including deck sets the .param values below, loads build/model/kw_dco.osdi and defines
* the d_cosim model kw_cal_cosim (the library's path and its output delay).
*   i_ring c_0 c_b0 .. c_b7 start_a start_tau t_on t_off   DCO model
*   vdd f_ref t_ref_edge r_ref c_ref                         16 MHz reference, its edge and source
*   t_rst t_start                                            rst_n release, start's rising edge
*   t_gate t_bridge t_osc t_dac                              XSPICE delays and DAC edges
* Analog nodes left for the including deck: w7 .. w0, fdiv, alive, div_en, settle, done, div_clk.

* DCO model
ndco w7 w6 w5 w4 w3 w2 w1 w0 fdiv alive kw_dco
.model kw_dco kw_dco_va i_ring={i_ring} c_0={c_0}
+ c_b0={c_b0} c_b1={c_b1} c_b2={c_b2} c_b3={c_b3} c_b4={c_b4} c_b5={c_b5} c_b6={c_b6} c_b7={c_b7}
+ start_a={start_a} start_tau={start_tau} t_on={t_on} t_off={t_off}

* divided clock: fdiv in MHz. The 1 Hz floor keeps d_osc from logging a zero frequency.
aosc fdiv osc kw_osc
.model kw_osc d_osc(cntl_array=[0 1e6] freq_array=[1 1e12] duty_cycle=0.5 init_phase=0
+ rise_delay={t_osc} fall_delay={t_osc})

* gate: div_en and alive, latched while the clock is low, so only whole pulses pass
aalive [alive] [alive_d] kw_adc_1v
aen [div_en_d alive_d] en kw_and
ainv osc osc_n kw_inv
alatch en osc_n null null en_q en_qn kw_latch
agate [osc en_q] div_clk_d kw_and

* reference, rst_n and start: analog sources with real edges through their source resistance
vref ref_src 0 pulse(0 {vdd} {0.25 / f_ref} {t_ref_edge} {t_ref_edge} {0.5 / f_ref - t_ref_edge}
+ {1 / f_ref})
rref ref_src ref {r_ref}
cref ref 0 {c_ref}
vrst rst_src 0 pwl(0 0 {t_rst} 0 {t_rst + t_ref_edge} {vdd})
rrst rst_src rst_n {r_ref}
crst rst_n 0 {c_ref}
vstart start_src 0 pwl(0 0 {t_start} 0 {t_start + t_ref_edge} {vdd})
rstart start_src start {r_ref}
cstart start 0 {c_ref}
ain [ref rst_n start] [clk_ref_d rst_n_d start_d] kw_adc_vdd

* kw_cal: Verilator reorders the ports (inputs clk_ref rst_n div_clk start, index 0 of the
* output vector is w[7])
acal [clk_ref_d rst_n_d div_clk_d start_d]
+ [w7_d w6_d w5_d w4_d w3_d w2_d w1_d w0_d div_en_d settle_d done_d] kw_cal_cosim

* word into the model, status and the gated clock as 0 / 1 V for the record
aword [w7_d w6_d w5_d w4_d w3_d w2_d w1_d w0_d] [w7 w6 w5 w4 w3 w2 w1 w0] kw_dac
astatus [div_en_d settle_d done_d div_clk_d] [div_en settle done div_clk] kw_dac

.model kw_adc_1v adc_bridge(in_low=0.5 in_high=0.5 rise_delay={t_bridge} fall_delay={t_bridge})
.model kw_adc_vdd adc_bridge(in_low={vdd / 2} in_high={vdd / 2}
+ rise_delay={t_bridge} fall_delay={t_bridge})
.model kw_dac dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise={t_dac} t_fall={t_dac})
.model kw_and d_and(rise_delay={t_gate} fall_delay={t_gate})
.model kw_inv d_inverter(rise_delay={t_gate} fall_delay={t_gate})
.model kw_latch d_dlatch(data_delay={t_gate} enable_delay={t_gate} set_delay={t_gate}
+ reset_delay={t_gate} rise_delay={t_gate} fall_delay={t_gate})
