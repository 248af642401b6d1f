* ============================================================================
* tdc.sp  64-tap inverter-line flash TDC
* ============================================================================

.subckt tdc VDD VSS START STOP START_CAL STOP_CAL CAL
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ Q16 Q17 Q18 Q19 Q20 Q21 Q22 Q23 Q24 Q25 Q26 Q27 Q28 Q29 Q30 Q31
+ Q32 Q33 Q34 Q35 Q36 Q37 Q38 Q39 Q40 Q41 Q42 Q43 Q44 Q45 Q46 Q47
+ Q48 Q49 Q50 Q51 Q52 Q53 Q54 Q55 Q56 Q57 Q58 Q59 Q60 Q61 Q62 Q63

* ----------------------------------------------------------------------------
* Tap and sampler
* ----------------------------------------------------------------------------
* The sampler is a nine-device TSPC flip-flop, so Q is the complement of the
* tap. The clocked p stack has two fins, so that a bit on a falling tap sets
* early enough for the bits on rising taps to land midway between its
* neighbours, and the popcount steps once a tap. With one fin an odd bit sets
* together with the even bit three taps before it, and codes come in pairs.

.subckt tdc_stage VDD VSS IN TAP CLK Q

* delay tap
Nline_p  TAP IN  VDD VDD pmos_lvt nfin=1 l=20n  $ one fin sets the tap delay
Nline_n  TAP IN  VSS VSS nmos_lvt nfin=1 l=20n  $ one fin sets the tap delay

* input latch, open while CLK is low
Nin_p    x1  TAP VDD VDD pmos_lvt nfin=2 l=20n  $ aperture match, see above
Nin_ck   x   CLK x1  VDD pmos_lvt nfin=2 l=20n  $ aperture match, see above
Nin_n    x   TAP VSS VSS nmos_lvt nfin=1 l=20n  $ minimum, light tap load

* precharge stage, evaluates on CLK high
Npre_ck  y   CLK VDD VDD pmos_lvt nfin=1 l=20n  $ minimum
Npre_n   y   x   y1  VSS nmos_lvt nfin=1 l=20n  $ minimum
Npre_ft  y1  CLK VSS VSS nmos_lvt nfin=1 l=20n  $ minimum

* output latch
* Q floats while CLK is low and holds the word as charge until the next
* rising edge, 4 ns later in the loop.
Nout_p   Q   y   VDD VDD pmos_lvt nfin=1 l=20n  $ drives one flip-flop input
Nout_ck  Q   CLK q1  VSS nmos_lvt nfin=1 l=20n  $ drives one flip-flop input
Nout_n   q1  y   VSS VSS nmos_lvt nfin=1 l=20n  $ drives one flip-flop input

* wire load
Ctap     TAP VSS {cwire}
Cx1      x1  VSS {cwire}
Cx       x   VSS {cwire}
Cy       y   VSS {cwire}
Cy1      y1  VSS {cwire}
Cq1      q1  VSS {cwire}

.ends tdc_stage

* ----------------------------------------------------------------------------
* Input select
* ----------------------------------------------------------------------------
* Y = not (A and SEL_A or B and SEL_B). START and STOP each pass one copy,
* and both copies drive the same one-fin inverter.

.subckt tdc_mux VDD VSS A SEL_A B SEL_B Y

Na_n     Y   A     na  VSS nmos_lvt nfin=2 l=20n  $ 2-stack, two fins to keep the edge sharp
Nsa_n    na  SEL_A VSS VSS nmos_lvt nfin=2 l=20n  $ 2-stack
Nb_n     Y   B     nb  VSS nmos_lvt nfin=2 l=20n  $ 2-stack
Nsb_n    nb  SEL_B VSS VSS nmos_lvt nfin=2 l=20n  $ 2-stack
Na_p     p   A     VDD VDD pmos_lvt nfin=2 l=20n  $ 2-stack
Nsa_p    p   SEL_A VDD VDD pmos_lvt nfin=2 l=20n  $ 2-stack
Nb_p     Y   B     p   VDD pmos_lvt nfin=2 l=20n  $ 2-stack
Nsb_p    Y   SEL_B p   VDD pmos_lvt nfin=2 l=20n  $ 2-stack

Cna      na  VSS {cwire}
Cnb      nb  VSS {cwire}
Cp       p   VSS {cwire}

.ends tdc_mux

* ----------------------------------------------------------------------------
* Select
* ----------------------------------------------------------------------------

Ncal_p   cal_n CAL VDD VDD pmos_lvt nfin=1 l=20n  $ static select
Ncal_n   cal_n CAL VSS VSS nmos_lvt nfin=1 l=20n  $ static select

Xmux_start VDD VSS START cal_n START_CAL CAL start_n tdc_mux
Xmux_stop  VDD VSS STOP  cal_n STOP_CAL  CAL stop_n  tdc_mux

* ----------------------------------------------------------------------------
* Line
* ----------------------------------------------------------------------------

* head, a line inverter so tap 0 sees a line-shaped edge
Nhead_p  line_in start_n VDD VDD pmos_lvt nfin=1 l=20n  $ same as a tap
Nhead_n  line_in start_n VSS VSS nmos_lvt nfin=1 l=20n  $ same as a tap

Xstage0  VDD VSS line_in tap0  clk Q0  tdc_stage
Xstage1  VDD VSS tap0    tap1  clk Q1  tdc_stage
Xstage2  VDD VSS tap1    tap2  clk Q2  tdc_stage
Xstage3  VDD VSS tap2    tap3  clk Q3  tdc_stage
Xstage4  VDD VSS tap3    tap4  clk Q4  tdc_stage
Xstage5  VDD VSS tap4    tap5  clk Q5  tdc_stage
Xstage6  VDD VSS tap5    tap6  clk Q6  tdc_stage
Xstage7  VDD VSS tap6    tap7  clk Q7  tdc_stage
Xstage8  VDD VSS tap7    tap8  clk Q8  tdc_stage
Xstage9  VDD VSS tap8    tap9  clk Q9  tdc_stage
Xstage10 VDD VSS tap9    tap10 clk Q10 tdc_stage
Xstage11 VDD VSS tap10   tap11 clk Q11 tdc_stage
Xstage12 VDD VSS tap11   tap12 clk Q12 tdc_stage
Xstage13 VDD VSS tap12   tap13 clk Q13 tdc_stage
Xstage14 VDD VSS tap13   tap14 clk Q14 tdc_stage
Xstage15 VDD VSS tap14   tap15 clk Q15 tdc_stage
Xstage16 VDD VSS tap15   tap16 clk Q16 tdc_stage
Xstage17 VDD VSS tap16   tap17 clk Q17 tdc_stage
Xstage18 VDD VSS tap17   tap18 clk Q18 tdc_stage
Xstage19 VDD VSS tap18   tap19 clk Q19 tdc_stage
Xstage20 VDD VSS tap19   tap20 clk Q20 tdc_stage
Xstage21 VDD VSS tap20   tap21 clk Q21 tdc_stage
Xstage22 VDD VSS tap21   tap22 clk Q22 tdc_stage
Xstage23 VDD VSS tap22   tap23 clk Q23 tdc_stage
Xstage24 VDD VSS tap23   tap24 clk Q24 tdc_stage
Xstage25 VDD VSS tap24   tap25 clk Q25 tdc_stage
Xstage26 VDD VSS tap25   tap26 clk Q26 tdc_stage
Xstage27 VDD VSS tap26   tap27 clk Q27 tdc_stage
Xstage28 VDD VSS tap27   tap28 clk Q28 tdc_stage
Xstage29 VDD VSS tap28   tap29 clk Q29 tdc_stage
Xstage30 VDD VSS tap29   tap30 clk Q30 tdc_stage
Xstage31 VDD VSS tap30   tap31 clk Q31 tdc_stage
Xstage32 VDD VSS tap31   tap32 clk Q32 tdc_stage
Xstage33 VDD VSS tap32   tap33 clk Q33 tdc_stage
Xstage34 VDD VSS tap33   tap34 clk Q34 tdc_stage
Xstage35 VDD VSS tap34   tap35 clk Q35 tdc_stage
Xstage36 VDD VSS tap35   tap36 clk Q36 tdc_stage
Xstage37 VDD VSS tap36   tap37 clk Q37 tdc_stage
Xstage38 VDD VSS tap37   tap38 clk Q38 tdc_stage
Xstage39 VDD VSS tap38   tap39 clk Q39 tdc_stage
Xstage40 VDD VSS tap39   tap40 clk Q40 tdc_stage
Xstage41 VDD VSS tap40   tap41 clk Q41 tdc_stage
Xstage42 VDD VSS tap41   tap42 clk Q42 tdc_stage
Xstage43 VDD VSS tap42   tap43 clk Q43 tdc_stage
Xstage44 VDD VSS tap43   tap44 clk Q44 tdc_stage
Xstage45 VDD VSS tap44   tap45 clk Q45 tdc_stage
Xstage46 VDD VSS tap45   tap46 clk Q46 tdc_stage
Xstage47 VDD VSS tap46   tap47 clk Q47 tdc_stage
Xstage48 VDD VSS tap47   tap48 clk Q48 tdc_stage
Xstage49 VDD VSS tap48   tap49 clk Q49 tdc_stage
Xstage50 VDD VSS tap49   tap50 clk Q50 tdc_stage
Xstage51 VDD VSS tap50   tap51 clk Q51 tdc_stage
Xstage52 VDD VSS tap51   tap52 clk Q52 tdc_stage
Xstage53 VDD VSS tap52   tap53 clk Q53 tdc_stage
Xstage54 VDD VSS tap53   tap54 clk Q54 tdc_stage
Xstage55 VDD VSS tap54   tap55 clk Q55 tdc_stage
Xstage56 VDD VSS tap55   tap56 clk Q56 tdc_stage
Xstage57 VDD VSS tap56   tap57 clk Q57 tdc_stage
Xstage58 VDD VSS tap57   tap58 clk Q58 tdc_stage
Xstage59 VDD VSS tap58   tap59 clk Q59 tdc_stage
Xstage60 VDD VSS tap59   tap60 clk Q60 tdc_stage
Xstage61 VDD VSS tap60   tap61 clk Q61 tdc_stage
Xstage62 VDD VSS tap61   tap62 clk Q62 tdc_stage
Xstage63 VDD VSS tap62   tap63 clk Q63 tdc_stage

* end dummy, so tap 63 drives the same inverter load as the others
Nend_p   line_end tap63 VDD VDD pmos_lvt nfin=1 l=20n  $ same as a tap
Nend_n   line_end tap63 VSS VSS nmos_lvt nfin=1 l=20n  $ same as a tap

* ----------------------------------------------------------------------------
* STOP driver
* ----------------------------------------------------------------------------
* One driver on one net, so the samplers see no skew. The first inverter
* matches the load that the line head puts on the START multiplexer.

Nstop1_p stop_a  stop_n VDD VDD pmos_lvt nfin=1  l=20n  $ matches the line head
Nstop1_n stop_a  stop_n VSS VSS nmos_lvt nfin=1  l=20n  $ matches the line head
Nstop2_p stop_b  stop_a VDD VDD pmos_lvt nfin=4  l=20n  $ taper by 4
Nstop2_n stop_b  stop_a VSS VSS nmos_lvt nfin=4  l=20n  $ taper by 4
Nstop3_p clk     stop_b VDD VDD pmos_lvt nfin=16 l=20n  $ 320 clock fins at fanout 10
Nstop3_n clk     stop_b VSS VSS nmos_lvt nfin=16 l=20n  $ 320 clock fins at fanout 10

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------

Ccal_n   cal_n    VSS {cwire}
Cstart_n start_n  VSS {cwire}
Cstop_n  stop_n   VSS {cwire}
Cline_in line_in  VSS {cwire}
Cend     line_end VSS {cwire}
Cstop_a  stop_a   VSS {cwire}
Cstop_b  stop_b   VSS {cwire}
Cclk     clk      VSS {cwire}

.ends tdc
