* ============================================================================
* divider.sp  Behavioural divider on the transistor divider's ports
* ============================================================================
* The ratio is the parameter n (the P ports are not read). DIV is high for
* its short state, as in the transistor chain, and DIV_LATE follows it by
* one input period.

.subckt divider VDD VSS CK P0 P1 P2 P3 DIV DIV_LATE params: n=20

Aclk   [CK] [dck] div_adc
Acount dck count_out div_count
Aret   count_out dck NULL NULL div_q NULL div_dff
Alate  div_q dck NULL NULL late_q NULL div_dff
Aout   [div_q late_q] [DIV DIV_LATE] div_dac

.model div_adc   adc_bridge (in_low=0.3 in_high=0.4 rise_delay=1p fall_delay=1p)
.model div_count d_fdiv (div_factor={n} high_cycles=8 i_count=0 rise_delay=1p fall_delay=1p)
.model div_dff   d_dff (clk_delay=5p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model div_dac   dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15 t_rise=15p t_fall=15p)
.ends divider
