* ============================================================================
* refbuf.sp  Behavioural reference buffer
* ============================================================================

.subckt refbuf VDD VSS IN OUT
Ain  [IN] [din] ref_adc
Aout [din] [OUT] ref_dac
.model ref_adc adc_bridge (in_low={vdd/2} in_high={vdd/2+1m} rise_delay=15p fall_delay=15p)
.model ref_dac dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15 t_rise=10p t_fall=10p)
.ends refbuf
