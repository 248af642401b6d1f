* ============================================================================
* divider.sp  Four-cell 2/3 divider chain with retiming
* ============================================================================
* N = 16 + P with P = P3 P2 P1 P0, so the ratio never passes 31 and the
* original's dual-modulus prescaler is left out. Every cell and both flops are
* clocked from the DCO side of the chain. The cell netlists come from the
* library, so they are not included here.

.subckt divider VDD VSS CK P0 P1 P2 P3 DIV DIV_LATE

* ----------------------------------------------------------------------------
* 2/3 cell chain, sized down from the DCO
* ----------------------------------------------------------------------------
Xcell0    VDD VSS CK     mod1 P0 mod0 out0  div23 size=2
Xcell1    VDD VSS out0   mod2 P1 mod1 out1  div23 size=1
Xcell2    VDD VSS out1   mod3 P2 mod2 out2  div23 size=1
Xcell3    VDD VSS out2   VDD  P3 mod3 out3  div23 size=1

* ----------------------------------------------------------------------------
* Retiming
* ----------------------------------------------------------------------------
* out3 is high for 8 DCO periods and low for N - 8, so DIV keeps the short
* state high and the long state low for the logic's update.
Xretime   VDD VSS CK out3 DIV       retime
Xlate     VDD VSS CK DIV  DIV_LATE  retime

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
