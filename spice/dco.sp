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
* An open cell's inner net is tied to its ring node by a one-fin p-device
* on the same bit. It conducts while the node is high, so the capacitor's
* charge is reset every cycle and the net never drifts with the switch's
* leakage.

* node n1
Ccb1_0  n1      cb1_0   {4.75f*cscale}   $ one cell a node makes a band step of about 63 fine codes
Ncb1_0  cb1_0   C0   VSS   VSS  nmos_lvt  nfin=6    l=20n            $ about 4 ps with its capacitor
Nch1_0  cb1_0   C0   n1    VDD  pmos_lvt  nfin=1    l=20n            $ one fin resets the net in a high half cycle and adds 0.04 fF open
Ccb1_1  n1      cb1_1   {4.75f*cscale}
Ncb1_1  cb1_1   C1   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch1_1  cb1_1   C1   n1    VDD  pmos_lvt  nfin=1    l=20n
Ccb1_2  n1      cb1_2   {4.75f*cscale}
Ncb1_2  cb1_2   C1   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch1_2  cb1_2   C1   n1    VDD  pmos_lvt  nfin=1    l=20n
Ccb1_3  n1      cb1_3   {4.75f*cscale}
Ncb1_3  cb1_3   C2   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch1_3  cb1_3   C2   n1    VDD  pmos_lvt  nfin=1    l=20n
Ccb1_4  n1      cb1_4   {4.75f*cscale}
Ncb1_4  cb1_4   C2   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch1_4  cb1_4   C2   n1    VDD  pmos_lvt  nfin=1    l=20n
Ccb1_5  n1      cb1_5   {4.75f*cscale}
Ncb1_5  cb1_5   C2   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch1_5  cb1_5   C2   n1    VDD  pmos_lvt  nfin=1    l=20n
Ccb1_6  n1      cb1_6   {4.75f*cscale}
Ncb1_6  cb1_6   C2   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch1_6  cb1_6   C2   n1    VDD  pmos_lvt  nfin=1    l=20n
Ccb1_7  n1      cb1_7   {4.75f*cscale}
Ncb1_7  cb1_7   C3   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch1_7  cb1_7   C3   n1    VDD  pmos_lvt  nfin=1    l=20n
Ccb1_8  n1      cb1_8   {4.75f*cscale}
Ncb1_8  cb1_8   C3   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch1_8  cb1_8   C3   n1    VDD  pmos_lvt  nfin=1    l=20n
Ccb1_9  n1      cb1_9   {4.75f*cscale}
Ncb1_9  cb1_9   C3   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch1_9  cb1_9   C3   n1    VDD  pmos_lvt  nfin=1    l=20n
Ccb1_10 n1      cb1_10  {4.75f*cscale}
Ncb1_10 cb1_10  C3   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch1_10 cb1_10  C3   n1    VDD  pmos_lvt  nfin=1    l=20n
Ccb1_11 n1      cb1_11  {4.75f*cscale}
Ncb1_11 cb1_11  C3   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch1_11 cb1_11  C3   n1    VDD  pmos_lvt  nfin=1    l=20n
Ccb1_12 n1      cb1_12  {4.75f*cscale}
Ncb1_12 cb1_12  C3   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch1_12 cb1_12  C3   n1    VDD  pmos_lvt  nfin=1    l=20n
Ccb1_13 n1      cb1_13  {4.75f*cscale}
Ncb1_13 cb1_13  C3   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch1_13 cb1_13  C3   n1    VDD  pmos_lvt  nfin=1    l=20n
Ccb1_14 n1      cb1_14  {4.75f*cscale}
Ncb1_14 cb1_14  C3   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch1_14 cb1_14  C3   n1    VDD  pmos_lvt  nfin=1    l=20n
Ccb1_15 n1      cb1_15  {4.75f*cscale}
Ncb1_15 cb1_15  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch1_15 cb1_15  C4   n1    VDD  pmos_lvt  nfin=1    l=20n
Ccb1_16 n1      cb1_16  {4.75f*cscale}
Ncb1_16 cb1_16  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch1_16 cb1_16  C4   n1    VDD  pmos_lvt  nfin=1    l=20n
Ccb1_17 n1      cb1_17  {4.75f*cscale}
Ncb1_17 cb1_17  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch1_17 cb1_17  C4   n1    VDD  pmos_lvt  nfin=1    l=20n
Ccb1_18 n1      cb1_18  {4.75f*cscale}
Ncb1_18 cb1_18  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch1_18 cb1_18  C4   n1    VDD  pmos_lvt  nfin=1    l=20n
Ccb1_19 n1      cb1_19  {4.75f*cscale}
Ncb1_19 cb1_19  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch1_19 cb1_19  C4   n1    VDD  pmos_lvt  nfin=1    l=20n
Ccb1_20 n1      cb1_20  {4.75f*cscale}
Ncb1_20 cb1_20  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch1_20 cb1_20  C4   n1    VDD  pmos_lvt  nfin=1    l=20n
Ccb1_21 n1      cb1_21  {4.75f*cscale}
Ncb1_21 cb1_21  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch1_21 cb1_21  C4   n1    VDD  pmos_lvt  nfin=1    l=20n
Ccb1_22 n1      cb1_22  {4.75f*cscale}
Ncb1_22 cb1_22  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch1_22 cb1_22  C4   n1    VDD  pmos_lvt  nfin=1    l=20n
Ccb1_23 n1      cb1_23  {4.75f*cscale}
Ncb1_23 cb1_23  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch1_23 cb1_23  C4   n1    VDD  pmos_lvt  nfin=1    l=20n
Ccb1_24 n1      cb1_24  {4.75f*cscale}
Ncb1_24 cb1_24  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch1_24 cb1_24  C4   n1    VDD  pmos_lvt  nfin=1    l=20n
Ccb1_25 n1      cb1_25  {4.75f*cscale}
Ncb1_25 cb1_25  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch1_25 cb1_25  C4   n1    VDD  pmos_lvt  nfin=1    l=20n
Ccb1_26 n1      cb1_26  {4.75f*cscale}
Ncb1_26 cb1_26  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch1_26 cb1_26  C4   n1    VDD  pmos_lvt  nfin=1    l=20n
Ccb1_27 n1      cb1_27  {4.75f*cscale}
Ncb1_27 cb1_27  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch1_27 cb1_27  C4   n1    VDD  pmos_lvt  nfin=1    l=20n
Ccb1_28 n1      cb1_28  {4.75f*cscale}
Ncb1_28 cb1_28  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch1_28 cb1_28  C4   n1    VDD  pmos_lvt  nfin=1    l=20n
Ccb1_29 n1      cb1_29  {4.75f*cscale}
Ncb1_29 cb1_29  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch1_29 cb1_29  C4   n1    VDD  pmos_lvt  nfin=1    l=20n
Ccb1_30 n1      cb1_30  {4.75f*cscale}
Ncb1_30 cb1_30  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch1_30 cb1_30  C4   n1    VDD  pmos_lvt  nfin=1    l=20n

* node n2
Ccb2_0  n2      cb2_0   {4.75f*cscale}
Ncb2_0  cb2_0   C0   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch2_0  cb2_0   C0   n2    VDD  pmos_lvt  nfin=1    l=20n
Ccb2_1  n2      cb2_1   {4.75f*cscale}
Ncb2_1  cb2_1   C1   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch2_1  cb2_1   C1   n2    VDD  pmos_lvt  nfin=1    l=20n
Ccb2_2  n2      cb2_2   {4.75f*cscale}
Ncb2_2  cb2_2   C1   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch2_2  cb2_2   C1   n2    VDD  pmos_lvt  nfin=1    l=20n
Ccb2_3  n2      cb2_3   {4.75f*cscale}
Ncb2_3  cb2_3   C2   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch2_3  cb2_3   C2   n2    VDD  pmos_lvt  nfin=1    l=20n
Ccb2_4  n2      cb2_4   {4.75f*cscale}
Ncb2_4  cb2_4   C2   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch2_4  cb2_4   C2   n2    VDD  pmos_lvt  nfin=1    l=20n
Ccb2_5  n2      cb2_5   {4.75f*cscale}
Ncb2_5  cb2_5   C2   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch2_5  cb2_5   C2   n2    VDD  pmos_lvt  nfin=1    l=20n
Ccb2_6  n2      cb2_6   {4.75f*cscale}
Ncb2_6  cb2_6   C2   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch2_6  cb2_6   C2   n2    VDD  pmos_lvt  nfin=1    l=20n
Ccb2_7  n2      cb2_7   {4.75f*cscale}
Ncb2_7  cb2_7   C3   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch2_7  cb2_7   C3   n2    VDD  pmos_lvt  nfin=1    l=20n
Ccb2_8  n2      cb2_8   {4.75f*cscale}
Ncb2_8  cb2_8   C3   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch2_8  cb2_8   C3   n2    VDD  pmos_lvt  nfin=1    l=20n
Ccb2_9  n2      cb2_9   {4.75f*cscale}
Ncb2_9  cb2_9   C3   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch2_9  cb2_9   C3   n2    VDD  pmos_lvt  nfin=1    l=20n
Ccb2_10 n2      cb2_10  {4.75f*cscale}
Ncb2_10 cb2_10  C3   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch2_10 cb2_10  C3   n2    VDD  pmos_lvt  nfin=1    l=20n
Ccb2_11 n2      cb2_11  {4.75f*cscale}
Ncb2_11 cb2_11  C3   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch2_11 cb2_11  C3   n2    VDD  pmos_lvt  nfin=1    l=20n
Ccb2_12 n2      cb2_12  {4.75f*cscale}
Ncb2_12 cb2_12  C3   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch2_12 cb2_12  C3   n2    VDD  pmos_lvt  nfin=1    l=20n
Ccb2_13 n2      cb2_13  {4.75f*cscale}
Ncb2_13 cb2_13  C3   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch2_13 cb2_13  C3   n2    VDD  pmos_lvt  nfin=1    l=20n
Ccb2_14 n2      cb2_14  {4.75f*cscale}
Ncb2_14 cb2_14  C3   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch2_14 cb2_14  C3   n2    VDD  pmos_lvt  nfin=1    l=20n
Ccb2_15 n2      cb2_15  {4.75f*cscale}
Ncb2_15 cb2_15  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch2_15 cb2_15  C4   n2    VDD  pmos_lvt  nfin=1    l=20n
Ccb2_16 n2      cb2_16  {4.75f*cscale}
Ncb2_16 cb2_16  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch2_16 cb2_16  C4   n2    VDD  pmos_lvt  nfin=1    l=20n
Ccb2_17 n2      cb2_17  {4.75f*cscale}
Ncb2_17 cb2_17  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch2_17 cb2_17  C4   n2    VDD  pmos_lvt  nfin=1    l=20n
Ccb2_18 n2      cb2_18  {4.75f*cscale}
Ncb2_18 cb2_18  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch2_18 cb2_18  C4   n2    VDD  pmos_lvt  nfin=1    l=20n
Ccb2_19 n2      cb2_19  {4.75f*cscale}
Ncb2_19 cb2_19  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch2_19 cb2_19  C4   n2    VDD  pmos_lvt  nfin=1    l=20n
Ccb2_20 n2      cb2_20  {4.75f*cscale}
Ncb2_20 cb2_20  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch2_20 cb2_20  C4   n2    VDD  pmos_lvt  nfin=1    l=20n
Ccb2_21 n2      cb2_21  {4.75f*cscale}
Ncb2_21 cb2_21  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch2_21 cb2_21  C4   n2    VDD  pmos_lvt  nfin=1    l=20n
Ccb2_22 n2      cb2_22  {4.75f*cscale}
Ncb2_22 cb2_22  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch2_22 cb2_22  C4   n2    VDD  pmos_lvt  nfin=1    l=20n
Ccb2_23 n2      cb2_23  {4.75f*cscale}
Ncb2_23 cb2_23  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch2_23 cb2_23  C4   n2    VDD  pmos_lvt  nfin=1    l=20n
Ccb2_24 n2      cb2_24  {4.75f*cscale}
Ncb2_24 cb2_24  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch2_24 cb2_24  C4   n2    VDD  pmos_lvt  nfin=1    l=20n
Ccb2_25 n2      cb2_25  {4.75f*cscale}
Ncb2_25 cb2_25  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch2_25 cb2_25  C4   n2    VDD  pmos_lvt  nfin=1    l=20n
Ccb2_26 n2      cb2_26  {4.75f*cscale}
Ncb2_26 cb2_26  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch2_26 cb2_26  C4   n2    VDD  pmos_lvt  nfin=1    l=20n
Ccb2_27 n2      cb2_27  {4.75f*cscale}
Ncb2_27 cb2_27  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch2_27 cb2_27  C4   n2    VDD  pmos_lvt  nfin=1    l=20n
Ccb2_28 n2      cb2_28  {4.75f*cscale}
Ncb2_28 cb2_28  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch2_28 cb2_28  C4   n2    VDD  pmos_lvt  nfin=1    l=20n
Ccb2_29 n2      cb2_29  {4.75f*cscale}
Ncb2_29 cb2_29  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch2_29 cb2_29  C4   n2    VDD  pmos_lvt  nfin=1    l=20n
Ccb2_30 n2      cb2_30  {4.75f*cscale}
Ncb2_30 cb2_30  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch2_30 cb2_30  C4   n2    VDD  pmos_lvt  nfin=1    l=20n

* node n3
Ccb3_0  n3      cb3_0   {4.75f*cscale}
Ncb3_0  cb3_0   C0   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch3_0  cb3_0   C0   n3    VDD  pmos_lvt  nfin=1    l=20n
Ccb3_1  n3      cb3_1   {4.75f*cscale}
Ncb3_1  cb3_1   C1   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch3_1  cb3_1   C1   n3    VDD  pmos_lvt  nfin=1    l=20n
Ccb3_2  n3      cb3_2   {4.75f*cscale}
Ncb3_2  cb3_2   C1   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch3_2  cb3_2   C1   n3    VDD  pmos_lvt  nfin=1    l=20n
Ccb3_3  n3      cb3_3   {4.75f*cscale}
Ncb3_3  cb3_3   C2   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch3_3  cb3_3   C2   n3    VDD  pmos_lvt  nfin=1    l=20n
Ccb3_4  n3      cb3_4   {4.75f*cscale}
Ncb3_4  cb3_4   C2   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch3_4  cb3_4   C2   n3    VDD  pmos_lvt  nfin=1    l=20n
Ccb3_5  n3      cb3_5   {4.75f*cscale}
Ncb3_5  cb3_5   C2   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch3_5  cb3_5   C2   n3    VDD  pmos_lvt  nfin=1    l=20n
Ccb3_6  n3      cb3_6   {4.75f*cscale}
Ncb3_6  cb3_6   C2   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch3_6  cb3_6   C2   n3    VDD  pmos_lvt  nfin=1    l=20n
Ccb3_7  n3      cb3_7   {4.75f*cscale}
Ncb3_7  cb3_7   C3   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch3_7  cb3_7   C3   n3    VDD  pmos_lvt  nfin=1    l=20n
Ccb3_8  n3      cb3_8   {4.75f*cscale}
Ncb3_8  cb3_8   C3   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch3_8  cb3_8   C3   n3    VDD  pmos_lvt  nfin=1    l=20n
Ccb3_9  n3      cb3_9   {4.75f*cscale}
Ncb3_9  cb3_9   C3   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch3_9  cb3_9   C3   n3    VDD  pmos_lvt  nfin=1    l=20n
Ccb3_10 n3      cb3_10  {4.75f*cscale}
Ncb3_10 cb3_10  C3   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch3_10 cb3_10  C3   n3    VDD  pmos_lvt  nfin=1    l=20n
Ccb3_11 n3      cb3_11  {4.75f*cscale}
Ncb3_11 cb3_11  C3   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch3_11 cb3_11  C3   n3    VDD  pmos_lvt  nfin=1    l=20n
Ccb3_12 n3      cb3_12  {4.75f*cscale}
Ncb3_12 cb3_12  C3   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch3_12 cb3_12  C3   n3    VDD  pmos_lvt  nfin=1    l=20n
Ccb3_13 n3      cb3_13  {4.75f*cscale}
Ncb3_13 cb3_13  C3   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch3_13 cb3_13  C3   n3    VDD  pmos_lvt  nfin=1    l=20n
Ccb3_14 n3      cb3_14  {4.75f*cscale}
Ncb3_14 cb3_14  C3   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch3_14 cb3_14  C3   n3    VDD  pmos_lvt  nfin=1    l=20n
Ccb3_15 n3      cb3_15  {4.75f*cscale}
Ncb3_15 cb3_15  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch3_15 cb3_15  C4   n3    VDD  pmos_lvt  nfin=1    l=20n
Ccb3_16 n3      cb3_16  {4.75f*cscale}
Ncb3_16 cb3_16  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch3_16 cb3_16  C4   n3    VDD  pmos_lvt  nfin=1    l=20n
Ccb3_17 n3      cb3_17  {4.75f*cscale}
Ncb3_17 cb3_17  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch3_17 cb3_17  C4   n3    VDD  pmos_lvt  nfin=1    l=20n
Ccb3_18 n3      cb3_18  {4.75f*cscale}
Ncb3_18 cb3_18  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch3_18 cb3_18  C4   n3    VDD  pmos_lvt  nfin=1    l=20n
Ccb3_19 n3      cb3_19  {4.75f*cscale}
Ncb3_19 cb3_19  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch3_19 cb3_19  C4   n3    VDD  pmos_lvt  nfin=1    l=20n
Ccb3_20 n3      cb3_20  {4.75f*cscale}
Ncb3_20 cb3_20  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch3_20 cb3_20  C4   n3    VDD  pmos_lvt  nfin=1    l=20n
Ccb3_21 n3      cb3_21  {4.75f*cscale}
Ncb3_21 cb3_21  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch3_21 cb3_21  C4   n3    VDD  pmos_lvt  nfin=1    l=20n
Ccb3_22 n3      cb3_22  {4.75f*cscale}
Ncb3_22 cb3_22  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch3_22 cb3_22  C4   n3    VDD  pmos_lvt  nfin=1    l=20n
Ccb3_23 n3      cb3_23  {4.75f*cscale}
Ncb3_23 cb3_23  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch3_23 cb3_23  C4   n3    VDD  pmos_lvt  nfin=1    l=20n
Ccb3_24 n3      cb3_24  {4.75f*cscale}
Ncb3_24 cb3_24  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch3_24 cb3_24  C4   n3    VDD  pmos_lvt  nfin=1    l=20n
Ccb3_25 n3      cb3_25  {4.75f*cscale}
Ncb3_25 cb3_25  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch3_25 cb3_25  C4   n3    VDD  pmos_lvt  nfin=1    l=20n
Ccb3_26 n3      cb3_26  {4.75f*cscale}
Ncb3_26 cb3_26  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch3_26 cb3_26  C4   n3    VDD  pmos_lvt  nfin=1    l=20n
Ccb3_27 n3      cb3_27  {4.75f*cscale}
Ncb3_27 cb3_27  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch3_27 cb3_27  C4   n3    VDD  pmos_lvt  nfin=1    l=20n
Ccb3_28 n3      cb3_28  {4.75f*cscale}
Ncb3_28 cb3_28  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch3_28 cb3_28  C4   n3    VDD  pmos_lvt  nfin=1    l=20n
Ccb3_29 n3      cb3_29  {4.75f*cscale}
Ncb3_29 cb3_29  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch3_29 cb3_29  C4   n3    VDD  pmos_lvt  nfin=1    l=20n
Ccb3_30 n3      cb3_30  {4.75f*cscale}
Ncb3_30 cb3_30  C4   VSS   VSS  nmos_lvt  nfin=6    l=20n
Nch3_30 cb3_30  C4   n3    VDD  pmos_lvt  nfin=1    l=20n

* ----------------------------------------------------------------------------
* Fine bank
* ----------------------------------------------------------------------------
* 127 identical units taken in turn from n1, n2 and n3, so the bank sees the
* same mean node as the coarse bank. Bit k switches 2^k units. Each unit is
* a p-type varactor with its gate on the ring node and its source and
* drain on the code line. A low line leaves the channel off through the
* swing, and a high line inverts it while the node is low, which adds about
* 0.2 fF a unit at tt. The unit has no inner net, so nothing floats and the
* wire on the code line, which the driver holds, does not enter the step.
* The step follows the gate capacitance, about 0.17 fF at ss and 0.25 fF
* at ff, and the loop measures it at calibration.

* F0: 1 unit
Nfv0    F0      n1   F0    VDD  pmos_lvt  nfin=4    l=40n            $ four fins at twice the length give the 4 MHz step at 5 GHz

* F1: 2 units
Nfv1    F1      n2   F1    VDD  pmos_lvt  nfin=4    l=40n
Nfv2    F1      n3   F1    VDD  pmos_lvt  nfin=4    l=40n

* F2: 4 units
Nfv3    F2      n1   F2    VDD  pmos_lvt  nfin=4    l=40n
Nfv4    F2      n2   F2    VDD  pmos_lvt  nfin=4    l=40n
Nfv5    F2      n3   F2    VDD  pmos_lvt  nfin=4    l=40n
Nfv6    F2      n1   F2    VDD  pmos_lvt  nfin=4    l=40n

* F3: 8 units
Nfv7    F3      n2   F3    VDD  pmos_lvt  nfin=4    l=40n
Nfv8    F3      n3   F3    VDD  pmos_lvt  nfin=4    l=40n
Nfv9    F3      n1   F3    VDD  pmos_lvt  nfin=4    l=40n
Nfv10   F3      n2   F3    VDD  pmos_lvt  nfin=4    l=40n
Nfv11   F3      n3   F3    VDD  pmos_lvt  nfin=4    l=40n
Nfv12   F3      n1   F3    VDD  pmos_lvt  nfin=4    l=40n
Nfv13   F3      n2   F3    VDD  pmos_lvt  nfin=4    l=40n
Nfv14   F3      n3   F3    VDD  pmos_lvt  nfin=4    l=40n

* F4: 16 units
Nfv15   F4      n1   F4    VDD  pmos_lvt  nfin=4    l=40n
Nfv16   F4      n2   F4    VDD  pmos_lvt  nfin=4    l=40n
Nfv17   F4      n3   F4    VDD  pmos_lvt  nfin=4    l=40n
Nfv18   F4      n1   F4    VDD  pmos_lvt  nfin=4    l=40n
Nfv19   F4      n2   F4    VDD  pmos_lvt  nfin=4    l=40n
Nfv20   F4      n3   F4    VDD  pmos_lvt  nfin=4    l=40n
Nfv21   F4      n1   F4    VDD  pmos_lvt  nfin=4    l=40n
Nfv22   F4      n2   F4    VDD  pmos_lvt  nfin=4    l=40n
Nfv23   F4      n3   F4    VDD  pmos_lvt  nfin=4    l=40n
Nfv24   F4      n1   F4    VDD  pmos_lvt  nfin=4    l=40n
Nfv25   F4      n2   F4    VDD  pmos_lvt  nfin=4    l=40n
Nfv26   F4      n3   F4    VDD  pmos_lvt  nfin=4    l=40n
Nfv27   F4      n1   F4    VDD  pmos_lvt  nfin=4    l=40n
Nfv28   F4      n2   F4    VDD  pmos_lvt  nfin=4    l=40n
Nfv29   F4      n3   F4    VDD  pmos_lvt  nfin=4    l=40n
Nfv30   F4      n1   F4    VDD  pmos_lvt  nfin=4    l=40n

* F5: 32 units
Nfv31   F5      n2   F5    VDD  pmos_lvt  nfin=4    l=40n
Nfv32   F5      n3   F5    VDD  pmos_lvt  nfin=4    l=40n
Nfv33   F5      n1   F5    VDD  pmos_lvt  nfin=4    l=40n
Nfv34   F5      n2   F5    VDD  pmos_lvt  nfin=4    l=40n
Nfv35   F5      n3   F5    VDD  pmos_lvt  nfin=4    l=40n
Nfv36   F5      n1   F5    VDD  pmos_lvt  nfin=4    l=40n
Nfv37   F5      n2   F5    VDD  pmos_lvt  nfin=4    l=40n
Nfv38   F5      n3   F5    VDD  pmos_lvt  nfin=4    l=40n
Nfv39   F5      n1   F5    VDD  pmos_lvt  nfin=4    l=40n
Nfv40   F5      n2   F5    VDD  pmos_lvt  nfin=4    l=40n
Nfv41   F5      n3   F5    VDD  pmos_lvt  nfin=4    l=40n
Nfv42   F5      n1   F5    VDD  pmos_lvt  nfin=4    l=40n
Nfv43   F5      n2   F5    VDD  pmos_lvt  nfin=4    l=40n
Nfv44   F5      n3   F5    VDD  pmos_lvt  nfin=4    l=40n
Nfv45   F5      n1   F5    VDD  pmos_lvt  nfin=4    l=40n
Nfv46   F5      n2   F5    VDD  pmos_lvt  nfin=4    l=40n
Nfv47   F5      n3   F5    VDD  pmos_lvt  nfin=4    l=40n
Nfv48   F5      n1   F5    VDD  pmos_lvt  nfin=4    l=40n
Nfv49   F5      n2   F5    VDD  pmos_lvt  nfin=4    l=40n
Nfv50   F5      n3   F5    VDD  pmos_lvt  nfin=4    l=40n
Nfv51   F5      n1   F5    VDD  pmos_lvt  nfin=4    l=40n
Nfv52   F5      n2   F5    VDD  pmos_lvt  nfin=4    l=40n
Nfv53   F5      n3   F5    VDD  pmos_lvt  nfin=4    l=40n
Nfv54   F5      n1   F5    VDD  pmos_lvt  nfin=4    l=40n
Nfv55   F5      n2   F5    VDD  pmos_lvt  nfin=4    l=40n
Nfv56   F5      n3   F5    VDD  pmos_lvt  nfin=4    l=40n
Nfv57   F5      n1   F5    VDD  pmos_lvt  nfin=4    l=40n
Nfv58   F5      n2   F5    VDD  pmos_lvt  nfin=4    l=40n
Nfv59   F5      n3   F5    VDD  pmos_lvt  nfin=4    l=40n
Nfv60   F5      n1   F5    VDD  pmos_lvt  nfin=4    l=40n
Nfv61   F5      n2   F5    VDD  pmos_lvt  nfin=4    l=40n
Nfv62   F5      n3   F5    VDD  pmos_lvt  nfin=4    l=40n

* F6: 64 units
Nfv63   F6      n1   F6    VDD  pmos_lvt  nfin=4    l=40n
Nfv64   F6      n2   F6    VDD  pmos_lvt  nfin=4    l=40n
Nfv65   F6      n3   F6    VDD  pmos_lvt  nfin=4    l=40n
Nfv66   F6      n1   F6    VDD  pmos_lvt  nfin=4    l=40n
Nfv67   F6      n2   F6    VDD  pmos_lvt  nfin=4    l=40n
Nfv68   F6      n3   F6    VDD  pmos_lvt  nfin=4    l=40n
Nfv69   F6      n1   F6    VDD  pmos_lvt  nfin=4    l=40n
Nfv70   F6      n2   F6    VDD  pmos_lvt  nfin=4    l=40n
Nfv71   F6      n3   F6    VDD  pmos_lvt  nfin=4    l=40n
Nfv72   F6      n1   F6    VDD  pmos_lvt  nfin=4    l=40n
Nfv73   F6      n2   F6    VDD  pmos_lvt  nfin=4    l=40n
Nfv74   F6      n3   F6    VDD  pmos_lvt  nfin=4    l=40n
Nfv75   F6      n1   F6    VDD  pmos_lvt  nfin=4    l=40n
Nfv76   F6      n2   F6    VDD  pmos_lvt  nfin=4    l=40n
Nfv77   F6      n3   F6    VDD  pmos_lvt  nfin=4    l=40n
Nfv78   F6      n1   F6    VDD  pmos_lvt  nfin=4    l=40n
Nfv79   F6      n2   F6    VDD  pmos_lvt  nfin=4    l=40n
Nfv80   F6      n3   F6    VDD  pmos_lvt  nfin=4    l=40n
Nfv81   F6      n1   F6    VDD  pmos_lvt  nfin=4    l=40n
Nfv82   F6      n2   F6    VDD  pmos_lvt  nfin=4    l=40n
Nfv83   F6      n3   F6    VDD  pmos_lvt  nfin=4    l=40n
Nfv84   F6      n1   F6    VDD  pmos_lvt  nfin=4    l=40n
Nfv85   F6      n2   F6    VDD  pmos_lvt  nfin=4    l=40n
Nfv86   F6      n3   F6    VDD  pmos_lvt  nfin=4    l=40n
Nfv87   F6      n1   F6    VDD  pmos_lvt  nfin=4    l=40n
Nfv88   F6      n2   F6    VDD  pmos_lvt  nfin=4    l=40n
Nfv89   F6      n3   F6    VDD  pmos_lvt  nfin=4    l=40n
Nfv90   F6      n1   F6    VDD  pmos_lvt  nfin=4    l=40n
Nfv91   F6      n2   F6    VDD  pmos_lvt  nfin=4    l=40n
Nfv92   F6      n3   F6    VDD  pmos_lvt  nfin=4    l=40n
Nfv93   F6      n1   F6    VDD  pmos_lvt  nfin=4    l=40n
Nfv94   F6      n2   F6    VDD  pmos_lvt  nfin=4    l=40n
Nfv95   F6      n3   F6    VDD  pmos_lvt  nfin=4    l=40n
Nfv96   F6      n1   F6    VDD  pmos_lvt  nfin=4    l=40n
Nfv97   F6      n2   F6    VDD  pmos_lvt  nfin=4    l=40n
Nfv98   F6      n3   F6    VDD  pmos_lvt  nfin=4    l=40n
Nfv99   F6      n1   F6    VDD  pmos_lvt  nfin=4    l=40n
Nfv100  F6      n2   F6    VDD  pmos_lvt  nfin=4    l=40n
Nfv101  F6      n3   F6    VDD  pmos_lvt  nfin=4    l=40n
Nfv102  F6      n1   F6    VDD  pmos_lvt  nfin=4    l=40n
Nfv103  F6      n2   F6    VDD  pmos_lvt  nfin=4    l=40n
Nfv104  F6      n3   F6    VDD  pmos_lvt  nfin=4    l=40n
Nfv105  F6      n1   F6    VDD  pmos_lvt  nfin=4    l=40n
Nfv106  F6      n2   F6    VDD  pmos_lvt  nfin=4    l=40n
Nfv107  F6      n3   F6    VDD  pmos_lvt  nfin=4    l=40n
Nfv108  F6      n1   F6    VDD  pmos_lvt  nfin=4    l=40n
Nfv109  F6      n2   F6    VDD  pmos_lvt  nfin=4    l=40n
Nfv110  F6      n3   F6    VDD  pmos_lvt  nfin=4    l=40n
Nfv111  F6      n1   F6    VDD  pmos_lvt  nfin=4    l=40n
Nfv112  F6      n2   F6    VDD  pmos_lvt  nfin=4    l=40n
Nfv113  F6      n3   F6    VDD  pmos_lvt  nfin=4    l=40n
Nfv114  F6      n1   F6    VDD  pmos_lvt  nfin=4    l=40n
Nfv115  F6      n2   F6    VDD  pmos_lvt  nfin=4    l=40n
Nfv116  F6      n3   F6    VDD  pmos_lvt  nfin=4    l=40n
Nfv117  F6      n1   F6    VDD  pmos_lvt  nfin=4    l=40n
Nfv118  F6      n2   F6    VDD  pmos_lvt  nfin=4    l=40n
Nfv119  F6      n3   F6    VDD  pmos_lvt  nfin=4    l=40n
Nfv120  F6      n1   F6    VDD  pmos_lvt  nfin=4    l=40n
Nfv121  F6      n2   F6    VDD  pmos_lvt  nfin=4    l=40n
Nfv122  F6      n3   F6    VDD  pmos_lvt  nfin=4    l=40n
Nfv123  F6      n1   F6    VDD  pmos_lvt  nfin=4    l=40n
Nfv124  F6      n2   F6    VDD  pmos_lvt  nfin=4    l=40n
Nfv125  F6      n3   F6    VDD  pmos_lvt  nfin=4    l=40n
Nfv126  F6      n1   F6    VDD  pmos_lvt  nfin=4    l=40n

* Fixed load
* The varactors load a node with about 11 fF less than switched capacitor
* units of the same step did, so this capacitor keeps the bottom of the
* range under 4.0 GHz at ff.
Cfx1    n1      VSS     {11.2f*cscale}   $ open load of the replaced units less the varactors' own
Cfx2    n2      VSS     {11.2f*cscale}
Cfx3    n3      VSS     {11.2f*cscale}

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

.ends dco
