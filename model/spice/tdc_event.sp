* ============================================================================
* tdc_event.sp  Event-driven flash TDC for the settling run
* ============================================================================
* START, STOP and Q0..Q63 are digital nodes. The line is 64 buffers of tap
* seconds, sampled on the STOP rising edge, with odd taps read inverted as in
* the transistor line. The fitted offset is the difference between the two
* input delays (stop_delay - start_delay = -offset), so the code is
* floor((t_stop - t_start - offset) / tap) as the TDC bench run fits it.
* Every delay is set here, since XSPICE's default is 1 ns.

.subckt tdc_event_pair IN OUT STOP Q0 Q1 params: tap=6p
Aeven IN  mid  tdc_tap
Aodd  mid OUT  tdc_tap
Ase   mid STOP NULL NULL Q0 NULL tdc_flop
Aso   OUT STOP NULL NULL NULL Q1 tdc_flop
.model tdc_tap  d_buffer (rise_delay={tap} fall_delay={tap})
* The word follows STOP by the samplers' clock-to-output time, 47 to 64 ps
* at tt in the loop bench's own TDC run, which is later than clk_fb's one
* kit buffer (20 ps here). The logic reads the word through a latch that
* opens on clk_fb's rising edge, so a word out before that edge would reach
* the codes a cycle early in the co-simulation, which has no gate delays.
.model tdc_flop d_dff (clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=45e-12 fall_delay=45e-12 ic=0)
.ends tdc_event_pair

.subckt tdc_event_octet IN OUT STOP Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 params: tap=6p
X0 IN n1  STOP Q0 Q1 tdc_event_pair tap={tap}
X1 n1 n2  STOP Q2 Q3 tdc_event_pair tap={tap}
X2 n2 n3  STOP Q4 Q5 tdc_event_pair tap={tap}
X3 n3 OUT STOP Q6 Q7 tdc_event_pair tap={tap}
.ends tdc_event_octet

.subckt tdc_event START STOP
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ Q16 Q17 Q18 Q19 Q20 Q21 Q22 Q23 Q24 Q25 Q26 Q27 Q28 Q29 Q30 Q31
+ Q32 Q33 Q34 Q35 Q36 Q37 Q38 Q39 Q40 Q41 Q42 Q43 Q44 Q45 Q46 Q47
+ Q48 Q49 Q50 Q51 Q52 Q53 Q54 Q55 Q56 Q57 Q58 Q59 Q60 Q61 Q62 Q63
+ params: tap=6p start_delay=1p stop_delay=1p

* input delays
Astart START line0 tdc_start
Astop  STOP  sample tdc_stop
.model tdc_start d_buffer (rise_delay={start_delay} fall_delay={start_delay})
.model tdc_stop  d_buffer (rise_delay={stop_delay} fall_delay={stop_delay})

* line
X0 line0 line1 sample Q0  Q1  Q2  Q3  Q4  Q5  Q6  Q7  tdc_event_octet tap={tap}
X1 line1 line2 sample Q8  Q9  Q10 Q11 Q12 Q13 Q14 Q15 tdc_event_octet tap={tap}
X2 line2 line3 sample Q16 Q17 Q18 Q19 Q20 Q21 Q22 Q23 tdc_event_octet tap={tap}
X3 line3 line4 sample Q24 Q25 Q26 Q27 Q28 Q29 Q30 Q31 tdc_event_octet tap={tap}
X4 line4 line5 sample Q32 Q33 Q34 Q35 Q36 Q37 Q38 Q39 tdc_event_octet tap={tap}
X5 line5 line6 sample Q40 Q41 Q42 Q43 Q44 Q45 Q46 Q47 tdc_event_octet tap={tap}
X6 line6 line7 sample Q48 Q49 Q50 Q51 Q52 Q53 Q54 Q55 tdc_event_octet tap={tap}
X7 line7 line8 sample Q56 Q57 Q58 Q59 Q60 Q61 Q62 Q63 tdc_event_octet tap={tap}
.ends tdc_event
