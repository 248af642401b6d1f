* ============================================================================
* divider.sp  Four-cell 2/3 divider chain with DCO retiming
* ============================================================================
* The cells come from the library netlists, so this file includes none.

.subckt divider VDD VSS CK P0 P1 P2 P3 DIV DIV_LATE

* ----------------------------------------------------------------------------
* 2/3 cell chain
* ----------------------------------------------------------------------------
* N = 16 + P for P = P3 P2 P1 P0, so four cells reach every ratio up to 31 by
* themselves. The original's dual-modulus prescaler is left out, and the first
* cell and both flops run from the DCO.
*
* Cells are sized down the chain in place of the original's tail-current
* scaling. Cells 0 and 1 get two fins and cells 2 and 3 one, because the rise
* of out3 ripples through all four cells and must reach the retiming flop
* well inside one DCO period at 7 GHz at the slow corner.
Xcell0    VDD VSS CK     mod1  P0  mod0  out0  div23 size=2
Xcell1    VDD VSS out0   mod2  P1  mod1  out1  div23 size=2
Xcell2    VDD VSS out1   mod3  P2  mod2  out2  div23 size=1
Xcell3    VDD VSS out2   VDD   P3  mod3  out3  div23 size=1

* ----------------------------------------------------------------------------
* Retiming
* ----------------------------------------------------------------------------
* out3 is high for 8 DCO periods and low for N - 8, so DIV keeps the short
* state high and leaves the long low state to the logic's update. The flop
* samples out3 on the DCO edge after the one that launched it, so the chain's
* ripple plus the flop's setup must stay under one DCO period.
Xretime   VDD VSS CK  out3  DIV       retime
Xlate     VDD VSS CK  DIV   DIV_LATE  retime

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------
Cw01      out0      VSS  {cwire}
Cw02      out1      VSS  {cwire}
Cw03      out2      VSS  {cwire}
Cw04      out3      VSS  {cwire}
Cw05      mod0      VSS  {cwire}
Cw06      mod1      VSS  {cwire}
Cw07      mod2      VSS  {cwire}
Cw08      mod3      VSS  {cwire}

.ends divider
