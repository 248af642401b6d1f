* ============================================================================
* tdc.sp  Behavioural flash TDC on the transistor TDC's ports
* ============================================================================
* Ideal 64-tap line of tap ps each, sampled by STOP. Odd taps read inverted,
* as the transistor line's alternate taps do. CAL is not modelled.

.subckt tdc_pair VDD VSS IN OUT STOP Q0 Q1 params: tap=6p
Aeven in  mid  tdc_delay
Aodd  mid OUT  tdc_delay
Ase   mid STOP NULL NULL qe NULL tdc_dff
Aso   OUT STOP NULL NULL NULL qo tdc_dff
Adac  [qe qo] [Q0 Q1] tdc_dac
.model tdc_delay d_buffer (rise_delay={tap} fall_delay={tap})
.model tdc_dff   d_dff (clk_delay=20p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model tdc_dac   dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15 t_rise=10p t_fall=10p)
.ends tdc_pair

.subckt tdc_octet VDD VSS IN OUT STOP Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 params: tap=6p
X0 VDD VSS IN n1  STOP Q0 Q1 tdc_pair tap={tap}
X1 VDD VSS n1 n2  STOP Q2 Q3 tdc_pair tap={tap}
X2 VDD VSS n2 n3  STOP Q4 Q5 tdc_pair tap={tap}
X3 VDD VSS n3 OUT STOP Q6 Q7 tdc_pair tap={tap}
.ends tdc_octet

.subckt tdc VDD VSS START STOP START_CAL STOP_CAL CAL
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ Q16 Q17 Q18 Q19 Q20 Q21 Q22 Q23 Q24 Q25 Q26 Q27 Q28 Q29 Q30 Q31
+ Q32 Q33 Q34 Q35 Q36 Q37 Q38 Q39 Q40 Q41 Q42 Q43 Q44 Q45 Q46 Q47
+ Q48 Q49 Q50 Q51 Q52 Q53 Q54 Q55 Q56 Q57 Q58 Q59 Q60 Q61 Q62 Q63
+ params: tap=6p
Ain [START STOP] [dstart dstop] tdc_adc
.model tdc_adc adc_bridge (in_low={vdd/2} in_high={vdd/2+1m} rise_delay=1p fall_delay=1p)
X0 VDD VSS dstart o1 dstop Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 tdc_octet tap={tap}
X1 VDD VSS o1 o2 dstop Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 tdc_octet tap={tap}
X2 VDD VSS o2 o3 dstop Q16 Q17 Q18 Q19 Q20 Q21 Q22 Q23 tdc_octet tap={tap}
X3 VDD VSS o3 o4 dstop Q24 Q25 Q26 Q27 Q28 Q29 Q30 Q31 tdc_octet tap={tap}
X4 VDD VSS o4 o5 dstop Q32 Q33 Q34 Q35 Q36 Q37 Q38 Q39 tdc_octet tap={tap}
X5 VDD VSS o5 o6 dstop Q40 Q41 Q42 Q43 Q44 Q45 Q46 Q47 tdc_octet tap={tap}
X6 VDD VSS o6 o7 dstop Q48 Q49 Q50 Q51 Q52 Q53 Q54 Q55 tdc_octet tap={tap}
X7 VDD VSS o7 o8 dstop Q56 Q57 Q58 Q59 Q60 Q61 Q62 Q63 tdc_octet tap={tap}
.ends tdc
