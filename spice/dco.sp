* ============================================================================
* dco.sp  Three-stage ring DCO with switched-capacitor banks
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
* Fixed load
* ----------------------------------------------------------------------------
* Sets the top of the range. It holds f_max near 6.4 GHz at the slow corner
* and leaves the banks enough of the node to reach 3.8 GHz at the fast one.

Cld1    n1      VSS    {19.5f*cscale}
Cld2    n2      VSS    {19.5f*cscale}
Cld3    n3      VSS    {19.5f*cscale}

* ----------------------------------------------------------------------------
* Coarse bank
* ----------------------------------------------------------------------------
* Bit k on every node is one capacitor of 2^k units of 4.52 fF behind a
* switch of 6 x 2^k fins, so every bit has the same RC (about 4 ps). Each
* capacitor holds 0.15 fF more than its binary share. That matches the wire
* load on its own inner net, which would otherwise take one wire load off
* every bit and widen each carry step by 0.15 fF per bit that toggles.

* node n1
Ccb10   n1      cb10   {4.67f*cscale}
Ccb11   n1      cb11   {9.19f*cscale}
Ccb12   n1      cb12   {18.23f*cscale}
Ccb13   n1      cb13   {36.31f*cscale}
Ccb14   n1      cb14   {72.47f*cscale}
Ncb10   cb10    C0   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ncb11   cb11    C1   VSS   VSS  nmos_lvt  nfin=12   l=20n
Ncb12   cb12    C2   VSS   VSS  nmos_lvt  nfin=24   l=20n
Ncb13   cb13    C3   VSS   VSS  nmos_lvt  nfin=48   l=20n
Ncb14   cb14    C4   VSS   VSS  nmos_lvt  nfin=96   l=20n

* node n2
Ccb20   n2      cb20   {4.67f*cscale}
Ccb21   n2      cb21   {9.19f*cscale}
Ccb22   n2      cb22   {18.23f*cscale}
Ccb23   n2      cb23   {36.31f*cscale}
Ccb24   n2      cb24   {72.47f*cscale}
Ncb20   cb20    C0   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ncb21   cb21    C1   VSS   VSS  nmos_lvt  nfin=12   l=20n
Ncb22   cb22    C2   VSS   VSS  nmos_lvt  nfin=24   l=20n
Ncb23   cb23    C3   VSS   VSS  nmos_lvt  nfin=48   l=20n
Ncb24   cb24    C4   VSS   VSS  nmos_lvt  nfin=96   l=20n

* node n3
Ccb30   n3      cb30   {4.67f*cscale}
Ccb31   n3      cb31   {9.19f*cscale}
Ccb32   n3      cb32   {18.23f*cscale}
Ccb33   n3      cb33   {36.31f*cscale}
Ccb34   n3      cb34   {72.47f*cscale}
Ncb30   cb30    C0   VSS   VSS  nmos_lvt  nfin=6    l=20n
Ncb31   cb31    C1   VSS   VSS  nmos_lvt  nfin=12   l=20n
Ncb32   cb32    C2   VSS   VSS  nmos_lvt  nfin=24   l=20n
Ncb33   cb33    C3   VSS   VSS  nmos_lvt  nfin=48   l=20n
Ncb34   cb34    C4   VSS   VSS  nmos_lvt  nfin=96   l=20n

* ----------------------------------------------------------------------------
* Fine bank
* ----------------------------------------------------------------------------
* 127 identical units of 0.305 fF on n3, each with a one-fin switch and
* its own inner net. Bit k switches 2^k units, so the weights stay exact with
* the wire load on the inner nets. An open switch still couples its unit
* through the inner-net wire and junction, so the unit value was set from
* the measured step.

* F0: 1 unit
Cfu0    n3      fu0    {0.305f*cscale}
Nfu0    fu0     F0   VSS   VSS  nmos_lvt  nfin=1    l=20n

* F1: 2 units
Cfu1    n3      fu1    {0.305f*cscale}
Nfu1    fu1     F1   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu2    n3      fu2    {0.305f*cscale}
Nfu2    fu2     F1   VSS   VSS  nmos_lvt  nfin=1    l=20n

* F2: 4 units
Cfu3    n3      fu3    {0.305f*cscale}
Nfu3    fu3     F2   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu4    n3      fu4    {0.305f*cscale}
Nfu4    fu4     F2   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu5    n3      fu5    {0.305f*cscale}
Nfu5    fu5     F2   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu6    n3      fu6    {0.305f*cscale}
Nfu6    fu6     F2   VSS   VSS  nmos_lvt  nfin=1    l=20n

* F3: 8 units
Cfu7    n3      fu7    {0.305f*cscale}
Nfu7    fu7     F3   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu8    n3      fu8    {0.305f*cscale}
Nfu8    fu8     F3   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu9    n3      fu9    {0.305f*cscale}
Nfu9    fu9     F3   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu10   n3      fu10   {0.305f*cscale}
Nfu10   fu10    F3   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu11   n3      fu11   {0.305f*cscale}
Nfu11   fu11    F3   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu12   n3      fu12   {0.305f*cscale}
Nfu12   fu12    F3   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu13   n3      fu13   {0.305f*cscale}
Nfu13   fu13    F3   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu14   n3      fu14   {0.305f*cscale}
Nfu14   fu14    F3   VSS   VSS  nmos_lvt  nfin=1    l=20n

* F4: 16 units
Cfu15   n3      fu15   {0.305f*cscale}
Nfu15   fu15    F4   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu16   n3      fu16   {0.305f*cscale}
Nfu16   fu16    F4   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu17   n3      fu17   {0.305f*cscale}
Nfu17   fu17    F4   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu18   n3      fu18   {0.305f*cscale}
Nfu18   fu18    F4   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu19   n3      fu19   {0.305f*cscale}
Nfu19   fu19    F4   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu20   n3      fu20   {0.305f*cscale}
Nfu20   fu20    F4   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu21   n3      fu21   {0.305f*cscale}
Nfu21   fu21    F4   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu22   n3      fu22   {0.305f*cscale}
Nfu22   fu22    F4   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu23   n3      fu23   {0.305f*cscale}
Nfu23   fu23    F4   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu24   n3      fu24   {0.305f*cscale}
Nfu24   fu24    F4   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu25   n3      fu25   {0.305f*cscale}
Nfu25   fu25    F4   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu26   n3      fu26   {0.305f*cscale}
Nfu26   fu26    F4   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu27   n3      fu27   {0.305f*cscale}
Nfu27   fu27    F4   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu28   n3      fu28   {0.305f*cscale}
Nfu28   fu28    F4   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu29   n3      fu29   {0.305f*cscale}
Nfu29   fu29    F4   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu30   n3      fu30   {0.305f*cscale}
Nfu30   fu30    F4   VSS   VSS  nmos_lvt  nfin=1    l=20n

* F5: 32 units
Cfu31   n3      fu31   {0.305f*cscale}
Nfu31   fu31    F5   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu32   n3      fu32   {0.305f*cscale}
Nfu32   fu32    F5   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu33   n3      fu33   {0.305f*cscale}
Nfu33   fu33    F5   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu34   n3      fu34   {0.305f*cscale}
Nfu34   fu34    F5   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu35   n3      fu35   {0.305f*cscale}
Nfu35   fu35    F5   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu36   n3      fu36   {0.305f*cscale}
Nfu36   fu36    F5   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu37   n3      fu37   {0.305f*cscale}
Nfu37   fu37    F5   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu38   n3      fu38   {0.305f*cscale}
Nfu38   fu38    F5   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu39   n3      fu39   {0.305f*cscale}
Nfu39   fu39    F5   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu40   n3      fu40   {0.305f*cscale}
Nfu40   fu40    F5   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu41   n3      fu41   {0.305f*cscale}
Nfu41   fu41    F5   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu42   n3      fu42   {0.305f*cscale}
Nfu42   fu42    F5   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu43   n3      fu43   {0.305f*cscale}
Nfu43   fu43    F5   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu44   n3      fu44   {0.305f*cscale}
Nfu44   fu44    F5   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu45   n3      fu45   {0.305f*cscale}
Nfu45   fu45    F5   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu46   n3      fu46   {0.305f*cscale}
Nfu46   fu46    F5   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu47   n3      fu47   {0.305f*cscale}
Nfu47   fu47    F5   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu48   n3      fu48   {0.305f*cscale}
Nfu48   fu48    F5   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu49   n3      fu49   {0.305f*cscale}
Nfu49   fu49    F5   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu50   n3      fu50   {0.305f*cscale}
Nfu50   fu50    F5   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu51   n3      fu51   {0.305f*cscale}
Nfu51   fu51    F5   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu52   n3      fu52   {0.305f*cscale}
Nfu52   fu52    F5   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu53   n3      fu53   {0.305f*cscale}
Nfu53   fu53    F5   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu54   n3      fu54   {0.305f*cscale}
Nfu54   fu54    F5   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu55   n3      fu55   {0.305f*cscale}
Nfu55   fu55    F5   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu56   n3      fu56   {0.305f*cscale}
Nfu56   fu56    F5   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu57   n3      fu57   {0.305f*cscale}
Nfu57   fu57    F5   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu58   n3      fu58   {0.305f*cscale}
Nfu58   fu58    F5   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu59   n3      fu59   {0.305f*cscale}
Nfu59   fu59    F5   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu60   n3      fu60   {0.305f*cscale}
Nfu60   fu60    F5   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu61   n3      fu61   {0.305f*cscale}
Nfu61   fu61    F5   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu62   n3      fu62   {0.305f*cscale}
Nfu62   fu62    F5   VSS   VSS  nmos_lvt  nfin=1    l=20n

* F6: 64 units
Cfu63   n3      fu63   {0.305f*cscale}
Nfu63   fu63    F6   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu64   n3      fu64   {0.305f*cscale}
Nfu64   fu64    F6   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu65   n3      fu65   {0.305f*cscale}
Nfu65   fu65    F6   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu66   n3      fu66   {0.305f*cscale}
Nfu66   fu66    F6   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu67   n3      fu67   {0.305f*cscale}
Nfu67   fu67    F6   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu68   n3      fu68   {0.305f*cscale}
Nfu68   fu68    F6   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu69   n3      fu69   {0.305f*cscale}
Nfu69   fu69    F6   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu70   n3      fu70   {0.305f*cscale}
Nfu70   fu70    F6   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu71   n3      fu71   {0.305f*cscale}
Nfu71   fu71    F6   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu72   n3      fu72   {0.305f*cscale}
Nfu72   fu72    F6   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu73   n3      fu73   {0.305f*cscale}
Nfu73   fu73    F6   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu74   n3      fu74   {0.305f*cscale}
Nfu74   fu74    F6   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu75   n3      fu75   {0.305f*cscale}
Nfu75   fu75    F6   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu76   n3      fu76   {0.305f*cscale}
Nfu76   fu76    F6   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu77   n3      fu77   {0.305f*cscale}
Nfu77   fu77    F6   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu78   n3      fu78   {0.305f*cscale}
Nfu78   fu78    F6   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu79   n3      fu79   {0.305f*cscale}
Nfu79   fu79    F6   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu80   n3      fu80   {0.305f*cscale}
Nfu80   fu80    F6   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu81   n3      fu81   {0.305f*cscale}
Nfu81   fu81    F6   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu82   n3      fu82   {0.305f*cscale}
Nfu82   fu82    F6   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu83   n3      fu83   {0.305f*cscale}
Nfu83   fu83    F6   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu84   n3      fu84   {0.305f*cscale}
Nfu84   fu84    F6   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu85   n3      fu85   {0.305f*cscale}
Nfu85   fu85    F6   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu86   n3      fu86   {0.305f*cscale}
Nfu86   fu86    F6   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu87   n3      fu87   {0.305f*cscale}
Nfu87   fu87    F6   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu88   n3      fu88   {0.305f*cscale}
Nfu88   fu88    F6   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu89   n3      fu89   {0.305f*cscale}
Nfu89   fu89    F6   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu90   n3      fu90   {0.305f*cscale}
Nfu90   fu90    F6   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu91   n3      fu91   {0.305f*cscale}
Nfu91   fu91    F6   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu92   n3      fu92   {0.305f*cscale}
Nfu92   fu92    F6   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu93   n3      fu93   {0.305f*cscale}
Nfu93   fu93    F6   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu94   n3      fu94   {0.305f*cscale}
Nfu94   fu94    F6   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu95   n3      fu95   {0.305f*cscale}
Nfu95   fu95    F6   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu96   n3      fu96   {0.305f*cscale}
Nfu96   fu96    F6   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu97   n3      fu97   {0.305f*cscale}
Nfu97   fu97    F6   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu98   n3      fu98   {0.305f*cscale}
Nfu98   fu98    F6   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu99   n3      fu99   {0.305f*cscale}
Nfu99   fu99    F6   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu100  n3      fu100  {0.305f*cscale}
Nfu100  fu100   F6   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu101  n3      fu101  {0.305f*cscale}
Nfu101  fu101   F6   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu102  n3      fu102  {0.305f*cscale}
Nfu102  fu102   F6   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu103  n3      fu103  {0.305f*cscale}
Nfu103  fu103   F6   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu104  n3      fu104  {0.305f*cscale}
Nfu104  fu104   F6   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu105  n3      fu105  {0.305f*cscale}
Nfu105  fu105   F6   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu106  n3      fu106  {0.305f*cscale}
Nfu106  fu106   F6   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu107  n3      fu107  {0.305f*cscale}
Nfu107  fu107   F6   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu108  n3      fu108  {0.305f*cscale}
Nfu108  fu108   F6   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu109  n3      fu109  {0.305f*cscale}
Nfu109  fu109   F6   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu110  n3      fu110  {0.305f*cscale}
Nfu110  fu110   F6   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu111  n3      fu111  {0.305f*cscale}
Nfu111  fu111   F6   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu112  n3      fu112  {0.305f*cscale}
Nfu112  fu112   F6   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu113  n3      fu113  {0.305f*cscale}
Nfu113  fu113   F6   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu114  n3      fu114  {0.305f*cscale}
Nfu114  fu114   F6   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu115  n3      fu115  {0.305f*cscale}
Nfu115  fu115   F6   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu116  n3      fu116  {0.305f*cscale}
Nfu116  fu116   F6   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu117  n3      fu117  {0.305f*cscale}
Nfu117  fu117   F6   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu118  n3      fu118  {0.305f*cscale}
Nfu118  fu118   F6   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu119  n3      fu119  {0.305f*cscale}
Nfu119  fu119   F6   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu120  n3      fu120  {0.305f*cscale}
Nfu120  fu120   F6   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu121  n3      fu121  {0.305f*cscale}
Nfu121  fu121   F6   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu122  n3      fu122  {0.305f*cscale}
Nfu122  fu122   F6   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu123  n3      fu123  {0.305f*cscale}
Nfu123  fu123   F6   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu124  n3      fu124  {0.305f*cscale}
Nfu124  fu124   F6   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu125  n3      fu125  {0.305f*cscale}
Nfu125  fu125   F6   VSS   VSS  nmos_lvt  nfin=1    l=20n
Cfu126  n3      fu126  {0.305f*cscale}
Nfu126  fu126   F6   VSS   VSS  nmos_lvt  nfin=1    l=20n

* ----------------------------------------------------------------------------
* Tap buffers
* ----------------------------------------------------------------------------
* One buffer for each consumer and a matching dummy on n3, so the three
* ring nodes carry the same load.

Ntp1a   tm1     n1   VDD   VDD  pmos_lvt  nfin=4    l=20n            $ small against the ring node
Ntn1a   tm1     n1   VSS   VSS  nmos_lvt  nfin=4    l=20n
Ntp1b   OUT_DIV tm1  VDD   VDD  pmos_lvt  nfin=8    l=20n            $ drives about 3 fF
Ntn1b   OUT_DIV tm1  VSS   VSS  nmos_lvt  nfin=8    l=20n

Ntp2a   tm2     n2   VDD   VDD  pmos_lvt  nfin=4    l=20n
Ntn2a   tm2     n2   VSS   VSS  nmos_lvt  nfin=4    l=20n
Ntp2b   OUT_CLK tm2  VDD   VDD  pmos_lvt  nfin=8    l=20n
Ntn2b   OUT_CLK tm2  VSS   VSS  nmos_lvt  nfin=8    l=20n

Ntp3a   tm3     n3   VDD   VDD  pmos_lvt  nfin=4    l=20n
Ntn3a   tm3     n3   VSS   VSS  nmos_lvt  nfin=4    l=20n
Ntp3b   tapd    tm3  VDD   VDD  pmos_lvt  nfin=8    l=20n
Ntn3b   tapd    tm3  VSS   VSS  nmos_lvt  nfin=8    l=20n

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------

Cwn1    n1      VSS    {cwire}
Cwhd1   hd1     VSS    {cwire}
Cwft1   ft1     VSS    {cwire}
Cwtm1   tm1     VSS    {cwire}
Cwn2    n2      VSS    {cwire}
Cwhd2   hd2     VSS    {cwire}
Cwft2   ft2     VSS    {cwire}
Cwtm2   tm2     VSS    {cwire}
Cwn3    n3      VSS    {cwire}
Cwhd3   hd3     VSS    {cwire}
Cwft3   ft3     VSS    {cwire}
Cwtm3   tm3     VSS    {cwire}
Cwtapd  tapd    VSS    {cwire}
Cwcb10  cb10    VSS    {cwire}
Cwcb11  cb11    VSS    {cwire}
Cwcb12  cb12    VSS    {cwire}
Cwcb13  cb13    VSS    {cwire}
Cwcb14  cb14    VSS    {cwire}
Cwcb20  cb20    VSS    {cwire}
Cwcb21  cb21    VSS    {cwire}
Cwcb22  cb22    VSS    {cwire}
Cwcb23  cb23    VSS    {cwire}
Cwcb24  cb24    VSS    {cwire}
Cwcb30  cb30    VSS    {cwire}
Cwcb31  cb31    VSS    {cwire}
Cwcb32  cb32    VSS    {cwire}
Cwcb33  cb33    VSS    {cwire}
Cwcb34  cb34    VSS    {cwire}
Cwfu0   fu0     VSS    {cwire}
Cwfu1   fu1     VSS    {cwire}
Cwfu2   fu2     VSS    {cwire}
Cwfu3   fu3     VSS    {cwire}
Cwfu4   fu4     VSS    {cwire}
Cwfu5   fu5     VSS    {cwire}
Cwfu6   fu6     VSS    {cwire}
Cwfu7   fu7     VSS    {cwire}
Cwfu8   fu8     VSS    {cwire}
Cwfu9   fu9     VSS    {cwire}
Cwfu10  fu10    VSS    {cwire}
Cwfu11  fu11    VSS    {cwire}
Cwfu12  fu12    VSS    {cwire}
Cwfu13  fu13    VSS    {cwire}
Cwfu14  fu14    VSS    {cwire}
Cwfu15  fu15    VSS    {cwire}
Cwfu16  fu16    VSS    {cwire}
Cwfu17  fu17    VSS    {cwire}
Cwfu18  fu18    VSS    {cwire}
Cwfu19  fu19    VSS    {cwire}
Cwfu20  fu20    VSS    {cwire}
Cwfu21  fu21    VSS    {cwire}
Cwfu22  fu22    VSS    {cwire}
Cwfu23  fu23    VSS    {cwire}
Cwfu24  fu24    VSS    {cwire}
Cwfu25  fu25    VSS    {cwire}
Cwfu26  fu26    VSS    {cwire}
Cwfu27  fu27    VSS    {cwire}
Cwfu28  fu28    VSS    {cwire}
Cwfu29  fu29    VSS    {cwire}
Cwfu30  fu30    VSS    {cwire}
Cwfu31  fu31    VSS    {cwire}
Cwfu32  fu32    VSS    {cwire}
Cwfu33  fu33    VSS    {cwire}
Cwfu34  fu34    VSS    {cwire}
Cwfu35  fu35    VSS    {cwire}
Cwfu36  fu36    VSS    {cwire}
Cwfu37  fu37    VSS    {cwire}
Cwfu38  fu38    VSS    {cwire}
Cwfu39  fu39    VSS    {cwire}
Cwfu40  fu40    VSS    {cwire}
Cwfu41  fu41    VSS    {cwire}
Cwfu42  fu42    VSS    {cwire}
Cwfu43  fu43    VSS    {cwire}
Cwfu44  fu44    VSS    {cwire}
Cwfu45  fu45    VSS    {cwire}
Cwfu46  fu46    VSS    {cwire}
Cwfu47  fu47    VSS    {cwire}
Cwfu48  fu48    VSS    {cwire}
Cwfu49  fu49    VSS    {cwire}
Cwfu50  fu50    VSS    {cwire}
Cwfu51  fu51    VSS    {cwire}
Cwfu52  fu52    VSS    {cwire}
Cwfu53  fu53    VSS    {cwire}
Cwfu54  fu54    VSS    {cwire}
Cwfu55  fu55    VSS    {cwire}
Cwfu56  fu56    VSS    {cwire}
Cwfu57  fu57    VSS    {cwire}
Cwfu58  fu58    VSS    {cwire}
Cwfu59  fu59    VSS    {cwire}
Cwfu60  fu60    VSS    {cwire}
Cwfu61  fu61    VSS    {cwire}
Cwfu62  fu62    VSS    {cwire}
Cwfu63  fu63    VSS    {cwire}
Cwfu64  fu64    VSS    {cwire}
Cwfu65  fu65    VSS    {cwire}
Cwfu66  fu66    VSS    {cwire}
Cwfu67  fu67    VSS    {cwire}
Cwfu68  fu68    VSS    {cwire}
Cwfu69  fu69    VSS    {cwire}
Cwfu70  fu70    VSS    {cwire}
Cwfu71  fu71    VSS    {cwire}
Cwfu72  fu72    VSS    {cwire}
Cwfu73  fu73    VSS    {cwire}
Cwfu74  fu74    VSS    {cwire}
Cwfu75  fu75    VSS    {cwire}
Cwfu76  fu76    VSS    {cwire}
Cwfu77  fu77    VSS    {cwire}
Cwfu78  fu78    VSS    {cwire}
Cwfu79  fu79    VSS    {cwire}
Cwfu80  fu80    VSS    {cwire}
Cwfu81  fu81    VSS    {cwire}
Cwfu82  fu82    VSS    {cwire}
Cwfu83  fu83    VSS    {cwire}
Cwfu84  fu84    VSS    {cwire}
Cwfu85  fu85    VSS    {cwire}
Cwfu86  fu86    VSS    {cwire}
Cwfu87  fu87    VSS    {cwire}
Cwfu88  fu88    VSS    {cwire}
Cwfu89  fu89    VSS    {cwire}
Cwfu90  fu90    VSS    {cwire}
Cwfu91  fu91    VSS    {cwire}
Cwfu92  fu92    VSS    {cwire}
Cwfu93  fu93    VSS    {cwire}
Cwfu94  fu94    VSS    {cwire}
Cwfu95  fu95    VSS    {cwire}
Cwfu96  fu96    VSS    {cwire}
Cwfu97  fu97    VSS    {cwire}
Cwfu98  fu98    VSS    {cwire}
Cwfu99  fu99    VSS    {cwire}
Cwfu100 fu100   VSS    {cwire}
Cwfu101 fu101   VSS    {cwire}
Cwfu102 fu102   VSS    {cwire}
Cwfu103 fu103   VSS    {cwire}
Cwfu104 fu104   VSS    {cwire}
Cwfu105 fu105   VSS    {cwire}
Cwfu106 fu106   VSS    {cwire}
Cwfu107 fu107   VSS    {cwire}
Cwfu108 fu108   VSS    {cwire}
Cwfu109 fu109   VSS    {cwire}
Cwfu110 fu110   VSS    {cwire}
Cwfu111 fu111   VSS    {cwire}
Cwfu112 fu112   VSS    {cwire}
Cwfu113 fu113   VSS    {cwire}
Cwfu114 fu114   VSS    {cwire}
Cwfu115 fu115   VSS    {cwire}
Cwfu116 fu116   VSS    {cwire}
Cwfu117 fu117   VSS    {cwire}
Cwfu118 fu118   VSS    {cwire}
Cwfu119 fu119   VSS    {cwire}
Cwfu120 fu120   VSS    {cwire}
Cwfu121 fu121   VSS    {cwire}
Cwfu122 fu122   VSS    {cwire}
Cwfu123 fu123   VSS    {cwire}
Cwfu124 fu124   VSS    {cwire}
Cwfu125 fu125   VSS    {cwire}
Cwfu126 fu126   VSS    {cwire}

.ends dco
