* ============================================================================
* cedrin.sp  Cedrin analog top: blocks, code drivers, clock buffers
* ============================================================================
* A level above the cells: decks include it after the cells' netlists.

* ----------------------------------------------------------------------------
* Calibration STOP select leg
* ----------------------------------------------------------------------------
* A clocked inverter. Both legs of the select are this circuit on one node,
* so DIV and DIV_LATE reach STOP_CAL through identical devices. The data
* devices sit at the rails and the enables at the output, so edges on the
* idle leg's input reach the shared node only through an off device.

.subckt late_leg VDD VSS IN EN EN_N OUT

Nin_p    pu   IN    VDD  VDD  pmos_lvt  nfin=2  l=20n  $ 2-stack at two fins, as the TDC's own select
Nen_p    OUT  EN_N  pu   VDD  pmos_lvt  nfin=2  l=20n  $ 2-stack
Nen_n    OUT  EN    pd   VSS  nmos_lvt  nfin=2  l=20n  $ 2-stack
Nin_n    pd   IN    VSS  VSS  nmos_lvt  nfin=2  l=20n  $ 2-stack at two fins, as the TDC's own select

Cpu      pu   VSS   {cwire}
Cpd      pd   VSS   {cwire}

.ends late_leg

* ----------------------------------------------------------------------------
* Copy of the TDC's input select
* ----------------------------------------------------------------------------
* The gate of the select inside the TDC, Y = not (A and SEL_A or B and
* SEL_B). It loads DIV_LATE as the TDC's STOP and START_CAL inputs load DIV.

.subckt select_copy VDD VSS A SEL_A B SEL_B Y

Na_n     Y   A      na   VSS  nmos_lvt  nfin=2  l=20n  $ as the TDC select
Nsa_n    na  SEL_A  VSS  VSS  nmos_lvt  nfin=2  l=20n  $ as the TDC select
Nb_n     Y   B      nb   VSS  nmos_lvt  nfin=2  l=20n  $ as the TDC select
Nsb_n    nb  SEL_B  VSS  VSS  nmos_lvt  nfin=2  l=20n  $ as the TDC select
Na_p     p   A      VDD  VDD  pmos_lvt  nfin=2  l=20n  $ as the TDC select
Nsa_p    p   SEL_A  VDD  VDD  pmos_lvt  nfin=2  l=20n  $ as the TDC select
Nb_p     Y   B      p    VDD  pmos_lvt  nfin=2  l=20n  $ as the TDC select
Nsb_p    Y   SEL_B  p    VDD  pmos_lvt  nfin=2  l=20n  $ as the TDC select

Cna      na  VSS    {cwire}
Cnb      nb  VSS    {cwire}
Cp       p   VSS    {cwire}

.ends select_copy

* ----------------------------------------------------------------------------
* Analog top
* ----------------------------------------------------------------------------
.subckt cedrin VDD VSS REF_IN CLK_OUT CLK_REF CLK_FB
+ LC0 LC1 LC2 LC3 LC4 LF0 LF1 LF2 LF3 LF4 LF5 LF6 LP0 LP1 LP2 LP3 LCAL LLATE
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ Q16 Q17 Q18 Q19 Q20 Q21 Q22 Q23 Q24 Q25 Q26 Q27 Q28 Q29 Q30 Q31
+ Q32 Q33 Q34 Q35 Q36 Q37 Q38 Q39 Q40 Q41 Q42 Q43 Q44 Q45 Q46 Q47
+ Q48 Q49 Q50 Q51 Q52 Q53 Q54 Q55 Q56 Q57 Q58 Q59 Q60 Q61 Q62 Q63

* ----------------------------------------------------------------------------
* Reference and output paths
* ----------------------------------------------------------------------------
Xrefbuf VDD VSS REF_IN REFB refbuf
Xclkref VSS VDD REFB CLK_REF BUFx2_ASAP7_75t_L
Xoutdrv VDD VSS OUTCLK CLK_OUT outdrv

* ----------------------------------------------------------------------------
* Oscillator and its code drivers
* ----------------------------------------------------------------------------
* One inverter a bit, so a logic code that rises lifts the frequency. The
* fine drivers grow with their bit, one INVx1 of drive for every eight
* varactors, since an INVx1 took two DCO periods to restore F6.
Xdco VDD VSS C0 C1 C2 C3 C4 F0 F1 F2 F3 F4 F5 F6 OUTDIV OUTCLK dco
Xdrvc0 VSS VDD LC0 C0 INVx1_ASAP7_75t_L
Xdrvc1 VSS VDD LC1 C1 INVx1_ASAP7_75t_L
Xdrvc2 VSS VDD LC2 C2 INVx1_ASAP7_75t_L
Xdrvc3 VSS VDD LC3 C3 INVx1_ASAP7_75t_L
Xdrvc4 VSS VDD LC4 C4 INVx1_ASAP7_75t_L
Xdrvf0 VSS VDD LF0 F0 INVx1_ASAP7_75t_L
Xdrvf1 VSS VDD LF1 F1 INVx1_ASAP7_75t_L
Xdrvf2 VSS VDD LF2 F2 INVx1_ASAP7_75t_L
Xdrvf3 VSS VDD LF3 F3 INVx1_ASAP7_75t_L
Xdrvf4 VSS VDD LF4 F4 INVx2_ASAP7_75t_L
Xdrvf5 VSS VDD LF5 F5 INVx4_ASAP7_75t_L
Xdrvf6 VSS VDD LF6 F6 INVx8_ASAP7_75t_L

* ----------------------------------------------------------------------------
* Divider and its program word
* ----------------------------------------------------------------------------
Xdivider VDD VSS OUTDIV P0 P1 P2 P3 DIV DIVLATE divider
Xclkfb   VSS VDD DIV CLK_FB BUFx2_ASAP7_75t_L
Xdrvp0a VSS VDD LP0 PN0 INVx1_ASAP7_75t_L
Xdrvp0b VSS VDD PN0 P0 INVx1_ASAP7_75t_L
Xdrvp1a VSS VDD LP1 PN1 INVx1_ASAP7_75t_L
Xdrvp1b VSS VDD PN1 P1 INVx1_ASAP7_75t_L
Xdrvp2a VSS VDD LP2 PN2 INVx1_ASAP7_75t_L
Xdrvp2b VSS VDD PN2 P2 INVx1_ASAP7_75t_L
Xdrvp3a VSS VDD LP3 PN3 INVx1_ASAP7_75t_L
Xdrvp3b VSS VDD PN3 P3 INVx1_ASAP7_75t_L

* ----------------------------------------------------------------------------
* TDC
* ----------------------------------------------------------------------------
* Calibration feeds the line from DIV and samples it with STOPCAL. STOPCAL
* follows DIV while LLATE is low, which gives the START-to-STOP offset, and
* DIV_LATE while LLATE is high, which adds one DCO period. Both readings pass
* through the same select, so their difference is the period alone.
Xdrvcala  VSS VDD LCAL  CALN  INVx1_ASAP7_75t_L
Xdrvcalb  VSS VDD CALN  CAL   INVx1_ASAP7_75t_L
Xdrvlatea VSS VDD LLATE LATEN INVx1_ASAP7_75t_L
Xdrvlateb VSS VDD LATEN LATE  INVx1_ASAP7_75t_L

Xlegdiv   VDD VSS DIV     LATEN LATE  SELN late_leg
Xleglate  VDD VSS DIVLATE LATE  LATEN SELN late_leg
Nsel_p    STOPCAL  SELN  VDD  VDD  pmos_lvt  nfin=2  l=20n  $ restores the edge, fanout 1 into the TDC select
Nsel_n    STOPCAL  SELN  VSS  VSS  nmos_lvt  nfin=2  l=20n  $ restores the edge, fanout 1 into the TDC select

Xtdc VDD VSS REFB DIV DIV STOPCAL CAL
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ Q16 Q17 Q18 Q19 Q20 Q21 Q22 Q23 Q24 Q25 Q26 Q27 Q28 Q29 Q30 Q31
+ Q32 Q33 Q34 Q35 Q36 Q37 Q38 Q39 Q40 Q41 Q42 Q43 Q44 Q45 Q46 Q47
+ Q48 Q49 Q50 Q51 Q52 Q53 Q54 Q55 Q56 Q57 Q58 Q59 Q60 Q61 Q62 Q63 tdc

* ----------------------------------------------------------------------------
* DIV_LATE load
* ----------------------------------------------------------------------------
* Copies of what DIV drives, each in its original's state, so that both
* retiming flops see the same load and DIV_LATE lands one DCO period after
* DIV. The select leg needs no copy, since each net drives one.
Xcopystop  VDD VSS DIVLATE CALN VSS     CAL COPYSTOP  select_copy
Xcopystart VDD VSS VSS     CALN DIVLATE CAL COPYSTART select_copy
Xcopyfb    VSS VDD DIVLATE COPYFB BUFx2_ASAP7_75t_L

* input switch of the DIV_LATE flop, which is off at every DIV edge
Ncopyd_n   COPYD  VSS  DIVLATE  VSS  nmos_lvt  nfin=1  l=20n  $ as the flop's input switch
Ncopyd_p   COPYD  VDD  DIVLATE  VDD  pmos_lvt  nfin=1  l=20n  $ as the flop's input switch

* ----------------------------------------------------------------------------
* Wire load on every local net
* ----------------------------------------------------------------------------
Cw_REFB       REFB       VSS {cwire}
Cw_OUTCLK     OUTCLK     VSS {cwire}
Cw_OUTDIV     OUTDIV     VSS {cwire}
Cw_DIV        DIV        VSS {cwire}
Cw_DIVLATE    DIVLATE    VSS {cwire}
Cw_CAL        CAL        VSS {cwire}
Cw_CALN       CALN       VSS {cwire}
Cw_LATE       LATE       VSS {cwire}
Cw_LATEN      LATEN      VSS {cwire}
Cw_SELN       SELN       VSS {cwire}
Cw_STOPCAL    STOPCAL    VSS {cwire}
Cw_COPYSTOP   COPYSTOP   VSS {cwire}
Cw_COPYSTART  COPYSTART  VSS {cwire}
Cw_COPYFB     COPYFB     VSS {cwire}
Cw_COPYD      COPYD      VSS {cwire}
Cw_CLK_REF    CLK_REF    VSS {cwire}
Cw_CLK_FB     CLK_FB     VSS {cwire}
Cw_C0         C0         VSS {cwire}
Cw_C1         C1         VSS {cwire}
Cw_C2         C2         VSS {cwire}
Cw_C3         C3         VSS {cwire}
Cw_C4         C4         VSS {cwire}
Cw_F0         F0         VSS {cwire}
Cw_F1         F1         VSS {cwire}
Cw_F2         F2         VSS {cwire}
Cw_F3         F3         VSS {cwire}
Cw_F4         F4         VSS {cwire}
Cw_F5         F5         VSS {cwire}
Cw_F6         F6         VSS {cwire}
Cw_P0         P0         VSS {cwire}
Cw_P1         P1         VSS {cwire}
Cw_P2         P2         VSS {cwire}
Cw_P3         P3         VSS {cwire}
Cw_PN0        PN0        VSS {cwire}
Cw_PN1        PN1        VSS {cwire}
Cw_PN2        PN2        VSS {cwire}
Cw_PN3        PN3        VSS {cwire}
Cw_Q0         Q0         VSS {cwire}
Cw_Q1         Q1         VSS {cwire}
Cw_Q2         Q2         VSS {cwire}
Cw_Q3         Q3         VSS {cwire}
Cw_Q4         Q4         VSS {cwire}
Cw_Q5         Q5         VSS {cwire}
Cw_Q6         Q6         VSS {cwire}
Cw_Q7         Q7         VSS {cwire}
Cw_Q8         Q8         VSS {cwire}
Cw_Q9         Q9         VSS {cwire}
Cw_Q10        Q10        VSS {cwire}
Cw_Q11        Q11        VSS {cwire}
Cw_Q12        Q12        VSS {cwire}
Cw_Q13        Q13        VSS {cwire}
Cw_Q14        Q14        VSS {cwire}
Cw_Q15        Q15        VSS {cwire}
Cw_Q16        Q16        VSS {cwire}
Cw_Q17        Q17        VSS {cwire}
Cw_Q18        Q18        VSS {cwire}
Cw_Q19        Q19        VSS {cwire}
Cw_Q20        Q20        VSS {cwire}
Cw_Q21        Q21        VSS {cwire}
Cw_Q22        Q22        VSS {cwire}
Cw_Q23        Q23        VSS {cwire}
Cw_Q24        Q24        VSS {cwire}
Cw_Q25        Q25        VSS {cwire}
Cw_Q26        Q26        VSS {cwire}
Cw_Q27        Q27        VSS {cwire}
Cw_Q28        Q28        VSS {cwire}
Cw_Q29        Q29        VSS {cwire}
Cw_Q30        Q30        VSS {cwire}
Cw_Q31        Q31        VSS {cwire}
Cw_Q32        Q32        VSS {cwire}
Cw_Q33        Q33        VSS {cwire}
Cw_Q34        Q34        VSS {cwire}
Cw_Q35        Q35        VSS {cwire}
Cw_Q36        Q36        VSS {cwire}
Cw_Q37        Q37        VSS {cwire}
Cw_Q38        Q38        VSS {cwire}
Cw_Q39        Q39        VSS {cwire}
Cw_Q40        Q40        VSS {cwire}
Cw_Q41        Q41        VSS {cwire}
Cw_Q42        Q42        VSS {cwire}
Cw_Q43        Q43        VSS {cwire}
Cw_Q44        Q44        VSS {cwire}
Cw_Q45        Q45        VSS {cwire}
Cw_Q46        Q46        VSS {cwire}
Cw_Q47        Q47        VSS {cwire}
Cw_Q48        Q48        VSS {cwire}
Cw_Q49        Q49        VSS {cwire}
Cw_Q50        Q50        VSS {cwire}
Cw_Q51        Q51        VSS {cwire}
Cw_Q52        Q52        VSS {cwire}
Cw_Q53        Q53        VSS {cwire}
Cw_Q54        Q54        VSS {cwire}
Cw_Q55        Q55        VSS {cwire}
Cw_Q56        Q56        VSS {cwire}
Cw_Q57        Q57        VSS {cwire}
Cw_Q58        Q58        VSS {cwire}
Cw_Q59        Q59        VSS {cwire}
Cw_Q60        Q60        VSS {cwire}
Cw_Q61        Q61        VSS {cwire}
Cw_Q62        Q62        VSS {cwire}
Cw_Q63        Q63        VSS {cwire}
.ends cedrin
