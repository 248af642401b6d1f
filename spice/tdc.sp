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
* The sampler is a TSPC flip-flop with a regenerating precharge node, so Q
* is the complement of the tap. The clocked p stack has two fins, so that a
* bit on a falling tap sets early enough for the bits on rising taps to land
* midway between its neighbours, and the popcount steps once a tap. With one
* fin an odd bit sets together with the even bit three taps before it, and
* codes come in pairs.
*
* A rising tap whose x falls while y evaluates leaves y part way down, and
* without regeneration y held there past the logic's read, with Q near
* mid-supply. The sense inverter and the keeper finish that discharge through
* the clocked foot, and stay off while y is precharged.

.subckt tdc_stage VDD VSS IN TAP CLK Q

* delay tap
Nline_p  TAP IN  VDD VDD pmos_lvt nfin=1 l=20n  $ one fin sets the tap delay
Nline_n  TAP IN  VSS VSS nmos_lvt nfin=1 l=20n  $ one fin sets the tap delay

* input latch, open while CLK is low
Nin_p    x1  TAP VDD VDD pmos_lvt nfin=2 l=20n  $ aperture match, see above
Nin_ck   x   CLK x1  VDD pmos_lvt nfin=2 l=20n  $ aperture match, see above
Nin_n    x   TAP VSS VSS nmos_lvt nfin=1 l=20n  $ one fin, so the sampler loads the tap with three fins

* precharge stage, evaluates on CLK high
Npre_ck  y   CLK VDD VDD pmos_lvt nfin=1 l=20n  $ has the whole low phase to precharge y
Npre_n   y   x   y1  VSS nmos_lvt nfin=1 l=20n  $ one fin, so x stays light and the aperture short
Npre_ft  y1  CLK VSS VSS nmos_lvt nfin=1 l=20n  $ one fin, each fin more adds 64 to the STOP load

* regeneration
Nsense_p yb  y   VDD VDD pmos_lvt nfin=2 l=20n  $ two fins over one lift the trip above the Q stage's
Nsense_n yb  y   VSS VSS nmos_lvt nfin=1 l=20n  $ drives one keeper gate
Nkeep_n  y   yb  y1  VSS nmos_lvt nfin=1 l=40n  $ twice the length, weaker than the evaluating stack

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
Cyb      yb  VSS {cwire}
Cq1      q1  VSS {cwire}

.ends tdc_stage

* ----------------------------------------------------------------------------
* Input select
* ----------------------------------------------------------------------------
* Y = not (A and SEL_A or B and SEL_B). START and STOP each pass one copy,
* and both copies drive the same one-fin inverter.

.subckt tdc_mux VDD VSS A SEL_A B SEL_B Y

Na_n     Y   A     na  VSS nmos_lvt nfin=2 l=20n  $ two fins in a two-high stack drive about as one fin alone
Nsa_n    na  SEL_A VSS VSS nmos_lvt nfin=2 l=20n  $ stacked with Na_n, so the same fins
Nb_n     Y   B     nb  VSS nmos_lvt nfin=2 l=20n  $ as Na_n, so both inputs see the same edge
Nsb_n    nb  SEL_B VSS VSS nmos_lvt nfin=2 l=20n  $ stacked with Nb_n, so the same fins
Na_p     p   A     VDD VDD pmos_lvt nfin=2 l=20n  $ two fins in a two-high stack drive about as one fin alone
Nsa_p    p   SEL_A VDD VDD pmos_lvt nfin=2 l=20n  $ parallel to Na_p at the same fins
Nb_p     Y   B     p   VDD pmos_lvt nfin=2 l=20n  $ as Na_p, so both inputs see the same edge
Nsb_p    Y   SEL_B p   VDD pmos_lvt nfin=2 l=20n  $ parallel to Nb_p at the same fins

Cna      na  VSS {cwire}
Cnb      nb  VSS {cwire}
Cp       p   VSS {cwire}

.ends tdc_mux

* ----------------------------------------------------------------------------
* Select
* ----------------------------------------------------------------------------

Ncal_p   cal_n CAL VDD VDD pmos_lvt nfin=1 l=20n  $ static select, speed does not matter
Ncal_n   cal_n CAL VSS VSS nmos_lvt nfin=1 l=20n  $ static select, speed does not matter

Xmux_start VDD VSS START cal_n START_CAL CAL start_n tdc_mux
Xmux_stop  VDD VSS STOP  cal_n STOP_CAL  CAL stop_n  tdc_mux

* ----------------------------------------------------------------------------
* Line
* ----------------------------------------------------------------------------

* head, a line inverter so tap 0 sees a line-shaped edge
Nhead_p  line_in start_n VDD VDD pmos_lvt nfin=1 l=20n  $ same as a tap
Nhead_n  line_in start_n VSS VSS nmos_lvt nfin=1 l=20n  $ same as a tap

Xstage0  VDD VSS line_in tap0  clk0  Q0  tdc_stage
Xstage1  VDD VSS tap0    tap1  clk1  Q1  tdc_stage
Xstage2  VDD VSS tap1    tap2  clk2  Q2  tdc_stage
Xstage3  VDD VSS tap2    tap3  clk3  Q3  tdc_stage
Xstage4  VDD VSS tap3    tap4  clk4  Q4  tdc_stage
Xstage5  VDD VSS tap4    tap5  clk5  Q5  tdc_stage
Xstage6  VDD VSS tap5    tap6  clk6  Q6  tdc_stage
Xstage7  VDD VSS tap6    tap7  clk7  Q7  tdc_stage
Xstage8  VDD VSS tap7    tap8  clk8  Q8  tdc_stage
Xstage9  VDD VSS tap8    tap9  clk9  Q9  tdc_stage
Xstage10 VDD VSS tap9    tap10 clk10 Q10 tdc_stage
Xstage11 VDD VSS tap10   tap11 clk11 Q11 tdc_stage
Xstage12 VDD VSS tap11   tap12 clk12 Q12 tdc_stage
Xstage13 VDD VSS tap12   tap13 clk13 Q13 tdc_stage
Xstage14 VDD VSS tap13   tap14 clk14 Q14 tdc_stage
Xstage15 VDD VSS tap14   tap15 clk15 Q15 tdc_stage
Xstage16 VDD VSS tap15   tap16 clk16 Q16 tdc_stage
Xstage17 VDD VSS tap16   tap17 clk17 Q17 tdc_stage
Xstage18 VDD VSS tap17   tap18 clk18 Q18 tdc_stage
Xstage19 VDD VSS tap18   tap19 clk19 Q19 tdc_stage
Xstage20 VDD VSS tap19   tap20 clk20 Q20 tdc_stage
Xstage21 VDD VSS tap20   tap21 clk21 Q21 tdc_stage
Xstage22 VDD VSS tap21   tap22 clk22 Q22 tdc_stage
Xstage23 VDD VSS tap22   tap23 clk23 Q23 tdc_stage
Xstage24 VDD VSS tap23   tap24 clk24 Q24 tdc_stage
Xstage25 VDD VSS tap24   tap25 clk25 Q25 tdc_stage
Xstage26 VDD VSS tap25   tap26 clk26 Q26 tdc_stage
Xstage27 VDD VSS tap26   tap27 clk27 Q27 tdc_stage
Xstage28 VDD VSS tap27   tap28 clk28 Q28 tdc_stage
Xstage29 VDD VSS tap28   tap29 clk29 Q29 tdc_stage
Xstage30 VDD VSS tap29   tap30 clk30 Q30 tdc_stage
Xstage31 VDD VSS tap30   tap31 clk31 Q31 tdc_stage
Xstage32 VDD VSS tap31   tap32 clk32 Q32 tdc_stage
Xstage33 VDD VSS tap32   tap33 clk33 Q33 tdc_stage
Xstage34 VDD VSS tap33   tap34 clk34 Q34 tdc_stage
Xstage35 VDD VSS tap34   tap35 clk35 Q35 tdc_stage
Xstage36 VDD VSS tap35   tap36 clk36 Q36 tdc_stage
Xstage37 VDD VSS tap36   tap37 clk37 Q37 tdc_stage
Xstage38 VDD VSS tap37   tap38 clk38 Q38 tdc_stage
Xstage39 VDD VSS tap38   tap39 clk39 Q39 tdc_stage
Xstage40 VDD VSS tap39   tap40 clk40 Q40 tdc_stage
Xstage41 VDD VSS tap40   tap41 clk41 Q41 tdc_stage
Xstage42 VDD VSS tap41   tap42 clk42 Q42 tdc_stage
Xstage43 VDD VSS tap42   tap43 clk43 Q43 tdc_stage
Xstage44 VDD VSS tap43   tap44 clk44 Q44 tdc_stage
Xstage45 VDD VSS tap44   tap45 clk45 Q45 tdc_stage
Xstage46 VDD VSS tap45   tap46 clk46 Q46 tdc_stage
Xstage47 VDD VSS tap46   tap47 clk47 Q47 tdc_stage
Xstage48 VDD VSS tap47   tap48 clk48 Q48 tdc_stage
Xstage49 VDD VSS tap48   tap49 clk49 Q49 tdc_stage
Xstage50 VDD VSS tap49   tap50 clk50 Q50 tdc_stage
Xstage51 VDD VSS tap50   tap51 clk51 Q51 tdc_stage
Xstage52 VDD VSS tap51   tap52 clk52 Q52 tdc_stage
Xstage53 VDD VSS tap52   tap53 clk53 Q53 tdc_stage
Xstage54 VDD VSS tap53   tap54 clk54 Q54 tdc_stage
Xstage55 VDD VSS tap54   tap55 clk55 Q55 tdc_stage
Xstage56 VDD VSS tap55   tap56 clk56 Q56 tdc_stage
Xstage57 VDD VSS tap56   tap57 clk57 Q57 tdc_stage
Xstage58 VDD VSS tap57   tap58 clk58 Q58 tdc_stage
Xstage59 VDD VSS tap58   tap59 clk59 Q59 tdc_stage
Xstage60 VDD VSS tap59   tap60 clk60 Q60 tdc_stage
Xstage61 VDD VSS tap60   tap61 clk61 Q61 tdc_stage
Xstage62 VDD VSS tap61   tap62 clk62 Q62 tdc_stage
Xstage63 VDD VSS tap62   tap63 clk63 Q63 tdc_stage

* end dummy, so tap 63 drives the same inverter load as the others
Nend_p   line_end tap63 VDD VDD pmos_lvt nfin=1 l=20n  $ same as a tap
Nend_n   line_end tap63 VSS VSS nmos_lvt nfin=1 l=20n  $ same as a tap

* ----------------------------------------------------------------------------
* STOP driver
* ----------------------------------------------------------------------------
* The first inverter matches the load that the line head puts on the START
* multiplexer.

Nstop1_p stop_a  stop_n VDD VDD pmos_lvt nfin=1  l=20n  $ matches the line head
Nstop1_n stop_a  stop_n VSS VSS nmos_lvt nfin=1  l=20n  $ matches the line head
Nstop2_p stop_b  stop_a VDD VDD pmos_lvt nfin=4  l=20n  $ taper by 4
Nstop2_n stop_b  stop_a VSS VSS nmos_lvt nfin=4  l=20n  $ taper by 4
Nstop3_p clk     stop_b VDD VDD pmos_lvt nfin=16 l=20n  $ 320 clock fins at fanout 10
Nstop3_n clk     stop_b VSS VSS nmos_lvt nfin=16 l=20n  $ 320 clock fins at fanout 10

* ----------------------------------------------------------------------------
* STOP wire
* ----------------------------------------------------------------------------
* The STOP net runs beside the line, one segment a stage. The stage pitch is
* 0.63 um (fourteen FinFETs, in proportion to the 1.08 um of the kit's
* 24-device DFFHQNx1), so the net is 40 um long. Each segment is 0.63 um at
* 51.4 ohm/um, the clock-wire resistance in the layer RC settings of the
* asap7 platform of OpenROAD-flow-scripts, and carries its own wire load.

* The driver enters at the middle, between stages 31 and 32. That quarters
* the wire's delay to the farthest sampler against a feed at one end, and
* keeps the clock edges at the line's ends sharp. The two half-pitch
* segments either side of the driver are 16.2 ohm.

Rstop0   clk0  clk1  32.4
Rstop1   clk1  clk2  32.4
Rstop2   clk2  clk3  32.4
Rstop3   clk3  clk4  32.4
Rstop4   clk4  clk5  32.4
Rstop5   clk5  clk6  32.4
Rstop6   clk6  clk7  32.4
Rstop7   clk7  clk8  32.4
Rstop8   clk8  clk9  32.4
Rstop9   clk9  clk10 32.4
Rstop10  clk10 clk11 32.4
Rstop11  clk11 clk12 32.4
Rstop12  clk12 clk13 32.4
Rstop13  clk13 clk14 32.4
Rstop14  clk14 clk15 32.4
Rstop15  clk15 clk16 32.4
Rstop16  clk16 clk17 32.4
Rstop17  clk17 clk18 32.4
Rstop18  clk18 clk19 32.4
Rstop19  clk19 clk20 32.4
Rstop20  clk20 clk21 32.4
Rstop21  clk21 clk22 32.4
Rstop22  clk22 clk23 32.4
Rstop23  clk23 clk24 32.4
Rstop24  clk24 clk25 32.4
Rstop25  clk25 clk26 32.4
Rstop26  clk26 clk27 32.4
Rstop27  clk27 clk28 32.4
Rstop28  clk28 clk29 32.4
Rstop29  clk29 clk30 32.4
Rstop30  clk30 clk31 32.4
Rstop31a clk31 clk   16.2
Rstop31b clk   clk32 16.2
Rstop32  clk32 clk33 32.4
Rstop33  clk33 clk34 32.4
Rstop34  clk34 clk35 32.4
Rstop35  clk35 clk36 32.4
Rstop36  clk36 clk37 32.4
Rstop37  clk37 clk38 32.4
Rstop38  clk38 clk39 32.4
Rstop39  clk39 clk40 32.4
Rstop40  clk40 clk41 32.4
Rstop41  clk41 clk42 32.4
Rstop42  clk42 clk43 32.4
Rstop43  clk43 clk44 32.4
Rstop44  clk44 clk45 32.4
Rstop45  clk45 clk46 32.4
Rstop46  clk46 clk47 32.4
Rstop47  clk47 clk48 32.4
Rstop48  clk48 clk49 32.4
Rstop49  clk49 clk50 32.4
Rstop50  clk50 clk51 32.4
Rstop51  clk51 clk52 32.4
Rstop52  clk52 clk53 32.4
Rstop53  clk53 clk54 32.4
Rstop54  clk54 clk55 32.4
Rstop55  clk55 clk56 32.4
Rstop56  clk56 clk57 32.4
Rstop57  clk57 clk58 32.4
Rstop58  clk58 clk59 32.4
Rstop59  clk59 clk60 32.4
Rstop60  clk60 clk61 32.4
Rstop61  clk61 clk62 32.4
Rstop62  clk62 clk63 32.4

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

Cclk0    clk0     VSS {cwire}
Cclk1    clk1     VSS {cwire}
Cclk2    clk2     VSS {cwire}
Cclk3    clk3     VSS {cwire}
Cclk4    clk4     VSS {cwire}
Cclk5    clk5     VSS {cwire}
Cclk6    clk6     VSS {cwire}
Cclk7    clk7     VSS {cwire}
Cclk8    clk8     VSS {cwire}
Cclk9    clk9     VSS {cwire}
Cclk10   clk10    VSS {cwire}
Cclk11   clk11    VSS {cwire}
Cclk12   clk12    VSS {cwire}
Cclk13   clk13    VSS {cwire}
Cclk14   clk14    VSS {cwire}
Cclk15   clk15    VSS {cwire}
Cclk16   clk16    VSS {cwire}
Cclk17   clk17    VSS {cwire}
Cclk18   clk18    VSS {cwire}
Cclk19   clk19    VSS {cwire}
Cclk20   clk20    VSS {cwire}
Cclk21   clk21    VSS {cwire}
Cclk22   clk22    VSS {cwire}
Cclk23   clk23    VSS {cwire}
Cclk24   clk24    VSS {cwire}
Cclk25   clk25    VSS {cwire}
Cclk26   clk26    VSS {cwire}
Cclk27   clk27    VSS {cwire}
Cclk28   clk28    VSS {cwire}
Cclk29   clk29    VSS {cwire}
Cclk30   clk30    VSS {cwire}
Cclk31   clk31    VSS {cwire}
Cclk32   clk32    VSS {cwire}
Cclk33   clk33    VSS {cwire}
Cclk34   clk34    VSS {cwire}
Cclk35   clk35    VSS {cwire}
Cclk36   clk36    VSS {cwire}
Cclk37   clk37    VSS {cwire}
Cclk38   clk38    VSS {cwire}
Cclk39   clk39    VSS {cwire}
Cclk40   clk40    VSS {cwire}
Cclk41   clk41    VSS {cwire}
Cclk42   clk42    VSS {cwire}
Cclk43   clk43    VSS {cwire}
Cclk44   clk44    VSS {cwire}
Cclk45   clk45    VSS {cwire}
Cclk46   clk46    VSS {cwire}
Cclk47   clk47    VSS {cwire}
Cclk48   clk48    VSS {cwire}
Cclk49   clk49    VSS {cwire}
Cclk50   clk50    VSS {cwire}
Cclk51   clk51    VSS {cwire}
Cclk52   clk52    VSS {cwire}
Cclk53   clk53    VSS {cwire}
Cclk54   clk54    VSS {cwire}
Cclk55   clk55    VSS {cwire}
Cclk56   clk56    VSS {cwire}
Cclk57   clk57    VSS {cwire}
Cclk58   clk58    VSS {cwire}
Cclk59   clk59    VSS {cwire}
Cclk60   clk60    VSS {cwire}
Cclk61   clk61    VSS {cwire}
Cclk62   clk62    VSS {cwire}
Cclk63   clk63    VSS {cwire}

.ends tdc
