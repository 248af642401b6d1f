Cedrin logic co-simulation smoke test
* ============================================================================
* cosim_smoke.sp  d_cosim bit order and loop latency check
* ============================================================================
* Run from the project root with make cosim-smoke, which builds the library
* with a reset state of tracking at coarse 16 and fine 64 and the default
* N = 20, kp = 64 and ki = 64. rst_n is held high from the start, so the
* logic must show its presets before the first clock edge.

.param vdd=0.7

* ----------------------------------------------------------------------------
* Clocks and TDC word
* ----------------------------------------------------------------------------
* Each source drives through 1 kOhm into 5 fF. clk_fb is high for 1.33 ns
* like DIV and lags clk_ref by 200 ps. The TDC word steps from code 32 to
* code 40 just after the third clk_fb rising edge, as if that edge had
* sampled it, so the fine code and the registered code port must move at
* the fourth rising edge (16 ns).

Vclk_fb   clk_fb_src  0 pulse(0 {vdd} 4n 20p 20p 1.313n 4n)
Rclk_fb   clk_fb_src  clk_fb  1k
Cclk_fb   clk_fb      0       5f

Vclk_ref  clk_ref_src 0 pulse(0 {vdd} 3.8n 20p 20p 1.98n 4n)
Rclk_ref  clk_ref_src clk_ref 1k
Cclk_ref  clk_ref     0       5f

Vstep     step_src    0 pwl(0 0 12.05n 0 12.07n {vdd})
Rstep     step_src    step    1k
Cstep     step        0       5f

Vstep_n   step_n_src  0 pwl(0 {vdd} 12.05n {vdd} 12.07n 0)
Rstep_n   step_n_src  step_n  1k
Cstep_n   step_n      0       5f

Vone      one         0 {vdd}
Vzero     zero        0 0

* ----------------------------------------------------------------------------
* Bridges
* ----------------------------------------------------------------------------

.model adc adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p)
.model dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=1p t_fall=1p)

Ain [clk_fb clk_ref step step_n one zero]
+ [d_clk_fb d_clk_ref d_step d_step_n d_one d_zero] adc

* ----------------------------------------------------------------------------
* Logic
* ----------------------------------------------------------------------------
* Inputs from in_vec[87] down to in_vec[0]: reg_wdata, reg_addr, reg_we,
* rst_n, clk_ref, clk_fb, then tdc_q[63:40], tdc_q[39:32], tdc_q[31:0].
* Outputs from out_vec[27] down to out_vec[0].

.model cedrin d_cosim(simulation="build/cosim_smoke/cedrin_cosim.so" delay=1p)

Acedrin [
+ d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero
+ d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero
+ d_zero d_zero d_zero d_zero d_zero d_one d_clk_ref d_clk_fb
+ d_one d_zero d_one d_zero d_one d_zero d_one d_zero
+ d_one d_zero d_one d_zero d_one d_zero d_one d_zero
+ d_one d_zero d_one d_zero d_one d_zero d_one d_zero
+ d_step_n d_step d_step_n d_step d_step_n d_step d_step_n d_step
+ d_zero d_one d_zero d_one d_zero d_one d_zero d_one
+ d_zero d_one d_zero d_one d_zero d_one d_zero d_one
+ d_zero d_one d_zero d_one d_zero d_one d_zero d_one
+ d_zero d_one d_zero d_one d_zero d_one d_zero d_one
+ ] [
+ tdc_late
+ code6 code5 code4 code3 code2 code1 code0
+ cal_fail lol lock tdc_cal
+ div_p3 div_p2 div_p1 div_p0
+ fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ coarse4 coarse3 coarse2 coarse1 coarse0
+ ] cedrin

Aout [code6 code5 code4 code3 code2 code1 code0
+ div_p3 div_p2 div_p1 div_p0 lock tdc_late
+ fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ coarse4 coarse3 coarse2 coarse1 coarse0]
+ [a_code6 a_code5 a_code4 a_code3 a_code2 a_code1 a_code0
+ a_div_p3 a_div_p2 a_div_p1 a_div_p0 a_lock a_tdc_late
+ a_fine6 a_fine5 a_fine4 a_fine3 a_fine2 a_fine1 a_fine0
+ a_coarse4 a_coarse3 a_coarse2 a_coarse1 a_coarse0] dac

* Code values as voltages, one volt per code
Bcode   code_value   0 V = (64*v(a_code6) + 32*v(a_code5) + 16*v(a_code4)
+ + 8*v(a_code3) + 4*v(a_code2) + 2*v(a_code1) + v(a_code0)) / {vdd}
Bfine   fine_value   0 V = (64*v(a_fine6) + 32*v(a_fine5) + 16*v(a_fine4)
+ + 8*v(a_fine3) + 4*v(a_fine2) + 2*v(a_fine1) + v(a_fine0)) / {vdd}
Bcoarse coarse_value 0 V = (16*v(a_coarse4) + 8*v(a_coarse3) + 4*v(a_coarse2)
+ + 2*v(a_coarse1) + v(a_coarse0)) / {vdd}
Bdiv_p  div_p_value  0 V = (8*v(a_div_p3) + 4*v(a_div_p2) + 2*v(a_div_p1)
+ + v(a_div_p0)) / {vdd}

* ----------------------------------------------------------------------------
* Run and checks
* ----------------------------------------------------------------------------

.control
tran 2p 18n
meas tran fine_start   find v(fine_value)   at=1n
meas tran coarse_start find v(coarse_value) at=1n
meas tran div_p_start  find v(div_p_value)  at=1n
meas tran code_before  find v(code_value)   at=15.9n
meas tran code_after   find v(code_value)   at=16.2n
meas tran fine_before  find v(fine_value)   at=15.9n
meas tran fine_after   find v(fine_value)   at=16.2n
meas tran lock_end     find v(a_lock)       at=17.9n
meas tran late_end     find v(a_tdc_late)   at=17.9n

echo "fine_start = $&fine_start"
echo "coarse_start = $&coarse_start"
echo "div_p_start = $&div_p_start"
echo "code_before = $&code_before"
echo "code_after = $&code_after"
echo "fine_before = $&fine_before"
echo "fine_after = $&fine_after"

* Expected: presets 64, 16 and N - 16 = 4 before any edge, code 32 then 40
* at the falling edge, fine 64 until the next rising edge and then
* round(64 + 8 * 64/8192 + 8 * 64/256) = 66, with tdc_late low.
let failures = 0
if abs(fine_start - 64) > 0.01
  let failures = failures + 1
end
if abs(coarse_start - 16) > 0.01
  let failures = failures + 1
end
if abs(div_p_start - 4) > 0.01
  let failures = failures + 1
end
if abs(code_before - 32) > 0.01
  let failures = failures + 1
end
if abs(code_after - 40) > 0.01
  let failures = failures + 1
end
if abs(fine_before - 64) > 0.01
  let failures = failures + 1
end
if abs(fine_after - 66) > 0.01
  let failures = failures + 1
end
if lock_end > 0.01
  let failures = failures + 1
end
if late_end > 0.01
  let failures = failures + 1
end
echo "smoke_failures = $&failures"
quit
.endc

.end
