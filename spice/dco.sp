* ============================================================================
* dco.sp  Three-stage ring DCO with unit-cell capacitor banks
* ============================================================================

.subckt dco VDD VSS C0 C1 C2 C3 C4 F0 F1 F2 F3 F4 F5 F6 OUT_DIV OUT_CLK

* ----------------------------------------------------------------------------
* Ring
* ----------------------------------------------------------------------------
* Each stage is an inverter at twice the minimum length, for lower flicker
* noise, between a header and a footer whose gates sit at the rails. The
* series devices starve the stage lightly and narrow the spread of
* frequency between the slow and fast corners by about 6%.

* stage 1
Nhd1    hd1     VSS  VDD   VDD  pmos_lvt  nfin=128  l=20n            $ twice the stage, 14 mV mean drop
Np1     n1      n3   hd1   VDD  pmos_lvt  nfin=64   l=40n            $ sets the 5 GHz load and power
Nn1     n1      n3   ft1   VSS  nmos_lvt  nfin=64   l=40n
Nft1    ft1     VDD  VSS   VSS  nmos_lvt  nfin=128  l=20n

* stage 2
Nhd2    hd2     VSS  VDD   VDD  pmos_lvt  nfin=128  l=20n
Np2     n2      n1   hd2   VDD  pmos_lvt  nfin=64   l=40n
Nn2     n2      n1   ft2   VSS  nmos_lvt  nfin=64   l=40n
Nft2    ft2     VDD  VSS   VSS  nmos_lvt  nfin=128  l=20n

* stage 3
Nhd3    hd3     VSS  VDD   VDD  pmos_lvt  nfin=128  l=20n
Np3     n3      n2   hd3   VDD  pmos_lvt  nfin=64   l=40n
Nn3     n3      n2   ft3   VSS  nmos_lvt  nfin=64   l=40n
Nft3    ft3     VDD  VSS   VSS  nmos_lvt  nfin=128  l=20n

* ----------------------------------------------------------------------------
* Coarse bank
* ----------------------------------------------------------------------------
* Every node carries 31 identical cells, each a capacitor behind its own
* switch with its own inner net, and bit k switches 2^k cells on each node.
* The wire on an inner net takes the same share off every cell, so the bit
* weights stay binary at any wire load and no capacitor is trimmed for it.
* There is no fixed load capacitor. The open cells of both banks set the
* top of the range.

* node n1
Ccb1_0  n1      cb1_0   {4.75f*cscale}   $ one cell a node makes a band step of about 63 fine codes
Ncb1_0  cb1_0   C0   VSS   VSS  nmos_lvt  nfin=6    l=20n            $ about 4 ps with its capacitor
Ccb1_1  n1      cb1_1   {4.75f*cscale}
Ncb1_1  cb1_1   C1   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb1_2  n1      cb1_2   {4.75f*cscale}
Ncb1_2  cb1_2   C1   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb1_3  n1      cb1_3   {4.75f*cscale}
Ncb1_3  cb1_3   C2   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb1_4  n1      cb1_4   {4.75f*cscale}
Ncb1_4  cb1_4   C2   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb1_5  n1      cb1_5   {4.75f*cscale}
Ncb1_5  cb1_5   C2   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb1_6  n1      cb1_6   {4.75f*cscale}
Ncb1_6  cb1_6   C2   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb1_7  n1      cb1_7   {4.75f*cscale}
Ncb1_7  cb1_7   C3   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb1_8  n1      cb1_8   {4.75f*cscale}
Ncb1_8  cb1_8   C3   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb1_9  n1      cb1_9   {4.75f*cscale}
Ncb1_9  cb1_9   C3   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb1_10 n1      cb1_10  {4.75f*cscale}
Ncb1_10 cb1_10  C3   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb1_11 n1      cb1_11  {4.75f*cscale}
Ncb1_11 cb1_11  C3   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb1_12 n1      cb1_12  {4.75f*cscale}
Ncb1_12 cb1_12  C3   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb1_13 n1      cb1_13  {4.75f*cscale}
Ncb1_13 cb1_13  C3   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb1_14 n1      cb1_14  {4.75f*cscale}
Ncb1_14 cb1_14  C3   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb1_15 n1      cb1_15  {4.75f*cscale}
Ncb1_15 cb1_15  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb1_16 n1      cb1_16  {4.75f*cscale}
Ncb1_16 cb1_16  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb1_17 n1      cb1_17  {4.75f*cscale}
Ncb1_17 cb1_17  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb1_18 n1      cb1_18  {4.75f*cscale}
Ncb1_18 cb1_18  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb1_19 n1      cb1_19  {4.75f*cscale}
Ncb1_19 cb1_19  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb1_20 n1      cb1_20  {4.75f*cscale}
Ncb1_20 cb1_20  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb1_21 n1      cb1_21  {4.75f*cscale}
Ncb1_21 cb1_21  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb1_22 n1      cb1_22  {4.75f*cscale}
Ncb1_22 cb1_22  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb1_23 n1      cb1_23  {4.75f*cscale}
Ncb1_23 cb1_23  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb1_24 n1      cb1_24  {4.75f*cscale}
Ncb1_24 cb1_24  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb1_25 n1      cb1_25  {4.75f*cscale}
Ncb1_25 cb1_25  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb1_26 n1      cb1_26  {4.75f*cscale}
Ncb1_26 cb1_26  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb1_27 n1      cb1_27  {4.75f*cscale}
Ncb1_27 cb1_27  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb1_28 n1      cb1_28  {4.75f*cscale}
Ncb1_28 cb1_28  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb1_29 n1      cb1_29  {4.75f*cscale}
Ncb1_29 cb1_29  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb1_30 n1      cb1_30  {4.75f*cscale}
Ncb1_30 cb1_30  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n

* node n2
Ccb2_0  n2      cb2_0   {4.75f*cscale}
Ncb2_0  cb2_0   C0   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb2_1  n2      cb2_1   {4.75f*cscale}
Ncb2_1  cb2_1   C1   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb2_2  n2      cb2_2   {4.75f*cscale}
Ncb2_2  cb2_2   C1   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb2_3  n2      cb2_3   {4.75f*cscale}
Ncb2_3  cb2_3   C2   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb2_4  n2      cb2_4   {4.75f*cscale}
Ncb2_4  cb2_4   C2   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb2_5  n2      cb2_5   {4.75f*cscale}
Ncb2_5  cb2_5   C2   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb2_6  n2      cb2_6   {4.75f*cscale}
Ncb2_6  cb2_6   C2   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb2_7  n2      cb2_7   {4.75f*cscale}
Ncb2_7  cb2_7   C3   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb2_8  n2      cb2_8   {4.75f*cscale}
Ncb2_8  cb2_8   C3   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb2_9  n2      cb2_9   {4.75f*cscale}
Ncb2_9  cb2_9   C3   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb2_10 n2      cb2_10  {4.75f*cscale}
Ncb2_10 cb2_10  C3   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb2_11 n2      cb2_11  {4.75f*cscale}
Ncb2_11 cb2_11  C3   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb2_12 n2      cb2_12  {4.75f*cscale}
Ncb2_12 cb2_12  C3   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb2_13 n2      cb2_13  {4.75f*cscale}
Ncb2_13 cb2_13  C3   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb2_14 n2      cb2_14  {4.75f*cscale}
Ncb2_14 cb2_14  C3   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb2_15 n2      cb2_15  {4.75f*cscale}
Ncb2_15 cb2_15  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb2_16 n2      cb2_16  {4.75f*cscale}
Ncb2_16 cb2_16  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb2_17 n2      cb2_17  {4.75f*cscale}
Ncb2_17 cb2_17  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb2_18 n2      cb2_18  {4.75f*cscale}
Ncb2_18 cb2_18  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb2_19 n2      cb2_19  {4.75f*cscale}
Ncb2_19 cb2_19  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb2_20 n2      cb2_20  {4.75f*cscale}
Ncb2_20 cb2_20  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb2_21 n2      cb2_21  {4.75f*cscale}
Ncb2_21 cb2_21  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb2_22 n2      cb2_22  {4.75f*cscale}
Ncb2_22 cb2_22  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb2_23 n2      cb2_23  {4.75f*cscale}
Ncb2_23 cb2_23  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb2_24 n2      cb2_24  {4.75f*cscale}
Ncb2_24 cb2_24  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb2_25 n2      cb2_25  {4.75f*cscale}
Ncb2_25 cb2_25  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb2_26 n2      cb2_26  {4.75f*cscale}
Ncb2_26 cb2_26  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb2_27 n2      cb2_27  {4.75f*cscale}
Ncb2_27 cb2_27  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb2_28 n2      cb2_28  {4.75f*cscale}
Ncb2_28 cb2_28  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb2_29 n2      cb2_29  {4.75f*cscale}
Ncb2_29 cb2_29  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb2_30 n2      cb2_30  {4.75f*cscale}
Ncb2_30 cb2_30  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n

* node n3
Ccb3_0  n3      cb3_0   {4.75f*cscale}
Ncb3_0  cb3_0   C0   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb3_1  n3      cb3_1   {4.75f*cscale}
Ncb3_1  cb3_1   C1   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb3_2  n3      cb3_2   {4.75f*cscale}
Ncb3_2  cb3_2   C1   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb3_3  n3      cb3_3   {4.75f*cscale}
Ncb3_3  cb3_3   C2   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb3_4  n3      cb3_4   {4.75f*cscale}
Ncb3_4  cb3_4   C2   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb3_5  n3      cb3_5   {4.75f*cscale}
Ncb3_5  cb3_5   C2   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb3_6  n3      cb3_6   {4.75f*cscale}
Ncb3_6  cb3_6   C2   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb3_7  n3      cb3_7   {4.75f*cscale}
Ncb3_7  cb3_7   C3   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb3_8  n3      cb3_8   {4.75f*cscale}
Ncb3_8  cb3_8   C3   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb3_9  n3      cb3_9   {4.75f*cscale}
Ncb3_9  cb3_9   C3   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb3_10 n3      cb3_10  {4.75f*cscale}
Ncb3_10 cb3_10  C3   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb3_11 n3      cb3_11  {4.75f*cscale}
Ncb3_11 cb3_11  C3   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb3_12 n3      cb3_12  {4.75f*cscale}
Ncb3_12 cb3_12  C3   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb3_13 n3      cb3_13  {4.75f*cscale}
Ncb3_13 cb3_13  C3   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb3_14 n3      cb3_14  {4.75f*cscale}
Ncb3_14 cb3_14  C3   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb3_15 n3      cb3_15  {4.75f*cscale}
Ncb3_15 cb3_15  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb3_16 n3      cb3_16  {4.75f*cscale}
Ncb3_16 cb3_16  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb3_17 n3      cb3_17  {4.75f*cscale}
Ncb3_17 cb3_17  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb3_18 n3      cb3_18  {4.75f*cscale}
Ncb3_18 cb3_18  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb3_19 n3      cb3_19  {4.75f*cscale}
Ncb3_19 cb3_19  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb3_20 n3      cb3_20  {4.75f*cscale}
Ncb3_20 cb3_20  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb3_21 n3      cb3_21  {4.75f*cscale}
Ncb3_21 cb3_21  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb3_22 n3      cb3_22  {4.75f*cscale}
Ncb3_22 cb3_22  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb3_23 n3      cb3_23  {4.75f*cscale}
Ncb3_23 cb3_23  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb3_24 n3      cb3_24  {4.75f*cscale}
Ncb3_24 cb3_24  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb3_25 n3      cb3_25  {4.75f*cscale}
Ncb3_25 cb3_25  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb3_26 n3      cb3_26  {4.75f*cscale}
Ncb3_26 cb3_26  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb3_27 n3      cb3_27  {4.75f*cscale}
Ncb3_27 cb3_27  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb3_28 n3      cb3_28  {4.75f*cscale}
Ncb3_28 cb3_28  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb3_29 n3      cb3_29  {4.75f*cscale}
Ncb3_29 cb3_29  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ccb3_30 n3      cb3_30  {4.75f*cscale}
Ncb3_30 cb3_30  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n

* ----------------------------------------------------------------------------
* Fine bank
* ----------------------------------------------------------------------------
* 127 identical units taken in turn from n1, n2 and n3, so the bank sees the
* same mean node as the coarse bank. Bit k switches 2^k units. Each unit is
* a series capacitor into an inner net that also carries a capacitor to
* VSS. The step is C^2/(C + Cp) with Cp all that loads the inner net, so a
* designed Cp several times the wire keeps the step nearly fixed when the
* wire doubles. An open unit loads its node with about 0.4 fF.

* F0: 1 unit
Cfu0    n1      fu0     {0.56f*cscale}   $ sets the step near 4 MHz at 5 GHz
Cfg0    fu0     VSS     {0.8f*cscale}   $ five wire loads, so the wire moves the step little
Nfu0    fu0     F0   VSS   VSS  nmos_lvt  nfin=2    l=20n            $ two fins settle the inner net twice as fast as one

* F1: 2 units
Cfu1    n2      fu1     {0.56f*cscale}
Cfg1    fu1     VSS     {0.8f*cscale}
Nfu1    fu1     F1   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu2    n3      fu2     {0.56f*cscale}
Cfg2    fu2     VSS     {0.8f*cscale}
Nfu2    fu2     F1   VSS   VSS  nmos_lvt  nfin=2    l=20n

* F2: 4 units
Cfu3    n1      fu3     {0.56f*cscale}
Cfg3    fu3     VSS     {0.8f*cscale}
Nfu3    fu3     F2   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu4    n2      fu4     {0.56f*cscale}
Cfg4    fu4     VSS     {0.8f*cscale}
Nfu4    fu4     F2   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu5    n3      fu5     {0.56f*cscale}
Cfg5    fu5     VSS     {0.8f*cscale}
Nfu5    fu5     F2   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu6    n1      fu6     {0.56f*cscale}
Cfg6    fu6     VSS     {0.8f*cscale}
Nfu6    fu6     F2   VSS   VSS  nmos_lvt  nfin=2    l=20n

* F3: 8 units
Cfu7    n2      fu7     {0.56f*cscale}
Cfg7    fu7     VSS     {0.8f*cscale}
Nfu7    fu7     F3   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu8    n3      fu8     {0.56f*cscale}
Cfg8    fu8     VSS     {0.8f*cscale}
Nfu8    fu8     F3   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu9    n1      fu9     {0.56f*cscale}
Cfg9    fu9     VSS     {0.8f*cscale}
Nfu9    fu9     F3   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu10   n2      fu10    {0.56f*cscale}
Cfg10   fu10    VSS     {0.8f*cscale}
Nfu10   fu10    F3   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu11   n3      fu11    {0.56f*cscale}
Cfg11   fu11    VSS     {0.8f*cscale}
Nfu11   fu11    F3   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu12   n1      fu12    {0.56f*cscale}
Cfg12   fu12    VSS     {0.8f*cscale}
Nfu12   fu12    F3   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu13   n2      fu13    {0.56f*cscale}
Cfg13   fu13    VSS     {0.8f*cscale}
Nfu13   fu13    F3   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu14   n3      fu14    {0.56f*cscale}
Cfg14   fu14    VSS     {0.8f*cscale}
Nfu14   fu14    F3   VSS   VSS  nmos_lvt  nfin=2    l=20n

* F4: 16 units
Cfu15   n1      fu15    {0.56f*cscale}
Cfg15   fu15    VSS     {0.8f*cscale}
Nfu15   fu15    F4   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu16   n2      fu16    {0.56f*cscale}
Cfg16   fu16    VSS     {0.8f*cscale}
Nfu16   fu16    F4   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu17   n3      fu17    {0.56f*cscale}
Cfg17   fu17    VSS     {0.8f*cscale}
Nfu17   fu17    F4   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu18   n1      fu18    {0.56f*cscale}
Cfg18   fu18    VSS     {0.8f*cscale}
Nfu18   fu18    F4   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu19   n2      fu19    {0.56f*cscale}
Cfg19   fu19    VSS     {0.8f*cscale}
Nfu19   fu19    F4   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu20   n3      fu20    {0.56f*cscale}
Cfg20   fu20    VSS     {0.8f*cscale}
Nfu20   fu20    F4   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu21   n1      fu21    {0.56f*cscale}
Cfg21   fu21    VSS     {0.8f*cscale}
Nfu21   fu21    F4   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu22   n2      fu22    {0.56f*cscale}
Cfg22   fu22    VSS     {0.8f*cscale}
Nfu22   fu22    F4   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu23   n3      fu23    {0.56f*cscale}
Cfg23   fu23    VSS     {0.8f*cscale}
Nfu23   fu23    F4   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu24   n1      fu24    {0.56f*cscale}
Cfg24   fu24    VSS     {0.8f*cscale}
Nfu24   fu24    F4   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu25   n2      fu25    {0.56f*cscale}
Cfg25   fu25    VSS     {0.8f*cscale}
Nfu25   fu25    F4   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu26   n3      fu26    {0.56f*cscale}
Cfg26   fu26    VSS     {0.8f*cscale}
Nfu26   fu26    F4   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu27   n1      fu27    {0.56f*cscale}
Cfg27   fu27    VSS     {0.8f*cscale}
Nfu27   fu27    F4   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu28   n2      fu28    {0.56f*cscale}
Cfg28   fu28    VSS     {0.8f*cscale}
Nfu28   fu28    F4   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu29   n3      fu29    {0.56f*cscale}
Cfg29   fu29    VSS     {0.8f*cscale}
Nfu29   fu29    F4   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu30   n1      fu30    {0.56f*cscale}
Cfg30   fu30    VSS     {0.8f*cscale}
Nfu30   fu30    F4   VSS   VSS  nmos_lvt  nfin=2    l=20n

* F5: 32 units
Cfu31   n2      fu31    {0.56f*cscale}
Cfg31   fu31    VSS     {0.8f*cscale}
Nfu31   fu31    F5   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu32   n3      fu32    {0.56f*cscale}
Cfg32   fu32    VSS     {0.8f*cscale}
Nfu32   fu32    F5   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu33   n1      fu33    {0.56f*cscale}
Cfg33   fu33    VSS     {0.8f*cscale}
Nfu33   fu33    F5   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu34   n2      fu34    {0.56f*cscale}
Cfg34   fu34    VSS     {0.8f*cscale}
Nfu34   fu34    F5   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu35   n3      fu35    {0.56f*cscale}
Cfg35   fu35    VSS     {0.8f*cscale}
Nfu35   fu35    F5   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu36   n1      fu36    {0.56f*cscale}
Cfg36   fu36    VSS     {0.8f*cscale}
Nfu36   fu36    F5   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu37   n2      fu37    {0.56f*cscale}
Cfg37   fu37    VSS     {0.8f*cscale}
Nfu37   fu37    F5   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu38   n3      fu38    {0.56f*cscale}
Cfg38   fu38    VSS     {0.8f*cscale}
Nfu38   fu38    F5   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu39   n1      fu39    {0.56f*cscale}
Cfg39   fu39    VSS     {0.8f*cscale}
Nfu39   fu39    F5   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu40   n2      fu40    {0.56f*cscale}
Cfg40   fu40    VSS     {0.8f*cscale}
Nfu40   fu40    F5   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu41   n3      fu41    {0.56f*cscale}
Cfg41   fu41    VSS     {0.8f*cscale}
Nfu41   fu41    F5   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu42   n1      fu42    {0.56f*cscale}
Cfg42   fu42    VSS     {0.8f*cscale}
Nfu42   fu42    F5   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu43   n2      fu43    {0.56f*cscale}
Cfg43   fu43    VSS     {0.8f*cscale}
Nfu43   fu43    F5   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu44   n3      fu44    {0.56f*cscale}
Cfg44   fu44    VSS     {0.8f*cscale}
Nfu44   fu44    F5   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu45   n1      fu45    {0.56f*cscale}
Cfg45   fu45    VSS     {0.8f*cscale}
Nfu45   fu45    F5   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu46   n2      fu46    {0.56f*cscale}
Cfg46   fu46    VSS     {0.8f*cscale}
Nfu46   fu46    F5   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu47   n3      fu47    {0.56f*cscale}
Cfg47   fu47    VSS     {0.8f*cscale}
Nfu47   fu47    F5   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu48   n1      fu48    {0.56f*cscale}
Cfg48   fu48    VSS     {0.8f*cscale}
Nfu48   fu48    F5   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu49   n2      fu49    {0.56f*cscale}
Cfg49   fu49    VSS     {0.8f*cscale}
Nfu49   fu49    F5   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu50   n3      fu50    {0.56f*cscale}
Cfg50   fu50    VSS     {0.8f*cscale}
Nfu50   fu50    F5   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu51   n1      fu51    {0.56f*cscale}
Cfg51   fu51    VSS     {0.8f*cscale}
Nfu51   fu51    F5   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu52   n2      fu52    {0.56f*cscale}
Cfg52   fu52    VSS     {0.8f*cscale}
Nfu52   fu52    F5   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu53   n3      fu53    {0.56f*cscale}
Cfg53   fu53    VSS     {0.8f*cscale}
Nfu53   fu53    F5   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu54   n1      fu54    {0.56f*cscale}
Cfg54   fu54    VSS     {0.8f*cscale}
Nfu54   fu54    F5   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu55   n2      fu55    {0.56f*cscale}
Cfg55   fu55    VSS     {0.8f*cscale}
Nfu55   fu55    F5   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu56   n3      fu56    {0.56f*cscale}
Cfg56   fu56    VSS     {0.8f*cscale}
Nfu56   fu56    F5   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu57   n1      fu57    {0.56f*cscale}
Cfg57   fu57    VSS     {0.8f*cscale}
Nfu57   fu57    F5   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu58   n2      fu58    {0.56f*cscale}
Cfg58   fu58    VSS     {0.8f*cscale}
Nfu58   fu58    F5   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu59   n3      fu59    {0.56f*cscale}
Cfg59   fu59    VSS     {0.8f*cscale}
Nfu59   fu59    F5   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu60   n1      fu60    {0.56f*cscale}
Cfg60   fu60    VSS     {0.8f*cscale}
Nfu60   fu60    F5   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu61   n2      fu61    {0.56f*cscale}
Cfg61   fu61    VSS     {0.8f*cscale}
Nfu61   fu61    F5   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu62   n3      fu62    {0.56f*cscale}
Cfg62   fu62    VSS     {0.8f*cscale}
Nfu62   fu62    F5   VSS   VSS  nmos_lvt  nfin=2    l=20n

* F6: 64 units
Cfu63   n1      fu63    {0.56f*cscale}
Cfg63   fu63    VSS     {0.8f*cscale}
Nfu63   fu63    F6   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu64   n2      fu64    {0.56f*cscale}
Cfg64   fu64    VSS     {0.8f*cscale}
Nfu64   fu64    F6   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu65   n3      fu65    {0.56f*cscale}
Cfg65   fu65    VSS     {0.8f*cscale}
Nfu65   fu65    F6   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu66   n1      fu66    {0.56f*cscale}
Cfg66   fu66    VSS     {0.8f*cscale}
Nfu66   fu66    F6   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu67   n2      fu67    {0.56f*cscale}
Cfg67   fu67    VSS     {0.8f*cscale}
Nfu67   fu67    F6   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu68   n3      fu68    {0.56f*cscale}
Cfg68   fu68    VSS     {0.8f*cscale}
Nfu68   fu68    F6   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu69   n1      fu69    {0.56f*cscale}
Cfg69   fu69    VSS     {0.8f*cscale}
Nfu69   fu69    F6   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu70   n2      fu70    {0.56f*cscale}
Cfg70   fu70    VSS     {0.8f*cscale}
Nfu70   fu70    F6   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu71   n3      fu71    {0.56f*cscale}
Cfg71   fu71    VSS     {0.8f*cscale}
Nfu71   fu71    F6   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu72   n1      fu72    {0.56f*cscale}
Cfg72   fu72    VSS     {0.8f*cscale}
Nfu72   fu72    F6   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu73   n2      fu73    {0.56f*cscale}
Cfg73   fu73    VSS     {0.8f*cscale}
Nfu73   fu73    F6   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu74   n3      fu74    {0.56f*cscale}
Cfg74   fu74    VSS     {0.8f*cscale}
Nfu74   fu74    F6   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu75   n1      fu75    {0.56f*cscale}
Cfg75   fu75    VSS     {0.8f*cscale}
Nfu75   fu75    F6   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu76   n2      fu76    {0.56f*cscale}
Cfg76   fu76    VSS     {0.8f*cscale}
Nfu76   fu76    F6   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu77   n3      fu77    {0.56f*cscale}
Cfg77   fu77    VSS     {0.8f*cscale}
Nfu77   fu77    F6   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu78   n1      fu78    {0.56f*cscale}
Cfg78   fu78    VSS     {0.8f*cscale}
Nfu78   fu78    F6   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu79   n2      fu79    {0.56f*cscale}
Cfg79   fu79    VSS     {0.8f*cscale}
Nfu79   fu79    F6   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu80   n3      fu80    {0.56f*cscale}
Cfg80   fu80    VSS     {0.8f*cscale}
Nfu80   fu80    F6   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu81   n1      fu81    {0.56f*cscale}
Cfg81   fu81    VSS     {0.8f*cscale}
Nfu81   fu81    F6   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu82   n2      fu82    {0.56f*cscale}
Cfg82   fu82    VSS     {0.8f*cscale}
Nfu82   fu82    F6   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu83   n3      fu83    {0.56f*cscale}
Cfg83   fu83    VSS     {0.8f*cscale}
Nfu83   fu83    F6   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu84   n1      fu84    {0.56f*cscale}
Cfg84   fu84    VSS     {0.8f*cscale}
Nfu84   fu84    F6   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu85   n2      fu85    {0.56f*cscale}
Cfg85   fu85    VSS     {0.8f*cscale}
Nfu85   fu85    F6   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu86   n3      fu86    {0.56f*cscale}
Cfg86   fu86    VSS     {0.8f*cscale}
Nfu86   fu86    F6   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu87   n1      fu87    {0.56f*cscale}
Cfg87   fu87    VSS     {0.8f*cscale}
Nfu87   fu87    F6   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu88   n2      fu88    {0.56f*cscale}
Cfg88   fu88    VSS     {0.8f*cscale}
Nfu88   fu88    F6   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu89   n3      fu89    {0.56f*cscale}
Cfg89   fu89    VSS     {0.8f*cscale}
Nfu89   fu89    F6   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu90   n1      fu90    {0.56f*cscale}
Cfg90   fu90    VSS     {0.8f*cscale}
Nfu90   fu90    F6   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu91   n2      fu91    {0.56f*cscale}
Cfg91   fu91    VSS     {0.8f*cscale}
Nfu91   fu91    F6   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu92   n3      fu92    {0.56f*cscale}
Cfg92   fu92    VSS     {0.8f*cscale}
Nfu92   fu92    F6   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu93   n1      fu93    {0.56f*cscale}
Cfg93   fu93    VSS     {0.8f*cscale}
Nfu93   fu93    F6   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu94   n2      fu94    {0.56f*cscale}
Cfg94   fu94    VSS     {0.8f*cscale}
Nfu94   fu94    F6   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu95   n3      fu95    {0.56f*cscale}
Cfg95   fu95    VSS     {0.8f*cscale}
Nfu95   fu95    F6   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu96   n1      fu96    {0.56f*cscale}
Cfg96   fu96    VSS     {0.8f*cscale}
Nfu96   fu96    F6   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu97   n2      fu97    {0.56f*cscale}
Cfg97   fu97    VSS     {0.8f*cscale}
Nfu97   fu97    F6   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu98   n3      fu98    {0.56f*cscale}
Cfg98   fu98    VSS     {0.8f*cscale}
Nfu98   fu98    F6   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu99   n1      fu99    {0.56f*cscale}
Cfg99   fu99    VSS     {0.8f*cscale}
Nfu99   fu99    F6   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu100  n2      fu100   {0.56f*cscale}
Cfg100  fu100   VSS     {0.8f*cscale}
Nfu100  fu100   F6   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu101  n3      fu101   {0.56f*cscale}
Cfg101  fu101   VSS     {0.8f*cscale}
Nfu101  fu101   F6   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu102  n1      fu102   {0.56f*cscale}
Cfg102  fu102   VSS     {0.8f*cscale}
Nfu102  fu102   F6   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu103  n2      fu103   {0.56f*cscale}
Cfg103  fu103   VSS     {0.8f*cscale}
Nfu103  fu103   F6   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu104  n3      fu104   {0.56f*cscale}
Cfg104  fu104   VSS     {0.8f*cscale}
Nfu104  fu104   F6   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu105  n1      fu105   {0.56f*cscale}
Cfg105  fu105   VSS     {0.8f*cscale}
Nfu105  fu105   F6   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu106  n2      fu106   {0.56f*cscale}
Cfg106  fu106   VSS     {0.8f*cscale}
Nfu106  fu106   F6   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu107  n3      fu107   {0.56f*cscale}
Cfg107  fu107   VSS     {0.8f*cscale}
Nfu107  fu107   F6   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu108  n1      fu108   {0.56f*cscale}
Cfg108  fu108   VSS     {0.8f*cscale}
Nfu108  fu108   F6   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu109  n2      fu109   {0.56f*cscale}
Cfg109  fu109   VSS     {0.8f*cscale}
Nfu109  fu109   F6   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu110  n3      fu110   {0.56f*cscale}
Cfg110  fu110   VSS     {0.8f*cscale}
Nfu110  fu110   F6   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu111  n1      fu111   {0.56f*cscale}
Cfg111  fu111   VSS     {0.8f*cscale}
Nfu111  fu111   F6   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu112  n2      fu112   {0.56f*cscale}
Cfg112  fu112   VSS     {0.8f*cscale}
Nfu112  fu112   F6   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu113  n3      fu113   {0.56f*cscale}
Cfg113  fu113   VSS     {0.8f*cscale}
Nfu113  fu113   F6   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu114  n1      fu114   {0.56f*cscale}
Cfg114  fu114   VSS     {0.8f*cscale}
Nfu114  fu114   F6   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu115  n2      fu115   {0.56f*cscale}
Cfg115  fu115   VSS     {0.8f*cscale}
Nfu115  fu115   F6   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu116  n3      fu116   {0.56f*cscale}
Cfg116  fu116   VSS     {0.8f*cscale}
Nfu116  fu116   F6   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu117  n1      fu117   {0.56f*cscale}
Cfg117  fu117   VSS     {0.8f*cscale}
Nfu117  fu117   F6   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu118  n2      fu118   {0.56f*cscale}
Cfg118  fu118   VSS     {0.8f*cscale}
Nfu118  fu118   F6   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu119  n3      fu119   {0.56f*cscale}
Cfg119  fu119   VSS     {0.8f*cscale}
Nfu119  fu119   F6   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu120  n1      fu120   {0.56f*cscale}
Cfg120  fu120   VSS     {0.8f*cscale}
Nfu120  fu120   F6   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu121  n2      fu121   {0.56f*cscale}
Cfg121  fu121   VSS     {0.8f*cscale}
Nfu121  fu121   F6   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu122  n3      fu122   {0.56f*cscale}
Cfg122  fu122   VSS     {0.8f*cscale}
Nfu122  fu122   F6   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu123  n1      fu123   {0.56f*cscale}
Cfg123  fu123   VSS     {0.8f*cscale}
Nfu123  fu123   F6   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu124  n2      fu124   {0.56f*cscale}
Cfg124  fu124   VSS     {0.8f*cscale}
Nfu124  fu124   F6   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu125  n3      fu125   {0.56f*cscale}
Cfg125  fu125   VSS     {0.8f*cscale}
Nfu125  fu125   F6   VSS   VSS  nmos_lvt  nfin=2    l=20n
Cfu126  n1      fu126   {0.56f*cscale}
Cfg126  fu126   VSS     {0.8f*cscale}
Nfu126  fu126   F6   VSS   VSS  nmos_lvt  nfin=2    l=20n

* ----------------------------------------------------------------------------
* Tap buffers
* ----------------------------------------------------------------------------

Ntp1a   tm1     n1   VDD   VDD  pmos_lvt  nfin=4    l=20n            $ small against the ring node
Ntn1a   tm1     n1   VSS   VSS  nmos_lvt  nfin=4    l=20n
Ntp1b   OUT_DIV tm1  VDD   VDD  pmos_lvt  nfin=8    l=20n            $ drives about 3 fF
Ntn1b   OUT_DIV tm1  VSS   VSS  nmos_lvt  nfin=8    l=20n

Ntp2a   tm2     n2   VDD   VDD  pmos_lvt  nfin=4    l=20n
Ntn2a   tm2     n2   VSS   VSS  nmos_lvt  nfin=4    l=20n
Ntp2b   OUT_CLK tm2  VDD   VDD  pmos_lvt  nfin=8    l=20n
Ntn2b   OUT_CLK tm2  VSS   VSS  nmos_lvt  nfin=8    l=20n

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------

Cwn1      n1      VSS     {cwire}
Cwhd1     hd1     VSS     {cwire}
Cwft1     ft1     VSS     {cwire}
Cwtm1     tm1     VSS     {cwire}
Cwn2      n2      VSS     {cwire}
Cwhd2     hd2     VSS     {cwire}
Cwft2     ft2     VSS     {cwire}
Cwtm2     tm2     VSS     {cwire}
Cwn3      n3      VSS     {cwire}
Cwhd3     hd3     VSS     {cwire}
Cwft3     ft3     VSS     {cwire}
Cwcb1_0   cb1_0   VSS     {cwire}
Cwcb1_1   cb1_1   VSS     {cwire}
Cwcb1_2   cb1_2   VSS     {cwire}
Cwcb1_3   cb1_3   VSS     {cwire}
Cwcb1_4   cb1_4   VSS     {cwire}
Cwcb1_5   cb1_5   VSS     {cwire}
Cwcb1_6   cb1_6   VSS     {cwire}
Cwcb1_7   cb1_7   VSS     {cwire}
Cwcb1_8   cb1_8   VSS     {cwire}
Cwcb1_9   cb1_9   VSS     {cwire}
Cwcb1_10  cb1_10  VSS     {cwire}
Cwcb1_11  cb1_11  VSS     {cwire}
Cwcb1_12  cb1_12  VSS     {cwire}
Cwcb1_13  cb1_13  VSS     {cwire}
Cwcb1_14  cb1_14  VSS     {cwire}
Cwcb1_15  cb1_15  VSS     {cwire}
Cwcb1_16  cb1_16  VSS     {cwire}
Cwcb1_17  cb1_17  VSS     {cwire}
Cwcb1_18  cb1_18  VSS     {cwire}
Cwcb1_19  cb1_19  VSS     {cwire}
Cwcb1_20  cb1_20  VSS     {cwire}
Cwcb1_21  cb1_21  VSS     {cwire}
Cwcb1_22  cb1_22  VSS     {cwire}
Cwcb1_23  cb1_23  VSS     {cwire}
Cwcb1_24  cb1_24  VSS     {cwire}
Cwcb1_25  cb1_25  VSS     {cwire}
Cwcb1_26  cb1_26  VSS     {cwire}
Cwcb1_27  cb1_27  VSS     {cwire}
Cwcb1_28  cb1_28  VSS     {cwire}
Cwcb1_29  cb1_29  VSS     {cwire}
Cwcb1_30  cb1_30  VSS     {cwire}
Cwcb2_0   cb2_0   VSS     {cwire}
Cwcb2_1   cb2_1   VSS     {cwire}
Cwcb2_2   cb2_2   VSS     {cwire}
Cwcb2_3   cb2_3   VSS     {cwire}
Cwcb2_4   cb2_4   VSS     {cwire}
Cwcb2_5   cb2_5   VSS     {cwire}
Cwcb2_6   cb2_6   VSS     {cwire}
Cwcb2_7   cb2_7   VSS     {cwire}
Cwcb2_8   cb2_8   VSS     {cwire}
Cwcb2_9   cb2_9   VSS     {cwire}
Cwcb2_10  cb2_10  VSS     {cwire}
Cwcb2_11  cb2_11  VSS     {cwire}
Cwcb2_12  cb2_12  VSS     {cwire}
Cwcb2_13  cb2_13  VSS     {cwire}
Cwcb2_14  cb2_14  VSS     {cwire}
Cwcb2_15  cb2_15  VSS     {cwire}
Cwcb2_16  cb2_16  VSS     {cwire}
Cwcb2_17  cb2_17  VSS     {cwire}
Cwcb2_18  cb2_18  VSS     {cwire}
Cwcb2_19  cb2_19  VSS     {cwire}
Cwcb2_20  cb2_20  VSS     {cwire}
Cwcb2_21  cb2_21  VSS     {cwire}
Cwcb2_22  cb2_22  VSS     {cwire}
Cwcb2_23  cb2_23  VSS     {cwire}
Cwcb2_24  cb2_24  VSS     {cwire}
Cwcb2_25  cb2_25  VSS     {cwire}
Cwcb2_26  cb2_26  VSS     {cwire}
Cwcb2_27  cb2_27  VSS     {cwire}
Cwcb2_28  cb2_28  VSS     {cwire}
Cwcb2_29  cb2_29  VSS     {cwire}
Cwcb2_30  cb2_30  VSS     {cwire}
Cwcb3_0   cb3_0   VSS     {cwire}
Cwcb3_1   cb3_1   VSS     {cwire}
Cwcb3_2   cb3_2   VSS     {cwire}
Cwcb3_3   cb3_3   VSS     {cwire}
Cwcb3_4   cb3_4   VSS     {cwire}
Cwcb3_5   cb3_5   VSS     {cwire}
Cwcb3_6   cb3_6   VSS     {cwire}
Cwcb3_7   cb3_7   VSS     {cwire}
Cwcb3_8   cb3_8   VSS     {cwire}
Cwcb3_9   cb3_9   VSS     {cwire}
Cwcb3_10  cb3_10  VSS     {cwire}
Cwcb3_11  cb3_11  VSS     {cwire}
Cwcb3_12  cb3_12  VSS     {cwire}
Cwcb3_13  cb3_13  VSS     {cwire}
Cwcb3_14  cb3_14  VSS     {cwire}
Cwcb3_15  cb3_15  VSS     {cwire}
Cwcb3_16  cb3_16  VSS     {cwire}
Cwcb3_17  cb3_17  VSS     {cwire}
Cwcb3_18  cb3_18  VSS     {cwire}
Cwcb3_19  cb3_19  VSS     {cwire}
Cwcb3_20  cb3_20  VSS     {cwire}
Cwcb3_21  cb3_21  VSS     {cwire}
Cwcb3_22  cb3_22  VSS     {cwire}
Cwcb3_23  cb3_23  VSS     {cwire}
Cwcb3_24  cb3_24  VSS     {cwire}
Cwcb3_25  cb3_25  VSS     {cwire}
Cwcb3_26  cb3_26  VSS     {cwire}
Cwcb3_27  cb3_27  VSS     {cwire}
Cwcb3_28  cb3_28  VSS     {cwire}
Cwcb3_29  cb3_29  VSS     {cwire}
Cwcb3_30  cb3_30  VSS     {cwire}
Cwfu0     fu0     VSS     {cwire}
Cwfu1     fu1     VSS     {cwire}
Cwfu2     fu2     VSS     {cwire}
Cwfu3     fu3     VSS     {cwire}
Cwfu4     fu4     VSS     {cwire}
Cwfu5     fu5     VSS     {cwire}
Cwfu6     fu6     VSS     {cwire}
Cwfu7     fu7     VSS     {cwire}
Cwfu8     fu8     VSS     {cwire}
Cwfu9     fu9     VSS     {cwire}
Cwfu10    fu10    VSS     {cwire}
Cwfu11    fu11    VSS     {cwire}
Cwfu12    fu12    VSS     {cwire}
Cwfu13    fu13    VSS     {cwire}
Cwfu14    fu14    VSS     {cwire}
Cwfu15    fu15    VSS     {cwire}
Cwfu16    fu16    VSS     {cwire}
Cwfu17    fu17    VSS     {cwire}
Cwfu18    fu18    VSS     {cwire}
Cwfu19    fu19    VSS     {cwire}
Cwfu20    fu20    VSS     {cwire}
Cwfu21    fu21    VSS     {cwire}
Cwfu22    fu22    VSS     {cwire}
Cwfu23    fu23    VSS     {cwire}
Cwfu24    fu24    VSS     {cwire}
Cwfu25    fu25    VSS     {cwire}
Cwfu26    fu26    VSS     {cwire}
Cwfu27    fu27    VSS     {cwire}
Cwfu28    fu28    VSS     {cwire}
Cwfu29    fu29    VSS     {cwire}
Cwfu30    fu30    VSS     {cwire}
Cwfu31    fu31    VSS     {cwire}
Cwfu32    fu32    VSS     {cwire}
Cwfu33    fu33    VSS     {cwire}
Cwfu34    fu34    VSS     {cwire}
Cwfu35    fu35    VSS     {cwire}
Cwfu36    fu36    VSS     {cwire}
Cwfu37    fu37    VSS     {cwire}
Cwfu38    fu38    VSS     {cwire}
Cwfu39    fu39    VSS     {cwire}
Cwfu40    fu40    VSS     {cwire}
Cwfu41    fu41    VSS     {cwire}
Cwfu42    fu42    VSS     {cwire}
Cwfu43    fu43    VSS     {cwire}
Cwfu44    fu44    VSS     {cwire}
Cwfu45    fu45    VSS     {cwire}
Cwfu46    fu46    VSS     {cwire}
Cwfu47    fu47    VSS     {cwire}
Cwfu48    fu48    VSS     {cwire}
Cwfu49    fu49    VSS     {cwire}
Cwfu50    fu50    VSS     {cwire}
Cwfu51    fu51    VSS     {cwire}
Cwfu52    fu52    VSS     {cwire}
Cwfu53    fu53    VSS     {cwire}
Cwfu54    fu54    VSS     {cwire}
Cwfu55    fu55    VSS     {cwire}
Cwfu56    fu56    VSS     {cwire}
Cwfu57    fu57    VSS     {cwire}
Cwfu58    fu58    VSS     {cwire}
Cwfu59    fu59    VSS     {cwire}
Cwfu60    fu60    VSS     {cwire}
Cwfu61    fu61    VSS     {cwire}
Cwfu62    fu62    VSS     {cwire}
Cwfu63    fu63    VSS     {cwire}
Cwfu64    fu64    VSS     {cwire}
Cwfu65    fu65    VSS     {cwire}
Cwfu66    fu66    VSS     {cwire}
Cwfu67    fu67    VSS     {cwire}
Cwfu68    fu68    VSS     {cwire}
Cwfu69    fu69    VSS     {cwire}
Cwfu70    fu70    VSS     {cwire}
Cwfu71    fu71    VSS     {cwire}
Cwfu72    fu72    VSS     {cwire}
Cwfu73    fu73    VSS     {cwire}
Cwfu74    fu74    VSS     {cwire}
Cwfu75    fu75    VSS     {cwire}
Cwfu76    fu76    VSS     {cwire}
Cwfu77    fu77    VSS     {cwire}
Cwfu78    fu78    VSS     {cwire}
Cwfu79    fu79    VSS     {cwire}
Cwfu80    fu80    VSS     {cwire}
Cwfu81    fu81    VSS     {cwire}
Cwfu82    fu82    VSS     {cwire}
Cwfu83    fu83    VSS     {cwire}
Cwfu84    fu84    VSS     {cwire}
Cwfu85    fu85    VSS     {cwire}
Cwfu86    fu86    VSS     {cwire}
Cwfu87    fu87    VSS     {cwire}
Cwfu88    fu88    VSS     {cwire}
Cwfu89    fu89    VSS     {cwire}
Cwfu90    fu90    VSS     {cwire}
Cwfu91    fu91    VSS     {cwire}
Cwfu92    fu92    VSS     {cwire}
Cwfu93    fu93    VSS     {cwire}
Cwfu94    fu94    VSS     {cwire}
Cwfu95    fu95    VSS     {cwire}
Cwfu96    fu96    VSS     {cwire}
Cwfu97    fu97    VSS     {cwire}
Cwfu98    fu98    VSS     {cwire}
Cwfu99    fu99    VSS     {cwire}
Cwfu100   fu100   VSS     {cwire}
Cwfu101   fu101   VSS     {cwire}
Cwfu102   fu102   VSS     {cwire}
Cwfu103   fu103   VSS     {cwire}
Cwfu104   fu104   VSS     {cwire}
Cwfu105   fu105   VSS     {cwire}
Cwfu106   fu106   VSS     {cwire}
Cwfu107   fu107   VSS     {cwire}
Cwfu108   fu108   VSS     {cwire}
Cwfu109   fu109   VSS     {cwire}
Cwfu110   fu110   VSS     {cwire}
Cwfu111   fu111   VSS     {cwire}
Cwfu112   fu112   VSS     {cwire}
Cwfu113   fu113   VSS     {cwire}
Cwfu114   fu114   VSS     {cwire}
Cwfu115   fu115   VSS     {cwire}
Cwfu116   fu116   VSS     {cwire}
Cwfu117   fu117   VSS     {cwire}
Cwfu118   fu118   VSS     {cwire}
Cwfu119   fu119   VSS     {cwire}
Cwfu120   fu120   VSS     {cwire}
Cwfu121   fu121   VSS     {cwire}
Cwfu122   fu122   VSS     {cwire}
Cwfu123   fu123   VSS     {cwire}
Cwfu124   fu124   VSS     {cwire}
Cwfu125   fu125   VSS     {cwire}
Cwfu126   fu126   VSS     {cwire}

.ends dco
